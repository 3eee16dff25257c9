okestag core node admittances, with the bias tree and buffer
.include harness.spice

xdut vdd 0 vcm ibias in out pd trim2 trim1 trim0 la za lb zb okestag_probe
* sampling capacitor of the ADC, 2 pF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

rin in_src in 10k
vin in_src vcm_src dc 0
vpd pd_src 0 0

* one test current a run, so that the six runs give the impedance matrix
iin 0 in dc 0 ac 0
ila 0 la dc 0 ac 0
iza 0 za dc 0 ac 0
ilb 0 lb dc 0 ac 0
izb 0 zb dc 0 ac 0
ivcm 0 vcm dc 0 ac 0

.control
set num_threads=1
op
write core_op.raw v(in) v(la) v(za) v(lb) v(zb) v(vcm) v(out) v(ibias) i(vibias)
alter @iin[acmag] = 1
ac dec 10 100 10meg
write core_in.raw v(in) v(la) v(za) v(lb) v(zb) v(vcm) v(out)
alter @iin[acmag] = 0
alter @ila[acmag] = 1
ac dec 10 100 10meg
write core_la.raw v(in) v(la) v(za) v(lb) v(zb) v(vcm) v(out)
alter @ila[acmag] = 0
alter @iza[acmag] = 1
ac dec 10 100 10meg
write core_za.raw v(in) v(la) v(za) v(lb) v(zb) v(vcm) v(out)
alter @iza[acmag] = 0
alter @ilb[acmag] = 1
ac dec 10 100 10meg
write core_lb.raw v(in) v(la) v(za) v(lb) v(zb) v(vcm) v(out)
alter @ilb[acmag] = 0
alter @izb[acmag] = 1
ac dec 10 100 10meg
write core_zb.raw v(in) v(la) v(za) v(lb) v(zb) v(vcm) v(out)
alter @izb[acmag] = 0
alter @ivcm[acmag] = 1
ac dec 10 100 10meg
write core_vcm.raw v(in) v(la) v(za) v(lb) v(zb) v(vcm) v(out)
alter @ivcm[acmag] = 0
.endc
.end
