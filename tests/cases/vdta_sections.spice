* two vdta sections of 6:4 and 7:4 slices, with continuation lines, comments and devices that are not slices

.subckt okestag_fcs A B OUT OUTBN OUTBP NB NC PB PC VDD VSS
xmn0 OUTBN A SN VSS sky130_fd_pr__nfet_01v8_lvt L=15 W=0.5
.ends okestag_fcs

.subckt okestag_vdta_a VP VN Z XP XN VCM NB NC PB PC NF PF VDD VSS
* gm1
x1a VP VN Z DN1A DP1A NB NC PB PC VDD VSS okestag_fcs
xmn1a VDD NF DN1A VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
xmp1a VSS PF DP1A VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
x1b VP VN Z DN1B DP1B NB NC PB PC VDD VSS okestag_fcs
x1c VP VN Z DN1C DP1C NB NC PB PC VDD VSS okestag_fcs $ inline comment
X1D VP VN Z DN1D DP1D NB NC PB PC VDD VSS OKESTAG_FCS
x1e VP VN Z DN1E DP1E NB NC PB PC
+ VDD VSS okestag_fcs
x1f VP VN Z DN1F DP1F NB NC PB PC VDD VSS okestag_fcs
*x1g VP VN Z DN1G DP1G NB NC PB PC VDD VSS okestag_fcs

* gm2
x2a VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2b VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2c VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2d VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
xclamp Z VCM NB NC VDD VSS okestag_clamp
.ends okestag_vdta_a

.subckt okestag_vdta_b VP VN Z XP XN VCM NB NC PB PC NF PF VDD VSS
x1a VP VN Z DN1A DP1A NB NC PB PC VDD VSS okestag_fcs
x1b VP VN Z DN1B DP1B NB NC PB PC VDD VSS okestag_fcs
x1c VP VN Z DN1C DP1C NB NC PB PC VDD VSS okestag_fcs
x1d VP VN Z DN1D DP1D NB NC PB PC VDD VSS okestag_fcs
x1e VP VN Z DN1E DP1E NB NC PB PC VDD VSS okestag_fcs
x1f VP VN Z DN1F DP1F NB NC PB PC VDD VSS okestag_fcs
x1g VP VN Z DN1G DP1G NB NC PB PC VDD VSS okestag_fcs
x2a VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2b VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2c VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
x2d VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs
.ends okestag_vdta_b

.subckt okestag_core IN ZB VCM NB NC PB PC CLAMP CLAMPB VDD VSS
xa IN LA ZA LA ZA VCM NB NC PB PC NF PF VDD VSS okestag_vdta_a
xb ZA LB ZB LB ZB VCM NB NC PB PC NF PF VDD VSS okestag_vdta_b
x1z IN LA ZA DN DP NB NC PB PC VDD VSS okestag_fcs
.ends okestag_core
