okestag model tone at f0
.include harness.spice

nmodel vdd 0 vcm ibias in out pd trim2 trim1 trim0 okestag_model
* sampling capacitor of the ADC, 2 pF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

rin in_src in 10k
vin in_src vcm_src dc 0 sin(0 {amplitude} {tone})
vpd pd_src 0 0

.control
pre_osdi okestag.osdi
set num_threads=1
tran 2u 30m 0 2u
write model_tone.raw v(out)
.endc
.end
