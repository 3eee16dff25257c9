okestag buffer alone, loop gain into the sampling load
vsupply vdd_src 0 {vdd}
vidd vdd_src vdd 0
vcm vcm 0 {vcm}

* tail bias: a diode of the tail's own size carrying the tail's design current at tt
ibias vdd_src nb 67n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
inc vdd_src nc 20n
xnc nc nc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* enabled, clamp open
vpdb pdb 0 {vdd}
vclamp clamp 0 0
vclampb clampb 0 {vdd}

* unity-gain loop broken by a series injection between OUT and INN, input at VCM
xbuf vdd 0 vcm inn out nb nc pdb clamp clampb vcm okestag_buffer
vinject inn out dc 0 ac 1

* sampling load
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
save out inn vidd#branch
op
let idd_na = vidd#branch/1e-9
echo idd_na = $&idd_na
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
  echo buffer error: the loop gain has no unity-gain crossing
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
