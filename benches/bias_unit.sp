okestag_bias unit currents at mid trim code

* supplies and meters
vsup vsup 0 {vdd}
vbench vbench 0 {vdd}

* ptat reference of the chip, as in the macro benches
bptat vbench ibout i=10n*(temper+273.15)/300.15*(1-exp(-max(v(vbench,ibout),0)/0.0258))*(1+(v(vbench,ibout)-1.3)/20)
vmib ibout ibias 0

* active, trim code 100
vpd pdsrc 0 0
rpd pdsrc pd 10k
vtrim2 trim2src 0 {vdd}
rtrim2 trim2src trim2 10k
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xbias vsup 0 ibias pd trim2 trim1 trim0 nb nc pb pc pdb clamp clampb okestag_bias

* core-like unit sinks and sources, 0.45 V from their rails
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

.control
set num_threads=1
save vn1#branch vn2#branch vn3#branch vn4#branch vp1#branch vp2#branch vp3#branch vp4#branch

* the ratio stays at its sentinel unless the operating point gives both currents
set ratio = -1
op
let sink = (i(vn1) + i(vn2) + i(vn3) + i(vn4)) / 4
let source = (i(vp1) + i(vp2) + i(vp3) + i(vp4)) / 4
if sink > 0
  let ratio = source / sink
  set ratio = "$&ratio"
end
echo ip_ratio = $ratio
.endc
.end
