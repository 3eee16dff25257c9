set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fcs_table.tcl]
source [file join $root scripts core_table.tcl]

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

proc vwire {layer x y0 y1 {width 0.32}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc via {type x y} {
    if {$type eq "via4"} {
        hwire m4 [expr {$x - 0.8}] [expr {$x + 0.8}] $y 1.6
        hwire m5 [expr {$x - 0.8}] [expr {$x + 0.8}] $y 1.6
    }
    set half [dict get {via1 0.16 via2 0.2 via3 0.2 via4 0.6} $type]
    hwire $type [expr {$x - $half}] [expr {$x + $half}] $y [expr {2 * $half}]
}

# a slot track's contact down to metal1, from metal3 where the track is lifted
proc drop {x y lifted} {
    via via1 $x $y
    if {$lifted} {
        via via2 $x $y
    }
}

# tap strip of kind n or p, contacted up to metal1
proc tap {kind x0 y0 x1 y1} {
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    foreach layer [list locali ${kind}sc m1 mcon] inset {0.04 0.12 0.04 0.12} {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# kit devices: one cell for each size, measured once; rows are addressed by the pad centre line
proc device {kind model w l} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model proto w $w l $l guard 0 topc 1 botc 0
    set cell [instance list celldef proto]
    select cell proto
    delete
    load $cell
    set measure {}
    set layers [dict get {pfet_01v8_lvt {pfetlvt poly m1} pfet_01v8 {pfet poly m1}
        nfet_01v8_lvt {nfetlvt poly m1} nfet_01v8 {nfet poly m1}} $model]
    foreach layer $layers {
        box values -100um -100um 100um 100um
        select area $layer
        lappend measure {*}[select bbox]
        select clear
    }
    load okestag_core
    lassign $measure x0 y0 x1 y1 - bottom - top - - - strip
    set centre [expr {($y0 + $y1) / 2.0}]
    set dev($kind) [dict create cell $cell x0 $x0 y0 $y0 x1 $x1 y1 $y1 centre $centre]
    dict set dev($kind) lo [expr {min($bottom, $y0) - $centre}]
    dict set dev($kind) hi [expr {max($top, $strip + 0.05, $y1) - $centre}]
    dict set dev($kind) gate [expr {$strip - 0.115 - $centre}]
}

proc place {kind x ym} {
    global dev
    getcell [dict get $dev($kind) cell] child 0 0 parent [grid $x]um [grid [expr {$ym - [dict get $dev($kind) centre]}]]um
}

# two devices of one kind in series on a shared pad, their gate strips joined over it
proc series {kind single} {
    global dev
    dict with dev($single) {
        set step [expr {$x1 - $x0 + 0.29}]
        set strip [expr {$centre + $gate}]
        set join [list [expr {$x1 - $step / 2.0 - 0.5}] [expr {$x0 + $step / 2.0 + 0.5}]]
    }
    set cell okestag_$kind
    load $cell
    foreach offset [list [expr {-$step / 2.0}] [expr {$step / 2.0}]] {
        getcell [dict get $dev($single) cell] child 0 0 parent [grid $offset]um 0um
    }
    hwire m1 {*}$join $strip 0.23
    load okestag_core
    set dev($kind) [dict replace $dev($single) cell $cell \
        x0 [expr {[dict get $dev($single) x0] - $step / 2.0}] x1 [expr {[dict get $dev($single) x1] + $step / 2.0}]]
}

# a device at x on centre line ym: west pad, east pad, gate strip
proc pads {kind x ym} {
    global dev
    dict with dev($kind) {
        return [list [expr {$x + $x0 - 0.26}] [expr {$x + $x0 - 0.03}] [expr {$x + $x1 + 0.03}] \
            [expr {$x + $x1 + 0.26}] [expr {$ym + $gate}]]
    }
}

# centre lines of rows of the given devices, stacked from the cursor y up, each row with its role,
# and a shield line between a follower row and a neighbour of another role
proc quad_stack {kinds roles} {
    global dev y
    set lo 0
    set hi 0
    foreach kind $kinds {
        set lo [expr {min($lo, [dict get $dev($kind) lo])}]
        set hi [expr {max($hi, [dict get $dev($kind) hi])}]
    }
    set rows {}
    set shields {}
    set previous {}
    foreach role $roles {
        set shielded [expr {$previous ne "" && $role ne $previous && "follower" in [list $role $previous]}]
        if {$shielded} {
            set y [expr {$y + 0.5}]
        }
        set ym [expr {$y + 0.15 - $lo}]
        if {$shielded} {
            lappend shields [expr {([lindex $rows end] + $hi + $ym + $lo) / 2.0}]
        }
        lappend rows $ym
        set y [expr {$y + ceil(($hi - $lo + 0.3) * 20) / 20.0}]
        set previous $role
    }
    return [list $rows $shields]
}

# count rows of one role, which need no shield
proc stack {kinds count} {
    return [lindex [quad_stack $kinds [lrepeat $count row]] 0]
}

# shield line between quad rows: poly, li and metal1 contacted along its length
proc shield {x0 x1 y} {
    rect poly $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
    rect li [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
    rect pc [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.14}] [expr {$y - 0.085}] [expr {$x1 - 0.14}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.08}] [expr {$y - 0.115}] [expr {$x1 - 0.08}] [expr {$y + 0.115}]
}

# one cap_mim_m3_1 unit of the kit's layers, centred on the cell origin, with its top-plate contact
# in a corner and taken off the plate into the west or east gap, or north onto the bottom plate for
# a dummy. Metal4 covers only that contact, because Magic counts metal4 over the plate as
# capacitance to metal3, which the top plate shields in silicon.
proc mim_unit {cell w l side gap} {
    load $cell
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    rect mimcap -$hw -$hl $hw $hl
    rect m3 [expr {-$hw - 0.2}] [expr {-$hl - 0.2}] [expr {$hw + 0.2}] [expr {$hl + 0.2}]
    set cx [expr {$side eq "e" ? $hw - 0.26 : 0.26 - $hw}]
    set cy [expr {$hl - 0.26}]
    rect mimcc [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    if {$side eq "n"} {
        rect m4 [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$hl + 0.7}]
        rect m3 [expr {$cx - 0.3}] $hl [expr {$cx + 0.3}] [expr {$hl + 0.8}]
        via via3 $cx [expr {$hl + 0.5}]
    } else {
        set gx [expr {$side eq "e" ? $gap : -$gap}]
        rect m4 [expr {min($cx, $gx) - 0.165}] [expr {$cy - 0.165}] [expr {max($cx, $gx) + 0.165}] [expr {$cy + 0.165}]
        via via4 $gx $cy
    }
    load okestag_core
}

drc off
units microns
cellname create okestag_core
load okestag_core

lassign $fcs(pquad) model w pquad_l
device phalf $model $w $pquad_l
series pquad phalf
lassign $fcs(nquad) model w nquad_l
device nquad $model $w $nquad_l
lassign $fcs(mirror) w mirror_l
device pmirror pfet_01v8 $w $mirror_l
device nmirror nfet_01v8 $w $mirror_l
lassign $fcs(cascode) w cascode_l
device pcascode pfet_01v8 $w $cascode_l
device ncascode nfet_01v8 $w $cascode_l
device pclamp pfet_01v8 0.42 1
device nclamp nfet_01v8 0.42 1

# follower drain cascodes, also the replica's diodes
device ndrain nfet_01v8_lvt 1 1
device pdrain pfet_01v8_lvt 1 1

# placement: slot order, and each group's centroid in slots
set order {D A2 A1 B2 B1 A1 B1 A2 B1 A1 D B2 A1 B1 A1 A2 B2 A2 A1 B1 D}
set centroids {A1 10 B1 10 A2 10 B2 10 A 10 B 10}
foreach {group centroid} $centroids {
    set slots [lsearch -all -regexp $order "^$group"]
    if {[tcl::mathop::+ {*}$slots] != $centroid * [llength $slots]} {
        error "group $group is not centred on slot $centroid"
    }
}

# slice ports A B OUT OUTBN OUTBP on the core's nets; DN and DP are the follower drains of an
# FCS1 slice, which end on its own cascodes
array set ports {
    A1 {IN LA ZA DN DP}
    A2 {VCM ZA ZA LA LA}
    B1 {ZA LB ZB DN DP}
    B2 {VCM ZB ZB LB LB}
}

# followers common-centroid among the output units: spread evenly, the second half mirrors the first
set positions [expr {$fcs(followers) + $fcs(outputs)}]
set followers {}
for {set i 0} {$i < $fcs(followers)} {incr i} {
    set j [expr {min($i, $fcs(followers) - 1 - $i)}]
    set p [expr {int(($j + 0.5) * $positions / $fcs(followers))}]
    lappend followers [expr {$i == $j ? $p : $positions - 1 - $p}]
}
if {2 * [tcl::mathop::+ {*}$followers] != $fcs(followers) * ($positions - 1)} {
    error "followers $followers are not centred among $positions quad units"
}
set roles [list dummy]
for {set unit 0} {$unit < $positions} {incr unit} {
    lappend roles [expr {$unit in $followers ? "follower" : "output"}]
}
lappend roles dummy

# slot columns: tail strip, mirror and cascode, quads, all ending at the source strips on edge
foreach side {n p} {
    set span($side) [expr {[dict get $dev(${side}quad) x1] - [dict get $dev(${side}quad) x0]}]
}
set edge [expr {max($mirror_l + $cascode_l + 1.92, $span(p) + 2.1, $span(n) + 1.02)}]
set mirror_x [expr {$edge - $cascode_l - 0.9 - $mirror_l / 2.0}]
set cascode_x [expr {$edge - $cascode_l / 2.0}]
set tail_strip [expr {$mirror_x - $mirror_l / 2.0 - 1.02}]
set nquad_strip [expr {$edge - $span(n) - 1.02}]
set pquad_strip [expr {$edge - $span(p) - 1.02}]
set pitch [expr {$edge + 1.62}]

# slot tracks of each slice and stack: OUT lies on the quads' west pads, so that an output's drain
# needs no wire over its gate, and a VCM shield goes between two tracks of other nets. The OUT
# track sits 0.19 um west of the pad centre, as far from the gate strips as the tap strip's metal1
# allows, to keep each output unit's drain wiring off its own gate
set lane_pitch 1.0
set out_offset 0.19
foreach name [array names ports] {
    lassign $ports($name) a b out outbn outbp
    foreach side {n p} outb [list $outbn $outbp] {
        set nets [dict create SHIELD VCM A $a B $b OUT $out OUTB $outb]
        set slice_nets($name,$side) $nets
        set lanes($name,$side) {}
        set last VCM
        foreach role {OUT OUTB A B} {
            set net [dict get $nets $role]
            if {$net ne $last && "VCM" ni [list $net $last]} {
                lappend lanes($name,$side) SHIELD
            }
            lappend lanes($name,$side) $role
            set last $net
        }
    }
}
foreach side {n p} {
    set pad_x($side) [expr {$edge - $span($side) - 0.145}]
}

# top-plate risers of the capacitor array cross only the nmos half of a slot, west of its tracks,
# and anywhere in a dummy slot
set riser_lane(slice) [list 0.7 [expr {$pad_x(n) - 1.5}]]
set riser_lane(dummy) [list 0.7 [expr {$edge - 0.7}]]

# the replica column lies west of slot 0 and the clamps east of the last slot
set replica_x [expr {$mirror_l / 2.0 + 2.0}]
set feed(PF) [expr {$replica_x + $mirror_l / 2.0 + 1.4}]
set feed(NF) [expr {$feed(PF) + 1.2}]
set strap(VSS) 1.0
set strap(VDD) 3.0
set replica [expr {$feed(NF) + 1.0}]
set clamps [expr {$replica + [llength $order] * $pitch}]
set width [expr {$clamps + 8}]

# rows from the bottom
set bus(VSS) 0.6
set bus(NB) 2.0
set bus(NC) 3.4
set y 4.4
set nband [list $y]
set ntail [stack {nmirror ncascode} $fcs(tail_units)]
lappend nband $y
set link [expr {$y + 0.1}]
set y [expr {$y + 0.8}]
lassign [quad_stack nquad $roles] nquad shields(n)
set nquad_top $y

# nmos drain cascodes between a VDD rail and the NF line
set rail(n) [expr {$y + 0.7}]
set y [expr {$y + 1.4}]
set ndrain [lindex [stack ndrain 1] 0]
set bus(NF) [expr {$y + 0.4}]
set y [expr {$y + 0.8}]

# signal buses, each between two VCM shields
set channel {LB ZB LA ZA IN}
set lines {VCM}
foreach net $channel {
    lappend lines $net VCM
}
set y [expr {$y + 2.0}]
set bus(VCM) {}
foreach net $lines {
    if {$net eq "VCM"} {
        lappend bus(VCM) $y
    } else {
        set bus($net) $y
    }
    set y [expr {$y + 1.5}]
}
set y [expr {$y + 0.8}]
set pwell [list $y]
lassign [quad_stack pquad $roles] pquad shields(p)
lappend pwell $y
set y [expr {$y + 2.0}]
set pband [list $y]

# pmos drain cascodes in the tail well, between a VSS rail and the PF line
set rail(p) [expr {$y + 0.7}]
set y [expr {$y + 1.4}]
set pdrain [lindex [stack pdrain 1] 0]
set bus(PF) [expr {$y + 0.4}]
set y [expr {$y + 1.2}]
set ptail_bottom $y
set ptail [stack {pmirror pcascode} $fcs(tail_units)]
lappend pband $y
set bus(PC) [expr {$y + 0.6}]
set bus(PB) [expr {$y + 2.0}]
set bus(VDD) [expr {$y + 3.4}]
set top [expr {$y + 4.4}]

# buses and the supply ties along them
foreach net {NB NC NF PF PC PB} {
    hwire m3 0 $clamps $bus($net) 0.8
}
foreach side {n p} {
    hwire m3 0 $clamps $rail($side) 0.8
}
foreach yb $bus(VCM) {
    hwire m3 0 $width $yb 0.8
}
foreach net $channel {
    hwire m3 $replica $width $bus($net) 0.8
}
tap p 0 [expr {$bus(VSS) - 0.21}] $width [expr {$bus(VSS) + 0.21}]
foreach layer {m1 m2 m3} {
    hwire $layer 0 $width $bus(VSS) 1.0
}
tap n 0 [expr {$bus(VDD) - 0.21}] $width [expr {$bus(VDD) + 0.21}]
hwire m1 0 $width $bus(VDD) 1.0
rect nwell -0.4 [expr {[lindex $pband 0] - 0.4}] [expr {$width + 0.4}] $top

# stack spans of the slot tracks, and the groups of rows between the shield lines. A lifted track
# leaves its stack on metal2 at lift
set lift(n) [expr {$nquad_top - 0.2}]
set lift(p) [expr {[lindex $pwell 0] + 0.2}]
foreach side {n p} rows [list $nquad $pquad] {
    set far($side) [expr {$side eq "n" ? [lindex $nquad 1] - 1 : [lindex $pquad end-1] + 1}]
    set edges [lsort -real [list $far($side) {*}$shields($side) $lift($side)]]
    set groups($side) {}
    foreach lo [lrange $edges 0 end-1] hi [lrange $edges 1 end] {
        set kind output
        foreach ym $rows role $roles {
            if {$ym > $lo && $ym < $hi && $role eq "follower"} {
                set kind follower
            }
        }
        lappend groups($side) $lo $hi $kind
    }
}

# slots
foreach name $order slot [lsearch -all $order *] {
    set x [expr {$replica + $slot * $pitch}]
    set xe [expr {$x + $edge}]
    set dummy [expr {$name eq "D"}]

    # supply strips, their contacts kept clear of the rows they join: vss from the bus to the
    # nquad strips, one of them at the slot's west edge for the last nquads of the slot before,
    # and vdd from the tails to the bus
    via via1 [expr {$x + $pitch / 2.0}] $bus(VSS)
    via via2 [expr {$x + $pitch / 2.0}] $bus(VSS)
    set xs [expr {$x + $tail_strip}]
    tap p $xs [expr {$bus(VSS) + 0.6}] [expr {$xs + 0.42}] [expr {$link - 0.3}]
    tap p [expr {$x + 0.2}] $link [expr {$x + max($tail_strip, $nquad_strip) + 0.42}] [expr {$link + 0.42}]
    foreach strip [list 0.2 $nquad_strip] {
        tap p [expr {$x + $strip}] [expr {$link + 0.72}] [expr {$x + $strip + 0.42}] $nquad_top
    }
    tap n $xs $ptail_bottom [expr {$xs + 0.42}] [expr {$bus(VDD) - 0.6}]
    vwire m1 [expr {$xs + 0.21}] $bus(VSS) [expr {$link + 0.21}] 0.34
    vwire m1 [expr {$x + $nquad_strip + 0.21}] $link [expr {$link + 1}] 0.34
    vwire m1 [expr {$xs + 0.21}] [expr {$bus(VDD) - 1}] $bus(VDD) 0.34

    # tails: mirror and cascode in a row, one row for each unit pair
    foreach side {n p} rows [list $ntail $ptail] {
        foreach ym $rows {
            place ${side}mirror [expr {$x + $mirror_x}] $ym
            place ${side}cascode [expr {$x + $cascode_x}] $ym
            lassign [pads ${side}mirror [expr {$x + $mirror_x}] $ym] - mw1 me0 - mg
            lassign [pads ${side}cascode [expr {$x + $cascode_x}] $ym] - cw1 ce0 ce1 cg
            hwire m1 [expr {$x + $tail_strip}] $mw1 $ym
            hwire m1 $me0 $cw1 $ym
            hwire m1 $ce0 [expr {$xe + 0.9}] $ym
            if {$dummy} {
                hwire m1 [expr {$x + $tail_strip}] $ce1 $ym
                hwire m1 [expr {$x + $tail_strip}] [expr {$mw1 + 0.3}] $mg 0.23
                hwire m1 [expr {$ce0 - 0.3}] [expr {$xe + 0.9}] $cg 0.23
            } else {
                via via1 [expr {$x + $mirror_x}] $mg
                via via1 [expr {$x + $cascode_x}] $cg
            }
        }
    }
    if {!$dummy} {
        foreach net {NB NC} tx [list $mirror_x $cascode_x] {
            vwire m2 [expr {$x + $tx}] [expr {$bus($net) - 0.2}] [expr {[lindex $nband 1] - 0.15}]
            via via2 [expr {$x + $tx}] $bus($net)
        }
        foreach net {PB PC} tx [list $mirror_x $cascode_x] {
            vwire m2 [expr {$x + $tx}] [expr {$ptail_bottom + 0.15}] [expr {$bus($net) + 0.2}]
            via via2 [expr {$x + $tx}] $bus($net)
        }
    }

    # source strips: SN to the nmos cascodes, SP with the quad well's tie
    vwire m1 [expr {$xe + 0.81}] [expr {[lindex $ntail 0] - 1}] [expr {[lindex $nquad end-1] + 0.16}] 0.34
    tap n [expr {$xe + 0.6}] [lindex $pwell 0] [expr {$xe + 1.02}] [lindex $pwell 1]
    tap n [expr {$x + $pquad_strip}] [lindex $pwell 0] [expr {$x + $pquad_strip + 0.42}] [lindex $pwell 1]
    vwire m1 [expr {$xe + 0.81}] [lindex $pwell 0] [expr {[lindex [pads pcascode 0 [lindex $ptail end]] 4] + 0.2}] 0.34
    rect nwell [expr {$x + $pquad_strip - 0.18}] [expr {[lindex $pwell 0] - 0.18}] \
        [expr {$xe + 1.2}] [expr {[lindex $pwell 1] + 0.18}]

    # source nodes keep the schematic's names, so that benches can probe them extracted
    if {!$dummy} {
        set seen($name) [expr {[info exists seen($name)] ? $seen($name) + 1 : 0}]
        set letter [string index abcdefghijklmnopqrstuvwxyz $seen($name)]
        set slice x[string tolower [string index $name 0]]_x[string index $name 1]$letter
        set sn [expr {([lindex $ntail 0] + [lindex $nquad end-1]) / 2.0}]
        set sp [expr {([lindex $pwell 0] + [lindex $pwell 1]) / 2.0}]
        foreach node {sn sp} {
            box values [grid [expr {$xe + 0.81}]]um [grid [set $node]]um [grid [expr {$xe + 0.81}]]um [grid [set $node]]um
            label ${slice}_$node c m1
        }
    }

    # quads: a dummy at each end, followers among the outputs
    foreach side {n p} rows [list $nquad $pquad] {
        set xq [expr {$xe - [dict get $dev(${side}quad) x1]}]
        if {!$dummy} {
            set nets $slice_nets($name,$side)
            set tracks {}
            set track {}
            foreach role $lanes($name,$side) lane [lsearch -all $lanes($name,$side) *] {
                set tx [expr {$x + $pad_x($side) + $lane * $lane_pitch - ($role eq "OUT" ? $out_offset : 0)}]
                lappend tracks $role [dict get $nets $role] $tx
                dict set track $role $tx
            }

            # a signal track that would cross the gates of another signal is lifted to metal3
            # over a metal2 shield on VCM
            set lifted {}
            foreach role {A OUTB B} crossed {B B A} {
                set net [dict get $nets $role]
                set gate [dict get $nets $crossed]
                if {$net in $channel && $gate in $channel && $net ne $gate} {
                    lappend lifted $role
                }
            }
        }
        foreach ym $rows role $roles {
            place ${side}quad $xq $ym
            lassign [pads ${side}quad $xq $ym] w0 w1 e0 e1 yg
            if {$dummy || $role eq "dummy"} {
                if {$side eq "p"} {
                    hwire m1 [expr {$x + $pquad_strip + 0.2}] [expr {$xe + 0.9}] $ym
                    hwire m1 [expr {$xe - 0.3}] [expr {$xe + 0.9}] $yg 0.23
                } else {
                    hwire m1 [expr {$x + $nquad_strip + 0.2}] $e1 $ym
                    hwire m1 [expr {$x + $nquad_strip + 0.2}] [expr {$w1 + 0.3}] $yg 0.23
                }
                continue
            }
            if {$role eq "output"} {
                via via1 [dict get $track OUT] $ym
                drop [dict get $track B] $yg [expr {"B" in $lifted}]
            } else {
                hwire m1 $w0 [dict get $track OUTB] $ym
                drop [dict get $track OUTB] $ym [expr {"OUTB" in $lifted}]
                drop [dict get $track A] $yg [expr {"A" in $lifted}]
            }
            hwire m1 $e0 [expr {$xe + 0.9}] $ym
        }
        if {$dummy} {
            continue
        }

        # shield lines on VCM, taken up at every VCM track
        set strip [set ${side}quad_strip]
        foreach ys $shields($side) {
            shield [expr {$x + $strip + 0.6}] [expr {$xe + 0.45}] $ys
            foreach {role net tx} $tracks {
                if {$net eq "VCM"} {
                    via via1 $tx $ys
                }
            }
        }

        # slot tracks to the channel, VCM tracks to every VCM line. A lifted track's shield covers
        # the groups of rows that it does not serve, tied to the shield lines at both ends
        foreach {role net tx} $tracks {
            if {$net in {DN DP}} {
                continue
            }
            set stops $bus($net)
            set near [expr {$side eq "n" ? [tcl::mathfunc::max {*}$stops] + 0.2 : [tcl::mathfunc::min {*}$stops] - 0.2}]
            if {$role in $lifted} {
                vwire m3 $tx $far($side) $lift($side)
                via via2 $tx $lift($side)
                vwire m2 $tx $lift($side) $near
                set covered [expr {$role eq "B" ? "follower" : "output"}]
                foreach {lo hi kind} $groups($side) {
                    if {$kind ne $covered} {
                        continue
                    }
                    set ends {}
                    foreach end [list $lo $hi] {
                        if {$end == $lift($side)} {
                            set end [expr {$end + ($side eq "n" ? -0.4 : 0.4)}]
                        } elseif {$end != $far($side)} {
                            via via1 $tx $end
                        }
                        lappend ends $end
                    }
                    vwire m2 $tx {*}$ends 0.6
                }
            } else {
                vwire m2 $tx $far($side) $near
            }
            # metal3 copies of the VCM tracks part the lifted tracks from each other
            if {$net eq "VCM" && $lifted ne ""} {
                vwire m3 $tx $far($side) $lift($side)
                foreach end [list $far($side) $lift($side)] {
                    via via2 $tx $end
                }
            }
            foreach yb $stops {
                via via2 $tx $yb
            }
        }

        # follower drains of FCS1 to the slice's own cascode east of its tracks, with its drain on
        # the rail and its gate on the NF or PF line
        if {[dict get $nets OUTB] in {DN DP}} {
            set ym [set ${side}drain]
            set tx [dict get $track OUTB]
            set xc [expr {$x + $pad_x($side) + [llength $lanes($name,$side)] * $lane_pitch + 1.0}]
            place ${side}drain $xc $ym
            lassign [pads ${side}drain $xc $ym] w0 w1 e0 e1 yg
            vwire m2 $tx [expr {[lindex $rows 1] - 1}] $ym
            via via1 $tx $ym
            hwire m1 $tx $w1 $ym
            set xd [expr {($e0 + $e1) / 2.0}]
            via via1 $xd $ym
            vwire m2 $xd $rail($side) $ym
            via via2 $xd $rail($side)
            set gate_line $bus([string toupper $side]F)
            via via1 $xc $yg
            vwire m2 $xc $yg $gate_line
            via via2 $xc $gate_line
        }
    }
}

# drawn n-well of one pmos quad, the figure for fcs(well_um2)
puts "pmos quad well [format %.0f [expr {($edge + 1.38 - $pquad_strip) * ([lindex $pwell 1] - [lindex $pwell 0] + 0.36)}]] um2"

# replica: a unit source into NF and a unit sink from PF, each with two diodes to VCM in the row
# of the cascodes that it biases, and the straps from the supply buses to the cascode rails
tap p 0.2 [expr {$bus(VSS) + 0.6}] 0.62 $bus(NF)
vwire m1 0.41 $bus(VSS) [expr {$bus(VSS) + 1}] 0.34
tap n 0.2 $ptail_bottom 0.62 [expr {$bus(VDD) - 0.6}]
vwire m1 0.41 [expr {$bus(VDD) - 1}] $bus(VDD) 0.34
vwire m2 $strap(VSS) $bus(VSS) $rail(p)
via via2 $strap(VSS) $rail(p)
via via1 $strap(VDD) $bus(VDD)
vwire m2 $strap(VDD) $rail(n) $bus(VDD)
via via2 $strap(VDD) $rail(n)
foreach {kind ym bias gate} [list nmirror [lindex $ntail 0] PF NB pmirror [lindex $ptail 0] NF PB] {
    place $kind $replica_x $ym
    lassign [pads $kind $replica_x $ym] - w1 e0 - yg
    hwire m1 0.2 $w1 $ym
    hwire m1 $e0 $feed($bias) $ym
    via via1 $feed($bias) $ym
    vwire m2 $feed($bias) $bus($bias) $ym
    via via2 $feed($bias) $bus($bias)
    via via1 $replica_x $yg
    vwire m2 $replica_x $bus($gate) $yg
    via via2 $replica_x $bus($gate)
}
foreach side {n p} vcm [list [lindex $bus(VCM) 0] [lindex $bus(VCM) end]] {
    set ym [set ${side}drain]
    set line $bus([string toupper $side]F)
    foreach xd {6.0 9.0} {
        place ${side}drain $xd $ym
        lassign [pads ${side}drain $xd $ym] w0 w1 e0 e1 yg
        rect m1 [expr {$xd + 0.3}] $ym $e1 [expr {$yg + 0.115}]
        via via1 $xd $yg
        vwire m2 $xd $yg $line
        via via2 $xd $line
        set xv [expr {($w0 + $w1) / 2.0}]
        via via1 $xv $ym
        vwire m2 $xv $ym $vcm
        via via2 $xv $vcm
    }
}

# clamps: X tracks to the west, VCM to the east, gates between, a substrate tie for the last nquads
tap p [expr {$clamps + 0.2}] [expr {$bus(VSS) + 0.6}] [expr {$clamps + 0.62}] $nquad_top
vwire m1 [expr {$clamps + 0.41}] $bus(VSS) [expr {$bus(VSS) + 1}] 0.34
tap n [expr {$clamps + 0.2}] [lindex $pband 0] [expr {$clamps + 0.62}] [expr {$bus(VDD) - 0.6}]
vwire m1 [expr {$clamps + 0.41}] [expr {$bus(VDD) - 1}] $bus(VDD) 0.34
set clamp_x [expr {$clamps + 5.5}]
set y [lindex $nband 0]
set nclamp [stack nclamp 4]
set y [lindex $pband 0]
set pclamp [stack pclamp 4]
set clamp_lanes {ZA VCM LA VCM ZB VCM LB}
foreach net [concat $clamp_lanes VCM] tx {1.0 1.5 2.0 2.5 3.0 3.5 4.0 7.0} {
    vwire m2 [expr {$clamps + $tx}] [expr {[lindex $nclamp 0] - 1}] [expr {[lindex $pclamp end] + 1}]
    foreach yb $bus($net) {
        via via2 [expr {$clamps + $tx}] $yb
    }
}
foreach side {n p} rows [list $nclamp $pclamp] {
    foreach ym $rows net {ZA LA ZB LB} {
        place ${side}clamp $clamp_x $ym
        lassign [pads ${side}clamp $clamp_x $ym] w0 w1 e0 e1 yg
        set tx [expr {$clamps + 1.0 + 0.5 * [lsearch $clamp_lanes $net]}]
        hwire m1 $tx $w1 $ym
        via via1 $tx $ym
        hwire m1 $e0 [expr {$clamps + 7.0}] $ym
        via via1 [expr {$clamps + 7.0}] $ym
        via via1 $clamp_x $yg
    }
    vwire m2 $clamp_x [expr {[lindex $rows 0] - 1}] [expr {[lindex $rows end] + 1}]
}

# capacitor arrays: sections A and B side by side, C1 beside C2, in a ring of dummies
set cap_w 0
set cap_l 0
set total 0
foreach name $core_caps(names) {
    dict with core_caps($name) {
        set cap_w [expr {max($cap_w, $w)}]
        set cap_l [expr {max($cap_l, $l)}]
        incr total $units
    }
}
set core_caps(dummy) [dict create node VSS w $cap_w l $cap_l]
set px [expr {$cap_w + 3.0}]
set py [expr {$cap_l + 3.0}]
set columns [expr {int($width / $px)}]
set rows [expr {int(ceil(double($total) / ($columns - 2))) + 2}]

# column by column: C1 of a section between the halves of its C2, spare units at both ends
set spare [expr {($columns - 2) * ($rows - 2) - $total}]
set fill [lrepeat [expr {$spare / 2}] dummy]
foreach {c1 c2} $core_caps(names) {
    set n1 [dict get $core_caps($c1) units]
    set n2 [dict get $core_caps($c2) units]
    lappend fill {*}[lrepeat [expr {$n2 / 2}] $c2] {*}[lrepeat $n1 $c1] {*}[lrepeat [expr {$n2 - $n2 / 2}] $c2]
}
for {set column 0} {$column < $columns} {incr column} {
    set found {}
    for {set row 0} {$row < $rows} {incr row} {
        set name dummy
        if {$column > 0 && $column < $columns - 1 && $row > 0 && $row < $rows - 1} {
            set index [expr {($column - 1) * ($rows - 2) + $row - 1}]
            if {$index < [llength $fill]} {
                set name [lindex $fill $index]
            }
        }
        set placed($column,$row) $name
        if {$name ne "dummy" && $name ni $found} {
            lappend found $name
        }
    }
    if {[llength $found] > 2} {
        error "column $column holds $found; a column may hold two nodes"
    }
    lassign $found first($column) second($column)
}

# column gaps: a column's first node from the top takes the gap west of it, a second node the gap
# east of it, where the next column's first node must be the same
for {set gap 1} {$gap < $columns} {incr gap} {
    set west $second([expr {$gap - 1}])
    set east $first($gap)
    if {$west ne "" && $east ne "" && $west ne $east} {
        error "gap $gap would carry both $west and $east"
    }
    set carries($gap) [expr {$east ne "" ? $east : $west}]
}

# units, each contacted into the gap that carries its node
set cap_top -1.2
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set name $placed($column,$row)
        set side [expr {$name eq "dummy" ? "n" : ($name eq $first($column) ? "w" : "e")}]
        set cell okestag_mim_${name}_$side
        dict with core_caps($name) {
            if {$cell ni [cellname list allcells]} {
                mim_unit $cell $w $l $side [expr {$px / 2.0}]
            }
            set ux [expr {($column + 0.5) * $px}]
            set uy [expr {$cap_top - ($row + 0.5) * $py}]
            getcell $cell child 0 0 parent [grid $ux]um [grid $uy]um
            if {$side ne "n"} {
                set gap [expr {$side eq "w" ? $column : $column + 1}]
                set contact [expr {$uy + $l / 2.0 - 0.26}]
                set low($gap) [expr {[info exists low($gap)] ? min($low($gap), $contact) : $contact}]
            }
        }
    }
}

# risers: in the top dummy row each gap's metal5 jogs on metal4 to the nearest place clear of the
# slots' signal wires, 10 um from a riser of another node, and runs up to just below its bus
set jog [expr {$cap_top - 0.5 * $py}]
set last {}
foreach gap [lsort -integer [array names low]] {
    set node [dict get $core_caps($carries($gap)) node]
    set xg [expr {$gap * $px}]
    set floor -1e9
    if {$last ne ""} {
        lassign $last last_gap last_x last_node last_hi
        set floor [expr {$last_x + ($node eq $last_node ? 3.2 : 10.0)}]
    }
    set best {}
    foreach name $order slot [lsearch -all $order *] {
        lassign $riser_lane([expr {$name eq "D" ? "dummy" : "slice"}]) a b
        set a [expr {max($replica + $slot * $pitch + $a, $floor)}]
        set b [expr {$replica + $slot * $pitch + $b}]
        if {$a > $b} {
            continue
        }
        set t [expr {min(max($xg, $a), $b)}]
        if {$best eq "" || abs($t - $xg) < abs($best - $xg)} {
            set best $t
        }
    }
    if {$best eq ""} {
        error "no riser place for the top plates in gap $gap"
    }
    set lo [expr {min($xg, $best) - 0.8}]
    if {$last ne "" && $lo < $last_hi + 1.6} {
        error "the risers of gaps $last_gap and $gap cross"
    }
    set last [list $gap $best $node [expr {max($xg, $best) + 0.8}]]

    # a jog shorter than two via4 pads stays on metal5, so that the pads do not crowd each other
    vwire m5 $xg [expr {$low($gap) - 0.8}] $jog 1.6
    if {abs($best - $xg) >= 3.2} {
        via via4 $xg $jog
        hwire m4 [expr {min($xg, $best)}] [expr {max($xg, $best)}] $jog 0.8
        via via4 $best $jog
    } elseif {$best != $xg} {
        hwire m5 [expr {min($xg, $best) - 0.8}] [expr {max($xg, $best) + 0.8}] $jog 1.6
    }
    vwire m5 $best $jog [expr {$bus($node) - 1.5}] 1.6
    via via4 $best [expr {$bus($node) - 1.5}]
    vwire m4 $best [expr {$bus($node) - 1.5}] $bus($node) 0.8
    via via3 $best $bus($node)
}
set cap_bottom [expr {$cap_top - $rows * $py}]
rect m3 [expr {$px / 2.0 - $cap_w / 2.0 - 0.3}] [expr {$cap_bottom + ($py - $cap_l) / 2.0 - 0.3}] \
    [expr {($columns - 0.5) * $px + $cap_w / 2.0 + 0.3}] $bus(VSS)

# ports, in the order of the schematic
set bus(CLAMP) [expr {[lindex $nclamp 0] - 0.8}]
set bus(CLAMPB) [expr {[lindex $pclamp end] + 0.8}]
foreach {net layer} {IN m3 ZB m3 VCM m3 NB m3 NC m3 PB m3 PC m3 CLAMP m2 CLAMPB m2 VDD m1 VSS m1} {
    set x [expr {$layer eq "m2" ? $clamp_x : ($net in $channel ? $replica + 0.4 : 0.4)}]
    set yb [lindex $bus($net) 0]
    box values [grid $x]um [grid $yb]um [grid $x]um [grid $yb]um
    label $net c $layer
}

file mkdir [file join $root build layout]
select top cell
gds write [file join $root build layout okestag_core.gds]
quit -noprompt
