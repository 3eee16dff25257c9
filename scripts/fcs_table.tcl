# one FCS slice, read by scripts/fcs_schematic.tcl and layout/okestag_core.tcl

# quad units, 4 followers against 15 output devices on each side
set fcs(followers) 4
set fcs(outputs) 15
set fcs(pquad) {pfet_01v8_lvt 0.42 14}
set fcs(nquad) {nfet_01v8_lvt 0.5 15}

# both quads' gate-source capacitance floats between A and B through SP and SN,
# and in FCS1 it couples the input into the low-pass node. The nmos unit is kept
# small for that reason: at 2/15 um it gave twice the floating capacitance

# bias tree unit, 2.5 nA: mirror and cascode, pfet_01v8 and nfet_01v8 alike
set fcs(mirror) {5 20}
set fcs(cascode) {5 4}

# unit pairs in parallel in each tail of a slice
# the followers of FCS1 sink their signal current into VCM, so more units would
# push the VCM ripple past its 2 % row (3.4 % with four units)
set fcs(tail_units) 2

# drawn n-well of the pmos quads, um2, carried on SP as 120 aF/um2 until extraction
set fcs(well_um2) 1004
