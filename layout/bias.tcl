# bias layout: the IBIAS mirror, its diodes, the VBP filter and the line decoupling
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

source [file join [file dirname [info script]] draw.tcl]

# Rows of single-finger units, each in its own tap ring, west to east. A unit
# is a device of the schematic, or a dummy (d) with every terminal on the ring.
# MREF and its two legs are split into two fingers each and placed about the
# centre, so each has its centroid there.
#   name   model           W    L    drain  gate   source
set units {
    A   {pfet_01v8         1    1    IBIAS  IBIAS  VDD}
    B   {pfet_01v8         1    1    VBN    IBIAS  VDD}
    C   {pfet_01v8         1    1    VBNC   IBIAS  VDD}
    N   {nfet_01v8         1    1    VBN    VBN    VSS}
    P   {nfet_01v8         1    1    VBPC   VBN    VSS}
    K   {nfet_01v8         1    2.2  VBNC   VBNC   VSS}
    Q   {pfet_01v8_lvt     2    1.5  VBPC   VBPC   VDD}
}
#   ring    net  fingers      dummy W, L
set rows {
    diodes  VSS  {dNPdKd}     {1 1}
    mirror  VDD  {dBCAACBd}   {1 1}
    vbpc    VDD  {Q}          {}
}

# VBP filter: high-resistance poly bars in series, turned on their side
set filter {width 0.35 length 5 bars 4}

# MIM decoupling, 14.85 um squares painted from their layers, west to east
#   name   top    bottom
set capacitors {
    CBP    VBP    VDD
    CBPC   VBPC   VDD
    CBN    VBN    VSS
    CBNC   VBNC   VSS
}
set side 14.85
set reach 1.0

# Channel tracks on m3, north to south. Every terminal reaches its track on a
# vertical m2 stub, from the caps above or from the devices below.
set tracks {VDD VSS VBP VBPC VBNC VBN IBIAS}
set track_pitch 0.9

cellname rename (UNNAMED) bias
load bias
units microns
snap internal

# Stubs are kept until the channel has its place: x, the end away from the
# channel, and the net. A stub closer than 0.8 um to another that it overlaps
# would short on m2 or leave a notch between via pads on m3.
set stubs {}
proc stub {x y net} {
    global stubs
    lappend stubs [list $x $y $net]
}

proc track_y {net} {
    global tracks track_pitch channel_top
    return [expr {$channel_top - $track_pitch * [lsearch $tracks $net]}]
}

proc stub_span {stub} {
    lassign $stub x y net
    set t [track_y $net]
    return [list [expr {min($y, $t) - 0.3}] [expr {max($y, $t) + 0.3}]]
}

proc stub_clear {candidate} {
    global stubs
    lassign $candidate x
    lassign [stub_span $candidate] low high
    foreach other $stubs {
        lassign $other ox
        lassign [stub_span $other] olow ohigh
        if {abs($x - $ox) < 0.8 && $low < $ohigh && $olow < $high} {
            return 0
        }
    }
    return 1
}

# Extent of a generated finger below and above its diffusion
proc finger_margins {model} {
    if {[string match pfet* $model]} {
        return {0.5 0.31}
    }
    return {0.44 0.13}
}

# One generated finger without its upper gate contact, so that the source
# strip can run up to the ring; the diffusion is centred on (x, y)
proc finger {name model w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc 0 botc 1 viasrc 100 viadrn 100 viagate 100
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    lassign [finger_margins $model] below
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $w / 2.0 - $below}]]um
    select clear
}

# A row of fingers in its tap ring, lower left corner at (x, y). Returns the
# ring's outer edges.
proc finger_row {name ring letters dummy x y} {
    global units
    set row {}
    set first [string index [string map {d ""} $letters] 0]
    foreach letter [split $letters ""] {
        if {$letter eq "d"} {
            lassign [dict get $units $first] model
            lassign $dummy w l
            lappend row [list $model $w $l $ring $ring $ring 1]
        } else {
            lappend row [list {*}[dict get $units $letter] 0]
        }
    }
    set model [lindex $row 0 0]
    set kind [expr {[string match pfet* $model] ? "n" : "p"}]
    set gap [expr {$kind eq "n" ? 0.2 : 0.5}]
    set w [lindex $row 0 1]
    lassign [finger_margins $model] below above

    set inner 0
    foreach unit $row {
        lassign $unit m uw l
        set inner [expr {$inner + [mos_width $m $l 1] + $gap}]
    }
    set inner [expr {$inner - $gap}]
    set x1 $x
    set x2 [expr {$x + $inner + 2 * (0.6 + 0.8)}]
    set y1 $y
    set cy [expr {$y + 0.6 + 0.8 + $below + $w / 2.0}]
    set y2 [expr {$cy + $w / 2.0 + $above + 0.8 + 0.6}]
    set pad [expr {$cy - [pad_offset $model $w]}]

    # fingers, source strips up to the ring, drains up to the channel
    set cx [expr {$x1 + 1.4}]
    set index 0
    set straps {}
    foreach unit $row {
        lassign $unit m uw l d g s is_dummy
        set width [mos_width $m $l 1]
        set cx [expr {$cx + $width / 2.0}]
        finger ${name}_[incr index] $m $uw $l $cx $cy
        set pitch [expr {$l + 0.29}]
        set xs [expr {$cx - $pitch / 2.0}]
        set xd [expr {$cx + $pitch / 2.0}]
        if {$s ne $ring} {error "row $name: source of a finger off the ring"}
        rect m1 [expr {$xs - 0.115}] $cy [expr {$xs + 0.115}] [expr {$y2 - 0.3}]
        if {$is_dummy} {
            rect m1 [expr {$xd - 0.115}] $pad [expr {$xd + 0.115}] [expr {$y2 - 0.3}]
        } else {
            if {$d eq $g} {
                rect m1 [expr {$xd - 0.115}] $pad [expr {$xd + 0.115}] [expr {$cy - $uw / 2.0 + 0.1}]
            }
            via1 $xd $cy
            stub $xd $cy $d
        }

        # gate straps: fingers side by side with one gate net share theirs
        set net [expr {$is_dummy ? "dummy$index" : $g}]
        set left [expr {$xs - 0.115}]
        set right [expr {$xd + 0.115}]
        if {[llength $straps] > 0 && [lindex $straps end 0] eq $net} {
            lset straps end 2 $right
        } else {
            lappend straps [list $net $left $right]
        }
        set cx [expr {$cx + $width / 2.0 + $gap}]
    }
    foreach strap $straps {
        lassign $strap net left right
        rect m1 $left [expr {$pad - 0.115}] $right [expr {$pad + 0.115}]
    }

    # ring, its well and its tie to the channel
    tap_ring $kind $x1 $y1 $x2 $y2
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    via1 [expr {$x1 + 0.3}] [expr {$y2 - 0.3}]
    stub [expr {$x1 + 0.3}] [expr {$y2 - 0.3}] $ring
    return [list $x1 $y1 $x2 $y2]
}

# Device row
set x 0
set row_top 0
foreach {name ring letters dummy} $rows {
    lassign [finger_row $name $ring $letters $dummy $x 0] x1 y1 x2 y2
    set x [expr {$x2 + 2.0}]
    set row_top [expr {max($row_top, $y2)}]
}

# VBP filter east of the rings, its bars running east to west. Bars join in
# pairs at alternate ends and both free ends come out at the east heads.
set bars [dict get $filter bars]
set length [dict get $filter length]
set bar_width [dict get $filter width]
set bar_pitch [expr {$bar_width + 0.48}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $bar_width]] RBP \
    w $bar_width l $length nx $bars guard 1 viagb 100
select cell RBP
rotate 90
set bbox [box values]
set res_width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
set res_height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
set res_x [expr {$x + $res_width / 2.0}]
set res_y [expr {$res_height / 2.0}]
move to [grid [expr {$res_x - $res_width / 2.0}]]um 0um
select clear
set head [expr {$length / 2.0 + 1.0}]
for {set k 0} {$k < $bars - 1} {incr k} {
    set ya [expr {$res_y + ($k - ($bars - 1) / 2.0) * $bar_pitch}]
    set end [expr {$k % 2 == 0 ? -1 : 1}]
    vwire m1 [expr {$res_x + $end * $head}] $ya [expr {$ya + $bar_pitch}] 0.4
}
set first_y [expr {$res_y - ($bars - 1) / 2.0 * $bar_pitch}]
set last_y [expr {$res_y + ($bars - 1) / 2.0 * $bar_pitch}]
foreach {end_x end_y net} [list \
    [expr {$res_x + $head - 0.6}] $first_y VBP \
    [expr {$res_x + $head + 0.6}] $last_y IBIAS] {
    via1 $end_x $end_y
    stub $end_x $end_y $net
}
set guard_x [expr {$res_x - $res_width / 2.0 + 0.265}]
via1 $guard_x $res_y
stub $guard_x $res_y VSS
set row_top [expr {max($row_top, $res_height)}]

# Channel above the devices
set channel_top [expr {$row_top + 1.5 + $track_pitch * ([llength $tracks] - 1)}]

# Capacitors above the channel. The bottom plate drops through via2 below its
# capm, the top plate on an m4 tongue past the bottom plate and then through
# via3 and via2. Drops take the first places clear of the device stubs.
set cap_y [expr {$channel_top + 1.0 + 1.6 + $reach}]
set cap_x 0.2
foreach {name top bottom} $capacitors {
    mim_unit $cap_x $cap_y $side $reach
    set bottom_y [expr {$cap_y - $reach + 0.3}]
    set top_y [expr {$cap_y - $reach - 1.0}]
    set found {}
    foreach {net y} [list $bottom $bottom_y $top $top_y] {
        set limit [expr {$cap_x + $side - 0.6}]
        for {set drop [expr {$cap_x + 0.6}]} {$drop < $limit} {set drop [expr {$drop + 0.1}]} {
            if {[llength $found] == 1 && abs($drop - [lindex $found 0]) < 1.2} continue
            if {[stub_clear [list $drop $y $net]]} break
        }
        if {$drop >= $limit} {error "$name: no place for its $net drop"}
        lappend found $drop
        stub $drop $y $net
    }
    lassign $found xb xt
    via2 $xb $bottom_y
    rect m4 [expr {$xt - 0.3}] [expr {$top_y - 0.3}] [expr {$xt + 0.3}] [expr {$cap_y + 1.0}]
    via3 $xt $top_y
    via2 $xt $top_y
    set cap_x [expr {$cap_x + $side + 0.4 + 1.5}]
}

# every stub clear of the others, then stubs and tracks
foreach s $stubs {
    set others [lsearch -all -inline -not -exact $stubs $s]
    set saved $stubs
    set stubs $others
    if {![stub_clear $s]} {error "stub [lrange $s 0 2] meets another on m2"}
    set stubs $saved
}
set west -1.0
foreach s $stubs {
    lassign $s x y net
    set t [track_y $net]
    vwire m2 $x $y $t 0.26
    via2 $x $t
    dict lappend track_taps $net $x
}
foreach net $tracks {
    set xs [lsort -real [dict get $track_taps $net]]
    hwire m3 [track_y $net] $west [lindex $xs end] 0.3
    label_port $net m3 $west [expr {[track_y $net] - 0.15}] [expr {$west + 0.3}] [expr {[track_y $net] + 0.15}]
}

select top cell
set bbox [box values]
set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
puts [format "bias size %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
