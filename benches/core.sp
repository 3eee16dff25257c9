okestag core response with the bias tree and buffer as schematics
.include ../build/xschem/okestag_bias.spice
.include ../build/xschem/okestag_buffer.spice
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
ac dec 50 10 100k
write ac.raw v(out)
.endc
.end
