.subckt okestag_core IN ZB VCM NB NC PB PC CLAMP CLAMPB VDD VSS

* section A, 748 Hz: VN and X+ share the low-pass node LA, X- is tied back to ZA
xa IN LA ZA LA ZA VCM NB NC PB PC NF PF VDD VSS okestag_vdta_a

* section B, 1336 Hz, driven from ZA
xb ZA LB ZB LB ZB VCM NB NC PB PC NF PF VDD VSS okestag_vdta_b

* follower cascode gates: diodes of the cascodes' own size with their sources on VCM,
* so that every FCS1 follower drain sits at VCM. The unit source and sink carry the same
* current, which leaves no DC current in VCM
xmnf NF PB VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnd1 NF NF VCM VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd2 NF NF VCM VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd1 PF PF VCM VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 PF PF VCM VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf PF NB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* capacitor arrays typed out by scripts/core_caps.tcl

* c1a, 32 units of 20 x 17.95 um
xc1a1 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a2 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a3 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a4 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a5 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a6 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a7 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a8 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a9 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a10 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a11 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a12 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a13 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a14 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a15 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a16 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a17 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a18 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a19 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a20 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a21 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a22 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a23 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a24 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a25 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a26 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a27 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a28 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a29 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a30 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a31 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95
xc1a32 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.95

* c2a, 82 units of 20 x 17.98 um
xc2a1 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a2 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a3 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a4 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a5 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a6 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a7 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a8 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a9 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a10 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a11 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a12 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a13 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a14 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a15 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a16 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a17 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a18 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a19 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a20 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a21 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a22 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a23 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a24 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a25 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a26 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a27 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a28 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a29 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a30 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a31 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a32 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a33 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a34 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a35 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a36 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a37 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a38 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a39 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a40 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a41 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a42 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a43 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a44 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a45 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a46 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a47 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a48 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a49 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a50 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a51 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a52 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a53 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a54 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a55 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a56 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a57 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a58 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a59 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a60 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a61 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a62 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a63 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a64 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a65 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a66 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a67 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a68 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a69 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a70 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a71 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a72 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a73 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a74 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a75 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a76 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a77 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a78 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a79 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a80 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a81 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98
xc2a82 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.98

* c1b, 14 units of 20 x 17.3 um
xc1b1 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b2 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b3 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b4 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b5 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b6 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b7 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b8 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b9 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b10 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b11 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b12 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b13 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3
xc1b14 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=17.3

* c2b, 33 units of 20 x 18.47 um
xc2b1 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b2 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b3 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b4 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b5 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b6 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b7 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b8 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b9 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b10 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b11 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b12 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b13 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b14 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b15 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b16 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b17 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b18 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b19 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b20 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b21 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b22 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b23 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b24 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b25 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b26 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b27 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b28 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b29 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b30 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b31 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b32 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47
xc2b33 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.47

* clamps to VCM while CLAMP is high
xka ZA VCM CLAMP CLAMPB VDD VSS okestag_clamp
xkla LA VCM CLAMP CLAMPB VDD VSS okestag_clamp
xkb ZB VCM CLAMP CLAMPB VDD VSS okestag_clamp
xklb LB VCM CLAMP CLAMPB VDD VSS okestag_clamp

* estimated wire loads
cwla LA VSS 20f
cwza ZA VSS 30f
cwlb LB VSS 20f
cwzb ZB VSS 30f

.ends okestag_core
