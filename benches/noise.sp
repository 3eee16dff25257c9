okestag output noise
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

* adjoint probe at the Z node of section B
* ngspice 45's .noise does not always agree with an AC run of the same deck,
* so the 1 TOhm resistor's share of the output noise is checked against the
* AC transfer from 1 A injected at its node. The source stays at AC 0 until
* ac.raw is written.
rprobe xdut.zb 0 1e12
iprobe 0 xdut.zb dc 0 ac 0

.control
set num_threads=1
noise v(out) vin dec 50 10 10k 1
setplot noise1
write noise.raw onoise_spectrum onoise_rprobe
ac dec 50 10 100k
write ac.raw v(out)
alter vin ac = 0
alter iprobe ac = 1
ac dec 50 10 10k
write probe.raw v(out)
.endc
.end
