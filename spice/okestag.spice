.subckt okestag VDD VSS VCM IBIAS IN OUT PD TRIM2 TRIM1 TRIM0

xbias VDD VSS IBIAS PD TRIM2 TRIM1 TRIM0 NB NC PB PC PDB CLAMP CLAMPB okestag_bias

xcore IN ZB VCM NB NC PB PC CLAMP CLAMPB VDD VSS okestag_core

* unity gain: the inverting input is OUT itself
xbuf VDD VSS ZB OUT OUT NB NC PDB CLAMP CLAMPB VCM okestag_buffer

.ends okestag
