# int1 layout: OTA1, Cint, Cref, the phase switches and the VCM filter
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl

source [file join [file dirname [info script]] draw.tcl]

# Devices of int1's schematic, total width and fingers as there
#   name      model           W      L     nf   drain  gate   source
set devices {
    MTAIL   {pfet_01v8       306    1     18   TAIL   TBF    VDD}
    MTD     {pfet_01v8       25.5   1     2    TB     TB     VDD}
    MCTB    {pfet_01v8       60     15    4    VDD    TBF    VDD}
    MLEG    {nfet_01v8       1      1     1    TB     VBN    VSS}
    MNLEG   {pfet_01v8       15.3   1     1    NBD    TBF    VDD}
    MND     {nfet_01v8       6.8    2     1    NBD    NBD    NS}
    MCNB    {nfet_01v8       60     15    4    VSS    NB     VSS}
    MINA    {pfet_01v8_lvt   240    1     24   FA     VCMF   TAIL}
    MINB    {pfet_01v8_lvt   240    1     24   FB     SNS    TAIL}
    MSINKA  {nfet_01v8       96     2     12   FA     NB     SA}
    MSINKB  {nfet_01v8       96     2     12   FB     NB     SB}
    MNCA    {nfet_01v8       33     3     3    MIR    VBNC   FA}
    MNCB    {nfet_01v8       33     3     3    Y1     VBNC   FB}
    MPCA    {pfet_01v8_lvt   72     2     6    MIR    VBPC   PA}
    MPCB    {pfet_01v8_lvt   72     2     6    Y1     VBPC   PB}
    MTOPA   {pfet_01v8_lvt   28     2     2    PA     MIR    VDD}
    MTOPB   {pfet_01v8_lvt   28     2     2    PB     MIR    VDD}
    S1N     {nfet_01v8       6      0.15  1    Y1     P1     SNS}
    S1P     {pfet_01v8       12     0.15  1    Y1     P1B    SNS}
    S2N     {nfet_01v8       4      0.15  1    CI     P2     Y1}
    S2P     {pfet_01v8       8      0.15  1    CI     P2B    Y1}
    SRN     {nfet_01v8       1      0.15  1    CI     RSTI   SNS}
    SRP     {pfet_01v8       2      0.15  1    CI     RSTIB  SNS}
}

# High-resistance poly, each drawn as bars of equal length in series
#   name    W      L     bars  ends
set resistors {
    RFTB    {0.35   50    5     TB     TBF}
    RFNB    {0.35   50    5     NBD    NB}
    RND     {1.41   96    3     NS     VSS}
    RSA     {1.41   8     1     SA     VSS}
    RSB     {1.41   8     1     SB     VSS}
}

# MIM capacitors (side in um), each split into n x n equal squares because
# the generator stops at 30 um and the kit's deck at 40 um
#   name   top    bottom  side    n
set capacitors {
    CINT  {SNS    CI      44.5    2}
    CREF  {SNS    REF     8.794   1}
    CF    {VCMF   VSS     49.85   2}
}

# VCM filter: high-resistance poly bars in series from VCM to VCMF
set filter {bars 14 width 0.35 length 100}

# Trunks of each routing channel, west to east. The east column reaches only
# the gates channel, so that its buses never meet those of the OTA.
set channel_nets {
    left  {VBP VBN VBNC VBPC VCMF PA PB MIR FA FB SA SB TAIL VSS VDD}
    right {SNS Y1 CI TB TBF NB NBD NS}
    gates {SNS Y1 CI TB TBF NB NBD NS P1 P1B P2 P2B RSTI RSTIB VSS VDD}
}
set channel_step {left 0.9 right 0.9 gates 0.9}
set pending {}
set trunk_taps {}

# OTA1, supply to ground
#   group    ring   units                          rows                  dummies
set ota {
    tail     VDD    {A MTAIL 3 B MTD 2}            {AAABAAA}             {}
    mirror   VDD    {A MTOPA 1 B MTOPB 1}          {ABBA}                {}
    nleg     VDD    {A MNLEG 1}                    {A}                   {}
    cascp    VDD    {A MPCA 3 B MPCB 3}            {ABBA}                {}
    pair     TAIL   {A MINA 6 B MINB 6}            {dABBAd dBAABd}       {TAIL 2}
    cascn    VSS    {A MNCA 1 B MNCB 1}            {ABBAAB}              {}
    sink     VSS    {A MSINKA 3 B MSINKB 3}        {ABBA BAAB}           {}
    degen    VSS    {RSA RSB}                      {}                    {}
    diode    VSS    {A MND 1}                      {A}                   {}
    leg      VSS    {A MLEG 1}                     {A}                   {}
}

# Switches, bias filters and bias decoupling east of the OTA
set east {
    swn      VSS    {A S1N 1 B S2N 1}              {AB}                  {}
    srn      VSS    {A SRN 1}                      {A}                   {}
    swp      VDD    {A S1P 1 B S2P 1}              {AB}                  {}
    srp      VDD    {A SRP 1}                      {A}                   {}
    tbfilter VSS    {RFTB}                         {}                    {}
    tbcap    VDD    {A MCTB 1}                     {AAAA}                {}
    nbfilter VSS    {RFNB}                         {}                    {}
    nbcap    VSS    {A MCNB 1}                     {AAAA}                {}
    ndegen   VSS    {RND}                          {}                    {}
}

cellname rename (UNNAMED) int1
load int1
units microns
snap internal

# OTA column
set top 0
set ota_x1 1e9
set ota_x2 -1e9
foreach {name ring letters rows dummy} $ota {
    if {$rows eq ""} {
        lassign [resistor_group $name $letters {center 0} $top left right] x1 y1 x2 y2
    } else {
        lassign [group $name $ring $letters $rows $dummy {center 0} $top left right] x1 y1 x2 y2
    }
    set ota_x1 [expr {min($ota_x1, $x1)}]
    set ota_x2 [expr {max($ota_x2, $x2)}]
    set top [expr {$y1 - 2.0}]
}
set ota_bottom [expr {$top + 2.0}]

# channels beside the OTA, the east column beyond the right one
set left_count [llength [dict get $channel_nets left]]
set right_count [llength [dict get $channel_nets right]]
dict set channel_start left [expr {$ota_x1 - 1.5 - ($left_count - 1) * 0.9}]
dict set channel_start right [expr {$ota_x2 + 1.5}]
set east_x [expr {$ota_x2 + 1.5 + $right_count * 0.9 + 1.5}]
set top 0
set east_x2 -1e9
foreach {name ring letters rows dummy} $east {
    if {$rows eq ""} {
        lassign [resistor_group $name $letters [list left $east_x] $top "" gates] x1 y1 x2 y2
    } else {
        lassign [group $name $ring $letters $rows $dummy [list left $east_x] $top "" gates] x1 y1 x2 y2
    }
    set east_x2 [expr {max($east_x2, $x2)}]
    set top [expr {$y1 - 2.0}]
}
dict set channel_start gates [expr {$east_x2 + 1.5}]

# capacitors west of the left channel, filter west of them
lassign [dict get $capacitors CINT] net_top net_bottom side n
set caps_width [expr {[mim_array_width $side $n] + 3.0 + [mim_array_width {*}[lrange [dict get $capacitors CREF] 2 3]]}]
lassign [dict get $capacitors CF] net_top net_bottom side n
set caps_width [expr {max($caps_width, [mim_array_width $side $n])}]
set caps_x [expr {[dict get $channel_start left] - 3.0 - $caps_width}]
lassign [mim_array CF $side $n $caps_x $ota_bottom] \
    cf_bar cf_bar_x1 cf_bar_x2 cf_contact cf_contact_y1 cf_contact_y2
m4_to_trunk left $net_top $cf_bar $cf_bar_x2
m4_to_trunk left $net_bottom [expr {$ota_bottom + 3.0}] $cf_contact

lassign [dict get $capacitors CINT] net_top net_bottom side n
set cint_unit [expr {$side / $n}]
set cint_y [expr {$cf_bar + 3.0}]
lassign [mim_array CINT $side $n $caps_x $cint_y] \
    cint_bar cint_bar_x1 cint_bar_x2 cint_contact cint_contact_y1 cint_contact_y2
m4_to_trunk right $net_bottom [expr {$cint_y + 3.0}] $cint_contact

# Cref beside the upper row of Cint, its top plate on the same bar
lassign [dict get $capacitors CREF] net_top net_bottom side n
set cref_x [expr {$cint_contact + 3.0}]
set cref_y [expr {$cint_y + $cint_unit + 0.405 + 2.5}]
lassign [mim_array CREF $side $n $cref_x $cref_y] \
    cref_bar cref_bar_x1 cref_bar_x2 cref_contact cref_contact_y1 cref_contact_y2
rect m4 [expr {$cref_x + 1.0}] $cref_bar [expr {$cref_x + 5.0}] $cint_bar
hwire m4 $cint_bar $cint_bar_x2 [expr {$cref_x + 5.0}] 1.5
m4_to_trunk right $net_top $cint_bar [expr {$cref_x + 5.0}]
rect m4 [expr {$cref_contact - 0.24}] [expr {$cref_contact_y1 + 1.0}] \
    [expr {$cref_contact + 0.24}] [expr {$cref_contact_y2 - 1.0}]
label_port $net_bottom m4 [expr {$cref_contact - 0.2}] [expr {$cref_contact_y1 + 2.0}] \
    [expr {$cref_contact + 0.2}] [expr {$cref_contact_y1 + 2.4}]

# VCM filter: bars joined in pairs at alternate ends, VCM and VCMF both at the top
set bars [dict get $filter bars]
set length [dict get $filter length]
set bar_pitch [expr {[dict get $filter width] + 0.48}]
set filter_x [expr {$caps_x - 3.6 - $bars * $bar_pitch / 2.0}]
set filter_y [expr {$ota_bottom + $length / 2.0 + 2.91}]
set reach [expr {$bars * $bar_pitch / 2.0 - 2.0}]
lassign [poly_chain RF [dict get $filter width] $length $bars $filter_x $filter_y] \
    vcm_x vcm_y vcmf_x vcmf_y
set above [expr {max($filter_y + $length / 2.0 + 5.0, $cint_bar + 3.0)}]
via1 $vcm_x $vcm_y
vwire m2 $vcm_x $vcm_y $above 0.26
label_port VCM m2 [expr {$vcm_x - 0.13}] [expr {$above - 0.2}] [expr {$vcm_x + 0.13}] $above
via1 $vcmf_x $vcmf_y
vwire m2 $vcmf_x $vcmf_y $above 0.26
via2 $vcmf_x $above
via3 $vcmf_x $above
m4_to_trunk left VCMF $above $vcmf_x

# supply rails join the trunks of each channel
set rail_vdd 2.0
set rail_vss [expr {$ota_bottom - 2.5}]
set west_end [expr {$filter_x - $reach}]
foreach {net y} [list VDD $rail_vdd VSS $rail_vss] {
    set x1 [trunk_x left $net]
    if {$net eq "VSS"} {set x1 $west_end}
    hwire m2 $y $x1 [trunk_x gates $net] 0.8
    foreach channel {left gates} {
        via2 [trunk_x $channel $net] $y
        trunk_reach $channel $net $y
    }
}
foreach x [list [expr {$filter_x - $reach}] $filter_x [expr {$filter_x + $reach}]] {
    via1 $x [expr {$filter_y - $length / 2.0 - 2.73}]
    vwire m2 $x [expr {$filter_y - $length / 2.0 - 2.73}] $rail_vss 0.4
}

# the bias pin VBP is not used by this OTA and stays a stub
trunk_reach left VBP [expr {$ota_bottom + 10.0}]
trunk_reach left VBP [expr {$ota_bottom + 11.0}]

# nets shared by the OTA and the east column
set y 4.0
foreach net [dict get $channel_nets right] {
    bridge $net right gates $y
    set y [expr {$y + 1.2}]
}

draw_buses
draw_trunks

# ports
foreach net {VBP VBN VBNC VBPC VDD} {label_trunk left $net top}
label_trunk left VSS bottom
foreach net {SNS Y1} {label_trunk right $net top}
foreach net {P1 P1B P2 P2B RSTI RSTIB} {label_trunk gates $net top}

# OTA1's filtered input is probed by the loop bench, so it keeps its name
label_trunk left VCMF top

select top cell
set bbox [box values]
puts [format "int1 size %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
file mkdir build/layout
gds write build/layout/int1.gds
quit -noprompt
