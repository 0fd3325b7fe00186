# ewa_core: four VCOs, three couplers and two end dummies, drawn from the kit's device generators

# VCO table, sizes in um
# One entry per varactor sub-bank, with the net its gate feed goes to (vss or a gate bias
# port). Counts are per side.
set subbanks {
    {fingers 212 mims 2 mim_w 22 mim_l 22 res_l 4 bias vss}
    {fingers 216 mims 3 mim_w 25.25 mim_l 25.25 res_l 4 bias vbg1}
    {fingers 132 mims 2 mim_w 25.7 mim_l 25.7 res_l 4 bias vbg2}
}
set finger_w 5
set finger_l 0.15
set res_w 1.41
set fixed_w 13
set fixed_l 13

# pair, tail and couplers
set pair_w 9
set pair_fingers 8
set pair_l 0.15
set tail_w 4
set tail_fingers 30
set tail_l 0.5
set coarse_w 10
set fine_w 16
set coupler_l 0.15

# drawing procedures

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A via with its metals around it. Boxes must meet the via's least size.
proc via {layer x1 y1 x2 y2} {
    set metals {mcon {li m1 0.06} via1 {m1 m2 0.06} via2 {m2 m3 0.06} via3 {m3 m4 0.06} via4 {m4 m5 0.16}}
    lassign [dict get $metals $layer] below above margin
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    rect $below [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $above [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $layer $x1 $y1 $x2 $y2
}

# vias from one metal up to another, all in one box
proc stack {from to x1 y1 x2 y2} {
    foreach layer [lrange {mcon via1 via2 via3 via4} $from [expr {$to - 1}]] {
        via $layer $x1 $y1 $x2 $y2
    }
}

proc device {cell kind args} {
    load $cell -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    sky130::sky130_fd_pr__${kind}_draw $parameters
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y] {*}$orient
}

proc extent {cell} {
    load $cell -silent
    select top cell
    set scale [cif scale out]
    set found [lmap value [box values] {expr {$value * $scale}}]
    select clear
    return $found
}

# Finger pitch of a multi-finger device, as the generator draws it
proc finger_pitch {l} {
    return [expr {max($l, 0.19) + 0.29}]
}

# nwell tap strip on vdd, m1 on top
proc ntap {x1 y1 x2} {
    rect nsubdiff $x1 $y1 $x2 [expr {$y1 + 0.5}]
    rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.165}] [expr {$x2 - 0.2}] [expr {$y1 + 0.335}]
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.085}] [expr {$x2 - 0.1}] [expr {$y1 + 0.415}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.165}] [expr {$x2 - 0.3}] [expr {$y1 + 0.335}]
    rect m1 $x1 $y1 $x2 [expr {$y1 + 0.5}]
}

# Varactor finger: one pfet with its gate contacted at both ends.
# Source and drain both sit on vtune. Their m1 covers only the middle of the
# contacts and bridges over the gate there, then links to the next finger, which
# keeps m1 far from the gate buses: the gate node is part of the tank.
set px [expr {$finger_l + 0.85}]
set py [expr {$finger_w + 1.3}]
set link 0.8
device varactor_finger pfet_01v8 w $finger_w l $finger_l guard 0 viasrc 30 viadrn 30
rect m1 [expr {-$px / 2}] -$link [expr {$px / 2}] $link

# An n-tap column takes every tap_period-th finger place, so no finger is
# more than 15 um from a tap (latch-up rule LU.3).
set tap_period 25
proc is_tap {slot} {
    global tap_period
    return [expr {$slot % $tap_period == $tap_period / 2}]
}

# MIM units, with their top plates up to m5, and gate resistors.
# The generator puts a unit's bottom-plate contact strip on its right and centres
# the whole outline, so the top plate's centre lies 0.73 um left of the origin.
set plate_x -0.73
set resistor res_high_po_[string map {. p} [format %.2f $res_w]]
set index 0
foreach bank $subbanks {
    incr index
    dict with bank {
        device mim_unit$index cap_mim_m3_1 w $mim_w l $mim_l
        via via4 [expr {$plate_x - 1.6}] [expr {-$mim_l / 2.0 + 1.0}] [expr {$plate_x + 1.6}] [expr {$mim_l / 2.0 - 1.0}]
        device gate_res$index $resistor l $res_l
    }
}
device mim_fixed cap_mim_m3_1 w $fixed_w l $fixed_l
via via4 [expr {$plate_x - 1.6}] [expr {-$fixed_l / 2.0 + 1.0}] [expr {$plate_x + 1.6}] [expr {$fixed_l / 2.0 - 1.0}]

# Sub-bank geometry across the x axis of a half, outer edge at x = 0.
# From the edge: the vdd trunk, then the vbg trunks in reverse bank order, each with a
# vss shield on its outer side. Bank 1 sits lowest and has the shortest trunk, so no
# feed crosses another bank's trunk.
set banks [llength $subbanks]
proc trunk_x {index} {
    global banks
    if {$index == 0} {
        return 0.5
    }
    return [expr {0.5 + 4.0 * ($banks - $index + 1)}]
}
proc shield_x {index} {
    return [expr {[trunk_x $index] - 2.0}]
}
set trunk_end [expr {[trunk_x 1] + 2.0}]
set res_half 0
set index 0
foreach bank $subbanks {
    incr index
    lassign [extent gate_res$index] x1 y1 x2 y2
    set res_half [expr {max($res_half, $x2)}]
}
set res_x [expr {$trunk_end + 0.5 + $res_half}]
set rail_x [expr {$res_x + $res_half + 1.5}]
set first_x [expr {$rail_x + 1.85}]

# Columns follow the MIM row above each array, and every bank shares the widest one's vtune rail.
set vtune_x 0
foreach bank $subbanks {
    dict with bank {
        set unit [expr {$mim_w + 1.86}]
        set row [expr {$mims * $unit + ($mims - 1) * 1.2}]
        set strip_right [expr {$rail_x + $row - $unit + $unit / 2 + $mim_w / 2.0 + 0.25}]
        set needed [expr {max($strip_right + 0.3, $rail_x + $row)}]
        set columns [expr {max(1, int(ceil(($needed - 0.85 - $first_x - $px / 2) / $px)) + 1)}]
        set vtune_x [expr {max($vtune_x, $first_x + ($columns - 1) * $px + $px / 2 + 0.85)}]
    }
}
set half_w [expr {$vtune_x + 1.0 + 0.6}]

# One sub-bank and side: finger array, gate buses and rails, n-taps,
# series MIMs stacked over the array, and the gate feed resistor.
proc draw_bank {cell index bank} {
    global finger_w px py link rail_x first_x vtune_x res_x banks
    dict with bank {}
    set columns [expr {max(1, int(floor(($vtune_x - 0.85 - $px / 2 - $first_x) / $px)) + 1)}]
    set per_row 0
    for {set slot 0} {$slot < $columns} {incr slot} {
        if {![is_tap $slot]} {incr per_row}
    }
    set rows [expr {int(ceil(double($fingers) / $per_row))}]
    set half [expr {$finger_w / 2.0}]
    set y0 [expr {$half + 2.1}]
    set last_x [expr {$first_x + ($columns - 1) * $px}]
    set top_bus [expr {$y0 + ($rows - 1) * $py + $half + 1.1}]
    set array_h [expr {$top_bus + 0.95}]
    set height [expr {max($array_h, $mim_l + 2.4)}]

    load $cell -silent

    # fingers, in runs between the tap columns: full rows, then the rest
    set full [expr {$fingers / $per_row}]
    set rest [expr {$fingers - $full * $per_row}]
    set start 0
    for {set slot 0} {$slot <= $columns} {incr slot} {
        if {$slot < $columns && ![is_tap $slot]} continue
        set count [expr {$slot - $start}]
        if {$count > 0 && $full > 0} {
            place varactor_finger [expr {$first_x + $start * $px}] $y0
            box size [um $px] [um $py]
            array $count $full
        }
        set count [expr {min($count, $rest)}]
        if {$count > 0} {
            place varactor_finger [expr {$first_x + $start * $px}] [expr {$y0 + $full * $py}]
            box size [um $px] [um $py]
            array $count 1
            set rest [expr {$rest - $count}]
        }
        if {$slot < $columns} {
            set tx [expr {$first_x + $slot * $px}]
            rect nsubdiff [expr {$tx - 0.25}] 0.3 [expr {$tx + 0.25}] [expr {$top_bus + 0.65}]
            rect nsubdiffcont [expr {$tx - 0.085}] 0.465 [expr {$tx + 0.085}] [expr {$top_bus + 0.485}]
            rect li [expr {$tx - 0.165}] 0.385 [expr {$tx + 0.165}] [expr {$top_bus + 0.565}]
            for {set r 0} {$r < $rows} {incr r} {
                set yc [expr {$y0 + $r * $py}]
                rect m1 [expr {$tx - $px / 2}] [expr {$yc - $link}] [expr {$tx + $px / 2}] [expr {$yc + $link}]
            }
        }
        set start [expr {$slot + 1}]
    }

    # gate buses between rows, joined by the gate rail on the outer side
    for {set j 0} {$j <= $rows} {incr j} {
        set bottom [expr {$y0 + ($j - 1) * $py + $half + 0.2}]
        rect m1 $rail_x $bottom [expr {$last_x + 0.3}] [expr {$bottom + 0.9}]
    }
    set bus_bottom [expr {$y0 - $half - 1.1}]
    rect m1 $rail_x $bus_bottom [expr {$rail_x + 1.0}] $top_bus

    # source and drain links on to the vtune rail on the inner side
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y0 + $r * $py}]
        rect m1 [expr {$first_x - $px / 2}] [expr {$yc - $link}] $vtune_x [expr {$yc + $link}]
    }
    set sheet_bottom [expr {$y0 - $half}]
    set sheet_top [expr {$y0 + ($rows - 1) * $py + $half}]
    rect m1 $vtune_x $sheet_bottom [expr {$vtune_x + 1.0}] $sheet_top
    via via1 [expr {$vtune_x + 0.1}] [expr {$sheet_bottom + 0.1}] [expr {$vtune_x + 0.9}] [expr {$sheet_top - 0.1}]

    # n-taps below and above the array, out to the vdd trunk
    set tap_left [expr {$first_x - 0.6}]
    set tap_right [expr {$last_x + 0.4}]
    foreach tap_y [list 0.3 [expr {$top_bus + 0.15}]] {
        ntap $tap_left $tap_y $tap_right
        rect m1 [trunk_x 0] $tap_y $tap_left [expr {$tap_y + 0.5}]
        via via1 [expr {[trunk_x 0] + 0.1}] [expr {$tap_y + 0.12}] [expr {[trunk_x 0] + 0.9}] [expr {$tap_y + 0.38}]
    }
    rect nwell [expr {$first_x - 0.95}] 0.1 [expr {$last_x + 0.75}] [expr {$top_bus + 0.85}]

    # series MIMs over the array, bottom plates joined on m3 and dropped to every gate bus
    set unit [expr {$mim_w + 1.86}]
    set mim_y [expr {$height / 2}]
    set plate [expr {$mim_l / 2.0 + 0.2}]
    for {set u 0} {$u < $mims} {incr u} {
        set xu [expr {$rail_x + $unit / 2 + $u * ($unit + 1.2)}]
        place mim_unit$index $xu $mim_y
        if {$u > 0} {
            rect m3 [expr {$xu - $unit / 2 - 1.2}] [expr {$mim_y - $plate}] [expr {$xu - $unit / 2}] [expr {$mim_y + $plate}]
        }
        set sx [expr {$xu + $mim_w / 2.0}]
        set low [expr {max($bus_bottom, $mim_y - $plate + 0.5)}]
        set high [expr {min($top_bus, $mim_y + $plate - 0.5)}]
        via via2 [expr {$sx - 0.35}] $low [expr {$sx + 0.15}] $high
        rect m2 [expr {$sx - 0.45}] $bus_bottom [expr {$sx + 0.25}] $top_bus
        for {set j 0} {$j <= $rows} {incr j} {
            set bottom [expr {$y0 + ($j - 1) * $py + $half + 0.2}]
            via via1 [expr {$sx - 0.35}] [expr {$bottom + 0.1}] [expr {$sx + 0.15}] [expr {$bottom + 0.8}]
        }
    }

    # Gate feed: top end to the gate rail, bottom end to this bank's bias trunk. It is centred
    # on the rail, which is shorter than the bank where the bank's MIMs are taller.
    set res_y [expr {($bus_bottom + $top_bus) / 2.0}]
    place gate_res$index $res_x $res_y
    set pad [expr {$res_l / 2.0}]
    rect m1 $res_x [expr {$res_y + $pad + 0.4}] [expr {$rail_x + 0.5}] [expr {$res_y + $pad + 1.4}]
    rect m1 [trunk_x $index] [expr {$res_y - $pad - 1.4}] $res_x [expr {$res_y - $pad - 0.4}]
    via via1 [expr {[trunk_x $index] + 0.1}] [expr {$res_y - $pad - 1.3}] [expr {[trunk_x $index] + 0.9}] [expr {$res_y - $pad - 0.5}]

    return [list $height $rows $columns]
}

# Half VCO: the sub-banks of one side, stacked, with the trunks on the outer edge,
# the vtune line on the inner edge and an m5 strap over each MIM column.
load half -silent
set y 0
set tank_straps {}
set index 0
foreach bank $subbanks {
    incr index
    lassign [draw_bank bank$index $index $bank] height rows columns
    puts "bank $index: $rows rows of $columns fingers, [format %.2f $height] um high"
    load half -silent
    place bank$index 0 $y
    dict with bank {
        set unit [expr {$mim_w + 1.86}]
        for {set u 0} {$u < $mims} {incr u} {
            set tx [expr {$rail_x + $unit / 2 + $u * ($unit + 1.2) + $plate_x}]
            lappend tank_straps [list $tx [expr {$y + $height / 2 - $mim_l / 2.0 + 0.84}]]
        }
    }
    set top($index) [expr {$y + $height}]
    set y [expr {$y + $height + 1.2}]
}
set half_h [expr {$y - 1.2}]
rect m2 [trunk_x 0] 0 [expr {[trunk_x 0] + 1.0}] $half_h
for {set i 1} {$i <= $banks} {incr i} {
    rect m2 [trunk_x $i] 0 [expr {[trunk_x $i] + 1.0}] [expr {$top($i) - 1.0}]
    rect m2 [shield_x $i] 0 [expr {[shield_x $i] + 1.0}] [expr {$top($i) - 1.0}]
}
rect m2 $vtune_x 0 [expr {$vtune_x + 1.0}] $half_h
foreach strap $tank_straps {
    lassign $strap tx bottom
    rect m5 [expr {$tx - 1.76}] $bottom [expr {$tx + 1.76}] $half_h
}
# The banks' MIM columns have their own pitches, so straps of different banks can run
# closer than the 1.6 um m5 spacing. They are all the tank node: fill such a gap where
# both run.
foreach a $tank_straps {
    foreach b $tank_straps {
        lassign $a xa ya
        lassign $b xb yb
        set space [expr {$xb - $xa - 3.52}]
        if {$space > 0 && $space < 1.6} {
            rect m5 [expr {$xa + 1.76}] [expr {max($ya, $yb)}] [expr {$xb - 1.76}] $half_h
        }
    }
}
puts "half: [format %.2f $half_w] x [format %.2f $half_h] um"

# Cross-coupled pair: 2 x pair_fingers fingers in ABBA pairs sharing a drain,
# with a dummy finger at each end tied to the tail. l < 0.26 makes the
# generator contact the gates at alternate ends (even fingers at the bottom).
set fingers [expr {2 * $pair_fingers + 2}]
set pitch [finger_pitch $pair_l]
device pair nfet_01v8 w $pair_w l $pair_l nf $fingers viagl 100 viagr 100
set half [expr {$pair_w / 2.0}]
set edge [expr {$fingers / 2.0 * $pitch + 1.2}]
proc strip_x {k} {
    global fingers pitch
    return [expr {($k - $fingers / 2.0) * $pitch}]
}
proc gate_x {j} {
    global fingers pitch
    return [expr {($j + 0.5 - $fingers / 2.0) * $pitch}]
}

# A drains on tp with gates on tn, B the other way round
set side {}
for {set q 0} {$q < $pair_fingers} {incr q} {
    lappend side [expr {($q % 4 == 0 || $q % 4 == 3) ? "A" : "B"}]
}

# drain and tail straps on m2
set pair_straps [dict create tail {-0.7 0.7} tp [list [expr {-$half + 0.6}] [expr {-$half + 2.0}]] \
    tn [list [expr {$half - 2.0}] [expr {$half - 0.6}]]]
for {set k 1} {$k < $fingers} {incr k} {
    if {$k % 2} {
        set net tail
    } else {
        set net [expr {[lindex $side [expr {$k / 2 - 1}]] eq "A" ? "tp" : "tn"}]
    }
    lassign [dict get $pair_straps $net] y1 y2
    set x [strip_x $k]
    via via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    lappend drains($net) $x
}
rect m2 [expr {-$edge - 2.0}] -0.7 [expr {$edge + 2.0}] 0.7
lassign [dict get $pair_straps tp] y1 y2
rect m2 [expr {-$edge - 0.8}] $y1 [expr {[tcl::mathfunc::max {*}$drains(tp)] + 0.2}] $y2
via via2 [expr {-$edge - 0.7}] [expr {$y1 + 0.2}] [expr {-$edge - 0.1}] [expr {$y2 - 0.2}]
lassign [dict get $pair_straps tn] y1 y2
rect m2 [expr {[tcl::mathfunc::min {*}$drains(tn)] - 0.2}] $y1 [expr {$edge + 0.8}] $y2
via via2 [expr {$edge + 0.1}] [expr {$y1 + 0.2}] [expr {$edge + 0.7}] [expr {$y2 - 0.2}]

# tail down both sides
foreach sign {-1 1} {
    rect m2 [expr {$sign * ($edge + 1.2)}] 0.7 [expr {$sign * ($edge + 2.0)}] [expr {-$half - 3.6}]
}

# dummies: gate, outer and inner diffusion all on the tail
rect m1 [expr {[strip_x 0] - 0.115}] [expr {-$half - 0.39}] [expr {[strip_x 1] + 0.115}] [expr {-$half + 0.3}]
rect m1 [expr {[strip_x [expr {$fingers - 1}]] - 0.115}] [expr {$half - 0.3}] [expr {[strip_x $fingers] + 0.115}] [expr {$half + 0.39}]

# gates: m2 stubs out to the A and B buses on m3, A nearer the device
set reach {A {1.6 2.2} B {2.7 3.3}}
for {set j 1} {$j < $fingers - 1} {incr j} {
    set which [lindex $side [expr {($j - 1) / 2}]]
    set sign [expr {$j % 2 ? 1 : -1}]
    lassign [dict get $reach $which] near far
    set x [gate_x $j]
    rect m1 [expr {$x - 0.145}] [expr {$sign * ($half + 0.16)}] [expr {$x + 0.145}] [expr {$sign * ($half + 0.85)}]
    via via1 [expr {$x - 0.13}] [expr {$sign * ($half + 0.53)}] [expr {$x + 0.13}] [expr {$sign * ($half + 0.79)}]
    rect m2 [expr {$x - 0.19}] [expr {$sign * ($half + 0.47)}] [expr {$x + 0.19}] [expr {$sign * ($half + $far - 0.04)}]
    via via2 [expr {$x - 0.14}] [expr {$sign * ($half + ($near + $far) / 2 - 0.14)}] [expr {$x + 0.14}] [expr {$sign * ($half + ($near + $far) / 2 + 0.14)}]
    lappend bus($which,$sign) $x
}
foreach sign {-1 1} {
    lassign [dict get $reach A] near far
    rect m3 [expr {min(0, [tcl::mathfunc::min {*}$bus(A,$sign)] - 0.3)}] [expr {$sign * ($half + $near)}] [expr {$edge + 0.8}] [expr {$sign * ($half + $far)}]
    lassign [dict get $reach B] near far
    rect m3 [expr {-$edge - 0.8}] [expr {$sign * ($half + $near)}] [expr {max(0, [tcl::mathfunc::max {*}$bus(B,$sign)] + 0.3)}] [expr {$sign * ($half + $far)}]
}
rect m3 $edge [expr {-$half - 2.2}] [expr {$edge + 0.8}] [expr {$half + 4.8}]
rect m3 [expr {-$edge - 0.8}] [expr {-$half - 3.3}] [expr {-$edge}] [expr {$half + 4.8}]

# tank connections up to m5, tp on the left and tn on the right
foreach sign {-1 1} {
    rect m3 [expr {$sign * $edge}] [expr {$half + 2.7}] [expr {$sign * ($edge + 3.2)}] [expr {$half + 4.8}]
    stack 3 5 [expr {$sign * ($edge + 1.0)}] [expr {$half + 2.85}] [expr {$sign * ($edge + 3.0)}] [expr {$half + 4.65}]
}
set pair_edge $edge
set pair_half $half

# Tail mirror: tail_fingers fingers and the diode as one more finger at the right end,
# all gates on ibias. The guard ring is tied to vss at the bottom.
set fingers [expr {$tail_fingers + 1}]
set pitch [finger_pitch $tail_l]
device tail nfet_01v8 w $tail_w l $tail_l nf $fingers viagb 100 viagt 100
set half [expr {$tail_w / 2.0}]
foreach sign {-1 1} {
    rect m1 [expr {[gate_x 0] - 0.25}] [expr {$sign * ($half + 0.16)}] [expr {[strip_x $fingers] + 0.115}] [expr {$sign * ($half + 0.39)}]
}
rect m1 [expr {[strip_x $fingers] - 0.115}] [expr {$half - 0.1}] [expr {[strip_x $fingers] + 0.115}] [expr {$half + 0.39}]
for {set k 0} {$k < $fingers} {incr k} {
    set x [strip_x $k]
    if {$k % 2} {
        via via1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] 1.4
    } else {
        via via1 [expr {$x - 0.13}] -1.4 [expr {$x + 0.13}] -0.4
    }
}
rect m2 [expr {min([strip_x 1] - 0.3, -$pair_edge - 2.0)}] 0.3 [expr {max([strip_x [expr {$fingers - 2}]] + 0.3, $pair_edge + 2.0)}] 1.5
rect m2 [expr {[strip_x 0] - 0.3}] -1.5 [expr {[strip_x [expr {$fingers - 1}]] + 0.3}] -0.3
set ring [expr {-$half - 0.785}]
rect m1 -1.5 [expr {$ring - 0.45}] -0.5 [expr {$ring + 0.115}]
via via1 -1.3 [expr {$ring - 0.35}] -0.7 $ring
set ibias_x [strip_x $fingers]
via via1 [expr {$ibias_x - 0.13}] -1.4 [expr {$ibias_x + 0.13}] -0.4
set tail_half $half

# One VCO: the two halves mirrored about the axis (tp side on the left), the pair,
# tail and fixed capacitors on the axis, and the tank lines across the top.
lassign [extent tail] x1 y1 x2 y2
set fixed_unit [expr {$fixed_w + 1.86}]
set centre_w [expr {max(2 * $fixed_unit + 0.2, $x2 - $x1) + 2.0}]
# the gap holds a coupler, whose gate lines run 2 um inside it
set gap 16.0
set vco_pitch [expr {2 * $half_w + $centre_w + $gap}]
set base 1.0
set halves_top [expr {$base + $half_h}]
set tn_line [list [expr {$halves_top + 1.0}] [expr {$halves_top + 4.0}]]
set tp_line [list [expr {$halves_top + 6.0}] [expr {$halves_top + 9.0}]]
set vco_top [lindex $tp_line 1]
set half_x [expr {$centre_w / 2 + $half_w}]

# a strap of m5 from y up to a tank line, with its vias on the line
proc strap_to {x y line} {
    lassign $line y1 y2
    rect m5 [expr {$x - 1.76}] $y [expr {$x + 1.76}] $y2
    via via4 [expr {$x - 1.6}] [expr {$y1 + 0.5}] [expr {$x + 1.6}] [expr {$y2 - 0.5}]
}

load vco -silent
place half [expr {-$half_x}] $base
place half $half_x $base h
foreach strap $tank_straps {
    lassign $strap tx bottom
    strap_to [expr {$tx - $half_x}] $halves_top $tp_line
    strap_to [expr {$half_x - $tx}] $halves_top $tn_line
}
# the same gap fill as in the halves, up to the tank lines
foreach a $tank_straps {
    foreach b $tank_straps {
        lassign $a xa
        lassign $b xb
        set space [expr {$xb - $xa - 3.52}]
        if {$space > 0 && $space < 1.6} {
            rect m5 [expr {$xa + 1.76 - $half_x}] $halves_top [expr {$xb - 1.76 - $half_x}] [lindex $tp_line 1]
            rect m5 [expr {$half_x - $xb + 1.76}] $halves_top [expr {$half_x - $xa - 1.76}] [lindex $tn_line 1]
        }
    }
}
set trunks [list [trunk_x 0] $vtune_x]
for {set i 1} {$i <= $banks} {incr i} {
    lappend trunks [trunk_x $i] [shield_x $i]
}
foreach x $trunks {
    rect m2 [expr {$x - $half_x}] 0 [expr {$x + 1.0 - $half_x}] $base
    rect m2 [expr {$half_x - $x - 1.0}] 0 [expr {$half_x - $x}] $base
}

# pair at the top of the axis, tail below it; the pair's guard ring reaches
# vss through the tail's
set pair_y [expr {$halves_top - $pair_half - 5.3}]
place pair 0 $pair_y
set tail_y [expr {$pair_y - $pair_half - 3.6 - $tail_half - 1.5}]
place tail 0 $tail_y
foreach sign {-1 1} {
    rect m2 [expr {$sign * ($pair_edge + 1.2)}] [expr {$pair_y - $pair_half - 3.6}] [expr {$sign * ($pair_edge + 2.0)}] [expr {$tail_y + 1.5}]
    set ring_x [expr {$sign * ($pair_edge - 1.2 + 0.57)}]
    rect m1 [expr {$ring_x - 0.115}] [expr {$tail_y + $tail_half + 0.7}] [expr {$ring_x + 0.115}] [expr {$pair_y - $pair_half - 0.7}]
}

# fixed capacitors below the tail, mirrored, bottom plates joined over the vss line
set fixed_y [expr {$tail_y - $tail_half - 2.7 - $fixed_l / 2.0}]
set fixed_x [expr {0.1 + $fixed_unit / 2}]
place mim_fixed [expr {-$fixed_x}] $fixed_y
place mim_fixed $fixed_x $fixed_y h
set plate [expr {$fixed_l / 2.0 + 0.2}]
rect m3 -0.2 [expr {$fixed_y - $plate}] 0.2 [expr {$fixed_y + $plate}]
rect m4 -0.3 [expr {$fixed_y - $fixed_l / 2.0 - 0.14}] 0.3 [expr {$fixed_y + $fixed_l / 2.0 + 0.14}]
rect m2 -1.4 0 -0.6 [expr {$tail_y - 0.3}]
via via2 -1.35 [expr {$fixed_y - $plate + 0.5}] -0.65 [expr {$fixed_y + $plate - 0.5}]
rect m2 [expr {$ibias_x - 0.3}] 0 [expr {$ibias_x + 0.3}] [expr {$tail_y - 0.4}]
set fixed_tx [expr {$fixed_x - $plate_x}]
set strap_bottom [expr {$fixed_y - $fixed_l / 2.0 + 0.84}]
strap_to [expr {-$fixed_tx}] $strap_bottom $tp_line
strap_to $fixed_tx $strap_bottom $tn_line

# pair tank pads over to the fixed capacitors' straps
foreach sign {-1 1} {
    rect m5 [expr {$sign * ($pair_edge + 2.5)}] [expr {$pair_y + $pair_half + 2.69}] \
        [expr {$sign * ($fixed_tx - 1.6)}] [expr {$pair_y + $pair_half + 4.81}]
}

# tank lines, stopping short of the neighbours'
foreach line [list $tn_line $tp_line] {
    lassign $line y1 y2
    rect m4 [expr {-$vco_pitch / 2 + 0.5}] $y1 [expr {$vco_pitch / 2 - 0.5}] $y2
}

# Coupler between like tank nodes of two VCOs, centred on the boundary between them.
# Devices from the top: n coarse, n fine, p coarse, p fine, each with its left
# diffusion on the left VCO's line and its right one on the right VCO's.
# A dummy has both sides on the right VCO's lines, through extensions of them.
set gate_x 5.9
set stub {n {3.0 3.8} p {4.4 5.2}}
proc draw_coupler {cell coarse fine dummy} {
    global coupler_l halves_top tn_line tp_line gate_x stub
    set devices [list n $coarse vcg n $fine vcgf p $coarse vcg p $fine vcgf]
    set index 0
    foreach {tank w gate} $devices {
        device ${cell}_$index pfet_01v8 w $w l $coupler_l guard 0
        incr index
    }
    load $cell -silent
    set y $halves_top
    set index 0
    set lowest {}
    set line_top {}
    foreach {tank w gate} $devices {
        set half [expr {$w / 2.0}]
        set y [expr {$y - $half - 0.9}]
        place ${cell}_$index 0 $y
        incr index

        # diffusions out to the stubs
        foreach sign {-1 1} {
            set inner [expr {$sign * 0.105}]
            rect m1 $inner [expr {$y - $half}] [expr {$sign * 1.4}] [expr {$y + $half}]
            set a [expr {$sign * 0.5}]
            set b [expr {$sign * 1.3}]
            via via1 $a [expr {$y - $half + 0.2}] $b [expr {$y + $half - 0.2}]
            via via2 $a [expr {$y - $half + 0.2}] $b [expr {$y + $half - 0.2}]
            lassign [dict get $stub $tank] s1 s2
            rect m3 [expr {$sign * 0.44}] [expr {$y - $half + 0.14}] [expr {$sign * $s2}] [expr {$y + $half - 0.14}]
        }
        dict set lowest $tank [expr {$y - $half + 0.14}]

        # gate at both ends over to its line, on m1
        set line_x [expr {$gate eq "vcg" ? -$gate_x : $gate_x}]
        foreach sign {-1 1} {
            rect m1 -0.145 [expr {$y + $sign * ($half + 0.2)}] 0.145 [expr {$y + $sign * ($half + 0.9)}]
            rect m1 0 [expr {$y + $sign * ($half + 0.52)}] $line_x [expr {$y + $sign * ($half + 0.9)}]
        }
        if {![dict exists $line_top $gate]} {
            dict set line_top $gate [expr {$y + $half + 0.9}]
        }
        set y [expr {$y - $half - 0.9 - 0.3}]
    }

    # n-tap strips beside the devices and a tap row at the bottom, on the vdd line
    set tap_y [expr {$y - 0.5}]
    set top [expr {$halves_top - 0.6}]
    foreach sign {-1 1} {
        rect nsubdiff [expr {$sign * 0.85}] $tap_y [expr {$sign * 1.15}] $top
        rect nsubdiffcont [expr {$sign * 0.915}] [expr {$tap_y + 0.165}] [expr {$sign * 1.085}] [expr {$top - 0.2}]
        rect li [expr {$sign * 0.835}] [expr {$tap_y + 0.085}] [expr {$sign * 1.165}] [expr {$top - 0.1}]
    }
    ntap -1.15 $tap_y 1.15
    rect nwell -1.4 [expr {$tap_y - 0.2}] 1.4 [expr {$top + 0.2}]
    via via1 -0.3 [expr {$tap_y + 0.12}] 0.3 [expr {$tap_y + 0.38}]
    rect m2 -0.4 0 0.4 [expr {$tap_y + 0.44}]

    # Gate lines run on m1 just outside the tank stubs (m3, x = 0.44 to 5.2 beside
    # every device). Under the stubs a line couples about 6 fF to the tanks, and a
    # shield there doubles the line's capacitance.
    foreach {gate sign} {vcg -1 vcgf 1} {
        set x [expr {$sign * $gate_x}]
        rect m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [dict get $line_top $gate]
    }

    # stubs up to the lines
    foreach {tank line} [list n $tn_line p $tp_line] {
        lassign [dict get $stub $tank] s1 s2
        lassign $line y1 y2
        foreach sign {-1 1} {
            rect m3 [expr {$sign * $s1}] [dict get $lowest $tank] [expr {$sign * $s2}] [expr {$y2 - 0.3}]
            via via3 [expr {$sign * $s1 + 0.1 * $sign}] [expr {$y1 + 0.3}] [expr {$sign * $s2 - 0.1 * $sign}] [expr {$y2 - 0.3}]
        }
        if {$dummy} {
            rect m4 [expr {-$s2 - 0.1}] $y1 0.6 $y2
        }
    }
}
draw_coupler coupler $coarse_w $fine_w 0
draw_coupler dummy [expr {$coarse_w / 2.0}] [expr {$fine_w / 2.0}] 1

# The core: four VCOs at one pitch, the couplers midway between them,
# the dummies outside the end VCOs, and the bus channel below.
load ewa_core -silent
for {set k 1} {$k <= 4} {incr k} {
    set centre($k) [expr {($k - 1) * $vco_pitch}]
    place vco $centre($k) 0
}
for {set k 1} {$k <= 3} {incr k} {
    place coupler [expr {$centre($k) + $vco_pitch / 2}] 0
}
place dummy [expr {$centre(1) - $vco_pitch / 2}] 0
place dummy [expr {$centre(4) + $vco_pitch / 2}] 0 h

# Bus channel below the core. vcg comes first, on m4 with no metal under it, because
# the replica's settling after power-up slows with every fF on vcg. The other buses
# follow on m3: vss, vdd, the tuning line, the varactor biases and vcgf, with a vss
# shield between every two signal buses. The shields join the vss bus through end bars
# and every vss drop.
set rows [list vcg vss vdd vtune]
foreach bank $subbanks {
    if {[dict get $bank bias] ne "vss"} {
        lappend rows [dict get $bank bias]
    }
}
lappend rows vcgf

# layer, height and clearance of each row
set row_shape {vcg {m4 0.6 2.5} vcgf {m3 0.5 2.5} vdd {m3 3.0 0.8} vss {m3 3.0 0.8}}
set shields {}
set y -2.0
foreach name $rows next [lrange $rows 1 end] {
    set shape {m3 1.2 0.8}
    if {[dict exists $row_shape $name]} {
        set shape [dict get $row_shape $name]
    }
    lassign $shape layer height space
    if {$name ne "vcg"} {
        set y [expr {$y - $space}]
    }
    set bus($name) [list [expr {$y - $height}] $y]
    set bus_layer($name) $layer
    set y [expr {$y - $height - $space}]
    if {"vss" ni [list $name $next] && $next ne ""} {
        lappend shields [list [expr {$y - 0.6}] $y]
        set y [expr {$y - 0.6}]
    }
}
set bottom [expr {$y - 0.4}]
set lowest_shield [lindex $shields end 0]
set left [expr {$centre(1) - $vco_pitch / 2 - 8.0}]
set right [expr {$centre(4) + $vco_pitch / 2 + 8.0}]

proc vss_drop {x1 x2} {
    global bus shields lowest_shield
    rect m2 $x1 $lowest_shield $x2 0
    foreach row [list {*}$shields $bus(vss)] {
        lassign $row y1 y2
        via via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# A signal drop runs on m1 under a vss cover on m2, so it couples to vss and not to the
# buses it passes. A drop from a VCO leaves the core on m2 and turns down to m1 above
# the channel. A gate line arrives on m1, and vcg, which passes no other bus, needs no
# cover. With no name the drop ends at the bottom edge, where the caller labels it.
proc signal_drop {x1 x2 name {from m2} {covered 1}} {
    global bus bus_layer shields bottom
    if {$from eq "m2"} {
        rect m2 $x1 -1.06 $x2 0
        via via1 [expr {$x1 + 0.1}] -1.0 [expr {$x2 - 0.1}] -0.4
        set top -0.4
        set cover_top -1.5
        set margin 0.5
    } else {
        set top 0
        set cover_top -0.6
        set margin 0.25
    }
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {max(0.2, ($x2 - $x1) / 2.0 - 0.1)}]
    if {$name eq ""} {
        set end $bottom
        via via1 [expr {$xc - $half}] [expr {$bottom + 0.1}] [expr {$xc + $half}] [expr {$bottom + 0.6}]
        set cover_bottom [expr {$bottom + 1.0}]
    } else {
        lassign $bus($name) end y2
        set yc [expr {($end + $y2) / 2.0}]
        set rise [expr {max(0.2, ($y2 - $end) / 2.0 - 0.2)}]
        stack 1 [string index $bus_layer($name) 1] [expr {$xc - $half}] [expr {$yc - $rise}] [expr {$xc + $half}] [expr {$yc + $rise}]
        set cover_bottom [expr {$y2 + 0.3}]
    }
    rect m1 $x1 $end $x2 $top
    if {!$covered} {
        return
    }

    # cover, tied to every vss row it passes
    set c1 [expr {$x1 - $margin}]
    set c2 [expr {$x2 + $margin}]
    rect m2 $c1 $cover_bottom $c2 $cover_top
    foreach row [list {*}$shields $bus(vss)] {
        lassign $row y1 y2
        if {$y1 >= $cover_bottom && $y2 <= $cover_top} {
            via via2 [expr {$c1 + 0.1}] [expr {$y1 + 0.1}] [expr {$c2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }
}

for {set k 1} {$k <= 4} {incr k} {
    set c $centre($k)
    foreach sign {-1 1} {
        set x [expr {$c + $sign * ($half_x - [trunk_x 0] - 0.5)}]
        signal_drop [expr {$x - 0.5}] [expr {$x + 0.5}] vdd
        for {set i 1} {$i <= $banks} {incr i} {
            set x [expr {$c + $sign * ($half_x - [trunk_x $i] - 0.5)}]
            set bias [dict get [lindex $subbanks [expr {$i - 1}]] bias]
            if {$bias eq "vss"} {
                vss_drop [expr {$x - 0.5}] [expr {$x + 0.5}]
            } else {
                signal_drop [expr {$x - 0.5}] [expr {$x + 0.5}] $bias
            }
            set x [expr {$c + $sign * ($half_x - [shield_x $i] - 0.5)}]
            vss_drop [expr {$x - 0.5}] [expr {$x + 0.5}]
        }
        set inner($k,$sign) [expr {$c + $sign * ($half_x - $vtune_x - 0.5)}]
        signal_drop [expr {$inner($k,$sign) - 0.5}] [expr {$inner($k,$sign) + 0.5}] vtune
    }
    vss_drop [expr {$c - 1.4}] [expr {$c - 0.6}]
    set x [expr {$c + $ibias_x}]
    signal_drop [expr {$x - 0.3}] [expr {$x + 0.3}] ""
    rect m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.66}]
    label ib$k s m2
}
set couplers [list [expr {$centre(1) - $vco_pitch / 2}] 1 \
    [expr {$centre(1) + $vco_pitch / 2}] 1 [expr {$centre(2) + $vco_pitch / 2}] 1 \
    [expr {$centre(3) + $vco_pitch / 2}] 1 [expr {$centre(4) + $vco_pitch / 2}] -1]
foreach {x mirror} $couplers {
    signal_drop [expr {$x - 0.4}] [expr {$x + 0.4}] vdd
    foreach {name side covered} [list vcg [expr {-$mirror}] 0 vcgf $mirror 1] {
        set g [expr {$x + $side * $gate_x}]
        signal_drop [expr {$g - 0.15}] [expr {$g + 0.15}] $name m1 $covered
        lappend drop_x($name) $g
    }
}

# buses, shields and the end bars
foreach name {vcg vcgf} {
    lassign $bus($name) y1 y2
    rect $bus_layer($name) [expr {[tcl::mathfunc::min {*}$drop_x($name)] - 0.3}] $y1 [expr {[tcl::mathfunc::max {*}$drop_x($name)] + 0.3}] $y2
    label $name c $bus_layer($name)
}
foreach row $shields {
    lassign $row y1 y2
    rect m3 $left $y1 $right $y2
}
lassign $bus(vss) y1 y2
rect m3 $left $lowest_shield [expr {$left + 1.0}] $y2
rect m3 [expr {$right - 1.0}] $lowest_shield $right $y2
rect m3 $left $y1 $right $y2
label vss c m3
foreach name [lrange $rows 2 end] {
    if {$name in {vtune vcgf}} continue
    lassign $bus($name) y1 y2
    rect m3 [expr {$left + 2.5}] $y1 [expr {$right - 2.5}] $y2
    label $name c m3
}

# tuning inputs: VCO 1, VCOs 2 and 3 together, VCO 4
lassign $bus(vtune) y1 y2
foreach {name from to} {vtune1 1 1 vtune_in 2 3 vtune4 4 4} {
    rect m3 [expr {$inner($from,-1) - 0.5}] $y1 [expr {$inner($to,1) + 0.5}] $y2
    label $name c m3
}

# inductor ports on m5 at the top edge, tp left of each axis and tn right of it
lassign $tn_line y1 y2
for {set k 1} {$k <= 4} {incr k} {
    set c $centre($k)
    rect m5 [expr {$c - $fixed_tx - 1.76}] [expr {$vco_top - 2.0}] [expr {$c - $fixed_tx + 1.76}] $vco_top
    label t${k}p n m5
    rect m5 [expr {$c + $fixed_tx - 1.76}] $y1 [expr {$c + $fixed_tx + 1.76}] $vco_top
    rect m5 [expr {$c + $fixed_tx - 1.76}] [expr {$vco_top - 2.0}] [expr {$c + $fixed_tx + 1.76}] $vco_top
    label t${k}n n m5
}

select top cell
lassign [extent ewa_core] x1 y1 x2 y2
load ewa_core
puts [format "ewa_core: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

# GDS for sign-off
file mkdir build/layout
gds write build/layout/ewa_core.gds
