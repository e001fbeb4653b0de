# Drawing procedures for the layout scripts

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via pads are taller than wide, so that a via can sit on a 0.23 um
# source or drain strip next to another strip 0.44 um away.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A MOSFET from the kit's generator, without guard ring, centred on (x, y)
proc mos {name model w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 \
        topc 1 botc 1 viasrc 100 viadrn 100 viagate 100
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

# Outer width of a generated MOSFET, as the generator draws it
proc mos_width {model l nf} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    if {[string match pfet* $model]} {
        set width [expr {$width + 0.36}]
    }
    return $width
}

# Distance from the device centre to its gate contact row
proc pad_offset {model w} {
    if {[string match pfet* $model]} {
        return [expr {$w / 2.0 + 0.32}]
    }
    return [expr {$w / 2.0 + 0.275}]
}

# Diffusion and contact layers of an n-well (n) or substrate (p) tap
proc tap_layers {kind} {
    if {$kind eq "n"} {
        return {nsd nsc}
    }
    return {psd psc}
}

# Substrate or well tap ring on li and m1, outer edges given
proc tap_ring {kind x1 y1 x2 y2} {
    lassign [tap_layers $kind] tap contact
    set t 0.6
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $t}]] \
        [list $x1 [expr {$y2 - $t}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $t}] $y2] \
        [list [expr {$x2 - $t}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $tap $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
    }
    set i 0.215
    foreach side [list \
        [list [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y1 + $t - $i}]] \
        [list [expr {$x1 + $i}] [expr {$y2 - $t + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]] \
        [list [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x1 + $t - $i}] [expr {$y2 - $i}]] \
        [list [expr {$x2 - $t + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]]] {
        lassign $side a b c d
        rect $contact $a $b $c $d
        rect mcon $a $b $c $d
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

# Buses are recorded while devices are placed, and drawn once the channels
# have their places: an m2 bus at height y reaches its net's m3 trunk.
proc tap_trunk {channel net y x1 x2} {
    global pending
    lappend pending [list $channel $net $y $x1 $x2]
}

proc channel_of {net west east} {
    global channel_nets
    foreach channel [list $west $east] {
        if {$channel ne "" && [lsearch [dict get $channel_nets $channel] $net] >= 0} {
            return $channel
        }
    }
    error "net $net has no trunk in $west or $east"
}

proc trunk_x {channel net} {
    global channel_nets channel_start channel_step
    set index [lsearch [dict get $channel_nets $channel] $net]
    return [expr {[dict get $channel_start $channel] + $index * [dict get $channel_step $channel]}]
}

proc draw_buses {} {
    global pending trunk_taps

    foreach tap $pending {
        lassign $tap channel net y x1 x2
        set x [trunk_x $channel $net]
        hwire m2 $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] 0.32
        via2 $x $y
        dict lappend trunk_taps "$channel $net" $y
    }
}

# Extra points on a trunk, for wires that leave it on m4 or for its port label
proc trunk_reach {channel net y} {
    global trunk_taps
    dict lappend trunk_taps "$channel $net" $y
}

proc draw_trunks {} {
    global trunk_taps
    dict for {key ys} $trunk_taps {
        lassign $key channel net
        set ys [lsort -real $ys]
        vwire m3 [trunk_x $channel $net] [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
    }
}

# A matched group: rows of unit devices side by side inside one tap ring.
# Each letter of a row is one unit, either a device of the table split into
# units of the given finger count, or a dummy (d) with every terminal on one net.
# Sources and drains reach horizontal m2 buses through via1 on their strips,
# and gates are strapped in m1 along their contact rows.
proc group {name ring letters rows dummy anchor top west east} {
    global devices

    # units of each letter
    set units {}
    foreach {letter device unit_nf} $letters {
        if {![dict exists $devices $device]} {
            error "group $name: no device $device"
        }
        lassign [dict get $devices $device] model w_total l nf d g s
        set count 0
        foreach row $rows {
            incr count [regexp -all $letter $row]
        }
        if {$count * $unit_nf != $nf} {
            error "group $name: $count units of $unit_nf fingers for $device, which has $nf"
        }
        set w [expr {double($w_total) / $nf}]
        dict set units $letter [list $model $w $l $unit_nf $d $g $s $device]
    }
    if {$dummy ne ""} {
        lassign $dummy dummy_net dummy_nf
        lassign [dict get $units [lindex $letters 0]] model w l
        dict set units d [list $model $w $l $dummy_nf $dummy_net $dummy_net $dummy_net dummy]
    }
    set model [lindex [dict get $units [lindex $letters 0]] 0]
    set kind [expr {[string match pfet* $model] ? "n" : "p"}]

    # row geometry
    set gap [expr {$kind eq "n" ? 0.2 : 0.5}]
    set row_heights {}
    set row_widths {}
    foreach row $rows {
        set height 0
        set width 0
        foreach letter [split $row ""] {
            lassign [dict get $units $letter] m w l nf
            set height [expr {max($height, 2 * [pad_offset $m $w] + 0.5)}]
            set width [expr {$width + [mos_width $m $l $nf] + $gap}]
        }
        lappend row_heights $height
        lappend row_widths [expr {$width - $gap}]
    }
    set inner [tcl::mathfunc::max {*}$row_widths]
    set margin 0.8
    set row_gap 0.8
    set height [expr [join $row_heights +] + $row_gap * ([llength $rows] - 1)]
    lassign $anchor how where
    if {$how eq "left"} {
        set column_x [expr {$where + $inner / 2.0 + $margin + 0.6}]
    } else {
        set column_x $where
    }
    set x1 [expr {$column_x - $inner / 2.0 - $margin - 0.6}]
    set x2 [expr {$column_x + $inner / 2.0 + $margin + 0.6}]
    set y2 $top
    set y1 [expr {$top - $height - 2 * ($margin + 0.6)}]

    # units, strips, vias and buses, row by row
    set y [expr {$y2 - 0.6 - $margin}]
    set index 0
    foreach row $rows row_height $row_heights row_width $row_widths {
        set cy [expr {$y - $row_height / 2.0}]
        set y [expr {$y - $row_height - $row_gap}]
        set x [expr {$column_x - $row_width / 2.0}]

        # bus heights for sources and drains, narrowest unit first
        set nets {}
        set w_min 1e9
        set w_max 0
        set gates {}
        foreach letter [split $row ""] {
            lassign [dict get $units $letter] m w l nf d g s
            set w_min [expr {min($w_min, $w)}]
            set w_max [expr {max($w_max, $w)}]
            foreach net [list $s $d] {
                if {[lsearch $nets $net] < 0} {lappend nets $net}
            }
            if {$letter ne "d" && [lsearch $gates $g] < 0} {lappend gates $g}
        }
        set split 0
        set span [expr {$w_min / 2.0 - 0.2}]
        if {[llength $nets] == 1} {
            set slots [list $cy]
        } elseif {2 * $span / ([llength $nets] - 1) >= 0.5} {
            set slots {}
            set pitch [expr {2 * $span / ([llength $nets] - 1)}]
            for {set i 0} {$i < [llength $nets]} {incr i} {
                lappend slots [expr {$cy + $span - $i * $pitch}]
            }
        } elseif {[string length $row] == 1 && [llength $nets] == 2} {
            # one narrow single-finger device: source bus west, drain bus east
            set split 1
            set slots [list $cy $cy]
        } else {
            error "group $name: no room for [llength $nets] buses in $w_min um"
        }
        if {[llength $gates] > 2} {
            error "group $name: more than two gate nets in a row"
        }

        set row_left [expr {$x}]
        foreach letter [split $row ""] {
            lassign [dict get $units $letter] m w l nf d g s device
            set width [mos_width $m $l $nf]
            set cx [expr {$x + $width / 2.0}]
            set x [expr {$x + $width + $gap}]
            mos ${name}_[incr index] $m $w $l $nf $cx $cy

            set pitch [expr {$l + 0.29}]
            set strips {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            }
            set k 0
            foreach sx $strips {
                set net [expr {$k % 2 == 0 ? $s : $d}]
                via1 $sx [lindex $slots [lsearch $nets $net]]
                incr k
            }

            # gate straps on both contact rows
            set offset [pad_offset $m $w]
            foreach side {1 -1} {
                set py [expr {$cy + $side * $offset}]
                rect m1 [expr {[lindex $strips 0] - 0.115}] [expr {$py - 0.115}] \
                    [expr {[lindex $strips end] + 0.115}] [expr {$py + 0.115}]
            }
            if {$letter eq "d"} {
                foreach sx $strips {
                    rect m1 [expr {$sx - 0.115}] [expr {$cy + $w / 2.0 - 0.1}] \
                        [expr {$sx + 0.115}] [expr {$cy + $offset}]
                }
            } else {
                # narrower units reach up or down to the gate bus of the widest
                set side [expr {[lsearch $gates $g] == 0 ? 1 : -1}]
                set bus [expr {[pad_offset $m $w_max] + 0.03}]
                if {$bus > $offset + 0.03} {
                    vwire m1 $cx [expr {$cy + $side * $offset}] [expr {$cy + $side * $bus}] 0.26
                }
                via1 $cx [expr {$cy + $side * $bus}]
            }
        }
        set row_right [expr {$x - $gap}]

        # buses out to the trunks
        if {$split} {
            # a net with no trunk on its own side turns down to the free gate row
            lassign $nets west_net east_net
            set below [expr {$cy - [pad_offset $m $w] - 0.03}]
            set west_ok [expr {![catch {channel_of $west_net $west ""}]}]
            set east_ok [expr {![catch {channel_of $east_net "" $east}]}]
            if {!$west_ok && !$east_ok} {
                error "group $name: neither bus of a split device reaches its trunk"
            }
            if {$west_ok} {
                tap_trunk [channel_of $west_net $west ""] $west_net $cy $row_left [lindex $strips 0]
            } else {
                set turn [expr {$row_left - 0.45}]
                hwire m2 $cy $turn [lindex $strips 0] 0.32
                via2 $turn $cy
                vwire m3 $turn $cy $below 0.4
                via2 $turn $below
                tap_trunk [channel_of $west_net "" $east] $west_net $below $turn $row_right
            }
            if {$east_ok} {
                tap_trunk [channel_of $east_net "" $east] $east_net $cy [lindex $strips end] $row_right
            } else {
                set turn [expr {$row_right + 0.45}]
                hwire m2 $cy [lindex $strips end] $turn 0.32
                via2 $turn $cy
                vwire m3 $turn $cy $below 0.4
                via2 $turn $below
                tap_trunk [channel_of $east_net $west ""] $east_net $below $row_left $turn
            }
        } else {
            foreach net $nets slot $slots {
                tap_trunk [channel_of $net $west $east] $net $slot $row_left $row_right
            }
        }
        set offset [pad_offset $m $w_max]
        foreach gate $gates side [lrange {1 -1} 0 [llength $gates]-1] {
            set py [expr {$cy + $side * ($offset + 0.03)}]
            tap_trunk [channel_of $gate $west $east] $gate $py $row_left $row_right
        }
    }

    # ring, its well and its tie to the trunk
    tap_ring $kind $x1 $y1 $x2 $y2
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    set tie_y [expr {$y1 + 0.3}]
    set channel [channel_of $ring $west $east]
    via1 [expr {$x1 + 0.3}] $tie_y
    via1 [expr {$x2 - 0.3}] $tie_y
    tap_trunk $channel $ring $tie_y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]
    return [list $x1 $y1 $x2 $y2]
}

# n x n MIM squares of the kit's generator, lower left corner at (x, y).
# Top plates join on m4 to a bar above the array, bottom plates on m3.
# Returns the bar's height and ends, and the m4 contact bar of the bottom
# plate in the lower right square.
proc mim_array {name side n x y} {
    set unit [expr {$side / $n}]
    set gap 2.5
    set width [expr {$unit + 1.865}]
    set height [expr {$unit + 0.405}]
    set step_x [expr {$width + $gap}]
    set step_y [expr {$height + $gap}]
    for {set row 0} {$row < $n} {incr row} {
        for {set column 0} {$column < $n} {incr column} {
            set cx [expr {$x + $column * $step_x}]
            set cy [expr {$y + $row * $step_y}]
            box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_${row}_${column} \
                w [grid $unit] l [grid $unit]
            if {$row < $n - 1} {
                rect m4 [expr {$cx + 1.0}] [expr {$cy + $unit}] [expr {$cx + 5.0}] [expr {$cy + $step_y + 1.0}]
                rect m3 [expr {$cx + $unit - 5.0}] [expr {$cy + $height - 0.1}] [expr {$cx + $unit - 1.0}] [expr {$cy + $step_y + 0.1}]
            }
            if {$column < $n - 1} {
                rect m3 [expr {$cx + $width - 0.1}] [expr {$cy + 1.0}] [expr {$cx + $step_x + 0.1}] [expr {$cy + 5.0}]
            }
        }
    }
    set top_row [expr {$y + ($n - 1) * $step_y}]
    set bar_y [expr {$top_row + $height + 1.5}]
    for {set column 0} {$column < $n} {incr column} {
        set cx [expr {$x + $column * $step_x}]
        rect m4 [expr {$cx + 1.0}] [expr {$top_row + $unit}] [expr {$cx + 5.0}] $bar_y
    }
    set bar_x2 [expr {$x + ($n - 1) * $step_x + 5.0}]
    hwire m4 $bar_y [expr {$x + 1.75}] $bar_x2 1.5
    set contact_x [expr {$x + ($n - 1) * $step_x + $unit + 1.605}]
    return [list $bar_y [expr {$x + 1.0}] $bar_x2 $contact_x [expr {$y + 0.06}] [expr {$y + $unit + 0.345}]]
}

proc mim_array_width {side n} {
    return [expr {$n * ($side / $n + 1.865) + ($n - 1) * 2.5}]
}

# A wire on m4 from (x1, y) to a trunk, dropping through via3
proc m4_to_trunk {channel net y x1} {
    set x [trunk_x $channel $net]
    hwire m4 $y $x1 $x 0.5
    via3 $x $y
    trunk_reach $channel $net $y
}

proc label_trunk {channel net end} {
    global trunk_taps
    set ys [lsort -real [dict get $trunk_taps "$channel $net"]]
    set x [trunk_x $channel $net]
    set y [expr {$end eq "top" ? [lindex $ys end] + 0.1 : [lindex $ys 0] - 0.1}]
    label_port $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# High-resistance poly bars of the kit's generator in series, centred on
# (x, y). Bars join in pairs at alternate ends, the first pair at the bottom.
# Returns the free ends: the top of the first bar, then the last bar's end.
proc poly_chain {name w l bars x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $name \
        w $w l $l nx $bars guard 1 viagb 100
    select cell $name
    set bbox [box values]
    move to [grid [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]]um \
        [grid [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]]um
    select clear

    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 1.0}]
    set first [expr {$x - ($bars - 1) / 2.0 * $pitch}]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set xa [expr {$first + $k * $pitch}]
        set side [expr {$k % 2 == 0 ? -1 : 1}]
        hwire m1 [expr {$y + $side * $head}] $xa [expr {$xa + $pitch}] 0.4
    }
    set last_side [expr {$bars % 2 == 0 ? 1 : -1}]
    return [list $first [expr {$y + $head + 0.5}] \
        [expr {$first + ($bars - 1) * $pitch}] [expr {$y + $last_side * ($head + 0.5)}]]
}

# Resistors of the table side by side in one generated block of bars, each
# resistor its own run of bars in series. Ends reach horizontal m2 buses
# through via1 on the contact heads, one bus height for each net on a side.
proc resistor_group {name members anchor top west east} {
    global resistors
    set total 0
    foreach member $members {
        lassign [dict get $resistors $member] w l bars
        set bar_l [expr {double($l) / $bars}]
        if {[info exists group_l] && abs($bar_l - $group_l) > 0.001} {
            error "group $name: bars of unequal length"
        }
        set group_l $bar_l
        incr total $bars
    }
    set pitch [expr {$w + 0.48}]
    set width [expr {$total * $pitch + 1.18}]
    set height [expr {$group_l + 5.82}]
    lassign $anchor how where
    set cx [expr {$how eq "left" ? $where + $width / 2.0 : $where}]
    set cy [expr {$top - $height / 2.0}]

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $name \
        w $w l [grid $group_l] nx $total guard 1 viagb 100
    select cell $name
    set bbox [box values]
    move to [grid [expr {$cx - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]]um \
        [grid [expr {$cy - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]]um
    select clear

    # series links and the two ends of each resistor
    set head [expr {$group_l / 2.0 + 1.0}]
    set first [expr {$cx - ($total - 1) / 2.0 * $pitch}]
    set bar 0
    set ends {}
    foreach member $members {
        lassign [dict get $resistors $member] w l bars net_a net_b
        for {set k 0} {$k < $bars - 1} {incr k} {
            set xa [expr {$first + ($bar + $k) * $pitch}]
            set side [expr {$k % 2 == 0 ? -1 : 1}]
            hwire m1 [expr {$cy + $side * $head}] $xa [expr {$xa + $pitch}] 0.4
        }
        lappend ends [list $bar 1 $net_a]
        lappend ends [list [expr {$bar + $bars - 1}] [expr {$bars % 2 == 0 ? 1 : -1}] $net_b]
        incr bar $bars
    }
    foreach side {1 -1} {
        set nets {}
        foreach end $ends {
            lassign $end bar end_side net
            if {$end_side == $side && [lsearch $nets $net] < 0} {lappend nets $net}
        }
        if {[llength $nets] > 3} {
            error "group $name: more than three nets on one side"
        }
        foreach end $ends {
            lassign $end bar end_side net
            if {$end_side != $side} continue
            set y [expr {$cy + $side * $head + 0.6 - 0.6 * [lsearch $nets $net]}]
            set x [expr {$first + $bar * $pitch}]
            via1 $x $y
            tap_trunk [channel_of $net $west $east] $net $y $x $x
        }
    }

    # the generator's substrate ring, with contacts on its lower side
    set ring_y [expr {$cy - $group_l / 2.0 - 2.645}]
    set reach [expr {$width / 2.0 - 0.6}]
    via1 [expr {$cx - $reach}] $ring_y
    via1 [expr {$cx + $reach}] $ring_y
    tap_trunk [channel_of VSS $west $east] VSS $ring_y [expr {$cx - $reach}] [expr {$cx + $reach}]
    return [list [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}] \
        [expr {$cx + $width / 2.0}] [expr {$cy + $height / 2.0}]]
}

# A net with trunks in two channels is joined on m4 above the cell
proc bridge {net west east y} {
    set x1 [trunk_x $west $net]
    set x2 [trunk_x $east $net]
    hwire m4 $y $x1 $x2 0.5
    foreach channel [list $west $east] x [list $x1 $x2] {
        via3 $x $y
        trunk_reach $channel $net $y
    }
}

# A cap_mim_m3_1 unit painted from its layers, its capm's lower left corner
# at (x, y). The bottom plate reaches reach um above and below the capm. The
# generator's bottom-plate contact on m4 would sit in the way of the
# top-plate wiring, so the bottom plate is reached from below on m3.
proc mim_unit {x y side reach} {
    rect m3 [expr {$x - 0.2}] [expr {$y - $reach}] [expr {$x + $side + 0.2}] [expr {$y + $side + $reach}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $side - 0.195}] [expr {$y + $side - 0.195}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
}

# Straight substrate or well tap on li and m1, outer edges given
proc tap_bar {kind x1 y1 x2 y2} {
    lassign [tap_layers $kind] tap contact
    rect $tap $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set i 0.215
    rect $contact [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
    rect mcon [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
}
