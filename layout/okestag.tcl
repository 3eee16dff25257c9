set root [file dirname [file dirname [file normalize [info script]]]]

proc grid {value} {
    expr {round($value * 200) / 200.0}
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc via {type x y} {
    if {$type eq "via4"} {
        rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    set half [dict get {via1 0.16 via2 0.2 via3 0.2 via4 0.6} $type]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a horizontal metal3 wire, kept in a list so that wires of two nets can be checked apart
proc stub {net x0 x1 y} {
    global stubs
    lassign [list [expr {min($x0, $x1) - 0.4}] [expr {max($x0, $x1) + 0.4}]] x0 x1
    foreach other $stubs {
        lassign $other other_net a b c
        if {$other_net ne $net && $x0 < $b + 0.3 && $a < $x1 + 0.3 && abs($c - $y) < 1.1} {
            error "metal3 of $net at y $y runs into $other_net at y $c"
        }
    }
    lappend stubs [list $net $x0 $x1 $y]
    rect m3 $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
}

# outline and pins of a leaf, in its own um
proc outline {cell} {
    load $cell
    select top cell
    return [box values]
}

# every label's box, read before the top cell exists
proc labels {cell names} {
    global label
    load $cell
    select top cell
    foreach name $names {
        box values -1um -1um -1um -1um
        findlabel $name
        set label($cell,$name) [box values]
        if {$label($cell,$name) eq {-1 -1 -1 -1}} {
            error "$cell has no label $name"
        }
    }
}

drc off
units microns
foreach leaf {okestag_core okestag_bias okestag_buffer} {
    gds read [file join $root build layout $leaf.gds]
}
set stubs {}
labels okestag_core {VDD VSS IN ZB VCM NB NC PB PC CLAMP CLAMPB}
labels okestag_bias {VDD VSS IBIAS PD TRIM2 TRIM1 TRIM0 NB NC PB PC PDB CLAMP CLAMPB}
labels okestag_buffer {VDD VSS INP INN OUT NB NC PDB CLAMP CLAMPB VCM}

# floorplan: the bias tree west of the core on a routing channel, bottoms level, and the buffer
# mirrored over the core's west end, so that both face the channel with their pins
set channel 32.0
lassign [outline okestag_core] cx0 cy0 cx1 cy1
lassign [outline okestag_bias] bx0 by0 bx1 by1
lassign [outline okestag_buffer] fx0 fy0 fx1 fy1
set place(okestag_core) {0 0 0}
set place(okestag_bias) [list [expr {-$channel - $bx1}] [expr {$cy0 - $by0}] 0]
set place(okestag_buffer) [list [expr {2.0 + $fx1}] [expr {$cy1 + 9.0 - $fy0}] 1]
set west [expr {-$channel - ($bx1 - $bx0) - 2.0}]
set south [expr {$cy0 - 2.0}]

cellname create okestag
load okestag
foreach leaf {okestag_core okestag_bias okestag_buffer} {
    lassign $place($leaf) dx dy mirrored
    getcell $leaf [expr {$mirrored ? "h" : "0"}] child 0 0 parent [grid $dx]um [grid $dy]um
}

# a leaf's point in the macro's um
proc to_macro {leaf x y} {
    global place
    lassign $place($leaf) dx dy mirrored
    return [list [grid [expr {$mirrored ? $dx - $x : $dx + $x}]] [grid [expr {$dy + $y}]]]
}

proc at {leaf name} {
    global label
    lassign $label($leaf,$name) x0 y0 x1 y1
    return [to_macro $leaf [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# channel tracks on metal4, west to east: two supply trunks, then one track a signal
set trunk(VDD) [expr {-$channel + 1.5}]
set trunk(VSS) [expr {-$channel + 4.5}]
set order {PDB CLAMP CLAMPB NB NC PB PC VCM OUT ZB IN}
foreach net $order index [lsearch -all $order *] {
    set track($net) [expr {-$channel + 7.5 + 2.0 * $index}]
}

# each signal's ends: a leaf pin reached by a metal3 stub, or the level where the track leaves
set ends {
    NB {{okestag_bias NB} {okestag_buffer NB} {okestag_core NB}}
    NC {{okestag_bias NC} {okestag_buffer NC} {okestag_core NC}}
    PB {{okestag_bias PB} {okestag_core PB}}
    PC {{okestag_bias PC} {okestag_core PC}}
    PDB {{okestag_bias PDB} {okestag_buffer PDB}}
    CLAMP {{okestag_bias CLAMP} {okestag_buffer CLAMP} {north 4.0}}
    CLAMPB {{okestag_bias CLAMPB} {okestag_buffer CLAMPB} {north 6.5}}
    VCM {{okestag_buffer VCM} {okestag_core VCM} {south 0}}
    OUT {{okestag_buffer OUT} {okestag_buffer INN} {south 0}}
    ZB {{okestag_buffer INP} {okestag_core ZB}}
    IN {{okestag_core IN} {south 0}}
}
foreach {net list} $ends {
    set x $track($net)
    set levels {}
    foreach end $list {
        lassign $end leaf name
        switch $leaf {
            north {
                set y [expr {$cy1 + $name}]
                via via3 $x $y
            }
            south {
                set y $south
            }
            okestag_core {
                lassign [at $leaf $name] px y
                if {$net in {IN ZB}} {
                    # over the core on metal5, down west of its top-plate riser, which occupies metal5 at x 25.5
                    via via4 $x $y
                    rect m5 $x [expr {$y - 0.85}] 22.5 [expr {$y + 0.85}]
                    via via4 22.5 $y
                    rect m4 22.5 [expr {$y - 0.4}] [expr {$px + 0.4}] [expr {$y + 0.4}]
                    via via3 $px $y
                } else {
                    stub $net $x 1.0 $y
                    via via3 $x $y
                }
            }
            default {
                lassign [at $leaf $name] px y
                stub $net $px $x $y
                via via3 $x $y
            }
        }
        lappend levels $y
    }
    set low($net) [tcl::mathfunc::min {*}$levels]
    rect m4 [expr {$x - 0.4}] [expr {$low($net) - 0.4 * ($low($net) > $south)}] \
        [expr {$x + 0.4}] [expr {[tcl::mathfunc::max {*}$levels] + 0.4}]
}

# clamp controls over the core's north edge to its east end, where they come down on metal2
set y [expr {$cy1 + 4.0}]
stub CLAMP $track(CLAMP) [expr {$cx1 + 2.3}] $y
via via3 [expr {$cx1 + 2.3}] $y
# the vias land inside the clamp lines' short metal2 strips, whose labels sit near one end
lassign [at okestag_core CLAMP] px py
set py [expr {$py + 0.9}]
rect m4 [expr {$cx1 + 1.9}] [expr {$py - 0.4}] [expr {$cx1 + 2.7}] [expr {$y + 0.4}]
rect m4 [expr {$px - 0.2}] [expr {$py - 0.4}] [expr {$cx1 + 2.7}] [expr {$py + 0.4}]
via via3 $px $py
via via2 $px $py
rect m3 [expr {$px - 0.2}] [expr {$py - 0.4}] [expr {$px + 0.2}] [expr {$py + 0.4}]

set y [expr {$cy1 + 6.5}]
stub CLAMPB $track(CLAMPB) [lindex [at okestag_core CLAMPB] 0] $y
lassign [at okestag_core CLAMPB] px py
set py [expr {$py - 1.5}]
via via3 $px $y
rect m4 [expr {$px - 0.4}] [expr {$py - 0.4}] [expr {$px + 0.4}] [expr {$y + 0.4}]
via via3 $px $py
via via2 $px $py
rect m3 [expr {$px - 0.2}] [expr {$py - 0.4}] [expr {$px + 0.2}] [expr {$py + 0.4}]

# supplies: trunks on metal4, the leaves' rails and the core's buses tied on by via stacks
set top [expr {$cy1 + 2.0}]
foreach leaf {okestag_bias okestag_buffer} {
    foreach net {VDD VSS} {
        lassign $label($leaf,$net) r0 s0 r1 s1
        lassign [to_macro $leaf $r0 $s0] a y0
        lassign [to_macro $leaf $r1 $s1] b y1
        set y [grid [expr {($y0 + $y1) / 2.0}]]
        set top [expr {max($top, $y + 1.0)}]
        set end [expr {0.5 * ($a + $b) > 0 ? min($a, $b) : max($a, $b)}]
        foreach layer {m1 m2} {
            rect $layer $end [expr {$y - 0.5}] [expr {$trunk($net) + ($end < $trunk($net) ? 1.0 : -1.0)}] [expr {$y + 0.5}]
        }
        stub $net $trunk($net) $trunk($net) $y
        foreach type {via1 via2 via3} {
            via $type $trunk($net) $y
        }
    }
}
lassign [at okestag_core VDD] px y
rect m1 $trunk(VDD) [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
stub VDD $trunk(VDD) $trunk(VDD) $y
foreach type {via1 via2 via3} {
    via $type $trunk(VDD) $y
}
# the core's VSS is the metal3 plate under its capacitor arrays, which reaches its west edge
set y -8.0
stub VSS $trunk(VSS) 1.0 $y
via via3 $trunk(VSS) $y
foreach net {VDD VSS} {
    rect m4 [expr {$trunk($net) - 1.0}] $south [expr {$trunk($net) + 1.0}] $top
}

# the bias tree's control inputs run west to the macro's edge
foreach net {IBIAS PD TRIM2 TRIM1 TRIM0} {
    lassign [at okestag_bias $net] px py
    stub $net $west $px $py
}

# ports, in the order of the schematic, on metal at the macro's edge
set index 1
foreach net {VDD VSS VCM IBIAS IN OUT PD TRIM2 TRIM1 TRIM0} {
    if {[info exists trunk($net)]} {
        box values [grid [expr {$trunk($net) - 1.0}]]um [grid $south]um [grid [expr {$trunk($net) + 1.0}]]um [grid [expr {$south + 1.0}]]um
        label $net c m4
    } elseif {[info exists track($net)]} {
        box values [grid [expr {$track($net) - 0.4}]]um [grid $south]um [grid [expr {$track($net) + 0.4}]]um [grid [expr {$south + 1.0}]]um
        label $net c m4
    } else {
        lassign [at okestag_bias $net] px py
        box values [grid [expr {$west - 0.4}]]um [grid [expr {$py - 0.4}]]um [grid [expr {$west + 0.6}]]um [grid [expr {$py + 0.4}]]um
        label $net c m3
    }
    port make $index
    incr index
}

# the macro's origin at its lower left corner, as a chip team places it
select top cell
box values {*}[lmap value [box values] {set value ${value}um}]
select area
move to 0um 0um
select clear

select top cell
gds write [file join $root build layout okestag.gds]
quit -noprompt
