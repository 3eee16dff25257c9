#!/usr/bin/env tclsh
# Types the capacitor arrays of scripts/core_table.tcl into spice/okestag_core.spice,
# between the line that names this script and the clamps.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts core_table.tcl]
set path [file join $root spice okestag_core.spice]

set stream [open $path r]
set lines [split [string trimright [read $stream] \n] \n]
close $stream

set first [lsearch -glob $lines "* capacitor arrays typed out by scripts/core_caps.tcl*"]
set last [lsearch -glob $lines "* clamps to VCM*"]
if {$first < 0 || $last < $first} {
    puts stderr "$path: no capacitor block between its marker and the clamps"
    exit 1
}

set block [list [lindex $lines $first] ""]
foreach name $core_caps(names) {
    set entry $core_caps($name)
    lappend block "* $name, [dict get $entry units] units of [dict get $entry w] x [dict get $entry l] um"
    for {set i 1} {$i <= [dict get $entry units]} {incr i} {
        lappend block "x$name$i [dict get $entry node] VSS sky130_fd_pr__cap_mim_m3_1 W=[dict get $entry w] L=[dict get $entry l]"
    }
    lappend block ""
}

set lines [concat [lrange $lines 0 [expr {$first - 1}]] $block [lrange $lines $last end]]
set stream [open $path w]
puts $stream [join $lines \n]
close $stream
