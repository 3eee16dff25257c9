* typed out by scripts/vdta_netlist.tcl from scripts/core_table.tcl
.subckt okestag_vdta_a VP VN Z XP XN VCM NB NC PB PC NF PF VDD VSS

* gm1, 6 slices: follower drains held at VCM by cascodes to the rails, so their signal current stays off VCM
x1a VP VN Z DN1A DP1A NB NC PB PC VDD VSS okestag_fcs
xmn1a VDD NF DN1A VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1a VSS PF DP1A VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1b VP VN Z DN1B DP1B NB NC PB PC VDD VSS okestag_fcs
xmn1b VDD NF DN1B VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1b VSS PF DP1B VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1c VP VN Z DN1C DP1C NB NC PB PC VDD VSS okestag_fcs
xmn1c VDD NF DN1C VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1c VSS PF DP1C VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1d VP VN Z DN1D DP1D NB NC PB PC VDD VSS okestag_fcs
xmn1d VDD NF DN1D VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1d VSS PF DP1D VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1e VP VN Z DN1E DP1E NB NC PB PC VDD VSS okestag_fcs
xmn1e VDD NF DN1E VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1e VSS PF DP1E VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1f VP VN Z DN1F DP1F NB NC PB PC VDD VSS okestag_fcs
xmn1f VDD NF DN1F VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1f VSS PF DP1F VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm2, 4 slices
x2a VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2b VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2c VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2d VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs

.ends okestag_vdta_a
.subckt okestag_vdta_b VP VN Z XP XN VCM NB NC PB PC NF PF VDD VSS

* gm1, 5 slices: follower drains held at VCM by cascodes to the rails, so their signal current stays off VCM
x1a VP VN Z DN1A DP1A NB NC PB PC VDD VSS okestag_fcs
xmn1a VDD NF DN1A VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1a VSS PF DP1A VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1b VP VN Z DN1B DP1B NB NC PB PC VDD VSS okestag_fcs
xmn1b VDD NF DN1B VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1b VSS PF DP1B VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1c VP VN Z DN1C DP1C NB NC PB PC VDD VSS okestag_fcs
xmn1c VDD NF DN1C VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1c VSS PF DP1C VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1d VP VN Z DN1D DP1D NB NC PB PC VDD VSS okestag_fcs
xmn1d VDD NF DN1D VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1d VSS PF DP1D VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1e VP VN Z DN1E DP1E NB NC PB PC VDD VSS okestag_fcs
xmn1e VDD NF DN1E VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1e VSS PF DP1E VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm2, 3 slices
x2a VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2b VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2c VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs

.ends okestag_vdta_b
