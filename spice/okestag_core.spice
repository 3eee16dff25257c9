.subckt okestag_core IN ZB VCM NB NC PB PC CLAMP CLAMPB VDD VSS

* section A, 748 Hz: VN and X+ share the low-pass node LA, X- is tied back to ZA
xa IN LA ZA LA ZA VCM NB NC PB PC VDD VSS okestag_vdta

* section B, 1336 Hz, driven from ZA
xb ZA LB ZB LB ZB VCM NB NC PB PC VDD VSS okestag_vdta

* capacitor arrays typed out by scripts/core_caps.tcl

* c1a
xc1a1 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83
xc1a2 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83
xc1a3 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83
xc1a4 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83
xc1a5 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83
xc1a6 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83
xc1a7 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83
xc1a8 LA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.83

* c2a
xc2a1 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a2 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a3 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a4 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a5 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a6 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a7 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a8 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a9 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a10 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a11 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a12 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a13 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a14 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a15 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a16 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a17 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a18 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5
xc2a19 ZA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.5

* c1b
xc1b1 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.64
xc1b2 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.64
xc1b3 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.64
xc1b4 LB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=18.64

* c2b
xc2b1 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b2 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b3 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b4 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b5 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b6 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b7 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b8 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b9 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95
xc2b10 ZB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=19.95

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
