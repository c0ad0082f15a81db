source layout/draw.tcl
file mkdir build/layout
cd build/layout

proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Tap stripe with li, its metal1 only at the supply vias above it
proc tap_stripe {implant contact x1 x2 y} {
    rect $implant [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    rect li [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
    rect $contact [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
}

# DEVICE CELLS FROM THE KIT GENERATORS
# Cell, generator, W, L, gate contact side
set cells {
    pair  sky130_fd_pr__nfet_01v8     2    1   top
    tail  sky130_fd_pr__nfet_01v8     2    0.3 top
    n100  sky130_fd_pr__nfet_01v8     1    0.3 top
    n084  sky130_fd_pr__nfet_01v8     0.84 0.3 top
    n042  sky130_fd_pr__nfet_01v8     0.42 0.3 top
    nlvt  sky130_fd_pr__nfet_01v8_lvt 0.42 0.3 top
    p200  sky130_fd_pr__pfet_01v8     2    0.3 bottom
    p100  sky130_fd_pr__pfet_01v8     1    0.3 bottom
    p084  sky130_fd_pr__pfet_01v8     0.84 0.3 bottom
    p042  sky130_fd_pr__pfet_01v8     0.42 0.3 bottom
}
foreach {cell generator w l side} $cells {
    load comparator_$cell
    box values 0 0 0 0
    set top [expr {$side eq "top"}]
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] \
        [list w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]]
    set size($cell) [list $w $l [expr {[string match *nfet* $generator] ? "n" : "p"}] $top]
}
load comparator_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5 l 5}]

load comparator_drawn

# ROWS AND CHANNELS
# Lengths in um, x to the right from the differential axis and y up. Each row has its gate edge at y,
# its source and drain contacts run to the channel on the far side, and its gates to the near one.
set rows {
    A {2.5  ch0 ch1}
    B {8.9  ch1 ch2}
    C {13.0 ch3 ch2}
    D {20.2 ch3 ch4}
    E {25.2 ch5 ch4}
}

# Track y per channel and net. Mirrored nets share a track, one on each side of the axis.
set tracks {
    ch0 {dl -0.8 dr -0.8 dr_cross -2.4 dl_cross -2.4 tail -3.2 VSS -4.0}
    ch1 {hold_inp 3.4 hold_inn 4.2 hold_refp 5.0 hold_refn 5.8 dl 7.4 ol 7.4 clock_late 7.4 or 7.4 dr 7.4}
    ch2 {ol 9.8 clock_late 10.6 or 11.4}
    ch3 {VDD 14.8 dl 15.6 ol 15.6 or 15.6 dr 15.6 VSS 16.4 REFN 17.2 REFP 17.2 INP 18.0 Q 18.0
         QB 18.0 INN 18.0 hold_inp 18.8 hold_refn 18.8 clock_bar 18.8 sq 18.8 set_bar 18.8 olb 18.8
         orb 18.8 reset_bar 18.8 sqb 18.8 clock_late 18.8 hold_refp 18.8 hold_inn 18.8}
    ch4 {set_bar 21.2 olb 21.2 ol 21.2 or 21.2 orb 21.2 reset_bar 21.2 QB 22.0 Q 22.8 clock_bar 23.6
         CLK 24.4}
    ch5 {hold_inp 27.8 hold_refn 27.8 clock_bar 27.8 set_bar 27.8 olb 27.8 orb 27.8 reset_bar 27.8
         clock_late 27.8 hold_refp 27.8 hold_inn 27.8 INP 28.6 Q 28.6 QB 28.6 INN 28.6 REFN 29.4
         REFP 29.4 VDD 30.2}
}

# DEVICES
# Name, cell, x, row, left contact, right contact, gate. The dummies at the ends of row A have every
# terminal on VSS, their gates strapped outside the row.
set devices {
    dummy_left pair -10.5 A VSS VSS dummy
    XM1A pair -8.3 A dl tail hold_inp
    XM2A pair -6.1 A dr_cross tail hold_inn
    XM3A pair -3.9 A dr_cross tail hold_refp
    XM4A pair -1.7 A dl tail hold_refn
    XMT tail 0 A tail VSS clock_late
    XM4B pair 1.7 A tail dl_cross hold_refn
    XM3B pair 3.9 A tail dr hold_refp
    XM2B pair 6.1 A tail dr hold_inn
    XM1B pair 8.3 A tail dl_cross hold_inp
    dummy_right pair 10.5 A VSS VSS dummy

    XM5 n100 -1.3 B dl ol or
    XM6 n100 1.3 B or dr ol

    XM11 p042 -3.9 C VDD dl clock_late
    XM9 p042 -2.6 C VDD ol clock_late
    XM7 p100 -1.3 C VDD ol or
    XM8 p100 1.3 C or VDD ol
    XM10 p042 2.6 C or VDD clock_late
    XM12 p042 3.9 C dr VDD clock_late

    XS1 nlvt -9.1 D INP hold_inp clock_bar
    XS4 nlvt -7.8 D REFN hold_refn clock_bar
    XM30 n042 -6.5 D VSS clock_bar CLK
    XM16 n084 -5.2 D VSS sq QB
    XM15 n084 -3.9 D sq Q set_bar
    XM26 n042 -2.6 D set_bar VSS olb
    XM22 n042 -1.3 D olb VSS ol
    XM24 n042 1.3 D VSS orb or
    XM28 n042 2.6 D VSS reset_bar orb
    XM19 n084 3.9 D QB sqb reset_bar
    XM20 n084 5.2 D sqb VSS Q
    XM32 n100 6.5 D clock_late VSS clock_bar
    XS3 nlvt 7.8 D hold_refp REFP clock_bar
    XS2 nlvt 9.1 D hold_inn INN clock_bar

    XS5 p042 -9.1 E INP hold_inp CLK
    XS8 p042 -7.8 E REFN hold_refn CLK
    XM29 p084 -6.5 E VDD clock_bar CLK
    XM14 p042 -5.2 E VDD Q QB
    XM13 p042 -3.9 E VDD Q set_bar
    XM25 p042 -2.6 E set_bar VDD olb
    XM21 p042 -1.3 E olb VDD ol
    XM23 p042 1.3 E VDD orb or
    XM27 p042 2.6 E VDD reset_bar orb
    XM17 p042 3.9 E QB VDD reset_bar
    XM18 p042 5.2 E QB VDD Q
    XM31 p200 6.5 E clock_late VDD clock_bar
    XS7 p042 7.8 E hold_refp REFP CLK
    XS6 p042 9.1 E hold_inn INN CLK
}

# Every contact runs in metal1 to its track and drops a via there
set supplies {}
foreach {name cell x row left right gate} $devices {
    lassign $size($cell) w l type top
    lassign [dict get $rows $row] edge contact_channel gate_channel
    set offset [expr {$type eq "n" ? 0.155 : 0.18}]
    set s [expr {$top ? 1 : -1}]
    place comparator_$cell $x [expr {$edge - $s * ($w / 2.0 - $offset)}]
    set centre [expr {$edge - $s * $w / 2.0}]
    set column [expr {$l / 2.0 + 0.145}]

    foreach net [list $left $right] dx [list [expr {-$column}] $column] {
        set y [dict get $tracks $contact_channel $net]
        stub [expr {$x + $dx}] $centre $y
        via1 [expr {$x + $dx}] $y
        lappend span($contact_channel,$net) [expr {$x + $dx}]
        if {$net in {VSS VDD}} {lappend supplies [list $contact_channel $net [expr {$x + $dx}]]}
    }

    set pad [expr {$edge + $s * ($type eq "n" ? 0.275 : 0.32)}]
    if {$gate eq "dummy"} {
        set side [expr {$x < 0 ? -1 : 1}]
        rect m1 $x [expr {$pad - 0.115}] [expr {$x + $side * 1.215}] [expr {$pad + 0.115}]
        set y [dict get $tracks $contact_channel VSS]
        rect m1 [expr {$x + $side * 0.985}] [expr {$pad + 0.115}] [expr {$x + $side * 1.215}] [expr {$y - 0.18}]
        rect m1 [expr {$x + $side * 0.53}] [expr {$y - 0.18}] [expr {$x + $side * 1.215}] [expr {$y + 0.18}]
        continue
    }
    set y [dict get $tracks $gate_channel $gate]
    stub $x $pad $y
    via1 $x $y
    lappend span($gate_channel,$gate) $x
}

# RISERS
# Metal3, one via2 on the net's track in each channel listed
set risers {
    dl -3.2 {ch0 ch1 ch3}
    dr 3.2 {ch0 ch1 ch3}
    ol -0.9 {ch1 ch2 ch3 ch4}
    or 0.9 {ch1 ch2 ch3 ch4}
    clock_late 0 {ch1 ch2}
    clock_late 5.85 {ch2 ch3 ch5}
    clock_bar -5.85 {ch3 ch4 ch5}
    olb -1.95 {ch3 ch4 ch5}
    orb 1.95 {ch3 ch4 ch5}
    set_bar -3.25 {ch3 ch4 ch5}
    reset_bar 3.25 {ch3 ch4 ch5}
    Q -4.55 {ch3 ch4 ch5}
    QB 4.55 {ch3 ch4 ch5}
    hold_inp -8.5 {ch1 ch3 ch5}
    hold_refn -7.4 {ch1 ch3 ch5}
    hold_refp 7.4 {ch1 ch3 ch5}
    hold_inn 8.5 {ch1 ch3 ch5}
    INP -11.0 {ch3 ch5}
    REFN -11.8 {ch3 ch5}
    INN 11.0 {ch3 ch5}
    REFP 11.8 {ch3 ch5}
    VSS -12.6 {ch0 ch3}
    VSS 12.6 {ch0 ch3}
    VDD -13.4 {ch3 ch5}
    VDD 13.4 {ch3 ch5}
}
foreach {net x channels} $risers {
    set levels {}
    foreach channel $channels {
        set y [dict get $tracks $channel $net]
        via2 $x $y
        lappend levels $y
        lappend span($channel,$net) $x
    }
    vwire m3 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
}

# The tail track is repeated on both sides of dl and dr, which then see the same neighbours.
foreach x $span(ch0,tail) {
    foreach y {0.0 -1.6} {via1 $x $y}
}
foreach y {0.0 -1.6} {hwire m2 -8.945 8.945 $y}

# The clock_late riser on the axis runs on past its last via, so it crosses or as it crosses ol.
vwire m3 0 10.6 11.4

# Grounded metal3 between the clock risers and the reference hold risers
foreach x {-6.6 6.6} {
    vwire m3 $x 5.0 30.2
    via2 $x [dict get $tracks ch3 VSS]
}

# Pair drains cross over near the axis, dl in metal3 at x = -0.6 and dr over it at y = 0, so that each
# runs half its length on either track.
foreach y {-0.8 -2.4} {via2 -0.6 $y}
vwire m3 -0.6 -0.8 -2.4
via2 -1.4 -2.4
via2 0.2 -0.8
vwire m3 -1.4 -2.4 0.0
hwire m3 -1.4 0.2 0.0
vwire m3 0.2 0.0 -0.8

# Equal lengths on the pair drains and the held gates, so that each side of a pair sees the same
# wiring capacitance. Port tracks run out to the left or right edge.
foreach {channel net x} {
    ch0 dl -0.6 ch0 dl_cross -0.6 ch0 dr_cross -1.4 ch0 dr_cross -8.945 ch0 dr 0.2 ch0 dr 8.945
    ch0 tail -8.945 ch0 tail 8.945
    ch1 hold_inp 8.5 ch1 hold_inn -8.5 ch1 hold_refp -8.5 ch1 hold_refp 8.5 ch1 hold_refn -8.5 ch1 hold_refn 8.5
    ch4 CLK -12.9 ch4 QB -12.9 ch4 Q 12.9
} {
    lappend span($channel,$net) $x
}

# TRACKS
foreach key [array names span] {
    lassign [split $key ,] channel net
    set xs $span($key)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$x2 > $x1} {hwire m2 $x1 $x2 [dict get $tracks $channel $net]}
}

# TAPS AND WELLS
# Tap stripes under the supply tracks, joined to them at each supply via
foreach entry $supplies {
    lassign $entry channel net x
    lappend tap_span($channel,$net) $x
    set y [dict get $tracks $channel $net]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
foreach key [array names tap_span] {
    lassign [split $key ,] channel net
    set implant [expr {$net eq "VSS" ? "psd" : "nsd"}]
    set contact [expr {$net eq "VSS" ? "psc" : "nsc"}]
    tap_stripe $implant $contact [tcl::mathfunc::min {*}$tap_span($key)] [tcl::mathfunc::max {*}$tap_span($key)] \
        [dict get $tracks $channel $net]
}
rect nwell -5.0 12.4 5.0 15.3
rect nwell -10.0 24.5 10.0 30.7

# HOLD CAPACITORS
# Bottom plates on VSS, merged in metal3 and joined to the VSS risers. Each top plate is reached in
# metal4 from a via3 at the top of its riser.
set cap_y 34.7
foreach x {-10.8 -3.6 3.6 10.8} {place comparator_cap $x $cap_y}
rect m3 -14.23 [expr {$cap_y - 2.7}] 14.23 [expr {$cap_y + 2.7}]
foreach x {-12.6 12.6} {vwire m3 $x 16.4 [expr {$cap_y - 2.0}]}
foreach {net x plate_x} {hold_inp -8.5 -9.6 hold_refn -7.4 -6.0 hold_refp 7.4 4.8 hold_inn 8.5 9.6} {
    set y [expr {$cap_y - 4.1}]
    vwire m3 $x [dict get $tracks ch5 $net] $y
    via3 $x $y
    hwire m4 $x $plate_x $y
    vwire m4 $plate_x $y [expr {$cap_y - 1.7}]
}

# PORTS
pin VDD m3 -13.4 22.0 1
pin VSS m3 -12.6 10.0 2
pin CLK m2 -12.9 24.4 3
pin INP m3 -11.0 23.0 4
pin INN m3 11.0 23.0 5
pin REFP m3 11.8 23.0 6
pin REFN m3 -11.8 23.0 7
pin Q m2 12.9 22.8 8
pin QB m2 -12.9 22.0 9

# OUTPUT
# The drawn cell is written flat, so DRC and extraction see every device in its context.
flatten comparator
load comparator
save comparator
gds write comparator.gds
quit -noprompt
