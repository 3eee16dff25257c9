* supplies, read through 0 V sources in series with the pins
vsupply vdd_src 0 {vdd}
vidd vdd_src vdd 0

* mid-rail from the chip, through its largest allowed source impedance
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 50k

* ptat reference mirrored from a supply of the bench's own
vbench vbench 0 {vdd}
bptat ptat 0 i={10n*(temper+273.15)/300.15}
xmref ptat ptat vbench vbench sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias_src ptat vbench vbench sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
vibias ibias_src ibias 0

* trim at mid code 100
vtrim2 trim2_src 0 {vdd}
rtrim2 trim2_src trim2 10k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 10k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 10k

* power-down through 10 kOhm
rpd pd_src pd 10k
