# capdac layout: 295 MIM units on SNS and the bottom-plate drive gates
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/capdac.tcl

source [file join [file dirname [info script]] draw.tcl]

# Bottom-plate nets, in the order of their m2 slots under each column and
# of their buses below the array, with the pairs of units each one gets
set nets {fix b0 b1 b2 b3 b4 b5 b6 b7}
set pairs {fix 20 b0 0 b1 1 b2 2 b3 4 b4 8 b5 16 b6 32 b7 64}

# Unit array: 23 x 13 places less four corners is 295, with bit 0 alone in
# the centre. A ring of dummy units closes it on every side. Bottom plates
# reach 0.9 um above and below their capm, as far as the 1.34 um to the next
# row's capm allows, so that the lines beneath lie under m3 for all but
# 0.45 um of each row gap.
set side 4.15
set reach 0.9
set pitch_x 6.15
set pitch_y 6.4
set columns 23
set rows 13
set centre_column 11
set centre_row 6
set spares {{0 0} {22 0} {0 12} {22 12}}

proc unit_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc unit_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# SNS straps run in the gaps between columns, where no bottom-plate wire lies below
proc gap_x {column} {
    return [expr {[unit_x $column] - 1.0}]
}

proc slot_x {column net} {
    global nets
    return [expr {[unit_x $column] + 0.38 + 0.42 * [lsearch $nets $net]}]
}

# Common centroid: every unit has its twin mirrored through the centre.
# One unit of each pair is taken in order of distance from the centre, and
# the pairs are dealt out so that each net stays level with its share at
# every radius.
set places {}
for {set row 0} {$row <= $centre_row} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == $centre_row && $column >= $centre_column} break
        if {[lsearch $spares [list $column $row]] >= 0} continue
        set dx [expr {($column - $centre_column) * $pitch_x}]
        set dy [expr {($row - $centre_row) * $pitch_y}]
        lappend places [list $column $row [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}]]
    }
}
set places [lsort -real -index 3 $places]
set places [lsort -real -index 2 $places]
set total [llength $places]

set dealt {}
foreach {net count} $pairs {dict set dealt $net 0}
set assignment [dict create [list $centre_column $centre_row] b0]
set index 0
foreach place $places {
    incr index
    set best ""
    foreach {net count} $pairs {
        if {$count == 0} continue
        set deficit [expr {double($index) * $count / $total - [dict get $dealt $net]}]
        if {$best eq "" || $deficit > $best_deficit + 1e-9} {
            set best $net
            set best_deficit $deficit
        }
    }
    dict incr dealt $best
    lassign $place column row
    dict set assignment [list $column $row] $best
    dict set assignment [list [expr {2 * $centre_column - $column}] [expr {2 * $centre_row - $row}]] $best
}
foreach {net count} $pairs {
    if {[dict get $dealt $net] != $count} {error "net $net got [dict get $dealt $net] pairs, not $count"}
}

cellname rename (UNNAMED) capdac
load capdac
units microns
snap internal

# Units: top plates join both neighbouring straps at mid-height, bottom
# plates drop through via2 onto their net's slot
set line_top {}
dict for {place net} $assignment {
    lassign $place column row
    set x [unit_x $column]
    set y [unit_y $row]
    mim_unit $x $y $side $reach
    hwire m4 [expr {$y + $side / 2.0}] [gap_x $column] [gap_x [expr {$column + 1}]] 1.0
    set via_y [expr {$y - 0.45}]
    via2 [slot_x $column $net] $via_y
    set key "$column $net"
    if {![dict exists $line_top $key] || [dict get $line_top $key] < $via_y} {
        dict set line_top $key $via_y
    }
}

# Dummies have top and bottom plates tied together by a via3 below the capm, so
# that LVS drops them as shorted devices
proc dummy {column row} {
    global side reach
    set x [unit_x $column]
    set y [unit_y $row]
    mim_unit $x $y $side $reach
    set cx [expr {$x + $side / 2.0}]
    via3 $cx [expr {$y - 0.45}]
    rect m4 [expr {$cx - 0.25}] [expr {$y - 0.7}] [expr {$cx + 0.25}] [expr {$y + 0.5}]
}

for {set row -1} {$row <= $rows} {incr row} {
    foreach column [list -1 $columns] {
        dummy $column $row
        via2 [slot_x $column fix] [expr {[unit_y $row] - 0.45}]
    }
}
for {set column 0} {$column < $columns} {incr column} {
    dummy $column -1
    dummy $column $rows
    via2 [slot_x $column fix] [expr {[unit_y $rows] - 0.45}]
}
foreach place $spares {
    lassign $place column row
    dummy $column $row
}

# Dummy ties to VSS: m2 under the side columns and along the top row,
# m4 along the bottom row, and the spare corners onto their dummy neighbours
set top_line [expr {[unit_y $rows] - 0.45}]
set left_line [slot_x -1 fix]
set right_line [slot_x $columns fix]
hwire m2 $top_line $left_line $right_line 0.3
hwire m4 [expr {[unit_y -1] + $side / 2.0}] [unit_x -1] [expr {[unit_x $columns] + $side}] 1.0
foreach place $spares {
    lassign $place column row
    set cx [expr {[unit_x $column] + $side / 2.0}]
    set toward [expr {$row == 0 ? -1 : $rows}]
    vwire m4 $cx [expr {[unit_y $row] + $side / 2.0}] [expr {[unit_y $toward] + $side / 2.0}] 1.0
}

# VSS guards on m2 along both edges of every column, between the SNS straps
# and the bottom-plate lines. Without them the lines in the outer slots took
# about 9 fF from the straps, and the MSB step came out 12% above the LSB.
for {set column 0} {$column < $columns} {incr column} {
    foreach dx {-0.06 4.21} {
        vwire m2 [expr {[unit_x $column] + $dx}] [expr {[unit_y -1] - 1.0}] $top_line 0.14
    }
}

# SNS trunk above the top dummy row, over a grounded m3 shield with an m4
# guard beyond it. The shield keeps 1.34 um from the dummies' capm.
set trunk_y [expr {[unit_y $rows] + $side + 2.9}]
set shield_y1 [expr {[unit_y $rows] + $side + 1.4}]
set shield_y2 [expr {$trunk_y + 2.95}]
set guard_y [expr {$trunk_y + 2.35}]
set west [expr {[unit_x -1] - 0.2}]
set east [expr {[unit_x $columns] + $side + 0.2}]
set strap_bottom [expr {[unit_y 0] - $reach}]
for {set column 0} {$column <= $columns} {incr column} {
    vwire m4 [gap_x $column] $strap_bottom $trunk_y 0.8
}
hwire m4 $trunk_y [gap_x 0] [gap_x $columns] 2.0
rect m3 $west $shield_y1 $east $shield_y2
hwire m4 $guard_y [expr {$west + 0.3}] [expr {$east - 0.3}] 0.6
for {set x [expr {$west + 0.6}]} {$x < $east - 0.5} {set x [expr {$x + 12.0}]} {
    via3 $x $guard_y
}
via3 [expr {$east - 0.6}] $guard_y

# Buses below the array, one per net, and the drive gates below them
set bus_y0 [expr {[unit_y -1] - $reach - 1.35}]
proc bus_y {net} {
    global nets bus_y0
    return [expr {$bus_y0 - 0.9 * [lsearch $nets $net]}]
}
set rail_vdd [expr {[bus_y b7] - 1.1}]
set p_bottom [expr {$rail_vdd - 0.3 - 0.6 - 4.0 - 0.45}]
set n_top [expr {$p_bottom - 2.5}]
set gate_y [expr {$p_bottom - 0.9}]
set input_y [expr {$p_bottom - 1.6}]
set mid_y [expr {$n_top - 1.75}]
set rail_vss [expr {$n_top - 3.0 - 0.9}]
set zd_y [expr {$rail_vss - 1.0}]
set bottom [expr {$zd_y - 0.8}]

# Bottom-plate lines down each column to their buses
set bus_ends {}
dict for {key top} $line_top {
    lassign $key column net
    set x [slot_x $column $net]
    vwire m2 $x [bus_y $net] $top 0.14
    via1 $x [bus_y $net]
    dict lappend bus_ends $net $x
}

# Drive gates: a NAND of CODE and ZD and an inverter onto the bottom plates.
#   net  CODE   inverter pfet W, fingers   nfet W
set gates {
    fix  VDD    4     1    1
    b0   CODE0  0.42  1    0.42
    b1   CODE1  0.42  1    0.42
    b2   CODE2  0.42  1    0.42
    b3   CODE3  0.75  1    0.42
    b4   CODE4  1.5   1    0.42
    b5   CODE5  3     1    0.75
    b6   CODE6  6     2    1.5
    b7   CODE7  12    4    3
}

proc strips {x l nf} {
    set pitch [expr {$l + 0.29}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# Gate contact row of a device strapped in m1 across its fingers
proc gate_strap {model w l nf x y side {extend 0}} {
    set row [expr {$y + $side * [pad_offset $model $w]}]
    set list [strips $x $l $nf]
    rect m1 [expr {[lindex $list 0] - 0.115}] [expr {$row - 0.115}] \
        [expr {[lindex $list end] + 0.115 + $extend}] [expr {$row + 0.115}]
    return $row
}

# one gate under every second column gap, from the fourth
set column 3
set gate_span {}
set zd_taps {}
foreach {net code wp nfp wn} $gates {
    set xd [gap_x $column]
    incr column 2

    # inverter: its drain strips share the column of the bottom-plate line
    set x_mp [expr {$xd - ($nfp == 2 ? 0.0 : ($nfp == 4 ? 0.54 : 0.27))}]
    set x_mn [expr {$xd - 0.27}]
    set half_p [expr {($nfp * 0.54 + 0.29) / 2.0}]
    set x_b [expr {min($x_mp - $half_p, $x_mn - 0.415) - 0.865}]
    set x_a [expr {$x_b - 1.3}]
    lappend gate_span [expr {$x_a - 1.5}] [expr {$xd + 1.8}]

    set finger_p [expr {double($wp) / $nfp}]
    set y_a [expr {$p_bottom + 0.5}]
    set y_an [expr {$n_top - 0.5}]
    set y_mp [expr {$p_bottom + $finger_p / 2.0}]
    set y_mn [expr {$n_top - $wn / 2.0}]
    mos ${net}_pa pfet_01v8 1 0.15 1 $x_a $y_a
    mos ${net}_pb pfet_01v8 1 0.15 1 $x_b $y_a
    mos ${net}_p pfet_01v8 $finger_p 0.25 $nfp $x_mp $y_mp
    mos ${net}_na nfet_01v8 1 0.15 1 $x_a $y_an
    mos ${net}_nb nfet_01v8 1 0.15 1 $x_b $y_an
    mos ${net}_n nfet_01v8 $wn 0.25 1 $x_mn $y_mn

    # Gates of each pfet and nfet pair are joined across the rows in m1. The
    # outer contact rows are strapped too, because a lone contact pad is
    # under m1's minimum area.
    foreach {x_p y_p w_p nf_p x_n y_n w_n l} [list \
        $x_a $y_a 1 1 $x_a $y_an 1 0.15 \
        $x_b $y_a 1 1 $x_b $y_an 1 0.15 \
        $x_mp $y_mp $finger_p $nfp $x_mn $y_mn $wn 0.25] {
        set extend [expr {$nf_p > 1 ? 0.6 : 0}]
        set upper [gate_strap pfet_01v8 $w_p $l $nf_p $x_p $y_p -1 $extend]
        set lower [gate_strap nfet_01v8 $w_n $l 1 $x_n $y_n 1]
        rect m1 [expr {$x_n - 0.115}] $lower [expr {$x_n + 0.115}] $upper
        if {$nf_p == 1} {gate_strap pfet_01v8 $w_p $l 1 $x_p $y_p 1}
        gate_strap nfet_01v8 $w_n $l 1 $x_n $y_n -1
    }

    # Fingers of a multi-finger pfet have their gate contacts on alternate
    # sides, so the upper row is strapped too and joined beside the device.
    if {$nfp > 1} {
        set upper [gate_strap pfet_01v8 $finger_p 0.25 $nfp $x_mp $y_mp 1 0.6]
        set lower [expr {$y_mp - [pad_offset pfet_01v8 $finger_p]}]
        set beside [expr {[lindex [strips $x_mp 0.25 $nfp] end] + 0.5}]
        via1 $beside $upper
        via1 $beside $lower
        vwire m2 $beside $lower $upper 0.26
    }

    # NAND output: pfet drains and the series nfet onto the inverter's gate
    via1 [expr {$x_a + 0.22}] $y_a
    via1 [expr {$x_a + 0.22}] $y_an
    vwire m2 [expr {$x_a + 0.22}] $y_an $y_a 0.2
    via1 [expr {$x_b - 0.22}] $y_a
    vwire m2 [expr {$x_b - 0.22}] $gate_y $y_a 0.2
    hwire m1 $gate_y [expr {$x_mn - 0.6}] $x_mn 0.26
    via1 [expr {$x_mn - 0.6}] $gate_y
    hwire m2 $gate_y [expr {$x_a + 0.22}] [expr {$x_mn - 0.6}] 0.2

    # series node of the NAND
    foreach x [list [expr {$x_a - 0.22}] [expr {$x_b - 0.22}]] {
        via1 $x $y_an
        vwire m2 $x $mid_y $y_an 0.2
    }
    hwire m2 $mid_y [expr {$x_a - 0.22}] [expr {$x_b - 0.22}] 0.2

    # sources to the rails
    foreach x [list [expr {$x_a - 0.22}] [expr {$x_b + 0.22}]] {
        via1 $x $y_a
        vwire m2 $x $y_a $rail_vdd 0.2
        via1 $x $rail_vdd
    }
    set k 0
    foreach x [strips $x_mp 0.25 $nfp] {
        if {$k % 2 == 0} {
            via1 $x $y_mp
            vwire m2 $x $y_mp $rail_vdd 0.2
            via1 $x $rail_vdd
        } elseif {abs($x - $xd) > 0.01} {
            # a second drain strip joins the line in m3 above the device
            set join_y [expr {$p_bottom + $finger_p + 0.8}]
            via1 $x $y_mp
            vwire m2 $x $y_mp $join_y 0.2
            via2 $x $join_y
            via2 $xd $join_y
            hwire m3 $join_y $x $xd 0.3
        }
        incr k
    }
    foreach x [list [expr {$x_b + 0.22}] [expr {$xd - 0.54}]] {
        set y [expr {$x == $xd - 0.54 ? $y_mn : $y_an}]
        via1 $x $y
        vwire m2 $x $rail_vss $y 0.2
        via1 $x $rail_vss
    }

    # bottom-plate line from both drains up to the net's bus
    via1 $xd $y_mn
    via1 $xd $y_mp
    vwire m2 $xd $y_mn [bus_y $net] 0.2
    via1 $xd [bus_y $net]
    dict lappend bus_ends $net $xd

    # inputs: CODE down to the lower edge, ZD down to its line
    hwire m1 $input_y [expr {$x_a - 0.7}] $x_a 0.26
    via1 [expr {$x_a - 0.7}] $input_y
    via2 [expr {$x_a - 0.7}] $input_y
    if {$code eq "VDD"} {
        vwire m3 [expr {$x_a - 0.7}] $input_y $rail_vdd 0.4
        via2 [expr {$x_a - 0.7}] $rail_vdd
        via1 [expr {$x_a - 0.7}] $rail_vdd
    } else {
        vwire m3 [expr {$x_a - 0.7}] $input_y [expr {$bottom + 0.2}] 0.4
        label_port $code m3 [expr {$x_a - 0.9}] $bottom [expr {$x_a - 0.5}] [expr {$bottom + 0.4}]
    }
    hwire m1 $input_y $x_b [expr {$x_b + 0.6}] 0.26
    via1 [expr {$x_b + 0.6}] $input_y
    via2 [expr {$x_b + 0.6}] $input_y
    vwire m3 [expr {$x_b + 0.6}] $input_y $zd_y 0.4
    via2 [expr {$x_b + 0.6}] $zd_y
    lappend zd_taps [expr {$x_b + 0.6}]
}

# buses
dict for {net ends} $bus_ends {
    set ends [lsort -real $ends]
    hwire m1 [bus_y $net] [lindex $ends 0] [lindex $ends end] 0.3
}

# rails, wells and the ZD line
set gate_x1 [tcl::mathfunc::min {*}$gate_span]
set gate_x2 [tcl::mathfunc::max {*}$gate_span]
tap_bar n $gate_x1 [expr {$rail_vdd - 0.3}] $gate_x2 [expr {$rail_vdd + 0.3}]
rect nwell [expr {$gate_x1 - 0.2}] [expr {$p_bottom - 0.6}] [expr {$gate_x2 + 0.2}] [expr {$rail_vdd + 0.5}]
tap_bar p $west [expr {$rail_vss - 0.3}] $east [expr {$rail_vss + 0.3}]
hwire m2 $zd_y [lindex $zd_taps 0] [lindex $zd_taps end] 0.3

# side lines of the dummies down to the VSS rail and up to the shield
foreach x [list $left_line $right_line] {
    vwire m2 $x $rail_vss $trunk_y 0.3
    via1 $x $rail_vss
    via2 $x $trunk_y
}

# ports
set middle [expr {([gap_x 0] + [gap_x $columns]) / 2.0}]
label_port SNS m4 [expr {$middle - 0.5}] [expr {$trunk_y - 0.5}] [expr {$middle + 0.5}] [expr {$trunk_y + 0.5}]
label_port VDD m1 [expr {$gate_x1 + 0.1}] [expr {$rail_vdd - 0.2}] [expr {$gate_x1 + 0.5}] [expr {$rail_vdd + 0.2}]
label_port VSS m1 [expr {$west + 0.1}] [expr {$rail_vss - 0.2}] [expr {$west + 0.5}] [expr {$rail_vss + 0.2}]
label_port ZD m2 [lindex $zd_taps 0] [expr {$zd_y - 0.1}] [expr {[lindex $zd_taps 0] + 0.3}] [expr {$zd_y + 0.1}]

select top cell
set bbox [box values]
puts [format "capdac size %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
file mkdir build/layout
gds write build/layout/capdac.gds
quit -noprompt
