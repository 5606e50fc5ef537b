# ffrc_core layout: feed-forward amplifier, summing amplifier and trim bank
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ffrc_core.tcl

# unit counts and sizes of the leaves
set count(rf) 112
set count(rff) 58
set count(bank) {2 4 8 16}
set count(rt) 8
set count(rb) 4
set count(rl) 10
set count(rref) 10
set count(rg) 2
set mim(cf_sa) {6 6}
set mim(ct) {5 5}
set mim(cf_ff) {40 40}
set unit_length 7.5
set divider_length 50
set long_length 100
set row_units 49

set top ffrc_core
load $top -silent

# drawing helpers, um
proc um {v} { format "%.3fum" [expr {round($v * 200.0) / 200.0}] }
proc grid {v} { expr {round($v * 200.0)} }
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.32}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 {w 0.32}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc square {layer x y s} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    rect $layer [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}]
}
# vias at the smallest contact, with the metal grown past it on every side
proc via1 {x y} { square via1 $x $y 0.26; square metal1 $x $y 0.32; square metal2 $x $y 0.32 }
proc via2 {x y} { square via2 $x $y 0.28; square metal2 $x $y 0.38; square metal3 $x $y 0.38 }
proc via3 {x y} { square via3 $x $y 0.32; square metal3 $x $y 0.5; square metal4 $x $y 0.4 }
proc label_at {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# device cells; strip pitch, gate pad offsets and resistor head positions below follow the
# kit generator's own geometry, read from its cells
proc make {model args} {
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    load $cell
    set ring [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
    load $::top
    return [list $cell $ring]
}

# a device placed by the lower left corner of its ring; returns the ring's right edge
proc device {name model left bottom args} {
    global dev
    lassign [make $model {*}$args] cell ring
    lassign $ring rx1 ry1 rx2 ry2
    set x [expr {$left - $rx1}]
    set y [expr {$bottom - $ry1}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    set pad [expr {[string match *nfet* $model] ? 0.275 : 0.32}]
    set dev($name) [dict merge {w 0 l 0 nf 1} $args [dict create x $x y $y pad $pad \
        x1 [expr {$x + $rx1}] y1 [expr {$y + $ry1}] x2 [expr {$x + $rx2}] y2 [expr {$y + $ry2}]]]
    return [expr {$x + $rx2}]
}
proc device_at {name key} { dict get $::dev($name) $key }
proc pitch {name} { expr {[device_at $name l] + 0.29} }
proc strip_x {name i} { expr {[device_at $name x] + ($i - [device_at $name nf] / 2.0) * [pitch $name]} }
proc finger_x {name j} { expr {[strip_x $name $j] + [pitch $name] / 2.0} }
proc pad_y {name side} { expr {[device_at $name y] + $side * ([device_at $name w] / 2.0 + [device_at $name pad])} }
proc level_y {name off} { expr {[device_at $name y] + $off} }

# gate pads of fingers a..b joined on metal1
proc gate_bar {name a b side {extend 0}} {
    set half [expr {max([device_at $name l] - 0.04, 0.29) / 2.0}]
    set x1 [expr {[finger_x $name $a] - $half}]
    set x2 [expr {[finger_x $name $b] + $half}]
    if {$extend} { set x2 [expr {[strip_x $name [expr {$b + 1}]] + 0.115}] }
    hwire metal1 [pad_y $name $side] $x1 $x2 0.23
}

# outer dummy finger: gate tied to its outer strip
proc tie_dummy {name j side} {
    set strip [expr {$j == 0 ? 0 : $j + 1}]
    set xs [strip_x $name $strip]
    set edge [expr {[device_at $name y] + $side * ([device_at $name w] / 2.0 - 0.1)}]
    set outer [expr {[pad_y $name $side] + $side * 0.115}]
    rect metal1 [expr {$j == 0 ? $xs - 0.115 : $xs + 0.115}] $edge [finger_x $name $j] $outer
}

# outer strip joined to the gate bar above it (diode)
proc diode_strip {name strip} {
    set xs [strip_x $name $strip]
    vwire metal1 $xs [expr {[device_at $name y] + [device_at $name w] / 2.0 - 0.1}] [expr {[pad_y $name 1] + 0.115}] 0.23
}

# a short-channel gate pad is under the metal1 minimum area, so it is grown outward
proc grow_pad {name side} {
    set y [pad_y $name $side]
    rect metal1 [expr {[device_at $name x] - 0.145}] [expr {$y - $side * 0.115}] [expr {[device_at $name x] + 0.145}] [expr {$y + $side * 0.2}]
}

# single-finger nfet with both strips brought out on metal1 past its ring, placed by the left
# stub end; returns the right stub end and the device's centre height
proc stub_switch {name left bottom w} {
    device $name sky130_fd_pr__nfet_01v8 [expr {$left + 0.45}] $bottom w $w l 0.15 nf 1
    foreach side {-1 1} { grow_pad $name $side }
    set y [device_at $name y]
    hwire metal1 $y $left [strip_x $name 0] 0.23
    hwire metal1 $y [strip_x $name 1] [expr {[device_at $name x2] + 0.45}] 0.23
    return [list [expr {[device_at $name x2] + 0.45}] $y]
}

# gate taken up from the top pad to a via1
proc gate_via {name} {
    set y [expr {[pad_y $name 1] + 0.6}]
    vwire metal1 [device_at $name x] [pad_y $name 1] $y 0.23
    via1 [device_at $name x] $y
    return [list [device_at $name x] $y]
}

# metal2 bus over strips, with vias
proc bus {name y strips {x1 ""} {x2 ""}} {
    set xs {}
    foreach i $strips { lappend xs [strip_x $name $i]; via1 [strip_x $name $i] $y }
    if {$x1 eq ""} { set x1 [tcl::mathfunc::min {*}$xs] }
    if {$x2 eq ""} { set x2 [tcl::mathfunc::max {*}$xs] }
    hwire metal2 $y [expr {min($x1, [tcl::mathfunc::min {*}$xs])}] [expr {max($x2, [tcl::mathfunc::max {*}$xs])}]
}

# ring sides strapped to a bus
proc ring_tap {name y {sides {1 2}}} {
    foreach s $sides { via1 [device_at $name x$s] $y }
}

# resistor rows: nx units side by side, rows stacked on shared ring sides
proc res_array {name model length rows strips left bottom} {
    global arr
    lassign [make $model l $length nx $strips] cell ring
    lassign $ring rx1 ry1 rx2 ry2
    set width [expr {$model eq "sky130_fd_pr__res_high_po_0p35" ? 0.35 : 1.41}]
    set x [expr {$left - $rx1}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$bottom - $ry1 + $r * ($ry2 - $ry1)}]
        getcell $cell child 0 0 parent [um $x] [um $y]
        dict set arr($name) y$r $y
    }
    dict set arr($name) x $x
    dict set arr($name) pitch [expr {$width + 0.48}]
    dict set arr($name) strips $strips
    dict set arr($name) rows $rows
    dict set arr($name) head [expr {$ry2 - 1.6475}]
    dict set arr($name) top [expr {$bottom + $rows * ($ry2 - $ry1)}]
    dict set arr($name) right [expr {$x + $rx2}]
    dict set arr($name) used {}
    return [expr {$x + $rx2}]
}
proc array_at {name key} { dict get $::arr($name) $key }
proc column_x {name col} { expr {[array_at $name x] + ($col - ([array_at $name strips] - 1) / 2.0) * [array_at $name pitch]} }
proc head_y {name row end} { expr {[array_at $name y$row] + ($end eq "top" ? 1 : -1) * [array_at $name head]} }

# units in series, each given as {row col}; junctions alternate ends, a skip over
# other units goes on metal2 at its own height in the head; returns entry and exit points
proc chain {name units first {level 0}} {
    global arr
    set end $first
    set points {}
    set prev ""
    foreach unit $units {
        lassign $unit row col
        dict lappend arr($name) used "$row $col"
        if {$prev ne ""} {
            lassign $prev prow pcol
            if {$prow != $row} {
                vwire metal1 [column_x $name $col] [head_y $name $prow top] [head_y $name $row bottom] 1.0
                set end bottom
            } elseif {abs($col - $pcol) == 1} {
                hwire metal1 [head_y $name $row $end] [column_x $name $pcol] [column_x $name $col] 0.6
            } else {
                set yj [expr {[head_y $name $row $end] + $level}]
                via1 [column_x $name $pcol] $yj
                via1 [column_x $name $col] $yj
                hwire metal2 $yj [column_x $name $pcol] [column_x $name $col]
            }
        } else {
            lappend points [list [column_x $name $col] [head_y $name $row $end]]
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        lappend points [list [column_x $name $col] [head_y $name $row $end]]
        set prev $unit
    }
    return $points
}

# serpentine positions of units k0..k1 in an array of row_units a row, from either end
proc serpentine {k0 k1 {flip 0}} {
    global row_units
    set units {}
    for {set k $k0} {$k <= $k1} {incr k} {
        set r [expr {$k / $row_units}]
        set pos [expr {$k % $row_units}]
        set col [expr {($r + $flip) % 2 == 0 ? $pos + 1 : $row_units - $pos}]
        lappend units [list $r $col]
    }
    return $units
}

# every strip not in a chain is a dummy, its two heads shorted and tied to the ring below,
# since a dummy left floating makes the extracted netlist singular
proc dummies {name} {
    for {set r 0} {$r < [array_at $name rows]} {incr r} {
        set ring [expr {[array_at $name y$r] - [array_at $name head] - 1.6475}]
        for {set c 0} {$c < [array_at $name strips]} {incr c} {
            if {"$r $c" in [array_at $name used]} continue
            set x [column_x $name $c]
            vwire metal1 $x [expr {$ring - 0.145}] [head_y $name $r top] 0.25
            square viali $x $ring 0.17
        }
    }
}

# vertical drops from a point to the net's channel track
proc drop_down {net x y {from 2}} {
    global track taps descents
    set track_y [dict get $track $net]
    if {$from == 1} { via1 $x $y }
    via2 $x $y
    vwire metal3 $x $y $track_y 0.4
    via2 $x $track_y
    dict lappend taps $net $x
    lappend descents [list $net $x]
}

# rises from the band are collected and drawn together once every descent is known
proc drop_up {net x y {from 1}} {
    lappend ::rises [list $net $x $y $from]
}

# a rise may not land its via pads on a track that a descent crosses or ends on
proc lands_clear {net x} {
    global track descents
    foreach descent $descents {
        lassign $descent other xd
        if {[dict get $track $net] >= [dict get $track $other] && abs($x - $xd) < 0.8} { return 0 }
    }
    return 1
}

# A rise that would land on a crossing descent jogs sideways on metal4 under the channel.
# Every rise keeps 0.75 um at the jog level from the others, jogged or not.
proc draw_rises {jog_y} {
    global rises track taps
    set steps {0}
    for {set step 8} {$step <= 60} {incr step} { lappend steps $step }
    set spans {}
    foreach rise $rises { lappend spans [list [lindex $rise 1] [lindex $rise 1]] }
    set index 0
    foreach rise $rises {
        lassign $rise net x y from
        set others [lreplace $spans $index $index]
        set landing ""
        foreach step $steps {
            if {$landing ne ""} break
            foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
                set lo [expr {min($x, $candidate)}]
                set hi [expr {max($x, $candidate)}]
                set free [lands_clear $net $candidate]
                foreach span $others {
                    lassign $span other_lo other_hi
                    if {$other_lo < $hi + 0.75 && $other_hi > $lo - 0.75} { set free 0 }
                }
                if {$free} { set landing $candidate; break }
            }
        }
        if {$landing eq ""} { error "no clear landing for $net at $x" }
        lset spans $index [list [expr {min($x, $landing)}] [expr {max($x, $landing)}]]
        incr index
        set track_y [dict get $track $net]
        if {$from == 1} { via1 $x $y }
        if {$from <= 2} { via2 $x $y }
        if {$from <= 3} { via3 $x $y }
        if {$landing == $x} {
            vwire metal4 $x $y $track_y 0.4
        } else {
            vwire metal4 $x $y [expr {$jog_y + 0.2}] 0.4
            hwire metal4 $jog_y [expr {min($x, $landing) - 0.2}] [expr {max($x, $landing) + 0.2}] 0.4
            vwire metal4 $landing [expr {$jog_y - 0.2}] $track_y 0.4
        }
        via3 $landing $track_y
        via2 $landing $track_y
        dict lappend taps $net $landing
    }
}

# capacitor placed by the lower left corner of its bottom plate; the generator stops at
# 30 um a side unless its limit is raised
proc capacitor {name size left bottom} {
    global cap
    lassign $size w l
    set limit [expr {max($w, $l, 30)}]
    lassign [make sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax $limit lmax $limit] cell ring
    lassign $ring rx1 ry1 rx2 ry2
    set x [expr {$left + $w / 2.0 + 0.93}]
    set y [expr {$bottom + $l / 2.0 + 0.2}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    set cap($name) [dict create top_x [expr {$x + ($rx1 + $rx2) / 2.0}] bottom_x [expr {$x + $w / 2.0 + 0.67}] \
        y [expr {$y + $l / 2.0 - 0.3}] right [expr {$x + $w / 2.0 + 0.93}] top [expr {$y + $l / 2.0 + 0.2}]]
}
proc cap_at {name key} { dict get $::cap($name) $key }

# first left edge at or past left for a span of the given width that keeps gap from every x in forbidden
proc clear_span {left width forbidden {gap 1.0}} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach f $forbidden {
            if {$f > $left - $gap && $f < $left + $width + $gap} {
                set left [expr {$f + $gap}]
                set moved 1
            }
        }
    }
    return $left
}

# first shift at or past left that keeps points at the given offsets gap away from every x in forbidden
proc clear_points {left offsets forbidden {gap 1.0}} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach o $offsets {
            foreach f $forbidden {
                if {abs($left + $o - $f) < $gap} {
                    set left [expr {$f - $o + $gap}]
                    set moved 1
                }
            }
        }
    }
    return $left
}

# ---------------------------------------------------------------- bottom band
set bottom 1.0

# long units: reference filter of the feed-forward amplifier, then the summing node's ground leg
set strips [expr {$count(rref) + $count(rg) + 2}]
set x [res_array long sky130_fd_pr__res_high_po_0p35 $long_length 1 $strips 1.0 $bottom]
set units {}
for {set i 1} {$i <= $count(rref)} {incr i} { lappend units [list 0 $i] }
set rref_points [chain long $units top]
set units {}
for {set i 0} {$i < $count(rg)} {incr i} { lappend units [list 0 [expr {$count(rref) + 1 + $i}]] }
set rg_points [chain long $units top]
dummies long

# sense divider: RB in the middle four columns, RT split either side of it
set arrays_left [expr {$x + 3.0}]
set x [res_array divider sky130_fd_pr__res_high_po_0p35 $divider_length 1 [expr {$count(rt) + $count(rb) + 2}] $arrays_left $bottom]
set half [expr {$count(rt) / 2}]
set units {}
for {set i 1} {$i <= $half} {incr i} { lappend units [list 0 $i] }
for {set i 1} {$i <= $half} {incr i} { lappend units [list 0 [expr {$half + $count(rb) + $i}]] }
set rt_points [chain divider $units bottom]
set units {}
for {set i 1} {$i <= $count(rb)} {incr i} { lappend units [list 0 [expr {$half + $i}]] }
set rb_points [chain divider $units top]
dummies divider

# feedback array: R_f, R_ff and the bank segments in one serpentine from pg to ffo, drawn as
# two chains because the shutdown switch MSF sits between R_f and the summing node
set bank_total [tcl::mathop::+ {*}$count(bank)]
set total [expr {$count(rf) + $count(rff) + $bank_total}]
set rows [expr {($total + $row_units - 1) / $row_units}]
set x [res_array feedback sky130_fd_pr__res_high_po_1p41 $unit_length $rows [expr {$row_units + 2}] [expr {$x + 3.0}] $bottom]
set rf_points [chain feedback [serpentine 0 [expr {$count(rf) - 1}] 1] bottom]
set entry [expr {$count(rf) % $row_units % 2 ? "top" : "bottom"}]
set rff_points [chain feedback [serpentine $count(rf) [expr {$total - 1}] 1] $entry]
set feedback_points [concat $rf_points [lrange $rff_points 1 end]]
dummies feedback

# feedback taps, counted in units from the pg end
set k $count(rf)
set feedback_taps [list pg 0]
incr k $count(rff)
lappend feedback_taps rb $k
foreach units [lreverse $count(bank)] net {n2 n1 n0 ffo} {
    incr k $units
    lappend feedback_taps $net $k
}

# divider foot switch MSD, 1/0.15 for about 0.5 kOhm against the 200 kOhm lower leg. It sits in
# the gap left of the divider's top end, because the summing amplifier's mirror drops leave no
# landing on the VSS track for a rise from over the divider.
lassign [lindex $rb_points end] foot_x foot_y
set msd_vss [expr {([array_at long right] + $arrays_left) / 2.0 - 1.24}]
lassign [stub_switch msd $msd_vss [expr {$foot_y - 0.3}] 1] msd_nbs msd_y
via1 $foot_x $foot_y
vwire metal2 $foot_x $foot_y $msd_y
hwire metal2 $msd_y $msd_nbs $foot_x
via1 $msd_nbs $msd_y
lassign [gate_via msd] msd_gate_x msd_gate_y
set switch_rises [list [list VSS $msd_vss $msd_y 1] [list enable $msd_gate_x $msd_gate_y 2]]

# summing node switch MSF, 2/0.15 for about 1 kOhm against R_f's 224 kOhm, just above the feedback
# array. R_f's end (rfs) comes up on metal3 and the summing node on metal2, both clear of the n1
# rise over R_ff's first unit. The gate's rise is moved right so that n1 stands between enable
# and the summing node's rise.
lassign [lindex $rf_points end] rfs_x head_y
set sum_head [lindex $rff_points 0 0]
set sum_x [expr {$sum_head - 1.3}]
set msf_y [lindex [stub_switch msf [expr {$rfs_x - 2.48}] [expr {[array_at feedback top] + 1.5}] 2] 1]
via1 $rfs_x $head_y
via2 $rfs_x $head_y
vwire metal3 $rfs_x $head_y $msf_y 0.4
via2 $rfs_x $msf_y
via1 $rfs_x $msf_y
via1 $sum_head $head_y
hwire metal2 $head_y $sum_x $sum_head
vwire metal2 $sum_x $head_y $msf_y
hwire metal1 $msf_y $sum_x [expr {$rfs_x - 2.48}] 0.23
via1 $sum_x $msf_y
lassign [gate_via msf] msf_gate_x msf_gate_y
set msf_enable_x [expr {$msf_gate_x + 3.0}]
hwire metal2 $msf_gate_y $msf_gate_x $msf_enable_x
lappend switch_rises [list sum $sum_x $msf_y 2] [list enable $msf_enable_x $msf_gate_y 2]

# feed-forward loads over the divider and the feedback array, interdigitated in pairs, and the
# degeneration unit. The loads are shifted until their rises clear the ones coming up from below.
set below [lmap rise $switch_rises { lindex $rise 1 }]
foreach point [list [lindex $rt_points 0] [lindex $rt_points end] [lindex $rb_points 0] [lindex $rb_points end]] {
    lappend below [lindex $point 0]
}
foreach {net k} $feedback_taps { lappend below [lindex $feedback_points $k 0] }
set strips [expr {2 * $count(rl) + 3}]
set rd_col [expr {2 * $count(rl) + 1}]
lassign [lindex [make sky130_fd_pr__res_high_po_1p41 l $unit_length nx $strips] 1] rx1
set offsets {}
foreach col [list 1 3 [expr {2 * $count(rl) - 2}] [expr {2 * $count(rl)}]] {
    lappend offsets [expr {-$rx1 + ($col - ($strips - 1) / 2.0) * 1.89}]
}
set rd_offset [expr {-$rx1 + ($rd_col - ($strips - 1) / 2.0) * 1.89}]
lappend offsets [expr {$rd_offset - 0.4}] [expr {$rd_offset + 0.4}]
set loads_left [clear_points $arrays_left $offsets $below]
set loads_bottom [expr {max([array_at divider top], [array_at feedback top]) + 3.0}]
res_array loads sky130_fd_pr__res_high_po_1p41 $unit_length 1 $strips $loads_left $loads_bottom
set units_a {}
set units_b {}
for {set i 0} {$i < $count(rl)} {incr i} {
    lappend units_a [list 0 [expr {1 + 4 * ($i / 2) + $i % 2}]]
    lappend units_b [list 0 [expr {3 + 4 * ($i / 2) + $i % 2}]]
}
set rl1_points [chain loads $units_a bottom -0.55]
set rl2_points [chain loads $units_b bottom 0.55]
dict lappend arr(loads) used "0 $rd_col"
dummies loads

# capacitors in a column of their own, the feed-forward capacitor at the bottom and the other two
# above it, each moved clear of the feed-forward capacitor's own rises
set column_left [expr {max($x, [array_at loads right]) + 3.0}]
capacitor cf_ff $mim(cf_ff) $column_left $bottom
set forbidden [list [cap_at cf_ff top_x] [cap_at cf_ff bottom_x]]
set row_bottom [expr {[cap_at cf_ff top] + 3.0}]
set left $column_left
foreach name {ct cf_sa} {
    lassign $mim($name) w
    set left [clear_span $left [expr {$w + 1.86}] $forbidden]
    capacitor $name $mim($name) $left $row_bottom
    set left [expr {[cap_at $name right] + 3.0}]
}

set band_top [tcl::mathfunc::max [array_at long top] [array_at loads top] [cap_at ct top] [cap_at cf_sa top]]

# ---------------------------------------------------------------- channel
# one metal2 track a net; enable and VIN at the bottom, VSS at the top next to the amplifiers
set nets {enable VIN VREF lev tap s1 s2 ffr ffo n0 n1 n2 rb sum pg d3 d2 d1 tail ib_ff ib_sa inm sg FF_EN TRIM0 TRIM1 TRIM2 TRIM3 VSS}
set ports {VIN VSS VREF ea_out pg sum inm FF_EN TRIM0 TRIM1 TRIM2 TRIM3 ib_ff ib_sa enable}
set track {}
set taps {}
set descents {}
set rises {}
set track_y [expr {$band_top + 1.5}]
foreach net $nets {
    set width [expr {$net in {VIN VSS} ? 1.0 : 0.4}]
    set track_y [expr {$track_y + $width / 2.0}]
    dict set track $net $track_y
    dict set track_width $net $width
    set track_y [expr {$track_y + $width / 2.0 + 0.4}]
}
set amp_bottom [expr {$track_y + 1.5}]

# ---------------------------------------------------------------- amplifiers
# summing amplifier input pair at the ea_out pin: ABBA drain pairs, dummies at both ends,
# its own n-well tied to the tail
set x [device sa_pair sky130_fd_pr__pfet_01v8_lvt 4.0 $amp_bottom w 10 l 0.5 nf 18 viagl 100 viagr 100]
set pattern {A B B A A B B A}
set drains_a {}
set drains_b {}
set fingers_a {}
set fingers_b {}
foreach k {0 1 2 3 4 5 6 7} {
    if {[lindex $pattern $k] eq "A"} {
        lappend drains_a [expr {2 * $k + 2}]
        lappend fingers_a [expr {2 * $k + 1}] [expr {2 * $k + 2}]
    } else {
        lappend drains_b [expr {2 * $k + 2}]
        lappend fingers_b [expr {2 * $k + 1}] [expr {2 * $k + 2}]
    }
}
tie_dummy sa_pair 0 -1
tie_dummy sa_pair 17 -1
bus sa_pair [level_y sa_pair -3.0] {0 1 3 5 7 9 11 13 15 17 18} [device_at sa_pair x1] [device_at sa_pair x2]
ring_tap sa_pair [level_y sa_pair -3.0]
bus sa_pair [level_y sa_pair 0.0] $drains_a
bus sa_pair [level_y sa_pair 3.0] $drains_b
foreach j $fingers_a { via1 [finger_x sa_pair $j] [pad_y sa_pair -1] }
foreach j $fingers_b { via1 [finger_x sa_pair $j] [pad_y sa_pair 1] }
set ea_y [pad_y sa_pair -1]
hwire metal2 $ea_y 0.0 [finger_x sa_pair [lindex $fingers_a end]]
hwire metal2 [pad_y sa_pair 1] [finger_x sa_pair [lindex $fingers_b 0]] [finger_x sa_pair [lindex $fingers_b end]]

# ea_out enters between VSS lines on metal2 over a VSS plate on metal1
set shield_end [expr {[device_at sa_pair x1] - 0.6}]
rect metal1 0.0 [expr {$ea_y - 0.9}] $shield_end [expr {$ea_y + 0.9}]
hwire metal2 [expr {$ea_y - 0.75}] 0.0 $shield_end 0.4
hwire metal2 [expr {$ea_y + 0.75}] 0.0 $shield_end 0.4
foreach xs {0.4 1.4 2.4} {
    via1 $xs [expr {$ea_y - 0.75}]
    via1 $xs [expr {$ea_y + 0.75}]
}

# summing amplifier nmos mirrors: diodes at the ends, outputs interdigitated ABBA
set x [device sa_nmir sky130_fd_pr__nfet_01v8_lvt [expr {$x + 3.0}] $amp_bottom w 4 l 0.5 nf 10 viagl 100]
foreach j {0 1 2 7 8} { via1 [finger_x sa_nmir $j] [pad_y sa_nmir -1] }
foreach j {3 4 5 6 9} { via1 [finger_x sa_nmir $j] [pad_y sa_nmir 1] }
hwire metal2 [pad_y sa_nmir -1] [strip_x sa_nmir 0] [finger_x sa_nmir 8]
hwire metal2 [pad_y sa_nmir 1] [finger_x sa_nmir 3] [strip_x sa_nmir 10]
bus sa_nmir [level_y sa_nmir 1.3] {1 3 5 7 9} [device_at sa_nmir x1]
ring_tap sa_nmir [level_y sa_nmir 1.3] 1
bus sa_nmir [level_y sa_nmir 0.45] {2 8}
bus sa_nmir [level_y sa_nmir -0.4] {4 6}
via1 [strip_x sa_nmir 0] [level_y sa_nmir -1.3]
vwire metal2 [strip_x sa_nmir 0] [level_y sa_nmir -1.3] [pad_y sa_nmir -1]
via1 [strip_x sa_nmir 10] [level_y sa_nmir 1.3]
vwire metal2 [strip_x sa_nmir 10] [level_y sa_nmir 1.3] [pad_y sa_nmir 1]

# summing amplifier pmos mirror, 1:1 in ABBA pairs with dummies
set x [device sa_pmir sky130_fd_pr__pfet_01v8 [expr {$x + 3.0}] $amp_bottom w 8 l 0.5 nf 10 viagl 100 viagr 100]
gate_bar sa_pmir 1 8 1
tie_dummy sa_pmir 0 -1
tie_dummy sa_pmir 9 -1
bus sa_pmir [level_y sa_pmir -2.0] {0 1 3 5 7 9 10} [device_at sa_pmir x1] [device_at sa_pmir x2]
ring_tap sa_pmir [level_y sa_pmir -2.0]
bus sa_pmir [level_y sa_pmir 0.0] {2 8} [finger_x sa_pmir 1]
via1 [finger_x sa_pmir 1] [pad_y sa_pmir 1]
vwire metal2 [finger_x sa_pmir 1] [level_y sa_pmir 0.0] [pad_y sa_pmir 1]
bus sa_pmir [level_y sa_pmir 2.0] {4 6}

# bias mirrors of both amplifiers in three rows on one VIN well: tails interdigitated,
# each diode at a row end
set mirror_left [expr {$x + 3.0}]
set rows {{sa {T T T T T T T T T T} diode} {ff1 {A B B A A B B A A B} dummy} {ff2 {B A A B B A A B B A} diode}}
set bottom $amp_bottom
foreach row $rows {
    lassign $row name pattern last
    set m mir_$name
    set x [device $m sky130_fd_pr__pfet_01v8 $mirror_left $bottom w 2 l 2 nf 22 viagl 100 viagr 100]
    set bottom [expr {[device_at $m y2] + 0.6}]
    tie_dummy $m 0 -1
    set vin_strips {0 1 3 5 7 9 11 13 15 17 19 21}
    if {$last eq "dummy"} {
        tie_dummy $m 21 -1
        lappend vin_strips 22
        gate_bar $m 1 20 1
    } else {
        gate_bar $m 1 21 1 1
        diode_strip $m 22
    }
    bus $m [level_y $m -0.5] $vin_strips [device_at $m x1] [device_at $m x2]
    ring_tap $m [level_y $m -0.5]
    set groups {}
    foreach k {0 1 2 3 4 5 6 7 8 9} { dict lappend groups [lindex $pattern $k] [expr {2 * $k + 2}] }
    if {$name eq "sa"} {
        bus $m [level_y $m 0.5] [dict get $groups T]
    } else {
        bus $m [level_y $m 0.0] [dict get $groups A]
        bus $m [level_y $m 0.5] [dict get $groups B]
    }
}
# the rows stand 0.6 um apart because shared ring sides put their contacts too close;
# the side straps and one n-well are drawn across the gaps
foreach side {x1 x2} { vwire metal1 [device_at mir_sa $side] [device_at mir_sa y1] [device_at mir_ff2 y2] 0.23 }
rect nwell [expr {[device_at mir_sa x1] - 0.265}] [device_at mir_sa y1] [expr {[device_at mir_sa x2] + 0.265}] [device_at mir_ff2 y2]

# feed-forward pair side by side, each in its own well tied to its source, dummies at both ends
set x [expr {$x + 3.0}]
foreach m {ff_m1 ff_m2} {
    set x [device $m sky130_fd_pr__pfet_01v8_lvt $x $amp_bottom w 10 l 1 nf 12 viagl 100 viagr 100]
    set x [expr {$x + 2.4}]
    gate_bar $m 1 10 1
    tie_dummy $m 0 -1
    tie_dummy $m 11 -1
    bus $m [level_y $m -2.5] {0 1 3 5 7 9 11 12} [device_at $m x1] [device_at $m x2]
    ring_tap $m [level_y $m -2.5]
    bus $m [level_y $m 2.5] {2 4 6 8 10}
}

# ---------------------------------------------------------------- logic
# nmos on a VSS rail at the bottom, pmos hanging from a VIN rail at the top, gates joined across the gap
set y_vss $amp_bottom
set y_vin [expr {$amp_bottom + 10.3}]
set gap1 [expr {$amp_bottom + 5.6}]
set gap2 [expr {$amp_bottom + 6.2}]
set logic_left [expr {$x + 3.4}]

proc inverter {name x wp wn} {
    global y_vin y_vss
    device ${name}_p sky130_fd_pr__pfet_01v8 [expr {$x - 0.79}] [expr {$y_vin - $wp - 1.66}] w $wp l 0.15 nf 1 viagt 100
    device ${name}_n sky130_fd_pr__nfet_01v8 [expr {$x - 0.79}] $y_vss w $wn l 0.15 nf 1 viagb 100
    set out [expr {[device_at ${name}_p x2] + 0.45}]
    foreach half [list ${name}_p ${name}_n] {
        foreach side {-1 1} { grow_pad $half $side }
        rect locali [device_at $half x1] [level_y $half -0.1] [strip_x $half 0] [level_y $half 0.1]
        hwire metal1 [device_at $half y] [strip_x $half 1] $out 0.23
    }
    vwire metal1 $x [pad_y ${name}_n 1] [pad_y ${name}_p -1] 0.23
    vwire metal1 $out [expr {[device_at ${name}_n y] - 0.115}] [expr {[device_at ${name}_p y] + 0.115}] 0.23
    return $out
}
proc trim_switch {name x w} {
    global y_vss gap2
    device $name sky130_fd_pr__nfet_01v8 [expr {$x - 0.79}] $y_vss w $w l 0.15 nf 1 viagb 100
    foreach side {-1 1} { grow_pad $name $side }
    hwire metal1 [device_at $name y] [expr {[device_at $name x1] - 0.45}] [strip_x $name 0] 0.23
    hwire metal1 [device_at $name y] [strip_x $name 1] [expr {[device_at $name x2] + 0.45}] 0.23
    vwire metal1 $x [pad_y $name 1] [expr {$gap2 + 0.16}] 0.23
    return [list [expr {[device_at $name x1] - 0.45}] [expr {[device_at $name x2] + 0.45}] [device_at $name y]]
}

# feed-forward enable: two inverters and the two sense-gate switches
set x [expr {$logic_left + 3.0}]
set out_enb [inverter en_a $x 1 0.5]
set x_enb [expr {$x + 3.6}]
set out_en [inverter en_b $x_enb 1 0.5]
set x_ms1 [expr {$x + 7.2}]
set x_ms2 [expr {$x + 10.8}]
lassign [trim_switch ms1 $x_ms1 2] ms1_left ms1_right ms1_y
lassign [trim_switch ms2 $x_ms2 2] ms2_left ms2_right ms2_y
hwire metal1 $gap1 $out_enb $x_enb 0.23
hwire metal1 $gap1 $out_en $x_ms1 0.23
via1 $out_enb $gap2
via1 $x_ms2 $gap2
hwire metal2 $gap2 $out_enb $x_ms2
hwire metal1 $ms1_y [strip_x ms1 1] [strip_x ms2 0] 0.23
set x_ffen $x

# trim bits: TRIMk inverted twice drives the switch across bank segment k
set x [expr {$x + 14.4}]
set bank_nodes {ffo n0 n1 n2 rb}
set trim_points {}
foreach k {0 1 2 3} {
    set out_n [inverter trim${k}_a $x 2 1]
    set out_on [inverter trim${k}_b [expr {$x + 3.6}] 2 1]
    lassign [trim_switch trim${k}_s [expr {$x + 7.2}] 3.5] left right ys
    hwire metal1 $gap1 $out_n [expr {$x + 3.6}] 0.23
    hwire metal1 $gap1 $out_on [expr {$x + 7.2}] 0.23
    lappend trim_points [list TRIM$k $x [lindex $bank_nodes $k] $left [lindex $bank_nodes [expr {$k + 1}]] $right $ys]
    set x [expr {$x + 10.8}]
}
set logic_right [expr {$x - 10.8 + 7.2 + 2.0}]
hwire metal1 $y_vin $logic_left $logic_right 0.3
hwire metal1 $y_vss $logic_left $logic_right 0.3

# ---------------------------------------------------------------- drops to the channel
drop_down tail [finger_x sa_pair 0] [level_y sa_pair -3.0]
drop_down d1 [finger_x sa_pair 2] [level_y sa_pair 0.0]
drop_down d2 [finger_x sa_pair 4] [level_y sa_pair 3.0]
drop_down inm [finger_x sa_pair 6] [pad_y sa_pair 1]
drop_down VSS 1.0 [expr {$ea_y - 0.75}]

drop_down VSS [finger_x sa_nmir 0] [level_y sa_nmir 1.3]
drop_down pg [finger_x sa_nmir 2] [level_y sa_nmir 0.45]
drop_down d3 [finger_x sa_nmir 4] [level_y sa_nmir -0.4]
drop_down d1 [finger_x sa_nmir 6] [pad_y sa_nmir -1]
drop_down d2 [finger_x sa_nmir 8] [pad_y sa_nmir 1]

drop_down VIN [finger_x sa_pmir 0] [level_y sa_pmir -2.0]
drop_down d3 [finger_x sa_pmir 2] [level_y sa_pmir 0.0]
drop_down pg [finger_x sa_pmir 4] [level_y sa_pmir 2.0]

drop_down VIN [finger_x mir_sa 0] [level_y mir_sa -0.5]
drop_down tail [finger_x mir_sa 2] [level_y mir_sa 0.5]
drop_down ib_sa [finger_x mir_sa 4] [pad_y mir_sa 1] 1
drop_down s1 [finger_x mir_ff1 7] [level_y mir_ff1 0.0]
drop_down s2 [finger_x mir_ff1 8] [level_y mir_ff1 0.5]
drop_down ib_ff [finger_x mir_ff1 9] [pad_y mir_ff1 1] 1
drop_down s1 [finger_x mir_ff2 11] [level_y mir_ff2 0.0]
drop_down s2 [finger_x mir_ff2 14] [level_y mir_ff2 0.5]
drop_down ib_ff [finger_x mir_ff2 16] [pad_y mir_ff2 1] 1

foreach {m source drain gate cols} {ff_m1 s1 ffo sg {0 2 4} ff_m2 s2 ffr lev {3 5 8}} {
    lassign $cols c_source c_drain c_gate
    drop_down $source [finger_x $m $c_source] [level_y $m -2.5]
    drop_down $drain [finger_x $m $c_drain] [level_y $m 2.5]
    drop_down $gate [finger_x $m $c_gate] [pad_y $m 1] 1
}

drop_down VIN [expr {$logic_left + 0.4}] $y_vin 1
drop_down VSS [expr {$logic_left + 2.2}] $y_vss 1
drop_down FF_EN $x_ffen $gap2 1
drop_down tap $ms1_left $ms1_y 1
drop_down sg [expr {($ms1_right + $ms2_left) / 2.0}] $ms1_y 1
drop_down lev $ms2_right $ms2_y 1
foreach point $trim_points {
    lassign $point trim x_in left_net x_left right_net x_right ys
    drop_down $trim $x_in $gap2 1
    drop_down $left_net $x_left $ys 1
    drop_down $right_net $x_right $ys 1
}

proc up {net point} {
    lassign $point x y
    drop_up $net $x $y
}
up tap [lindex $rb_points 0]
foreach {chain first last} {rref VREF lev rg sum VSS rt VIN tap rl1 ffo VSS rl2 ffr VSS} {
    set points [set ${chain}_points]
    up $first [lindex $points 0]
    up $last [lindex $points end]
}
drop_up s1 [expr {[column_x loads $rd_col] - 0.4}] [head_y loads 0 bottom]
drop_up s2 [expr {[column_x loads $rd_col] + 0.4}] [head_y loads 0 top]
foreach {net k} $feedback_taps { up $net [lindex $feedback_points $k] }
foreach rise $switch_rises { drop_up {*}$rise }
foreach {name top_net bottom_net} {cf_ff lev VSS ct VIN tap cf_sa sum pg} {
    drop_up $top_net [cap_at $name top_x] [cap_at $name y] 4
    drop_up $bottom_net [cap_at $name bottom_x] [cap_at $name y] 4
}
draw_rises [expr {$band_top + 0.75}]

# ---------------------------------------------------------------- tracks, ports and probes
foreach net $nets {
    set xs [dict get $taps $net]
    if {$net in $ports} { lappend xs 0.0 }
    hwire metal2 [dict get $track $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $track_width $net]
}
set index 1
foreach net $ports {
    if {$net eq "ea_out"} {
        label_at $net metal2 0.2 $ea_y
    } else {
        label_at $net metal2 0.2 [dict get $track $net]
    }
    port make $index
    incr index
}
foreach net {ffo rb} {
    label_at $net metal2 [expr {[tcl::mathfunc::min {*}[dict get $taps $net]] + 0.2}] [dict get $track $net]
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "ffrc_core: %.2f x %.2f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
# Magic's start-up cell has no name and writeall fails on it, so only named cells are saved
set named {}
foreach cell [cellname list allcells] {
    if {![string match "(*)" $cell]} { lappend named $cell }
}
writeall force {*}$named
gds write $top
quit -noprompt
