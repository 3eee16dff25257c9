okestag tone at f0 after power-down release
.include ../spice/okestag_vdta.spice
.include ../spice/okestag_core.spice
.include ../spice/okestag.spice
.include harness.spice

xdut vdd 0 vcm ibias in out pd trim2 trim1 trim0 okestag
* sampling capacitor of the ADC, 2 pF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* input through 10 kOhm
rin in_src in 10k
vin in_src vcm_src dc 0 ac 1 sin(0 15m 1k)
vpd pd_src 0 pulse({vdd} 0 1m 1u 1u 1 2)

.control
set num_threads=1

* f0 of the running filter sets the tone
let supply = @vsupply[dc]
alter @vpd[pulse] = [ 0 0 1m 1u 1u 1 2 ]
ac dec 100 100 10k
meas ac peak max vdb(out)
let edge = peak - 3.0103
meas ac lower when vdb(out)=edge rise=1
meas ac upper when vdb(out)=edge fall=1
if lower > 0 and upper > lower
  let tone_hz = sqrt(lower * upper)
else
  echo "tone: no band edges in the sweep"
  quit 1
end
echo "tone_hz = $&tone_hz"
echo $&tone_hz > tone_hz.txt
alter @vin[sin] = [ 0 15m $&tone_hz ]

* power-down release at 1 ms with the tone already running
alter @vpd[pulse] = [ $&supply 0 1m 1u 1u 1 2 ]
tran 2u 31m 0 5u
write tone.raw v(out) v(xdut.clamp)
.endc
.end
