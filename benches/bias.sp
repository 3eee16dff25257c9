okestag_bias block bench

.param code2=1 code1=0 code0=0 pdstart=1

* supplies and meters
vsup vsup 0 {vdd}
vmvdd vsup vddpin 0
vbench vbench 0 {vdd}

* ptat reference of the chip, as in the macro benches
bptat vbench ibout i=10n*(temper+273.15)/300.15*(1-exp(-max(v(vbench,ibout),0)/0.0258))*(1+(v(vbench,ibout)-1.3)/20)
vmib ibout ibias 0

* control pins
* The PD source has no dc value, because ngspice takes it for the transient's operating point
* and the run would then start active instead of in power-down.
vpd pdsrc 0 pulse({vdd*pdstart} 0 0.2m 1u 1u 3m 10m)
rpd pdsrc pd 10k
vtrim2 trim2src 0 {vdd*code2}
rtrim2 trim2src trim2 10k
vtrim1 trim1src 0 {vdd*code1}
rtrim1 trim1src trim1 10k
vtrim0 trim0src 0 {vdd*code0}
rtrim0 trim0src trim0 10k

xbias vddpin 0 ibias pd trim2 trim1 trim0 nb nc pb pc pdb clamp clampb okestag_bias

* filter core unit sinks, two a slice of 18
vsink nout 0 0.45
xnm1 ns1 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc1 nd1 nc ns1 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn1 nout nd1 0
xnm2 ns2 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc2 nd2 nc ns2 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn2 nout nd2 0
xnm3 ns3 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc3 nd3 nc ns3 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn3 nout nd3 0
xnm4 ns4 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc4 nd4 nc ns4 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn4 nout nd4 0
xnm5 ns5 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc5 nd5 nc ns5 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn5 nout nd5 0
xnm6 ns6 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc6 nd6 nc ns6 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn6 nout nd6 0
xnm7 ns7 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc7 nd7 nc ns7 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn7 nout nd7 0
xnm8 ns8 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc8 nd8 nc ns8 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn8 nout nd8 0
xnm9 ns9 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc9 nd9 nc ns9 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn9 nout nd9 0
xnm10 ns10 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc10 nd10 nc ns10 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn10 nout nd10 0
xnm11 ns11 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc11 nd11 nc ns11 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn11 nout nd11 0
xnm12 ns12 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc12 nd12 nc ns12 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn12 nout nd12 0
xnm13 ns13 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc13 nd13 nc ns13 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn13 nout nd13 0
xnm14 ns14 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc14 nd14 nc ns14 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn14 nout nd14 0
xnm15 ns15 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc15 nd15 nc ns15 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn15 nout nd15 0
xnm16 ns16 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc16 nd16 nc ns16 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn16 nout nd16 0
xnm17 ns17 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc17 nd17 nc ns17 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn17 nout nd17 0
xnm18 ns18 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc18 nd18 nc ns18 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn18 nout nd18 0
xnm19 ns19 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc19 nd19 nc ns19 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn19 nout nd19 0
xnm20 ns20 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc20 nd20 nc ns20 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn20 nout nd20 0
xnm21 ns21 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc21 nd21 nc ns21 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn21 nout nd21 0
xnm22 ns22 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc22 nd22 nc ns22 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn22 nout nd22 0
xnm23 ns23 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc23 nd23 nc ns23 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn23 nout nd23 0
xnm24 ns24 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc24 nd24 nc ns24 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn24 nout nd24 0
xnm25 ns25 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc25 nd25 nc ns25 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn25 nout nd25 0
xnm26 ns26 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc26 nd26 nc ns26 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn26 nout nd26 0
xnm27 ns27 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc27 nd27 nc ns27 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn27 nout nd27 0
xnm28 ns28 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc28 nd28 nc ns28 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn28 nout nd28 0
xnm29 ns29 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc29 nd29 nc ns29 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn29 nout nd29 0
xnm30 ns30 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc30 nd30 nc ns30 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn30 nout nd30 0
xnm31 ns31 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc31 nd31 nc ns31 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn31 nout nd31 0
xnm32 ns32 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc32 nd32 nc ns32 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn32 nout nd32 0
xnm33 ns33 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc33 nd33 nc ns33 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn33 nout nd33 0
xnm34 ns34 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc34 nd34 nc ns34 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn34 nout nd34 0
xnm35 ns35 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc35 nd35 nc ns35 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn35 nout nd35 0
xnm36 ns36 nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc36 nd36 nc ns36 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn36 nout nd36 0

* filter core unit sources, two a slice of 18
vsource pout 0 {vdd-0.45}
xpm1 ps1 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc1 pd1 pc ps1 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp1 pd1 pout 0
xpm2 ps2 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc2 pd2 pc ps2 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp2 pd2 pout 0
xpm3 ps3 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc3 pd3 pc ps3 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp3 pd3 pout 0
xpm4 ps4 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc4 pd4 pc ps4 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp4 pd4 pout 0
xpm5 ps5 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc5 pd5 pc ps5 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp5 pd5 pout 0
xpm6 ps6 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc6 pd6 pc ps6 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp6 pd6 pout 0
xpm7 ps7 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc7 pd7 pc ps7 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp7 pd7 pout 0
xpm8 ps8 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc8 pd8 pc ps8 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp8 pd8 pout 0
xpm9 ps9 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc9 pd9 pc ps9 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp9 pd9 pout 0
xpm10 ps10 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc10 pd10 pc ps10 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp10 pd10 pout 0
xpm11 ps11 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc11 pd11 pc ps11 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp11 pd11 pout 0
xpm12 ps12 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc12 pd12 pc ps12 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp12 pd12 pout 0
xpm13 ps13 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc13 pd13 pc ps13 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp13 pd13 pout 0
xpm14 ps14 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc14 pd14 pc ps14 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp14 pd14 pout 0
xpm15 ps15 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc15 pd15 pc ps15 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp15 pd15 pout 0
xpm16 ps16 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc16 pd16 pc ps16 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp16 pd16 pout 0
xpm17 ps17 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc17 pd17 pc ps17 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp17 pd17 pout 0
xpm18 ps18 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc18 pd18 pc ps18 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp18 pd18 pout 0
xpm19 ps19 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc19 pd19 pc ps19 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp19 pd19 pout 0
xpm20 ps20 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc20 pd20 pc ps20 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp20 pd20 pout 0
xpm21 ps21 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc21 pd21 pc ps21 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp21 pd21 pout 0
xpm22 ps22 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc22 pd22 pc ps22 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp22 pd22 pout 0
xpm23 ps23 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc23 pd23 pc ps23 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp23 pd23 pout 0
xpm24 ps24 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc24 pd24 pc ps24 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp24 pd24 pout 0
xpm25 ps25 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc25 pd25 pc ps25 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp25 pd25 pout 0
xpm26 ps26 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc26 pd26 pc ps26 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp26 pd26 pout 0
xpm27 ps27 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc27 pd27 pc ps27 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp27 pd27 pout 0
xpm28 ps28 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc28 pd28 pc ps28 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp28 pd28 pout 0
xpm29 ps29 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc29 pd29 pc ps29 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp29 pd29 pout 0
xpm30 ps30 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc30 pd30 pc ps30 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp30 pd30 pout 0
xpm31 ps31 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc31 pd31 pc ps31 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp31 pd31 pout 0
xpm32 ps32 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc32 pd32 pc ps32 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp32 pd32 pout 0
xpm33 ps33 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc33 pd33 pc ps33 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp33 pd33 pout 0
xpm34 ps34 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc34 pd34 pc ps34 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp34 pd34 pout 0
xpm35 ps35 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc35 pd35 pc ps35 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp35 pd35 pout 0
xpm36 ps36 pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc36 pd36 pc ps36 vsup sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp36 pd36 pout 0

* follower cascode replica of the core, uncascoded units
vreplica replica 0 {vcm}
xnr nrep nb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vnr replica nrep 0
xpr prep pb vsup vsup sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vpr prep replica 0

* output buffer tail
xtail tail nb 0 0 sky130_fd_pr__nfet_01v8 L=3 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vtail tail 0 {vcm}

.control
set num_threads=1
* Trapezoidal integration leaves a 1 % offset in the nA unit currents once the step grows.
option method=gear
save pd pdb clamp clampb nb nc pb pc vsup vmvdd#branch vmib#branch
save ns1 ns2 ns3 ns4 ns5 ns6 ns7 ns8 ns9 ns10 ns11 ns12
save ns13 ns14 ns15 ns16 ns17 ns18 ns19 ns20 ns21 ns22 ns23 ns24
save ns25 ns26 ns27 ns28 ns29 ns30 ns31 ns32 ns33 ns34 ns35 ns36
save ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 ps9 ps10 ps11 ps12
save ps13 ps14 ps15 ps16 ps17 ps18 ps19 ps20 ps21 ps22 ps23 ps24
save ps25 ps26 ps27 ps28 ps29 ps30 ps31 ps32 ps33 ps34 ps35 ps36
save vn1#branch vn2#branch vn3#branch vn4#branch vn5#branch vn6#branch vn7#branch vn8#branch vn9#branch vn10#branch vn11#branch vn12#branch
save vn13#branch vn14#branch vn15#branch vn16#branch vn17#branch vn18#branch vn19#branch vn20#branch vn21#branch vn22#branch vn23#branch vn24#branch
save vn25#branch vn26#branch vn27#branch vn28#branch vn29#branch vn30#branch vn31#branch vn32#branch vn33#branch vn34#branch vn35#branch vn36#branch
save vp1#branch vp2#branch vp3#branch vp4#branch vp5#branch vp6#branch vp7#branch vp8#branch vp9#branch vp10#branch vp11#branch vp12#branch
save vp13#branch vp14#branch vp15#branch vp16#branch vp17#branch vp18#branch vp19#branch vp20#branch vp21#branch vp22#branch vp23#branch vp24#branch
save vp25#branch vp26#branch vp27#branch vp28#branch vp29#branch vp30#branch vp31#branch vp32#branch vp33#branch vp34#branch vp35#branch vp36#branch

* wake, active and power-down from one transient
tran 2u 5m 0 5u
let vdd = v(vsup)[0]
let half = vdd / 2
let sink = 0 * i(vn1)
let source = 0 * i(vp1)
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let sink = sink + i(vn$n) / 36
  let source = source + i(vp$n) / 36
end
let pins = i(vmvdd) + i(vmib)
meas tran isink find sink at=3.1m
meas tran isource find source at=3.1m
meas tran iactive find i(vmvdd) at=3.1m
meas tran ioff avg pins from=4.6m to=4.95m
meas tran tpd when v(pd)=half fall=1
meas tran tclamp when v(clamp)=half fall=1
meas tran tsink when sink=0.9*isink rise=1
meas tran tsource when source=0.9*isource rise=1
meas tran sinkready find sink at=tclamp
meas tran sourceready find source at=tclamp

* logic levels, active at 3.1 ms and in power-down at 4.9 ms
let levels = 1
foreach node pdb clampb
  meas tran high find v($node) at=3.1m
  meas tran low find v($node) at=4.9m
  let levels = levels * (high gt vdd - 0.05) * (low lt 0.05)
end
meas tran high find v(clamp) at=4.9m
meas tran low find v(clamp) at=3.1m
let levels = levels * (high gt vdd - 0.05) * (low lt 0.05)
foreach node nb nc
  meas tran low find v($node) at=4.9m
  let levels = levels * (low lt 0.01)
end
foreach node pb pc
  meas tran high find v($node) at=4.9m
  let levels = levels * (high gt vdd - 0.01)
end

* unit spread and mirror headroom
let worst = 0
let squares_n = 0
let squares_p = 0
let vminn = vdd
let vminp = vdd
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  meas tran unit find i(vn$n) at=3.1m
  meas tran unitp find i(vp$n) at=3.1m
  meas tran vsink find v(ns$n) at=3.1m
  meas tran vsource find v(ps$n) at=3.1m
  let worst = max(worst, abs(unit / isink - 1))
  let squares_n = squares_n + (unit / isink - 1)^2
  let squares_p = squares_p + (unitp / isource - 1)^2
  let vminn = min(vminn, vsink)
  let vminp = min(vminp, vdd - vsource)
end

* The mean of the bench units still carries their own spread divided by sqrt(36).
* Subtract spread_n_pct^2 / 36 from the variance of iu_na to leave the shared lines' part.
let iu_na = isink * 1e9
let is_na = isource * 1e9
let iu_mismatch_pct = worst * 100
let spread_n_pct = sqrt(squares_n / 35) * 100
let spread_p_pct = sqrt(squares_p / 35) * 100
let ip_ratio = isource / isink
let ibias_active_na = iactive * 1e9
let ipd_na = ioff * 1e9
let ready_ms = (tclamp - tpd) * 1e3
let lag_ms = abs(tsink - tsource) * 1e3
let ready_fraction = min(sinkready / isink, sourceready / isource)
let vds_min = min(vminn, vminp)
let vds_n = vminn
let vds_p = vminp
let pd_levels_ok = levels
set figures = ( "$&iu_na" "$&iu_mismatch_pct" "$&ip_ratio" "$&ibias_active_na" "$&ipd_na" "$&ready_ms" "$&lag_ms" "$&ready_fraction" "$&vds_min" "$&vds_n" "$&vds_p" "$&pd_levels_ok" "$&is_na" "$&spread_n_pct" "$&spread_p_pct" )

* trim codes from operating points
alterparam pdstart=0
reset
op
let mid = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let mid = mid + i(vn$n) / 36
end
set mid = "$&mid"
alterparam code2=0
reset
op
let low = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let low = low + i(vn$n) / 36
end
set low = "$&low"
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
op
let high = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let high = high + i(vn$n) / 36
end
set high = "$&high"

* unit outputs at 0.30 V from either rail
alterparam code1=0
alterparam code0=0
reset
dc vsink 0.3 0.45 0.15
let sinklow = (i(vn1)[0] / i(vn1)[1] - 1) * 100
set sinklow = "$&sinklow"
let top = v(vsup)[0] - 0.3
let bottom = v(vsup)[0] - 0.45
dc vsource $&bottom $&top 0.15
let sourcelow = (i(vp1)[1] / i(vp1)[0] - 1) * 100

* figures
echo iu_na = $figures[1]
echo iu_mismatch_pct = $figures[2]
echo ip_ratio = $figures[3]
echo ibias_active_na = $figures[4]
echo ipd_na = $figures[5]
echo ready_ms = $figures[6]
echo lag_ms = $figures[7]
echo ready_fraction = $figures[8]
echo vds_min = $figures[9]
echo vds_n = $figures[10]
echo vds_p = $figures[11]
echo pd_levels_ok = $figures[12]
echo is_na = $figures[13]
echo spread_n_pct = $figures[14]
echo spread_p_pct = $figures[15]
let trim_lo = $low / $mid
let trim_hi = $high / $mid
let headroom_n_pct = $sinklow
let headroom_p_pct = sourcelow
print trim_lo trim_hi headroom_n_pct headroom_p_pct
.endc
.end
