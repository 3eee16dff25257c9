okestag buffer loop gain into the sampling load

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* ptat reference on its own supply
vbench bench 0 {vdd}
bptat ptat 0 i=10n*(temper+273.15)/300.15
xrefdiode ptat ptat bench bench sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout ibias ptat bench bench sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down low, trim at mid code 100
vpd pd_drive 0 0
rpd pd_drive pd 10k
vtrim2 trim2_drive 0 {vdd}
rtrim2 trim2_drive trim2 10k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 10k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 10k

xbias vdd vss ibias pd trim2 trim1 trim0 nb nc pb pc pdb clamp clampb okestag_bias

* the filter's Z node as seen by the buffer input
rz vcm inp 10meg
cz inp vss 12p

* unity-gain loop broken by a series injection between OUT and INN
xbuf vdd vss inp inn out nb nc pdb clamp clampb vcm okestag_buffer
vinject inn out dc 0 ac 1

* sampling load
xload out vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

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
