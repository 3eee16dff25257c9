okestag buffer loop gain into the sampling load
.include ../spice/okestag_vdta.spice
.include ../spice/okestag_core.spice
.include harness.spice

vpd pd_src 0 0
xbias vdd 0 ibias pd trim2 trim1 trim0 nb nc pb pc pdb clamp clampb okestag_bias

* the filter core drives the buffer input from the Z node of section B
rin vcm_src in 10k
xcore in inp vcm nb nc pb pc clamp clampb vdd 0 okestag_core

* unity-gain loop broken by a series injection between OUT and INN
xbuf vdd 0 inp inn out nb nc pdb clamp clampb vcm okestag_buffer
vinject inn out dc 0 ac 1

* sampling load
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1

* a bias block left in power-down or clamping would give a loop gain of the wrong circuit
op
if v(pdb) < v(vdd)/2 | v(clamp) > v(vdd)/2 | v(clampb) < v(vdd)/2
  echo stab error: the bias block does not release the buffer
  quit 1
end

ac dec 40 0.1 100meg

let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* sentinels, since a failed meas leaves the vector as it was
let ugf_hz = -1
let crossing_deg = -1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=ugf_hz

if ugf_hz < 0 | crossing_deg < -999
  echo stab error: the loop gain has no unity-gain crossing
  quit 1
end

let pm_deg = 180 + crossing_deg
let ugf_khz = ugf_hz/1e3
let dc_gain_db = loop_db[0]
echo pm_deg = $&pm_deg
echo ugf_khz = $&ugf_khz
echo dc_gain_db = $&dc_gain_db
.endc

.end
