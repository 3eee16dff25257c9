okestag supply current, active then power-down
.include ../spice/okestag_vdta.spice
.include ../spice/okestag_core.spice
.include ../spice/okestag.spice
.include harness.spice

xdut vdd 0 vcm ibias in out pd trim2 trim1 trim0 okestag
* sampling capacitor of the ADC, 2 pF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* input through 10 kOhm
rin in_src in 10k
vin in_src vcm_src dc 0
vpd pd_src 0 pulse(0 {vdd} 6m 1u 1u 1 2)

.control
set num_threads=1
tran 5u 12m
meas tran idd_on avg i(vidd) from=4m to=5m
meas tran ibias_on avg i(vibias) from=4m to=5m
meas tran idd_off avg i(vidd) from=11m to=12m
meas tran ibias_off avg i(vibias) from=11m to=12m
let supply = @vsupply[dc]
let power_uw = supply * (idd_on + ibias_on) * 1e6
let ipd_na = (idd_off + ibias_off) * 1e9
let iactive_na = (idd_on + ibias_on) * 1e9
print power_uw ipd_na iactive_na
.endc
.end
