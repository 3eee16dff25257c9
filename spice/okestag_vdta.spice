.subckt okestag_vdta VP VN Z XP XN VCM NB NC PB PC VDD VSS

* gm1, three slices: followers drain into VCM, so every quad device sees the same VDS
x1a VP VN Z VCM NB NC PB PC VDD VSS okestag_fcs
x1b VP VN Z VCM NB NC PB PC VDD VSS okestag_fcs
x1c VP VN Z VCM NB NC PB PC VDD VSS okestag_fcs

* gm2, two slices
x2a VCM Z XN XP NB NC PB PC VDD VSS okestag_fcs
x2b VCM Z XN XP NB NC PB PC VDD VSS okestag_fcs

.ends okestag_vdta
