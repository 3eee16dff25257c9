#!/usr/bin/env tclsh
# Types out spice/okestag_vdta.spice, one VDTA subcircuit a section, from the slice
# counts of scripts/core_table.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts core_table.tcl]

# follower cascodes, 1/1 um lvt: they carry 1 nA, so only their VGS matters, and the
# replica in okestag_core is drawn with the same device
set cascode "L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
set letters {a b c d e f g h i j k l}

set lines {}
foreach section $core_slices(names) {
    set fcs1 [dict get $core_slices($section) fcs1]
    set fcs2 [dict get $core_slices($section) fcs2]
    lappend lines ".subckt okestag_vdta_$section VP VN Z XP XN VCM NB NC PB PC NF PF VDD VSS" ""
    lappend lines "* gm1, $fcs1 slices: follower drains held at VCM by cascodes to the rails, so their signal current stays off VCM"
    foreach letter [lrange $letters 0 [expr {$fcs1 - 1}]] {
        set node [string toupper 1$letter]
        lappend lines "x1$letter VP VN Z DN$node DP$node NB NC PB PC VDD VSS okestag_fcs"
        lappend lines "xmn1$letter VDD NF DN$node VSS sky130_fd_pr__nfet_01v8_lvt $cascode"
        lappend lines "xmp1$letter VSS PF DP$node VDD sky130_fd_pr__pfet_01v8_lvt $cascode"
    }
    lappend lines "" "* gm2, $fcs2 slices"
    foreach letter [lrange $letters 0 [expr {$fcs2 - 1}]] {
        lappend lines "x2$letter VCM Z XN XP XP NB NC PB PC VDD VSS okestag_fcs"
    }
    lappend lines "" ".ends okestag_vdta_$section"
}

set stream [open [file join $root spice okestag_vdta.spice] w]
puts $stream "* typed out by scripts/vdta_netlist.tcl from scripts/core_table.tcl"
puts $stream [join $lines \n]
close $stream
