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

proc hwire {layer x0 x1 y {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.2}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc via {type x y} {
    set half [dict get {via1 0.16 via2 0.2} $type]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# tap strip of kind n or p, contacted up to metal1
proc tap {kind x0 y0 x1 y1} {
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    foreach layer [list locali ${kind}sc m1 mcon] inset {0.04 0.12 0.04 0.12} {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# poly contact taken up to metal1
proc polycon {x y} {
    rect poly [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# device table: name, kit model, w, l, west pad, gate, east pad, body
set devices {}
proc unit {name model w l west gate east body} {
    global devices
    dict set devices $name [list $model $w $l $west $gate $east $body]
}

# series stack from top to bottom, internal nodes prefix1, prefix2, ...
proc chain {name model w l count top gate bottom prefix body} {
    for {set i 1} {$i <= $count} {incr i} {
        set west [expr {$i == 1 ? $top : "$prefix[expr {$i - 1}]"}]
        set east [expr {$i == $count ? $bottom : "$prefix$i"}]
        unit $name$i $model $w $l $west $gate $east $body
    }
}

set n nfet_01v8
set p pfet_01v8

# reference and trim sets: a mirror under a cascode for every unit
for {set i 1} {$i <= 21} {incr i} {
    foreach family {A B} drain {PBD PM} {
        set bit [expr {$i <= 14 ? "" : ($i == 15 ? 0 : ($i <= 17 ? 1 : 2))}]
        set middle x[string tolower $family]$bit
        unit XM${family}M$i $n 5 20 $middle NR VSS VSS
        unit XM${family}C$i $n 5 4 $drain [expr {$bit eq "" ? "IN" : "CG$bit"}] $middle VSS
    }
    if {$i <= 18} {
        unit XMRM$i $n 5 20 NR NR VSS VSS
        unit XMRC$i $n 5 4 IN IN NR VSS
    }
}
unit DM $n 5 20 VSS VSS VSS VSS
unit DC $n 5 4 VSS VSS VSS VSS

# feeders and diode lines, units of 5/20 under 5/4
proc feeder {prefix count model middle gate bias drain supply} {
    for {set i 1} {$i <= $count} {incr i} {
        unit XM${prefix}M$i $model 5 20 $middle $gate $supply $supply
        unit XM${prefix}C$i $model 5 4 $drain $bias $middle $supply
    }
}
feeder NB 12 $n zb NBD NC NBD VSS
feeder NW 4 $n znw NBD NC nbw VSS
feeder RN 1 $n zr NBD NC RN VSS
feeder PB 4 $p yb PBD PC PBD VDD
feeder PM 4 $p ym PM PC PM VDD
feeder FN 12 $p yf PM PC NBD VDD
feeder FC 4 $p yg PM PC NC VDD
feeder PW 4 $p ypw PBD PC pbw VDD
feeder RP 1 $p yr PBD PC RP VDD

# the 40/20 under 40/4 PC feeder as eight parallel units of the reference's size
feeder FP 8 $n xc NR IN PC VSS

# stacked diode lines and the slow inverters
chain XMGN $n 0.84 10 9 NC NC VSS ncs VSS
chain XMGNB $n 0.84 10 9 NC NC VSS ncb VSS
chain XMGP $p 0.42 10 4 PC PC VDD pcs VDD
chain XMVN $n 0.42 10 4 RNB RN VSS rnn VSS
chain XMVP $p 0.42 10 4 RNB RN VDD rnp VDD
chain XMDN $n 0.42 10 4 CLAMP RP nd ndn VSS
chain XMDP $p 0.42 10 4 CLAMP RP VDD ndp VDD
chain XMWB $p 0.42 10 4 IN BOOSTB VDD boost VDD
unit XMDN5 $n 0.42 10 nd RNB VSS VSS
unit XMDP5 $p 0.42 10 CLAMP RNB VDD VDD

# PD and trim logic, PD pulls and switches
foreach {name model w l west gate east} {
    XMIPP p 1.68 1 PDB PD VDD  XMIPN n 0.84 1 PDB PD VSS
    XMIXP p 0.84 1 PDX PDB VDD  XMIXN n 0.42 1 PDX PDB VSS
    XMT2AP p 0.84 1 T2B TRIM2 VDD  XMT2AN n 0.42 1 T2B TRIM2 VSS
    XMT2BP p 0.84 1 T2 T2B VDD  XMT2BN n 0.42 1 T2 T2B VSS
    XMT1AP p 0.84 1 T1B TRIM1 VDD  XMT1AN n 0.42 1 T1B TRIM1 VSS
    XMT1BP p 0.84 1 T1 T1B VDD  XMT1BN n 0.42 1 T1 T1B VSS
    XMT0AP p 0.84 1 T0B TRIM0 VDD  XMT0AN n 0.42 1 T0B TRIM0 VSS
    XMT0BP p 0.84 1 T0 T0B VDD  XMT0BN n 0.42 1 T0 T0B VSS
    XMG2P p 0.84 1 CG2 T2B IN  XMG2N n 0.42 1 CG2 T2 IN  XMG2Z n 0.42 1 CG2 T2B VSS
    XMG1P p 0.84 1 CG1 T1B IN  XMG1N n 0.42 1 CG1 T1 IN  XMG1Z n 0.42 1 CG1 T1B VSS
    XMG0P p 0.84 1 CG0 T0B IN  XMG0N n 0.42 1 CG0 T0 IN  XMG0Z n 0.42 1 CG0 T0B VSS
    XMSWP p 1 1 IN PDX IBIAS  XMSWN n 1 1 IN PDB IBIAS
    XMUPB p 0.42 2 PBD PDB VDD  XMUPC p 0.42 2 PC PDB VDD  XMUPM p 0.42 2 PM PDB VDD
    XMZIN n 0.42 2 IN PDX VSS  XMZNR n 0.42 2 NR PDX VSS  XMZNB n 0.42 2 NBD PDX VSS
    XMZNC n 0.42 2 NC PDX VSS
    XMRST n 0.42 1 RP PDX VSS  XMSET p 0.42 1 RN PDB VDD
    XMCP p 0.84 1 CLAMPB CLAMP VDD  XMCN n 0.42 1 CLAMPB CLAMP VSS
    XMWP p 0.42 1 BOOSTDET PDB VDD
    XMWGP1 p 0.42 1 BOOSTB BOOSTDET VDD  XMWGP2 p 0.42 1 BOOSTB PDB VDD
    XMWGN1 n 0.42 1 BOOSTB BOOSTDET boostn  XMWGN2 n 0.42 1 boostn PDB VSS
    XMPBR n 0.42 2 PBDET PDX VSS  XMPBQS n 0.42 1 PBDET PBBOOST pbq
    XMPBG1 p 0.42 1 pbg PDX VDD  XMPBG2 p 0.42 1 PBBOOST PBDET pbg
    XMPBG3 n 0.42 1 PBBOOST PDX VSS  XMPBG4 n 0.42 1 PBBOOST PBDET VSS
    XMPBS n 0.42 1 PBD PBBOOST pbk
    XMPWS n 0.42 1 pbw CLAMP PBD  XMNWS n 0.42 1 nbw CLAMP PBD
} {
    unit $name [set $model] $w $l $west $gate $east [expr {$model eq "p" ? "VDD" : "VSS"}]
}

# NB power-down pull, in a p-well of its own on NBD
unit XMZNBL $n 0.42 0.5 NB PDX NBD NBD

# detector and boost sink
unit XMWD $n 5 20 BOOSTDET NR VSS VSS
unit XMPBD $p 5 20 PBDET PBD VDD VDD
unit XMPBQ $n 2.5 20 pbq NR VSS VSS
unit XMPBQ1 $n 2.5 20 PBDET NR VSS VSS
unit XMPBK $n 10 1 pbk NBD VSS VSS

# pseudo-resistors in n-wells on their own nodes
unit XMFNA $p 0.42 1 XN XN NBD NBD
unit XMFNB $p 0.42 1 NB XN XN NBD
unit XMFNS pfet_01v8_lvt 0.42 0.35 NB CLAMPB NBD NBD
unit XMFPA $p 0.42 1 XP XP PBD PBD
unit XMFPB $p 0.42 1 PB XP XP PBD
unit XMFPS pfet_01v8_lvt 0.42 0.35 PB CLAMPB PBD PBD

# ramp capacitors in accumulation, in a well on VSS
unit XMCRN $p 8 5 VSS RN VSS VSS
unit XMCRP $p 8 5 VSS RP VSS VSS

# common-centroid map of the reference and trim units, row 0 at the bottom: R reference, A and B
# fixed trim units, a0 to b2 the switched units of each bit. Every group is point-symmetric about
# the centre except a0 and b0, one unit each, which sit on the two cells next to it.
set map {
    {R A B A B R B R B R}
    {R A B A b2 R B R B A}
    {R R b2 b1 a0 a1 a2 a2 A A}
    {A A a2 a2 a1 b0 b1 b2 R R}
    {A B R B R b2 A B A R}
    {R B R B R B A B A R}
}
set centre [expr {([llength [lindex $map 0]] - 1) / 2.0}]
foreach group {R A B a0 a1 a2 b0 b1 b2} {
    set sum_x 0
    set sum_y 0
    set count 0
    foreach cells $map row [lsearch -all $map *] {
        foreach cell $cells column [lsearch -all $cells *] {
            if {$cell eq $group} {
                set sum_x [expr {$sum_x + $column}]
                set sum_y [expr {$sum_y + $row}]
                incr count
            }
        }
    }
    set dx [expr {$sum_x / double($count) - $centre}]
    set dy [expr {$sum_y / double($count) - ([llength $map] - 1) / 2.0}]
    if {$count > 1 && (abs($dx) > 1e-9 || abs($dy) > 1e-9)} {
        error "group $group is off the array centre by $dx, $dy"
    }
}

# unit names in map order, each group taking its devices in turn
set next [dict create R 1 A 1 B 1 a0 15 a1 16 a2 18 b0 15 b1 16 b2 18]
set array_rows {}
foreach cells $map {
    set mirrors {}
    set cascodes {}
    foreach cell $cells {
        set family [string toupper [string index $cell 0]]
        set i [dict get $next $cell]
        dict incr next $cell
        lappend mirrors XM${family}M$i
        lappend cascodes XM${family}C$i
    }

    # dummies at both ends, taps at the ends and between the groups of three and four
    foreach name {mirrors cascodes} dummy {DM DC} {
        set items [list tap:VSS $dummy]
        foreach unit [set $name] k [lsearch -all [set $name] *] {
            if {$k in {3 7}} {
                lappend items tap:VSS
            }
            lappend items $unit
        }
        lappend items $dummy tap:VSS
        set $name $items
    }
    lappend array_rows [list n $mirrors] [list n $cascodes]
}

proc names {prefix from to} {
    set list {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend list $prefix$i
    }
    return $list
}

# rows from the bottom: the wake and ready logic in an nmos and a pmos row, its nA-driven detector,
# ramp and gate nodes kept short at the rows' west ends; then the rest of the logic, the nmos lines,
# the unit arrays, and the pmos lines under the VDD rail. A row is its kind and items, and rows in
# one stack share their column widths
# a feeder stack: its mirror row under its cascode row, a tap after every four units and every group
proc feeder_rows {kind tap groups} {
    foreach level {M C} {
        set items tap:$tap
        foreach {prefix count} $groups {
            foreach unit [names XM$prefix$level 1 $count] k [lsearch -all [names x 1 $count] *] {
                if {$k > 0 && $k % 4 == 0} {
                    lappend items tap:$tap
                }
                lappend items $unit
            }
            lappend items tap:$tap
        }
        set rows($level) [list $kind $items]
    }
    return [list $rows(M) $rows(C)]
}

set stacks {}
lappend stacks [list [list n [concat tap:VSS XMWD XMWGN1 XMWGN2 tap:VSS XMPBQ1 XMPBQ XMPBQS XMPBR XMPBG4 XMPBG3 \
    XMPBS XMPBK tap:VSS XMRNC1 XMRNM1 tap:VSS XMRST [names XMVN 1 4] tap:VSS [names XMDN 1 5] tap:VSS]]]
lappend stacks [list [list p [concat tap:VDD XMWGP1 XMWP XMWGP2 [names XMWB 1 4] tap:VDD XMPBD XMPBG2 XMPBG1 tap:VDD \
    XMRPC1 XMRPM1 tap:VDD XMSET [names XMVP 1 4] tap:VDD [names XMDP 1 4] XMDP5 tap:VDD \
    gap tap:VSS XMCRN XMCRP tap:VSS]]]
lappend stacks [list [list n {tap:VSS XMIPN XMIXN XMT2AN XMT2BN XMT1AN XMT1BN XMT0AN XMT0BN tap:VSS
    XMG2N XMG2Z XMG1N XMG1Z XMG0N XMG0Z XMSWN tap:VSS XMZIN XMZNR XMZNB XMZNC XMCN tap:VSS XMPWS XMNWS tap:VSS
    pocket:XMZNBL}]]
lappend stacks [list [list p [concat tap:VDD XMIPP XMIXP XMT2AP XMT2BP XMT1AP XMT1BP XMT0AP XMT0BP tap:VDD \
    XMG2P XMG1P XMG0P XMSWP XMUPB XMUPC XMUPM XMCP tap:VDD [names XMGP 1 4] tap:VDD \
    gap tap:NBD XMFNA XMFNB XMFNS tap:NBD gap tap:PBD XMFPA XMFPB XMFPS tap:PBD]]]
lappend stacks [list [list n [concat tap:VSS [names XMGN 1 9] tap:VSS [names XMGNB 1 9] tap:VSS]]]
foreach groups {{NB 12} {FP 8 NW 4}} {
    lappend stacks [feeder_rows n VSS $groups]
}
foreach {mirror cascode} $array_rows {
    lappend stacks [list $mirror $cascode]
}
foreach groups {{PB 4 PM 4 FC 4} {FN 12} {PW 4}} {
    lappend stacks [feeder_rows p VDD $groups]
}

# every device of the table is placed exactly once
set placed {}
foreach stack $stacks {
    foreach row $stack {
        foreach item [lindex $row 1] {
            regsub {^pocket:} $item {} item
            if {[dict exists $devices $item] && $item ni {DM DC}} {
                lappend placed $item
            }
        }
    }
}
if {[llength $placed] != [dict size $devices] - 2 || [llength [lsort -unique $placed]] != [llength $placed]} {
    error "placed [llength $placed] devices of [expr {[dict size $devices] - 2}]"
}

drc off
units microns
cellname create okestag_bias
load okestag_bias

# kit devices: one cell for each size, with its diffusion bottom and gate contact measured once. A gate
# shorter than 0.8 um has no room for a via between its pads and is contacted above them instead
proc device {model w l} {
    global generated
    set key $model/$w/$l
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model proto w $w l $l guard 0 topc [expr {$l >= 0.8}] botc 0
        set cell [instance list celldef proto]
        select cell proto
        delete
        load $cell
        set measure {}
        foreach layer [list [expr {[string match n* $model] ? "ndiff" : "pdiff"}] [expr {$l >= 0.8 ? "pc" : "poly"}]] {
            box values -100um -100um 100um 100um
            select area $layer
            lappend measure {*}[select bbox]
            select clear
        }
        load okestag_bias
        lassign $measure - bottom - - - low - high
        set gate [expr {$l >= 0.8 ? ($low + $high) / 2.0 : $high + 0.45}]
        set generated($key) [list $cell $bottom [expr {$gate - $bottom}]]
    }
    return $generated($key)
}

proc item_width {item} {
    global devices
    if {[dict exists $devices $item]} {
        set l [lindex [dict get $devices $item] 2]
        return [expr {max($l + 1.6, 2.7)}]
    }
    return [dict get {- 0 tap 2.0 gap 2.0 pocket 9.0} [lindex [split $item :] 0]]
}

# series nodes of exactly two terminals on neighbouring pads are joined on metal1 with no track
set terminals [dict create]
foreach name $placed {
    foreach net [lrange [dict get $devices $name] 3 5] {
        dict incr terminals $net
    }
}

proc joined {items k} {
    global devices terminals
    set a [lindex $items $k]
    set b [lindex $items [expr {$k + 1}]]
    if {$k < 0 || ![dict exists $devices $a] || ![dict exists $devices $b]} {
        return 0
    }
    set net [lindex [dict get $devices $a] 5]
    expr {$net eq [lindex [dict get $devices $b] 3] && [dict get $terminals $net] == 2}
}

# rows in order, each with the column widths of its stack, the nets of its channel and their tracks
set quiet {RN RP BOOSTDET PBDET NB PB NBD PBD}
set row_list {}
foreach stack $stacks {
    set widths {}
    foreach row $stack {
        foreach item [lindex $row 1] k [lsearch -all [lindex $row 1] *] {
            set width [item_width $item]
            if {$k >= [llength $widths]} {
                lappend widths $width
            } else {
                lset widths $k [expr {max([lindex $widths $k], $width)}]
            }
        }
    }
    foreach row $stack {
        lassign $row kind items
        set nets {}
        foreach item $items k [lsearch -all $items *] {
            if {[string match tap:* $item]} {
                lappend nets [string range $item 4 end]
            } elseif {[string match pocket:* $item]} {
                lappend nets {*}[lrange [dict get $devices [string range $item 7 end]] 3 6] VDD
            } elseif {[dict exists $devices $item]} {
                lassign [dict get $devices $item] model w l west gate east
                lappend nets $gate
                if {![joined $items [expr {$k - 1}]]} {
                    lappend nets $west
                }
                if {![joined $items $k]} {
                    lappend nets $east
                }
            }
        }
        set nets [lsort -unique $nets]

        # ramp and detector nodes, driven by nA, and the filtered outputs ride between VSS shield
        # tracks, so that no gate output sits beside its own input (RN beside RNB coupled 45 fF).
        # NBD and PBD are shielded too, because CLAMP beside NBD (15.5 fF) moved it as the bypass opened
        set tracks [lmap net $nets {expr {$net in $quiet ? [continue] : $net}}]
        foreach net $nets {
            if {$net in $quiet} {
                lappend tracks shield $net
            }
        }
        if {[llength $tracks] > [llength $nets]} {
            lappend tracks shield
        }
        lappend row_list [list $kind $items $widths $nets $tracks]
    }
}

# the spine west of the rows joins a net's tracks in several channels and brings the inputs in
set inputs {IBIAS PD TRIM2 TRIM1 TRIM0}
set outputs {NB NC PB PC PDB CLAMP CLAMPB}
set channel_count [dict create]
foreach row $row_list {
    foreach net [lindex $row 3] {
        dict incr channel_count $net
    }
}
set pitch 0.75
# the quiet nets take the columns next to the rows, which keeps their tracks short
set spine {}
set names [lsort [dict keys $channel_count]]
foreach net [concat [lmap net $names {expr {$net in $quiet ? [continue] : $net}}] [lmap net $names {expr {$net in $quiet ? $net : [continue]}}]] {
    if {[dict get $channel_count $net] > 1 || $net in $inputs} {
        set spine_x($net) [expr {1.5 + [llength $spine] * $pitch}]
        lappend spine $net
    }
}
set x_rows [expr {1.5 + [llength $spine] * $pitch + 1.5}]

# rows and the channels under them, from the VSS rail up
set rail 1.2
set y [expr {$rail + 0.6}]
set width 0
foreach row $row_list r [lsearch -all $row_list *] {
    lassign $row kind items widths nets tracks
    set channel_top [expr {$y + max(2.2, [llength $tracks] * $pitch + 0.8)}]
    foreach net $tracks k [lsearch -all $tracks *] {
        set track($r,[expr {$net eq "shield" ? "shield$k" : $net}]) [expr {$y + 0.6 + $k * $pitch}]
    }

    # diffusion bottoms on one line, and a tap strip along the top of each well or substrate segment,
    # which keeps every diffusion within the 15 um of a tap that latch-up asks
    set tall 0.5
    set above 0.5
    foreach item $items {
        if {[dict exists $devices $item]} {
            lassign [dict get $devices $item] model w l
            set tall [expr {max($tall, $w)}]
            set above [expr {max($above, $w + ($l < 0.8 ? 0.85 : 0.45))}]
        }
    }
    set base [expr {$channel_top + 0.6}]
    set strip [expr {$base + $above + 0.35}]
    set top [expr {$strip + 0.77}]
    set band($r) [list $channel_top $top]

    set x $x_rows
    set well {}
    set wells {}
    set stubs {}
    foreach item $items slot $widths k [lsearch -all $items *] {
        set xc [expr {$x + $slot / 2.0}]
        set x [expr {$x + $slot}]
        if {[string match tap:* $item]} {
            set net [string range $item 4 end]
            tap [expr {$kind eq "p" ? "n" : "p"}] [expr {$xc - 0.21}] $base [expr {$xc + 0.21}] [expr {$strip + 0.42}]
            lappend stubs $xc [expr {$base + $tall / 2.0}] $net
            if {$kind eq "n" && $net ne "VSS"} {
                error "row $r: substrate tap on $net"
            }
            if {$well eq ""} {
                set well [list $net [expr {$xc - 0.5}] [expr {$xc + 0.5}]]
            } elseif {[lindex $well 0] eq $net} {
                lset well 2 [expr {$xc + 0.5}]
            } else {
                error "row $r: tap on $net in the well of [lindex $well 0]"
            }
            continue
        }

        # deep n-well under an n-well ring on VDD, whose hole is an isolated p-well on the body net. The
        # ring overlaps the deep n-well by 0.4 um outside and 1.1 um inside
        if {[string match pocket:* $item]} {
            if {$well ne ""} {
                lappend wells $well
                set well {}
            }
            lassign [dict get $devices [string range $item 7 end]] model w l west gate east body
            set cy [expr {$base + $tall / 2.0}]
            rect dnwell [expr {$xc - 3.25}] [expr {$cy - 3.25}] [expr {$xc + 3.25}] [expr {$cy + 3.25}]
            foreach {x0 y0 x1 y1} {-3.65 -3.65 3.65 -2.15  -3.65 2.15 3.65 3.65  -3.65 -2.15 -2.15 2.15  2.15 -2.15 3.65 2.15} {
                rect nwell [expr {$xc + $x0}] [expr {$cy + $y0}] [expr {$xc + $x1}] [expr {$cy + $y1}]
            }
            tap n [expr {$xc + 2.0}] [expr {$cy - 3.1}] [expr {$xc + 3.2}] [expr {$cy - 2.68}]
            lappend stubs [expr {$xc + 2.6}] [expr {$cy - 2.89}] VDD

            # the p-tap sits 0.4 um below the diffusion, so that their p-well regions merge
            set bottom_d [expr {$cy - 0.8}]
            lassign [device $model $w $l] cell bottom gate_y
            getcell $cell child 0 0 parent [grid $xc]um [grid [expr {$bottom_d - $bottom}]]um
            set yp [expr {$bottom_d + $w / 2.0}]
            foreach side {-1 1} net [list $west $east] {
                hwire m1 [expr {$xc + $side * ($l / 2.0 + 0.145)}] [expr {$xc + $side * 0.95}] $yp 0.32
                lappend stubs [expr {$xc + $side * 0.95}] $yp $net
            }
            set yc [expr {$bottom_d + $gate_y}]
            rect poly [expr {$xc - $l / 2.0}] [expr {$yc - 0.55}] [expr {$xc + $l / 2.0}] $yc
            polycon $xc $yc
            lappend stubs $xc $yc $gate
            tap p [expr {$xc - 0.5}] [expr {$bottom_d - 0.82}] [expr {$xc + 1.9}] [expr {$bottom_d - 0.4}]
            lappend stubs [expr {$xc + 1.6}] [expr {$bottom_d - 0.61}] $body
            continue
        }
        if {$item eq "gap" && $well ne ""} {
            lappend wells $well
            set well {}
        }
        if {![dict exists $devices $item]} {
            continue
        }
        lassign [dict get $devices $item] model w l west gate east body
        if {[lindex $well 0] ne $body} {
            error "row $r: $item with body $body outside its well or substrate segment"
        }
        lset well 2 [expr {$xc + $slot / 2.0}]
        lassign [device $model $w $l] cell bottom gate_y
        getcell $cell child 0 0 parent [grid $xc]um [grid [expr {$base - $bottom}]]um
        set pad [expr {$l / 2.0 + 0.145}]
        set yp [expr {$base + $w / 2.0}]
        set yg [expr {$base + $gate_y}]

        # pads closer to the gate than a stub pitch take their stubs outward on metal1
        foreach side {-1 1} net [list $west $east] done [list [joined $items [expr {$k - 1}]] [joined $items $k]] {
            set xp [expr {$xc + $side * $pad}]
            set xs [expr {$xc + $side * max($pad, 0.95)}]
            if {$done && $side < 0} {
                hwire m1 $east_pad $xp [expr {min($yp, $east_y)}] 0.23
            } elseif {!$done} {
                hwire m1 $xp $xs $yp 0.32
                lappend stubs $xs $yp $net
            }
        }
        set east_pad [expr {$xc + $pad}]
        set east_y $yp
        if {$l < 0.8} {
            rect poly [expr {$xc - $l / 2.0}] [expr {$yg - 0.55}] [expr {$xc + $l / 2.0}] $yg
            polycon $xc $yg
        }
        lappend stubs $xc $yg $gate
    }
    if {$well ne ""} {
        lappend wells $well
    }
    set width [expr {max($width, $x)}]

    # tap strips, and n-wells, one for each body net of the row
    foreach well $wells {
        lassign $well net x0 x1
        tap [expr {$kind eq "p" ? "n" : "p"}] [expr {$x0 + 0.29}] $strip [expr {$x1 - 0.29}] [expr {$strip + 0.42}]
        if {$kind eq "p"} {
            rect nwell [expr {$x0 - 0.3}] [expr {$base - 0.6}] [expr {$x1 + 0.3}] [expr {$strip + 0.72}]
        }
    }

    # stubs on metal2 down to the tracks
    set xs_sorted [lsort -real [lmap {xs ys net} $stubs {set xs}]]
    foreach a [lrange $xs_sorted 0 end-1] b [lrange $xs_sorted 1 end] {
        if {$b - $a < 0.6} {
            error "row $r: stubs at $a and $b are too close"
        }
    }
    foreach {xs ys net} $stubs {
        via via1 $xs $ys
        vwire m2 $xs $track($r,$net) $ys
        via via2 $xs $track($r,$net)
        lappend reach($r,$net) $xs
    }
    set y $top
}
set height [expr {$y + 0.8 + $rail}]

# outputs leave on the east edge from one of their own tracks: the track runs on to a column of its
# own east of the rows, which turns on metal2 into a row band nearby, so that no output wire crosses
# the block. Nets with the fewest channels choose first, and each band serves one pin
set pins {}
foreach net $outputs {
    set channels {}
    foreach row $row_list r [lsearch -all $row_list *] {
        if {$net in [lindex $row 3]} {
            lappend channels $r
        }
    }
    lappend pins [list [llength $channels] $net $channels]
}
proc assign {pins used} {
    global band
    if {$pins eq ""} {
        return {}
    }
    set rest [lassign $pins pin]
    lassign $pin - net channels
    foreach r [lreverse $channels] {
        foreach b [list $r [expr {$r - 1}] [expr {$r + 1}] [expr {$r - 2}] [expr {$r + 2}]] {
            set clear [info exists band($b)]
            foreach u $used {
                if {$clear && abs([lindex $band($u) 0] - [lindex $band($b) 0]) < 4.0} {
                    set clear 0
                }
            }
            if {$clear} {
                set tail [assign $rest [concat $used $b]]
                if {$tail ne "none"} {
                    return [concat [list $net $r $b] $tail]
                }
            }
        }
    }
    return none
}
set choice [assign [lsort -integer -index 0 $pins] {}]
if {$choice eq "none"} {
    error "no row bands for the output pins"
}
set column [expr {$width + 1.0}]
foreach {net r b} $choice {
    set exit($net) [list $r $column [expr {([lindex $band($b) 0] + [lindex $band($b) 1]) / 2.0}]]
    set column [expr {$column + $pitch}]
}
set width [expr {$column + 1.5}]

# tracks, each from the spine or its westmost stub to its eastmost stub, inner nets labelled once
foreach row $row_list r [lsearch -all $row_list *] {
    foreach net [lindex $row 3] {
        set xs [lsort -real $reach($r,$net)]
        set yt $track($r,$net)
        set x0 [expr {[info exists spine_x($net)] ? $spine_x($net) : [lindex $xs 0]}]
        set x1 [lindex $xs end]
        if {[info exists exit($net)] && [lindex $exit($net) 0] == $r} {
            lassign $exit($net) - x1 yp
            via via2 $x1 $yt
            vwire m2 $x1 $yt $yp 0.3
            via via2 $x1 $yp
            hwire m3 $x1 $width $yp 0.4
            set xp [expr {$width - 1.0}]
            rect m3 $xp [expr {$yp - 0.5}] $width [expr {$yp + 0.5}]
            label $net c m3
            puts "pin $net metal3 [grid $xp] [grid [expr {$yp - 0.5}]] [grid $width] [grid [expr {$yp + 0.5}]]"
        }
        hwire m3 [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $yt 0.4
        if {[info exists spine_x($net)]} {
            via via2 $spine_x($net) $yt
            lappend span($net) $yt
        }
        if {![info exists labelled($net)] && $net ni [concat $inputs $outputs VDD VSS]} {
            box values [grid [lindex $xs 0]]um [grid $yt]um [grid [lindex $xs 0]]um [grid $yt]um
            label $net c m3
            set labelled($net) 1
        }
    }

    # shields from the VSS spine as far as the nets beside them reach
    set tracks [lindex $row 4]
    foreach net $tracks k [lsearch -all $tracks *] {
        if {$net ne "shield"} {
            continue
        }
        set x1 0
        foreach side [lrange $tracks [expr {max($k - 1, 0)}] [expr {$k + 1}]] {
            if {$side ne "shield"} {
                set x1 [expr {max($x1, [tcl::mathfunc::max {*}$reach($r,$side)])}]
            }
        }
        set yt $track($r,shield$k)
        hwire m3 [expr {$spine_x(VSS) - 0.2}] [expr {$x1 + 0.2}] $yt 0.4
        via via2 $spine_x(VSS) $yt
        lappend span(VSS) $yt
    }
}

# inputs on the west edge, from the spine, in row bands near the middle of the block
set pin_y {}
set last -10
foreach r [lsort -integer [array names band]] {
    lassign $band($r) lo hi
    if {$hi - $lo >= 2.0 && ($lo + $hi) / 2.0 - $last >= 4.0} {
        set last [expr {($lo + $hi) / 2.0}]
        lappend pin_y $last
    }
}
set first [expr {max(0, [llength $pin_y] / 2 - 3)}]
foreach net $inputs yp [lrange $pin_y $first [expr {$first + [llength $inputs] - 1}]] {
    hwire m3 0.5 $spine_x($net) $yp 0.4
    via via2 $spine_x($net) $yp
    lappend span($net) $yp
    rect m3 0 [expr {$yp - 0.5}] 1.0 [expr {$yp + 0.5}]
    label $net c m3
    puts "pin $net metal3 0 [grid [expr {$yp - 0.5}]] 1.0 [grid [expr {$yp + 0.5}]]"
}

# supply rails on metal2 along the south and north edges, and the spine
lappend span(VSS) [expr {$rail / 2.0}]
lappend span(VDD) [expr {$height - $rail / 2.0}]
foreach net $spine {
    set ys [lsort -real $span($net)]
    vwire m2 $spine_x($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
}
foreach net {VSS VDD} y0 [list 0 [expr {$height - $rail}]] {
    rect m2 0 $y0 $width [expr {$y0 + $rail}]
    label $net c m2
    puts "pin $net metal2 0 [grid $y0] [grid $width] [grid [expr {$y0 + $rail}]]"
}
puts "size [grid $width] x [grid $height] um"

file mkdir [file join $root build layout]
select top cell
gds write [file join $root build layout okestag_bias.gds]
quit -noprompt
