* supplies, read through 0 V sources in series with the pins
vsupply vdd_src 0 {vdd}
vidd vdd_src vdd 0

* mid-rail from the chip, through its largest allowed source impedance
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 50k

* ptat reference of the chip, 10 nA at 27 C
* behavioural, so that the mismatch run draws nothing for it, with the knee and the
* 20 V early voltage of a weak-inversion pmos mirror output
vbench vbench 0 {vdd}
bptat vbench ibias_src i=10n*(temper+273.15)/300.15*(1-exp(-max(v(vbench,ibias_src),0)/0.0258))*(1+(v(vbench,ibias_src)-1.3)/20)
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
