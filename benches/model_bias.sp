okestag bias tree unit currents against trim code, and bias-ready
.param code2=1 code1=0 code0=0 pdstart=1

vsup vsup 0 {vdd}
vmvdd vsup vddpin 0
vbench vbench 0 {vdd}

* ptat reference of the chip, as in the macro benches
bptat vbench ibout i=10n*(temper+273.15)/300.15*(1-exp(-max(v(vbench,ibout),0)/0.0258))*(1+(v(vbench,ibout)-1.3)/20)
vmib ibout ibias 0

* no dc value on PD, so that the transient starts in power-down
vpd pdsrc 0 pulse({vdd*pdstart} 0 0.2m 1u 1u 3m 10m)
rpd pdsrc pd 10k
vtrim2 trim2src 0 {vdd*code2}
rtrim2 trim2src trim2 10k
vtrim1 trim1src 0 {vdd*code1}
rtrim1 trim1src trim1 10k
vtrim0 trim0src 0 {vdd*code0}
rtrim0 trim0src trim0 10k

xbias vddpin 0 ibias pd trim2 trim1 trim0 nb nc pb pc pdb clamp clampb okestag_bias

* unit sinks and sources as the core draws them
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
* trapezoidal integration leaves a 1 % offset in the nA unit currents
option method=gear
save pd clamp vsup

* bias-ready after PD falls
tran 2u 1.5m 0 5u
let half = v(vsup)[0] / 2
meas tran tpd when v(pd)=half fall=1
meas tran tclamp when v(clamp)=half fall=1
let ready_ms = (tclamp - tpd) * 1e3
print ready_ms

* unit currents and IBIAS at every code
alterparam pdstart=0
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  op
  let iun_$code = (i(vn1) + i(vn2) + i(vn3) + i(vn4)) / 4
  let iup_$code = (i(vp1) + i(vp2) + i(vp3) + i(vp4)) / 4
  let ibias_$code = i(vmib)
  print iun_$code iup_$code ibias_$code
end
.endc
.end
