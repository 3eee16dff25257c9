#!/usr/bin/env tclsh
# Prints the capacitor arrays of spice/okestag_core.spice: name node count length.
# Every capacitor is an array of 20 um wide cap_mim_m3_1 units of one length.
foreach {name node count length} $argv {
    puts "* c$name"
    for {set i 1} {$i <= $count} {incr i} {
        puts "xc$name$i $node VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=$length"
    }
    puts ""
}
