set root [file dirname [file dirname [file normalize [info script]]]]

# drawing helpers, in um on the 5 nm grid
proc grid {value} {
    expr {round($value * 200) / 200.0}
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc hwire {layer x0 x1 y {width 0.32}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.23}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# via1 is kept 0.26 um wide so that it clears the gate stub of a 0.5 um device
proc via {type x y} {
    lassign [dict get {via1 {0.13 0.16} via2 {0.2 0.2}} $type] hx hy
    rect $type [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# tap strip of kind n or p, contacted up to metal1
proc tap {kind x0 y0 x1 y1} {
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    foreach layer [list locali ${kind}sc m1 mcon] inset {0.04 0.12 0.04 0.12} {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# kit devices: one cell for each size, measured once by its channel and its metal1
proc device {kind model w l} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model proto w $w l $l guard 0 topc 1 botc 0
    set cell [instance list celldef proto]
    select cell proto
    delete
    load $cell
    set measure {}
    foreach layer [list [string range $model 0 3] poly m1] {
        box values -100um -100um 100um 100um
        select area $layer
        lappend measure {*}[select bbox]
        select clear
    }
    load okestag_buffer
    lassign $measure x0 y0 x1 y1 - - - poly_top - - - metal_top
    set dev($kind) [dict create cell $cell x0 $x0 y0 $y0 x1 $x1 y1 $y1 \
        strip [expr {$metal_top - 0.115}] head [expr {max($poly_top, $metal_top)}]]
}

# one row of devices {kind west gate east} with their channel bottoms on y, from x eastwards. Every
# terminal drops on metal1 to its net's metal2 track in the channel below the row.
proc row {devices x y tracks} {
    global dev stubs
    set top $y
    foreach device $devices {
        lassign $device kind west gate east
        dict with dev($kind) {
            set xc [expr {$x + 0.29 - $x0}]
            getcell $cell child 0 0 parent [grid $xc]um [grid [expr {$y - $y0}]]um
            set terminals [list $west [expr {$xc + $x0 - 0.145}] $y $gate $xc [expr {$y - $y0 + $strip}] \
                $east [expr {$xc + $x1 + 0.145}] $y]
            foreach {net tx ty} $terminals {
                set ym [dict get $tracks $net]
                vwire m1 $tx [expr {$ym - 0.16}] [expr {$ty + 0.1}] [expr {$tx == $xc ? 0.17 : 0.23}]
                via via1 $tx $ym
                dict lappend stubs $ym $tx
            }
            set x [expr {$xc + $x1 + 0.29 + 0.9}]
            set top [expr {max($top, $y - $y0 + $head)}]
        }
    }
    return [list $x $top]
}

drc off
units microns
cellname create okestag_buffer
load okestag_buffer

# pair units are half of the schematic's W 8 and load units half of its W 2, two a side for a
# common centroid. The tail is drawn as two W 10 units, because a unit under W 7 falls into another
# model bin than the schematic's W 20 and carries 7 % less current
device pair nfet_01v8 4 6
device load pfet_01v8 1 16
device tail nfet_01v8 10 3
device switch nfet_01v8 2 1
device nclamp nfet_01v8 1 0.5
device pclamp pfet_01v8 1 0.5

# rows from the south: the pair as two cross-coupled rows with the clamp, tail and switch beside it,
# then the load likewise
set rows {
    pair_south p {NB VSS tail mirror PDB common OUT VCM CLAMP INN INP} {
        {pair VSS VSS VSS} {pair mirror INP common} {pair OUT INN common} {pair VSS VSS VSS}
        {nclamp OUT CLAMP VCM} {tail VSS VSS VSS} {tail tail NB VSS} {tail tail NB VSS} {tail VSS VSS VSS}
        {switch common PDB tail}
    }
    pair_north p {INP VSS mirror common INN OUT} {
        {pair VSS VSS VSS} {pair OUT INN common} {pair mirror INP common} {pair VSS VSS VSS}
    }
    load_south n {CLAMPB VDD mirror OUT VCM} {
        {load VDD VDD VDD} {load mirror mirror VDD} {load OUT mirror VDD} {load VDD VDD VDD}
        {pclamp VCM CLAMPB OUT}
    }
    load_north n {VDD mirror OUT} {
        {load VDD VDD VDD} {load OUT mirror VDD} {load mirror mirror VDD} {load VDD VDD VDD}
    }
}

# each pin leaves on its own track in the channel named here
set pins {NB pair_south PDB pair_south CLAMP pair_south INP pair_north INN pair_north CLAMPB load_south
    VCM load_south OUT load_north}
set trunk_nets {common INP INN mirror OUT VCM}
set track_pitch 0.8
set x_start 1.5

# channels and rows
set y 1.2
set stubs {}
set ends {}
foreach {name well nets devices} $rows {
    if {$well eq "n" && ![info exists nwell_bottom]} {
        set y [expr {$y + 0.6}]
        set nwell_bottom $y
        set y [expr {$y + 0.6}]
    }
    set tracks {}
    set ym [expr {$y + 0.6}]
    foreach net $nets {
        dict set tracks $net $ym
        set ym [expr {$ym + $track_pitch}]
    }
    set channel($name) $tracks
    set stubs {}
    lassign [row $devices $x_start [expr {$ym - $track_pitch + 0.66}] $tracks] x_end top
    set row_stubs($name) $stubs
    lappend ends $x_end
    set y [expr {$top + 0.35}]
    set strip($name) $y
    set y [expr {$y + 0.77}]
}
set rail_vdd [expr {$y - 0.77 + 0.6}]
set top [expr {$rail_vdd + 0.6}]

# east tap strips, then the trunks, then the pin column
set tap_east [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
set x [expr {$tap_east + 1.5}]
foreach net $trunk_nets {
    set trunk($net) $x
    set x [expr {$x + 1.0}]
}
set width [expr {$x + 1.5}]

# supply rails with their taps, and the wells
hwire m1 0 $width 0.6 1.2
hwire m2 0 $width 0.6 1.2
tap p 0.2 0.39 [expr {$width - 0.2}] 0.81
hwire m1 0 $width $rail_vdd 1.2
hwire m2 0 $width $rail_vdd 1.2
rect nwell 0 $nwell_bottom $width $top
tap n 0.2 [expr {$rail_vdd - 0.21}] [expr {$width - 0.2}] [expr {$rail_vdd + 0.21}]
for {set xv 1.0} {$xv < $width - 0.5} {set xv [expr {$xv + 2.0}]} {
    via via1 $xv 0.6
    via via1 $xv $rail_vdd
}
foreach x0 [list 0.3 $tap_east] {
    tap p $x0 0.39 [expr {$x0 + 0.42}] [expr {$nwell_bottom - 0.6}]
    tap n $x0 [expr {$nwell_bottom + 0.6}] [expr {$x0 + 0.42}] [expr {$rail_vdd + 0.21}]
}
# a strip above every row but the last, whose strip is the VDD rail's own tap
foreach {name well nets devices} $rows {
    if {$strip($name) + 0.42 < $rail_vdd - 0.6} {
        tap $well 0.3 $strip($name) [expr {$tap_east + 0.42}] [expr {$strip($name) + 0.42}]
    }
}

# tracks: supply tracks end on the east tap strip, trunked nets on their trunk, pinned nets at the edge
foreach {name well nets devices} $rows {
    foreach {net ym} $channel($name) {
        set xs [dict get $row_stubs($name) $ym]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        if {$net in {VSS VDD}} {
            set x1 [expr {$tap_east + 0.34}]
            via via1 [expr {$tap_east + 0.21}] $ym
        }
        if {$net in $trunk_nets} {
            set x1 [expr {$trunk($net) + 0.2}]
            via via2 $trunk($net) $ym
            lappend trunk_span($net) $ym
        }
        if {[dict exists $pins $net] && [dict get $pins $net] eq $name} {
            set x1 $width
            via via2 [expr {$width - 0.5}] $ym
            set pin($net) $ym
        }
        hwire m2 $x0 $x1 $ym
        if {$net in {mirror common tail}} {
            set xl [expr {[tcl::mathfunc::min {*}$xs] + 0.35}]
            box values [grid $xl]um [grid $ym]um [grid $xl]um [grid $ym]um
            label $net c m2
        }
    }
}
foreach net $trunk_nets {
    set span [lsort -real $trunk_span($net)]
    vwire m3 $trunk($net) [expr {[lindex $span 0] - 0.2}] [expr {[lindex $span end] + 0.2}] 0.4
}

# NC is not used inside: its pin goes midway into the widest gap between the others
set ys [lsort -real [list 1.2 [expr {$rail_vdd - 0.6}] {*}[lmap net [array names pin] {set pin($net)}]]]
set best 0
foreach lo [lrange $ys 0 end-1] hi [lrange $ys 1 end] {
    if {$hi - $lo > $best} {
        set best [expr {$hi - $lo}]
        set pin(NC) [grid [expr {($lo + $hi) / 2.0}]]
    }
}

# pins keep 3 um between centres
set ys [lsort -real [lmap net [array names pin] {set pin($net)}]]
foreach lo [lrange $ys 0 end-1] hi [lrange $ys 1 end] {
    if {$hi - $lo < 3.0} {
        error "pins at $lo and $hi um are closer than 3 um"
    }
}

# port labels, in the order of the schematic
rect m2 0 [expr {$rail_vdd - 0.6}] $width [expr {$rail_vdd + 0.6}]
label VDD c m2
port make 1
rect m2 0 0 $width 1.2
label VSS c m2
port make 2
foreach net {INP INN OUT NB NC PDB CLAMP CLAMPB VCM} index {3 4 5 6 7 8 9 10 11} {
    rect m3 [expr {$width - 1.0}] [expr {$pin($net) - 0.5}] $width [expr {$pin($net) + 0.5}]
    label $net c m3
    port make $index
    puts [format "pin %-6s m3 %.3f %.3f %.3f %.3f" $net [expr {$width - 1.0}] [expr {$pin($net) - 0.5}] $width [expr {$pin($net) + 0.5}]]
}
puts [format "block %.3f x %.3f um" $width $top]

file mkdir [file join $root build layout]
select top cell
gds write [file join $root build layout okestag_buffer.gds]
quit -noprompt
