okestag ac response
.include ../spice/okestag_vdta.spice
.include ../spice/okestag_core.spice
.include ../spice/okestag.spice
.include harness.spice

xdut vdd 0 vcm ibias in out pd trim2 trim1 trim0 okestag
* sampling capacitor of the ADC, 2 pF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* input through 10 kOhm
rin in_src in 10k
vin in_src vcm_src dc 0 ac 1
vpd pd_src 0 0

.control
set num_threads=1
op
write op.raw v(vdd) v(vcm) all
let ibias_na = i(vibias) * 1e9
print ibias_na
ac dec 50 10 100k
let section_a = v(xdut.xcore.za)/v(in)
let section_b = v(xdut.zb)/v(xdut.xcore.za)
write ac.raw v(out) v(in) section_a section_b
meas ac vcm_ripple find vm(vcm) at=1000
let vcm_ripple_pct = vcm_ripple * 100
print vcm_ripple_pct
.endc
.end
