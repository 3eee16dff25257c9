okestag model tone at f0 after power-down release
.include harness.spice

nmodel vdd 0 vcm ibias in out pd trim2 trim1 trim0 okestag_model
* sampling capacitor of the ADC, 2 pF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

rin in_src in 10k
vin in_src vcm_src dc 0 sin(0 15m {tone})
vpd pd_src 0 pulse({vdd} 0 1m 1u 1u 1 2)

.control
pre_osdi okestag.osdi
set num_threads=1
tran 2u 31m 0 5u
write model_wake.raw v(out)
.endc
.end
