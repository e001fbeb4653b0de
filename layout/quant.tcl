# quant layout: preamp, StrongARM latch, full-low detectors, SR latch and BS buffer
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/quant.tcl

source [file join [file dirname [info script]] draw.tcl]

# Units of quant's schematic, each one finger: model, width, length, drain, gate, source.
# A device of several fingers is drawn as that many units side by side.
set units {
    M1   {nfet_01v8      1     0.15  net3    STRB    VSS}
    M2   {nfet_01v8_lvt  0.84  0.3   net1    ampp    net3}
    M3   {nfet_01v8_lvt  0.84  0.3   net2    ampn    net3}
    M4   {nfet_01v8      2     0.15  outp    outn    net1}
    M5   {nfet_01v8      2     0.15  outn    outp    net2}
    M6   {pfet_01v8      1     0.15  outp    outn    VDD}
    M7   {pfet_01v8      1     0.15  outn    outp    VDD}
    M8   {pfet_01v8      0.84  0.15  outp    STRB    VDD}
    M9   {pfet_01v8      0.84  0.15  outn    STRB    VDD}
    M10  {pfet_01v8      0.42  0.15  net1    STRB    VDD}
    M11  {pfet_01v8      0.42  0.15  net2    STRB    VDD}
    M12  {nfet_01v8      1     0.15  net4    outp    VSS}
    M13  {pfet_01v8      0.42  1     net4    outp    VDD}
    M14  {nfet_01v8      1     0.15  net7    outn    VSS}
    M15  {pfet_01v8      0.42  1     net7    outn    VDD}
    M16  {nfet_01v8      0.84  0.15  setb    net4    net5}
    M17  {nfet_01v8      0.84  0.15  net5    outn    VSS}
    M18  {pfet_01v8      0.42  0.15  setb    net4    VDD}
    M19  {pfet_01v8      1     0.15  setb    outn    VDD}
    M20  {nfet_01v8      0.84  0.15  resetb  net7    net8}
    M21  {nfet_01v8      0.84  0.15  net8    outp    VSS}
    M22  {pfet_01v8      0.42  0.15  resetb  net7    VDD}
    M23  {pfet_01v8      1     0.15  resetb  outp    VDD}
    M24  {nfet_01v8      0.42  0.15  net6    setb    VSS}
    M25  {pfet_01v8      0.84  0.15  net6    setb    VDD}
    M26  {nfet_01v8      0.42  0.15  setq    net6    VSS}
    M27  {pfet_01v8      0.84  0.15  setq    net6    VDD}
    M28  {nfet_01v8      0.42  0.15  net9    resetb  VSS}
    M29  {pfet_01v8      0.84  0.15  net9    resetb  VDD}
    M30  {nfet_01v8      0.42  0.15  resetq  net9    VSS}
    M31  {pfet_01v8      0.84  0.15  resetq  net9    VDD}
    M32  {nfet_01v8      0.84  0.15  q       setq    net10}
    M33  {nfet_01v8      0.84  0.15  net10   qb      VSS}
    M34  {pfet_01v8      0.84  0.15  q       setq    VDD}
    M35  {pfet_01v8      0.84  0.15  q       qb      VDD}
    M36  {nfet_01v8      0.84  0.15  qb      resetq  net11}
    M37  {nfet_01v8      0.84  0.15  net11   q       net12}
    M38  {nfet_01v8      0.84  0.15  net12   clrb    VSS}
    M39  {pfet_01v8      0.84  0.15  qb      resetq  VDD}
    M40  {pfet_01v8      0.84  0.15  qb      q       VDD}
    M41  {pfet_01v8      0.84  0.15  qb      clrb    VDD}
    M42  {nfet_01v8      0.42  0.15  clrb    CLR     VSS}
    M43  {pfet_01v8      0.84  0.15  clrb    CLR     VDD}
    M44  {nfet_01v8      0.42  0.15  net13   q       VSS}
    M45  {pfet_01v8      0.84  0.15  net13   q       VDD}
    M46  {nfet_01v8      1     0.15  BS      net13   VSS}
    M47  {pfet_01v8      2     0.15  BS      net13   VDD}
    M48  {nfet_01v8_lvt  2.1   0.5   ampn    INP     amptail}
    M49  {nfet_01v8_lvt  2.1   0.5   ampp    INN     amptail}
    DN   {nfet_01v8      2     0.15  VSS     VSS     VSS}
    DP   {pfet_01v8      0.42  0.15  VDD     VDD     VDD}
    DA   {nfet_01v8_lvt  2.1   0.5   VSS     VSS     VSS}
}

# Each left-hand unit and its mirror image on the right
set mirror {
    M1 M1  M2 M3  M4 M5  M6 M7  M8 M9  M10 M11  M12 M14  M13 M15  M16 M20  M17 M21  M18 M22
    M19 M23  M24 M28  M25 M29  M26 M30  M27 M31  DN DN  DP DP
}
foreach {left right} $mirror {
    dict set mirror_of $left $right
    dict set mirror_of $right $left
}
foreach {left right} {outp outn net1 net2 ampp ampn net4 net7 net5 net8 setb resetb
                      net6 net9 setq resetq INP INN} {
    dict set mirror_net $left $right
    dict set mirror_net $right $left
}

# Rows of the latch, from the axis outwards on the left. The right half mirrors the left,
# and the SR latch, clear and buffer follow it at the east end. The tail is split in two, so
# that its drain and gate wiring is as symmetric as the pairs'.
set nmos_left {M1 M2 M2 M4 DN M12 M16 M17 M24 M26}
set pmos_left {M6 M8 M10 DP M13 M18 M19 M25 M27}
set nmos_east {M32 M33 M36 M37 M38 M42 M44 M46}
set pmos_east {M34 M35 M39 M40 M41 M43 M45 M47}

# Preamp pair: two rows of common-centroid units with a dummy at each end
set preamp_rows {
    {DA M48 M49 M49 M48 M48 M49 M49 M48 DA}
    {DA M49 M48 M48 M49 M49 M48 M48 M49 DA}
}

# Load resistors and tail as runs of bars in one generated block, west to east
#   name  bars  first end  last end
set bar_length 10
set resistors {
    R2  {14  VDD      ampp}
    R3  {6   amptail  VSS}
    R1  {14  ampn     VDD}
}

set track_pitch 0.9
set gap 0.8

cellname rename (UNNAMED) quant
load quant
units microns
snap internal

# --- placement in x ------------------------------------------------------------------------

# Distance from a unit's centre to the columns that carry its source and drain. Units in a
# row facing up reach their channel on m2, units facing down on m4, which needs more room.
proc column_offset {name facing} {
    global units
    lassign [dict get $units $name] model w l
    set base [expr {$facing eq "up" ? 0.6 : 0.85}]
    return [expr {max($base, ($l + 0.29) / 2.0 + 0.35)}]
}

proc footprint {name facing} {
    global gap
    return [expr {2 * [column_offset $name $facing] + $gap}]
}

# Centres of a list of units laid side by side from x towards direction (+1 or -1)
proc lay {names facing x direction} {
    set placed {}
    foreach name $names {
        set width [footprint $name $facing]
        lappend placed [list $name [expr {$x + $direction * $width / 2.0}]]
        set x [expr {$x + $direction * $width}]
    }
    return [list $placed $x]
}

# Mirror a placed half: names swap with their partners, x changes sign, and the unit flips
proc mirrored {placed} {
    global mirror_of
    set result {}
    foreach item $placed {
        lassign $item name x
        lappend result [list [dict get $mirror_of $name] [expr {-$x}] 1]
    }
    return $result
}

proc unflipped {placed} {
    set result {}
    foreach item $placed {
        lappend result [concat $item 0]
    }
    return $result
}

# Both rows leave the axis free, so that the crossing of outp and outn has no column beside
# or under it and stays as symmetric as two layers allow
set nmos_gap 1.6
lassign [lay $nmos_left up -$nmos_gap -1] left nmos_x1
set nmos_row [concat [unflipped $left] [mirrored $left]]
lassign [lay $nmos_east up [expr {-$nmos_x1}] 1] east nmos_x2
set nmos_row [concat $nmos_row [unflipped $east]]

set pmos_gap 2.1
lassign [lay $pmos_left down -$pmos_gap -1] left pmos_x1
set pmos_row [concat [unflipped $left] [mirrored $left]]
lassign [lay $pmos_east down [expr {-$pmos_x1}] 1] east pmos_x2
set pmos_row [concat $pmos_row [unflipped $east]]

# Both preamp rows on the pitch of the wider one, flipped on the right as well
set preamp_pitch [footprint M48 down]
set preamp_placed {}
foreach row $preamp_rows {
    set count [llength $row]
    set placed {}
    set index 0
    foreach name $row {
        set x [expr {($index - ($count - 1) / 2.0) * $preamp_pitch}]
        lappend placed [list $name $x [expr {$x > 0}]]
        incr index
    }
    lappend preamp_placed $placed
}
set link_x [expr {(([llength [lindex $preamp_rows 0]] - 1) / 2.0) * $preamp_pitch}]

# Channel terminals of a unit: net, column x and kind (source, drain or gate)
proc terminals {name x flip facing} {
    global units
    lassign [dict get $units $name] model w l drain gate source
    set offset [column_offset $name $facing]
    set side [expr {$flip ? 1 : -1}]
    return [list [list $source [expr {$x + $side * $offset}] source] \
        [list $gate $x gate] [list $drain [expr {$x - $side * $offset}] drain]]
}

# --- tracks --------------------------------------------------------------------------------

# Spans of the nets in a channel, from the terminals of its rows and any extra points
proc spans {rows rail extra} {
    set result {}
    foreach {placed facing} $rows {
        foreach item $placed {
            lassign $item name x flip
            foreach terminal [terminals $name $x $flip $facing] {
                lassign $terminal net tx
                if {$net in $rail} continue
                dict lappend result $net $tx
            }
        }
    }
    foreach {net x} $extra {
        dict lappend result $net $x
    }
    set bounds {}
    dict for {net xs} $result {
        dict set bounds $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $bounds
}

proc fits {occupied track x1 x2} {
    if {![dict exists $occupied $track]} {return 1}
    foreach span [dict get $occupied $track] {
        lassign $span a b
        if {$x1 < $b + 1.2 && $x2 > $a - 1.2} {return 0}
    }
    return 1
}

# Lowest free track for each net. A net and its mirror partner share one track, so that the
# two sides of the latch are wired alike. Nets listed in fixed keep the tracks given, and
# those in first are placed before the rest.
proc assign {bounds fixed first} {
    global mirror_net
    set tracks {}
    set occupied {}
    foreach {net track} $fixed {
        dict set tracks $net $track
        foreach t $track {
            dict lappend occupied $t [dict get $bounds $net]
        }
    }
    set items {}
    set queued {}
    dict for {net span} $bounds {
        if {[dict exists $tracks $net] || $net in $queued} continue
        set group [list $net]
        if {[dict exists $mirror_net $net]} {
            set partner [dict get $mirror_net $net]
            if {[dict exists $bounds $partner] && ![dict exists $tracks $partner]} {
                lassign [dict get $bounds $partner] x1 x2
                if {[fits [dict create 0 [list $span]] 0 $x1 $x2]} {
                    lappend group $partner
                }
            }
        }
        lappend queued {*}$group
        set left [tcl::mathfunc::min {*}[lmap member $group {lindex [dict get $bounds $member] 0}]]
        lappend items [list $left $group]
    }
    set ordered {}
    foreach net $first {
        foreach item $items {
            if {$net in [lindex $item 1]} {lappend ordered $item}
        }
    }
    foreach item [lsort -real -index 0 $items] {
        if {$item ni $ordered} {lappend ordered $item}
    }
    foreach item $ordered {
        set group [lindex $item 1]
        for {set track 0} {1} {incr track} {
            set free 1
            foreach member $group {
                lassign [dict get $bounds $member] x1 x2
                if {![fits $occupied $track $x1 $x2]} {set free 0}
            }
            if {$free} break
        }
        foreach member $group {
            dict set tracks $member $track
            dict lappend occupied $track [dict get $bounds $member]
        }
    }
    return $tracks
}

set main_rows [list $nmos_row up $pmos_row down]
set main_bounds [spans $main_rows {VDD VSS} [list ampp -$link_x ampn $link_x]]
# The latch's own nets take the tracks next to outp and outn, so that setq, which crosses the
# whole latch on its way to the SR stage, lies no nearer to one output than to the other.
set main_tracks [assign $main_bounds {ampp 0 ampn 0 outp {1 2} outn {2 1}} {net1 net3 STRB}]
set main_count [expr {[tcl::mathfunc::max {*}[join [dict values $main_tracks]]] + 1}]

set preamp_bounds [spans [list [lindex $preamp_placed 0] up [lindex $preamp_placed 1] down] \
    {VSS} [list ampp -$link_x ampn $link_x amptail 0]]
# Each input lies between its own unit's drain and the common source, as its partner does
set preamp_tracks {ampn 0 INP 1 amptail 2 INN 3 ampp 4}

# --- placement in y ------------------------------------------------------------------------

# Reach of a row from its centre line to its outermost gate pad
proc row_reach {placed} {
    global units
    set reach 0
    foreach item $placed {
        lassign [dict get $units [lindex $item 0]] model w
        set reach [expr {max($reach, [pad_offset $model $w] + 0.2)}]
    }
    return $reach
}
set margin 1.0
set ring 0.6

# resistor block at the bottom, centred on the axis
set bars 0
foreach {name spec} $resistors {incr bars [lindex $spec 0]}
set bar_pitch [expr {0.35 + 0.48}]
set res_height [expr {$bar_length + 5.82}]
set res_width [expr {$bars * $bar_pitch + 1.18}]
set res_y 0
set res_top [expr {$res_y + $res_height / 2.0}]
set head [expr {$bar_length / 2.0 + 1.0}]

# routing levels between the resistors and the preamp
set level_vdd [expr {$res_top + 0.9}]
set level_amp [expr {$level_vdd + 0.9}]
set level_tail [expr {$level_amp + 0.9}]

# preamp: ring, lower row, channel, upper row
set preamp_y1 [expr {$level_tail + 1.2}]
set lower_reach [row_reach [lindex $preamp_placed 0]]
set preamp_lower [expr {$preamp_y1 + $ring + $margin + $lower_reach}]
set preamp_channel [expr {$preamp_lower + $lower_reach + 0.9}]
set preamp_upper [expr {$preamp_channel + 4 * $track_pitch + 0.9 + $lower_reach}]
set preamp_y2 [expr {$preamp_upper + $lower_reach + $margin + $ring}]
set preamp_x2 [expr {$link_x + $preamp_pitch / 2.0 + $margin + $ring}]

# latch: NMOS ring and row, channel, PMOS row and ring
set nmos_reach [row_reach $nmos_row]
set pmos_reach [row_reach $pmos_row]
set nmos_y1 [expr {$preamp_y2 + 1.0}]
set nmos_y [expr {$nmos_y1 + $ring + $margin + $nmos_reach}]
set nmos_y2 [expr {$nmos_y + $nmos_reach + $margin + $ring}]
set main_channel [expr {$nmos_y2 + 0.9}]
set pmos_y1 [expr {$main_channel + ($main_count - 1) * $track_pitch + 0.9}]
set pmos_y [expr {$pmos_y1 + $ring + $margin + $pmos_reach}]
set pmos_y2 [expr {$pmos_y + $pmos_reach + $margin + $ring}]

set nmos_ring [list [expr {$nmos_x1 - $margin - $ring}] $nmos_y1 [expr {$nmos_x2 + $margin + $ring}] $nmos_y2]
set pmos_ring [list [expr {$pmos_x1 - $margin - $ring}] $pmos_y1 [expr {$pmos_x2 + $margin + $ring}] $pmos_y2]

# --- drawing -------------------------------------------------------------------------------

# via1 with its pads wider than tall, for a gate contact row
proc via1_wide {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A terminal's m2 end at (x, y): a rail runs on to the ring edge, and any other net becomes a
# column foot, on m2 facing up or lifted to m4 facing down. Returns the foot, if any, as a list.
proc drop {net x y facing rail rail_y} {
    if {$net eq $rail} {
        vwire m2 $x $y $rail_y 0.2
        via1 $x $rail_y
        return {}
    }
    if {$facing eq "up"} {
        return [list [list $net $x $y m2]]
    }
    via2 $x $y
    via3 $x $y
    return [list [list $net $x $y m4]]
}

# One unit and its stubs. Rail terminals run on m2 to the ring edge away from the channel;
# the others end in a column (m2 facing up, m4 facing down) whose foot is returned.
proc unit {label name x y flip facing rail rail_y} {
    global units
    lassign [dict get $units $name] model w l
    mos $label $model $w $l 1 $x $y
    set strip [expr {($l + 0.29) / 2.0}]
    set pad [pad_offset $model $w]
    set toward [expr {$facing eq "up" ? 1 : -1}]
    set feet {}
    foreach terminal [terminals $name $x $flip $facing] {
        lassign $terminal net column kind
        if {$kind eq "gate"} {
            set side [expr {$net eq $rail ? -$toward : $toward}]
            set py [expr {$y + $side * $pad}]
            via1_wide $x $py

            # the other contact row keeps only enough m1 for its minimum area
            set other [expr {$y - $side * $pad}]
            rect m1 [expr {$x - 0.18}] [expr {$other - 0.13}] [expr {$x + 0.18}] [expr {$other + 0.13}]
            lappend feet {*}[drop $net $column $py $facing $rail $rail_y]
            continue
        }
        set sx [expr {$column < $x ? $x - $strip : $x + $strip}]
        via1 $sx $y
        if {$column < $sx} {
            rect m2 [expr {$column - 0.1}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$y + 0.16}]
        } else {
            rect m2 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$column + 0.1}] [expr {$y + 0.16}]
        }
        lappend feet {*}[drop $net $column $y $facing $rail $rail_y]
    }
    return $feet
}

proc draw_row {prefix placed y facing rail rail_y} {
    set feet {}
    set index 0
    foreach item $placed {
        lassign $item name x flip
        lappend feet {*}[unit ${prefix}_[incr index]_$name $name $x $y $flip $facing $rail $rail_y]
    }
    return $feet
}

# Columns from their feet to their tracks, and the tracks on m3
proc draw_channel {feet tracks base bounds} {
    global track_pitch
    foreach foot $feet {
        lassign $foot net x y layer
        set track_y [expr {$base + [lindex [dict get $tracks $net] 0] * $track_pitch}]
        if {[llength [dict get $tracks $net]] > 1 && $x > 0} {
            set track_y [expr {$base + [lindex [dict get $tracks $net] 1] * $track_pitch}]
        }
        vwire $layer $x $y $track_y [expr {$layer eq "m2" ? 0.2 : 0.3}]
        if {$layer eq "m2"} {via2 $x $track_y} else {via3 $x $track_y}
    }
    dict for {net track} $tracks {
        if {[llength $track] > 1 || ![dict exists $bounds $net]} continue
        lassign [dict get $bounds $net] x1 x2
        hwire m3 [expr {$base + $track * $track_pitch}] $x1 $x2 0.5
    }
}

# rows of the latch
set rail_n [expr {$nmos_y1 + $ring / 2.0}]
set rail_p [expr {$pmos_y2 - $ring / 2.0}]
set feet [draw_row n $nmos_row $nmos_y up VSS $rail_n]
lappend feet {*}[draw_row p $pmos_row $pmos_y down VDD $rail_p]
draw_channel $feet $main_tracks $main_channel $main_bounds

# outp and outn change tracks in mirror image, outp on m3 at -cross and outn on m4 at +cross,
# where outn runs over outp for 0.9 um
set cross 0.45
lassign [dict get $main_tracks outp] low high
set y_low [expr {$main_channel + $low * $track_pitch}]
set y_high [expr {$main_channel + $high * $track_pitch}]
lassign [dict get $main_bounds outp] x1 x2
hwire m3 $y_low $x1 -$cross 0.5
vwire m3 -$cross $y_low $y_high 0.3
hwire m3 $y_high -$cross $x2 0.5
lassign [dict get $main_bounds outn] x1 x2
set jump [expr {-$cross - 0.9}]
hwire m3 $y_high $x1 $jump 0.5
via3 $jump $y_high
hwire m4 $y_high $jump $cross 0.3
vwire m4 $cross $y_high $y_low 0.3
via3 $cross $y_low
hwire m3 $y_low $cross $x2 0.5

tap_ring p {*}$nmos_ring
tap_ring n {*}$pmos_ring
lassign $pmos_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]

# preamp
set preamp_ring [list -$preamp_x2 $preamp_y1 $preamp_x2 $preamp_y2]
set feet [draw_row a [lindex $preamp_placed 0] $preamp_lower up VSS [expr {$preamp_y1 + $ring / 2.0}]]
lappend feet {*}[draw_row b [lindex $preamp_placed 1] $preamp_upper down VSS [expr {$preamp_y2 - $ring / 2.0}]]
draw_channel $feet $preamp_tracks $preamp_channel $preamp_bounds
tap_ring p {*}$preamp_ring

# substrate ties between the rings
rect m1 -$preamp_x2 $preamp_y2 $preamp_x2 $nmos_y1
rect m1 [expr {-$res_width / 2.0}] [expr {$res_top - 0.5}] [expr {$res_width / 2.0}] $preamp_y1

# resistor block: bars in series at alternate ends, each resistor's ends at the top
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 bars w 0.35 l $bar_length nx $bars \
    guard 1 viagb 100 viagt 100
select cell bars
set bbox [box values]
move to [grid [expr {-([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]]um \
    [grid [expr {$res_y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]]um
select clear

set first [expr {-($bars - 1) / 2.0 * $bar_pitch}]
set bar 0
foreach {name spec} $resistors {
    lassign $spec count top_net end_net
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {$first + ($bar + $k) * $bar_pitch}]
        set side [expr {$k % 2 == 0 ? -1 : 1}]
        hwire m1 [expr {$res_y + $side * $head}] $xa [expr {$xa + $bar_pitch}] 0.4
    }
    dict set ends $name [list [expr {$first + $bar * $bar_pitch}] $top_net \
        [expr {$first + ($bar + $count - 1) * $bar_pitch}] $end_net]
    incr bar $count
}

# Each end rises on m2 to its level; VSS drops straight onto the tie above the block.
set vdd_west [expr {[lindex $pmos_ring 0] + $ring / 2.0}]
set vdd_east [expr {[lindex $pmos_ring 2] - $ring / 2.0}]
set levels [list VDD $level_vdd ampp $level_amp ampn $level_amp amptail $level_tail]
set targets [list ampp -$link_x ampn $link_x amptail 0]
dict for {name spec} $ends {
    foreach {x net} $spec {
        set top_y [expr {$res_y + $head}]
        via1 $x $top_y
        if {$net eq "VSS"} {
            vwire m2 $x $top_y [expr {$res_top + 0.3}] 0.2
            via1 $x [expr {$res_top + 0.3}]
            continue
        }
        set level [dict get $levels $net]
        vwire m2 $x $top_y $level 0.2
        via2 $x $level
        if {$net eq "VDD"} {
            set target [expr {$x < 0 ? $vdd_west : $vdd_east}]
        } else {
            set target [dict get $targets $net]
        }
        hwire m3 $level $x $target 0.3
        via3 $target $level
    }
}

# links on m4: the load ends through the preamp channel to the latch, the tail to the preamp
set main_bottom $main_channel
set preamp_base $preamp_channel
foreach {net x} [list ampp -$link_x ampn $link_x] {
    vwire m4 $x $level_amp $main_bottom 0.3
    via3 $x [expr {$preamp_base + [dict get $preamp_tracks $net] * $track_pitch}]
    via3 $x $main_bottom
}
vwire m4 0 $level_tail [expr {$preamp_base + [dict get $preamp_tracks amptail] * $track_pitch}] 0.3
via3 0 [expr {$preamp_base + [dict get $preamp_tracks amptail] * $track_pitch}]

# supply down the PMOS ring's sides to the load resistors
set strap_y [expr {($pmos_y1 + $pmos_y2) / 2.0}]
foreach x [list $vdd_west $vdd_east] {
    via1 $x $strap_y
    via2 $x $strap_y
    via3 $x $strap_y
    vwire m4 $x $level_vdd $strap_y 0.5
}

# ports
lassign $nmos_ring x1 y1 x2 y2
label_port VSS m1 $x1 $y1 [expr {$x1 + $ring}] [expr {$y1 + $ring}]
lassign $pmos_ring x1 y1 x2 y2
label_port VDD m1 $x1 [expr {$y2 - $ring}] [expr {$x1 + $ring}] $y2
# Pin labels sit on a short stub past the track's last via
proc label_track {net y x direction} {
    set end [expr {$x + $direction * 0.6}]
    hwire m3 $y $x $end 0.5
    label_port $net m3 [expr {$end - 0.15}] [expr {$y - 0.15}] [expr {$end + 0.15}] [expr {$y + 0.15}]
}
foreach net {STRB CLR BS} {
    label_track $net [expr {$main_channel + [dict get $main_tracks $net] * $track_pitch}] \
        [lindex [dict get $main_bounds $net] 1] 1
}
foreach net {INP INN} {
    label_track $net [expr {$preamp_channel + [dict get $preamp_tracks $net] * $track_pitch}] \
        [lindex [dict get $preamp_bounds $net] 0] -1
}

select top cell
set bbox [box values]
puts [format "quant size %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
file mkdir build/layout
gds write build/layout/quant.gds
quit -noprompt
