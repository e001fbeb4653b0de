# int2 layout: OTA2, its capacitors and the phase switches
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int2.tcl

source [file join [file dirname [info script]] draw.tcl]

# Devices of int2's schematic, total width and fingers as there
#   name      model           W      L     nf   drain  gate   source
set devices {
    MTAIL   {pfet_01v8       34     1     2    TAIL   TB     VDD}
    MTD     {pfet_01v8       8.5    1     1    TB     TB     VDD}
    MLEG    {nfet_01v8       1      2     1    TB     VBN    VSS}
    MTOPA   {pfet_01v8_lvt   12     2     2    PA     MIR    VDD}
    MTOPB   {pfet_01v8_lvt   12     2     2    PB     MIR    VDD}
    MPCA    {pfet_01v8_lvt   16     2     2    MIR    VBPC   PA}
    MPCB    {pfet_01v8_lvt   16     2     2    Y2     VBPC   PB}
    MINA    {pfet_01v8_lvt   40     1     4    FA     VCM    TAIL}
    MINB    {pfet_01v8_lvt   40     1     4    FB     VG     TAIL}
    MNCA    {nfet_01v8       6      2     2    MIR    VBNC   FA}
    MNCB    {nfet_01v8       6      2     2    Y2     VBNC   FB}
    MSINKA  {nfet_01v8       2.6    2     1    FA     VBN    VSS}
    MSINKB  {nfet_01v8       2.6    2     1    FB     VBN    VSS}
    SSAN    {nfet_01v8       1      0.15  1    CSL    P2D    Y1}
    SSAP    {pfet_01v8       2      0.15  1    CSL    P2DB   Y1}
    SSBN    {nfet_01v8       1      0.15  1    CSR    P2     VCM}
    SSBP    {pfet_01v8       2      0.15  1    VCM    P2B    CSR}
    SSCN    {nfet_01v8       1      0.15  1    CSL    P1D    VCM}
    SSCP    {pfet_01v8       2      0.15  1    VCM    P1DB   CSL}
    SSDN    {nfet_01v8       1      0.15  1    VG     P1     CSR}
    SSDP    {pfet_01v8       2      0.15  1    VG     P1B    CSR}
    SRN     {nfet_01v8       1      0.15  1    Y2     RSTI   VG}
    SRP     {pfet_01v8       2      0.15  1    Y2     RSTIB  VG}
    SSEN    {nfet_01v8       1      0.15  1    C1B    P2     Y1}
    SSEP    {pfet_01v8       2      0.15  1    C1B    P2B    Y1}
    SSFN    {nfet_01v8       1      0.15  1    VCM    P1DS   C1B}
    SSFP    {pfet_01v8       2      0.15  1    C1B    P1DSB  VCM}
    SSGN    {nfet_01v8       1      0.15  1    C2B    P2     Y2}
    SSGP    {pfet_01v8       2      0.15  1    C2B    P2B    Y2}
    SSHN    {nfet_01v8       1      0.15  1    C2B    P1DS   VCM}
    SSHP    {pfet_01v8       2      0.15  1    VCM    P1DSB  C2B}
    SSIN    {nfet_01v8       1      0.15  1    SUM    P1S    VCM}
    SSIP    {pfet_01v8       2      0.15  1    VCM    P1SB   SUM}
}

# MIM capacitors, each one square of the kit's generator (side in um)
#   name   top    bottom  side
set capacitors {
    CS    {CSR    CSL     13.93}
    CI    {VG     Y2      13.99}
    CC    {Y2     VSS     22.21}
    C1    {SUM    C1B     13.93}
    C2    {SUM    C2B     9.85}
}

# Trunks of each routing channel, west to east. The switches reach only
# their own channel, west of them, so that their buses never meet the OTA's.
set channel_nets {
    switch {Y1 CSL CSR VCM VG VSS Y2 C2B SUM C1B VDD
            P2D P2DB P1D P1DB P2 P2B P1 P1B RSTI RSTIB P1DS P1DSB P1S P1SB}
    ota    {VBP VBN VBNC VBPC TB TAIL PA PB MIR FA FB VCM VDD VG VSS Y2}
}
set channel_step {switch 0.9 ota 0.9}
set pending {}
set trunk_taps {}

# OTA2, supply to ground. The mirror and both cascode pairs are split into
# two fingers for ABBA. The sinks keep one finger each and alternate, because a
# 1.3 um finger leaves no room for three buses.
#   group    ring   units                          rows                  dummies
set ota {
    tail     VDD    {A MTAIL 1 B MTD 1}            {ABA}                 {}
    mirror   VDD    {A MTOPA 1 B MTOPB 1}          {ABBA}                {}
    cascp    VDD    {A MPCA 1 B MPCB 1}            {ABBA}                {}
    pair     TAIL   {A MINA 1 B MINB 1}            {dABBAd dBAABd}       {TAIL 1}
    cascn    VSS    {A MNCA 1 B MNCB 1}            {ABBA}                {}
    sink     VSS    {A MSINKA 1 B MSINKB 1}        {AB}                  {}
    leg      VSS    {A MLEG 1}                     {A}                   {}
}

# Switches, one to a row: those of Cs and CI, then those of the summing branch
set switches {
    sample_n VSS    {A SSAN 1 B SSCN 1 C SSBN 1 E SSDN 1 F SRN 1}  {A B C E F}  {}
    sample_p VDD    {A SSAP 1 B SSCP 1 C SSBP 1 E SSDP 1 F SRP 1}  {A B C E F}  {}
    sum_n    VSS    {A SSEN 1 B SSFN 1 C SSGN 1 E SSHN 1 F SSIN 1} {A B C E F}  {}
    sum_p    VDD    {A SSEP 1 B SSFP 1 C SSGP 1 E SSHP 1 F SSIP 1} {A B C E F}  {}
}

cellname rename (UNNAMED) int2
load int2
units microns
snap internal

# OTA column
set top 0
set ota_x1 1e9
foreach {name ring letters rows dummy} $ota {
    lassign [group $name $ring $letters $rows $dummy {center 0} $top ota ""] x1 y1 x2 y2
    set ota_x1 [expr {min($ota_x1, $x1)}]
    set top [expr {$y1 - 2.0}]
}
set ota_bottom [expr {$top + 2.0}]

# channel west of the OTA, the switch column and its channel beyond it
set ota_count [llength [dict get $channel_nets ota]]
dict set channel_start ota [expr {$ota_x1 - 1.5 - ($ota_count - 1) * 0.9}]
set switch_half [expr {[mos_width pfet_01v8 0.15 1] / 2.0 + 1.4}]
set switch_x [expr {[dict get $channel_start ota] - 1.5 - $switch_half}]
set switch_count [llength [dict get $channel_nets switch]]
dict set channel_start switch [expr {$switch_x - $switch_half - 1.5 - ($switch_count - 1) * 0.9}]

# capacitors west of the switch channel, top to bottom in the order of their switches
set caps_width [mim_array_width 22.21 1]
set caps_x [expr {[dict get $channel_start switch] - 3.0 - $caps_width}]
set cap_top 0
foreach name {CS CI CC C1 C2} {
    lassign [dict get $capacitors $name] net_top net_bottom side
    set y [expr {$cap_top - $side - 0.405 - 2.25}]
    lassign [mim_array $name $side 1 $caps_x $y] bar bar_x1 bar_x2 contact contact_y1 contact_y2
    m4_to_trunk switch $net_top $bar $bar_x2
    m4_to_trunk switch $net_bottom [expr {$y + 3.0}] $contact
    dict set cap_tops $name $cap_top
    set cap_top [expr {$y - 3.0}]
}
set caps_bottom [expr {$cap_top + 3.0}]

# switch column: the summing branch's switches start level with C1
set top 0
foreach {name ring letters rows dummy} $switches {
    if {$name eq "sum_n"} {
        set top [expr {min($top, [dict get $cap_tops C1])}]
    }
    lassign [group $name $ring $letters $rows $dummy [list center $switch_x] $top switch ""] x1 y1 x2 y2
    set top [expr {$y1 - 2.0}]
}
set switch_bottom [expr {$top + 2.0}]

# supply rails join the trunks of both channels
set rail_vdd 2.0
set rail_vss [expr {min($ota_bottom, $caps_bottom, $switch_bottom) - 2.5}]
foreach {net y} [list VDD $rail_vdd VSS $rail_vss] {
    hwire m2 $y [trunk_x switch $net] [trunk_x ota $net] 0.8
    foreach channel {switch ota} {
        via2 [trunk_x $channel $net] $y
        trunk_reach $channel $net $y
    }
}

# the bias pin VBP is not used by this OTA and stays a stub
trunk_reach ota VBP [expr {$ota_bottom + 10.0}]
trunk_reach ota VBP [expr {$ota_bottom + 11.0}]

# nets shared by the OTA and the switches
set y 4.0
foreach net {VG VCM Y2} {
    bridge $net switch ota $y
    set y [expr {$y + 1.2}]
}

draw_buses
draw_trunks

# ports
foreach net {VBP VBN VBNC VBPC VDD} {label_trunk ota $net top}
label_trunk ota VSS bottom
foreach net {VCM Y1 SUM P1 P1B P1D P1DB P2 P2B P2D P2DB RSTI RSTIB P1S P1SB P1DS P1DSB} {
    label_trunk switch $net top
}

# OTA2's input and output are probed by the loop bench, so they keep their names
foreach net {VG Y2} {label_trunk ota $net top}

select top cell
set bbox [box values]
puts [format "int2 size %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
file mkdir build/layout
gds write build/layout/int2.gds
quit -noprompt
