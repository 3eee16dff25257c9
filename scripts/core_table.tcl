# capacitor arrays of the core, read by scripts/core_caps.tcl and the layout script
# each entry: node, unit count, unit W and L in um of cap_mim_m3_1, the other plate on VSS

set core_caps(names) {c1a c2a c1b c2b}
set core_caps(c1a) {node LA units 32 w 20 l 17.95}
set core_caps(c2a) {node ZA units 82 w 20 l 17.98}
set core_caps(c1b) {node LB units 14 w 20 l 17.3}
set core_caps(c2b) {node ZB units 33 w 20 l 18.47}

# slices of each section's VDTA, read by scripts/vdta_netlist.tcl
set core_slices(names) {a b}
set core_slices(a) {fcs1 6 fcs2 4}
set core_slices(b) {fcs1 5 fcs2 3}
