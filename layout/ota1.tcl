source layout/draw.tcl
file mkdir build/layout
cd build/layout

# Metal3 riser from a metal2 bar to a metal2 track
proc riser {x y1 y2} {
    via2 $x $y1
    vwire m3 $x $y1 $y2
    via2 $x $y2
}

# Metal1 to metal3 in one stack
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc net {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
}

# DEVICE CELLS FROM THE KIT GENERATORS
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
device ota1_tail $nfet {w 10 l 1 nf 4 guard 0 topc 1 botc 0}
device ota1_start $nfet {w 2 l 1 nf 2 guard 0 topc 1 botc 0}
device ota1_mirror $nfet {w 4 l 1 nf 2 guard 0 topc 1 botc 0}
device ota1_sink $nfet {w 14 l 1 nf 4 guard 0 topc 1 botc 0}
device ota1_off $nfet {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
device ota1_pdn $nfet {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device ota1_input $nfet {w 12.5 l 1 nf 4 guard 0 topc 1 botc 0}
device ota1_cm_pair $nfet {w 8 l 1 nf 2 guard 0 topc 1 botc 0}
device ota1_load $pfet {w 18 l 2 nf 4 guard 0 topc 0 botc 1}
device ota1_out $pfet {w 12.5 l 0.25 nf 8 guard 0 topc 0 botc 1}
device ota1_cm_load $pfet {w 12 l 2 nf 2 guard 0 topc 0 botc 1}
device ota1_switch $pfet {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
device ota1_pdp $pfet {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1}
device ota1_zero sky130_fd_pr__res_high_po_1p41 {w 1.41 l 7.48}
device ota1_degen sky130_fd_pr__res_high_po_1p41 {w 1.41 l 42.21}
device ota1_sense sky130_fd_pr__res_high_po_0p35 {w 0.35 l 50.0125 nx 4}
device ota1_miller sky130_fd_pr__cap_mim_m3_1 {w 44.59 l 44.59}
device ota1_sensecap sky130_fd_pr__cap_mim_m3_1 {w 9.97 l 9.97}

load ota1_drawn

# FLOORPLAN
# Lengths in um, x to the right and y up, the differential axis at x = 0. The OUTP half (xminp,
# stagen) is on the left. NMOS gate contacts face up, PMOS gate contacts face down, and the
# generators put a contact row 0.12 um (NMOS) or 0.14 um (PMOS) beyond the diffusion edge.
set gate_mirror 16.0 ;# NMOS row of the IBIAS mirrors, diffusion tops at 15.725
set gate_low 34.5    ;# input quad, lower row
set gate_high 48.8   ;# input quad, upper row
set gate_pmos 63.5   ;# PMOS row, diffusion bottoms at 63.82
set vdd_y 83.5
set track {
    tail 18.0 cmsrcs 19.0 cmsrcr 20.0
    INP 50.6 INN 51.6 stagen 52.6 stagep 53.6 OUTP 54.6 OUTN 55.6 cmfb 56.6 cmref 57.6 pdb 58.6
    top_OUTP 85.0 top_OUTN 86.0 top_stagen 87.0 top_stagep 88.0 cmsense 89.0
}

proc columns {x nf pitch} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {lappend list [expr {$x + ($i - $nf / 2.0) * $pitch}]}
    return $list
}

# Devices placed by their gate row, returning the middle of the diffusion
proc nmos {cell x gate_y w} {
    set y [expr {$gate_y - $w / 2.0 - 0.12}]
    place $cell $x $y
    return [expr {$y - 0.155}]
}

proc pmos {cell x gate_y w} {
    set y [expr {$gate_y + $w / 2.0 + 0.14}]
    place $cell $x $y
    return [expr {$y + 0.18}]
}

# Gate row strap, with its via one contact row away from the diffusion
proc gate_bar {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc gate_up {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.245}]
    stack $x [expr {$y + 0.065}]
    return [expr {$y + 0.065}]
}

proc gate_down {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.245}] [expr {$x + 0.3}] [expr {$y + 0.115}]
    stack $x [expr {$y - 0.065}]
    return [expr {$y - 0.065}]
}

# Contact columns of one parity onto a metal2 bar
proc contact_bar {contacts parity y {reach ""}} {
    set used {}
    for {set i $parity} {$i < [llength $contacts]} {incr i 2} {
        via1 [lindex $contacts $i] $y
        lappend used [lindex $contacts $i]
    }
    if {$reach ne ""} {lappend used $reach}
    hwire m2 [tcl::mathfunc::min {*}$used] [tcl::mathfunc::max {*}$used] $y
}

# Even columns down to the VSS tap
proc to_vss {contacts bottom} {
    for {set i 0} {$i < [llength $contacts]} {incr i 2} {
        set x [lindex $contacts $i]
        rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $bottom
    }
}

proc to_vdd {contacts top} {
    global vdd_y
    for {set i 0} {$i < [llength $contacts]} {incr i 2} {
        set x [lindex $contacts $i]
        rect m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $vdd_y
    }
}

proc y_of {name} {
    global track
    return [dict get $track $name]
}

# MIRROR ROW
# Every device here has its gate on IBIAS except the two power-down switches at the left end.
set top_mirror [expr {$gate_mirror - 0.275}]
tap psd psc -31.5 0 31.5 0
pin VSS m1 -31.5 0 2

foreach {side x} {-1 -19.0 1 19.0} {
    set middle [nmos ota1_sink $x $gate_mirror 14]
    set contacts [columns $x 4 1.29]
    to_vss $contacts [expr {$middle - 7}]
    set drop [expr {$x + $side * 3.0}]
    contact_bar $contacts 1 $middle $drop
    riser $drop $middle [y_of [expr {$side < 0 ? "OUTP" : "OUTN"}]]
}

foreach x {-13.0 13.0} {
    set middle [nmos ota1_mirror $x $gate_mirror 4]
    to_vss [columns $x 2 1.29] [expr {$middle - 2}]
    stack $x $middle
}

foreach {side x} {-1 -9.0 1 9.0} {
    set middle [nmos ota1_start $x $gate_mirror 2]
    to_vss [columns $x 2 1.29] [expr {$middle - 1}]
    stack $x $middle
    riser $x $middle [y_of [expr {$side < 0 ? "stagen" : "stagep"}]]
}

set middle [nmos ota1_tail 0 $gate_mirror 10]
set contacts [columns 0 4 1.29]
to_vss $contacts [expr {$middle - 5}]
contact_bar $contacts 1 $middle
riser 0 $middle [y_of tail]

# Bias diode, its drain column strapped to the gate row
set middle [nmos ota1_mirror -25.0 $gate_mirror 4]
to_vss [columns -25.0 2 1.29] [expr {$middle - 2}]
rect m1 -25.115 $top_mirror -24.885 $gate_mirror
gate_bar -26.125 21.415 $gate_mirror
pin IBIAS m1 -26.0 $gate_mirror 8

# Power-down switches, xmoff onto IBIAS and xmpdn driving pdb
set middle [nmos ota1_off -28.5 $gate_mirror 1]
to_vss [columns -28.5 1 0.44] [expr {$middle - 0.5}]
via1 -28.28 $middle
via1 -25.0 $middle
hwire m2 -28.28 -25.0 $middle
set middle [nmos ota1_pdn -30.5 $gate_mirror 0.42]
to_vss [columns -30.5 1 0.44] [expr {$middle - 0.21}]
via1 -30.28 $middle
hwire m2 -31.3 -30.28 $middle
riser -31.3 $middle [y_of pdb]
gate_bar -30.645 -28.355 $gate_mirror
set y [gate_up -29.5 $gate_mirror]
vwire m3 -29.5 $y $gate_pmos
pin PD m3 -29.5 40.0 9

# TAIL AND CM SOURCE TRACKS
hwire m2 -3.2 3.2 [y_of tail]
hwire m2 -13.0 27.0 [y_of cmsrcs]
hwire m2 13.0 28.5 [y_of cmsrcr]
net tail m2 0 [y_of tail]
net cmsrcs m2 -13.0 [y_of cmsrcs]
net cmsrcr m2 13.0 [y_of cmsrcr]

# INPUT QUAD
# xminp and xminn are each two instances on the diagonals of a cross-coupled quad, all four in
# the same orientation. Sources of both rows meet on one riser per side.
set quad_x 3.2
set low_middle [nmos ota1_input -$quad_x $gate_low 12.5]
nmos ota1_input $quad_x $gate_low 12.5
set high_middle [nmos ota1_input -$quad_x $gate_high 12.5]
nmos ota1_input $quad_x $gate_high 12.5

foreach side {-1 1} {
    set x [expr {$side * $quad_x}]
    set contacts [columns $x 4 1.29]
    contact_bar $contacts 0 [expr {$low_middle - 3.125}]
    contact_bar $contacts 0 [expr {$high_middle - 3.125}]
    riser $x [expr {$high_middle - 3.125}] [y_of tail]
    via2 $x [expr {$low_middle - 3.125}]
}

# Lower row: drains and gates leave sideways, clear of the upper row
foreach {side drain gate} {-1 stagep INN 1 stagen INP} {
    set x [expr {$side * $quad_x}]
    set contacts [columns $x 4 1.29]
    set out [expr {$side * 7.6}]
    contact_bar $contacts 1 [expr {$low_middle + 3.125}] $out
    riser $out [expr {$low_middle + 3.125}] [y_of $drain]
    set strap [expr {$side * 6.6}]
    gate_bar [expr {min($x - 2.415, $strap)}] [expr {max($x + 2.415, $strap)}] $gate_low
    set y [gate_up $strap $gate_low]
    vwire m3 $strap $y [y_of $gate]
    via2 $strap [y_of $gate]
}

# Upper row: drains and gates straight up
foreach {side drain gate} {-1 stagen INP 1 stagep INN} {
    set x [expr {$side * $quad_x}]
    set contacts [columns $x 4 1.29]
    contact_bar $contacts 1 [expr {$high_middle + 3.125}]
    riser $x [expr {$high_middle + 3.125}] [y_of $drain]
    gate_bar [expr {$x - 2.415}] [expr {$x + 2.415}] $gate_high
    set strap [expr {$x + $side * 1.935}]
    set y [gate_up $strap $gate_high]
    vwire m3 $strap $y [y_of $gate]
    via2 $strap [y_of $gate]
}

# Substrate taps within latch-up reach of the input rows
tap psd psc -16.0 50.0 16.0 50.0
tap psd psc -32.0 21.0 24.0 21.0

# CM AMPLIFIER PAIR
# Sources sit over their own tails, drains rise to the PMOS row, gates leave outwards.
foreach {side drain gate} {-1 cmfb cmsense 1 cmref VCM} {
    set x [expr {$side * 13.0}]
    set middle [nmos ota1_cm_pair $x $gate_low 8]
    set contacts [columns $x 2 1.29]
    contact_bar $contacts 0 [expr {$middle - 2}]
    set tail_drain [expr {$gate_mirror - 0.275 - 2}]
    riser $x $tail_drain [expr {$middle - 2}]
    via2 $x [y_of [expr {$side < 0 ? "cmsrcs" : "cmsrcr"}]]
    stack $x [expr {$middle + 2}]
    riser $x [expr {$middle + 2}] [y_of $drain]
    set strap [expr {$side * 14.755}]
    gate_bar [expr {min($x - 1.125, $strap)}] [expr {max($x + 1.125, $strap)}] $gate_low
    set gate_y($side) [gate_up $strap $gate_low]
}
vwire m3 14.755 $gate_y(1) 42.0
pin VCM m3 14.755 42.0 7

# CM DEGENERATION
# Drawn beside the OUTN sink, between the cmsrcs and cmsrcr tracks.
place ota1_degen 27.0 37.0
stack 27.0 14.9
vwire m3 27.0 14.9 [y_of cmsrcs]
via2 27.0 [y_of cmsrcs]
via1 27.0 59.1
hwire m2 27.0 28.5 59.1
riser 28.5 59.1 [y_of cmsrcr]

# PMOS ROW
rect nwell -31.5 61.5 31.5 84.5
tap nsd nsc -30.0 $vdd_y 30.0 $vdd_y
tap nsd nsc -30.0 62.2 30.0 62.2
pin VDD m1 -30.0 $vdd_y 1

# Loads and the CM diode share the cmfb gate row
foreach {side x drain} {-1 -5.5 stagen 1 5.5 stagep} {
    set middle [pmos ota1_load $x $gate_pmos 18]
    set contacts [columns $x 4 2.29]
    to_vdd $contacts [expr {$middle + 9}]
    contact_bar $contacts 1 $middle
    riser $x $middle [y_of $drain]
}
gate_bar -9.915 16.625 $gate_pmos
set y [gate_down 0 $gate_pmos]
vwire m3 0 $y [y_of cmfb]
via2 0 [y_of cmfb]

# CM diodes, drains strapped to their gate rows
foreach x {-14.5 14.5} {
    set middle [pmos ota1_cm_load $x $gate_pmos 12]
    to_vdd [columns $x 2 2.29] [expr {$middle + 6}]
    rect m1 [expr {$x - 0.115}] $gate_pmos [expr {$x + 0.115}] [expr {$gate_pmos + 0.32}]
}
gate_bar -16.625 -12.375 $gate_pmos
set y [gate_down -13.355 $gate_pmos]
vwire m3 -13.355 $y [y_of cmref]
via2 -13.355 [y_of cmref]

# Output devices
# The short gate has contact rows on both sides, so the sources reach VDD on metal3.
foreach {side x gate drain} {-1 -20.5 stagen OUTP 1 20.5 stagep OUTN} {
    set middle [expr {$gate_pmos + 6.57}]
    place ota1_out $x $middle
    set contacts [columns $x 8 0.54]
    set top_row [expr {$middle + 6.57}]
    contact_bar $contacts 0 [expr {$middle - 3.125}]
    contact_bar $contacts 1 [expr {$middle + 3.125}]
    gate_bar [expr {$x - 2.035}] [expr {$x + 1.495}] $gate_pmos
    gate_bar [expr {$x - 1.495}] [expr {$x + 2.035}] $top_row
    gate_down $x $gate_pmos
    vwire m3 $x [gate_up $x $top_row] [y_of $gate]
    via2 $x [y_of $gate]
    set source [expr {$x - $side * 1.6}]
    riser $source [expr {$middle - 3.125}] $vdd_y
    via1 $source $vdd_y
    riser [expr {$x + $side * 1.6}] [expr {$middle + 3.125}] [y_of $drain]
}

# Power-down pull-ups, gate via left of the finger and drain stub to the right
proc pullup {cell x w gate gate_net drain drain_net} {
    global gate_pmos
    set middle [pmos $cell $x $gate_pmos $w]
    to_vdd [columns $x 1 0.44] [expr {$middle + $w / 2.0}]
    gate_bar $gate $x $gate_pmos
    set y [gate_down $gate $gate_pmos]
    if {$gate_net ne ""} {
        vwire m3 $gate $y [y_of $gate_net]
        via2 $gate [y_of $gate_net]
    }
    via1 [expr {$x + 0.22}] $middle
    hwire m2 [expr {$x + 0.22}] $drain $middle
    riser $drain $middle [y_of $drain_net]
}
pullup ota1_pdp -28.9 0.84 -29.5 "" -27.6 pdb
pullup ota1_switch -27.0 1 -27.6 pdb -25.98 cmfb
pullup ota1_switch -24.0 1 -24.6 pdb -22.98 stagen
pullup ota1_switch 24.0 1 23.4 pdb 25.02 stagep

# LOWER TRACKS
hwire m2 -5.135 6.6 [y_of INP]
hwire m2 -6.6 5.135 [y_of INN]
hwire m2 -36.5 7.6 [y_of stagen]
hwire m2 -7.6 36.5 [y_of stagep]
hwire m2 -35.0 -18.9 [y_of OUTP]
hwire m2 18.9 35.0 [y_of OUTN]
hwire m2 -25.98 0 [y_of cmfb]
hwire m2 -13.355 13.0 [y_of cmref]
hwire m2 -31.3 24.6 [y_of pdb]
pin INP m2 -5.135 [y_of INP] 3
pin INN m2 -6.6 [y_of INN] 4
pin OUTP m2 -35.0 [y_of OUTP] 5
pin OUTN m2 35.0 [y_of OUTN] 6
foreach name {stagen stagep cmfb cmref pdb} {net $name m2 0 [y_of $name]}

# Risers to the upper tracks
riser -35.0 [y_of OUTP] [y_of top_OUTP]
riser -36.5 [y_of stagen] [y_of top_stagen]
riser 35.0 [y_of OUTN] [y_of top_OUTN]
riser 36.5 [y_of stagep] [y_of top_stagep]

# COMPENSATION AND CM SENSE
# Mirror images about the axis, the Miller capacitors outermost. The MIM bottom plate takes the
# output, the top plate the nulling resistor, so the plate with the larger parasitic sits on the
# low-impedance node.
hwire m2 -40.0 -7.0 [y_of top_OUTP]
hwire m2 7.0 40.0 [y_of top_OUTN]
hwire m2 -36.5 -19.8 [y_of top_stagen]
hwire m2 19.8 36.5 [y_of top_stagep]
hwire m2 -14.755 14.755 [y_of cmsense]
net cmsense m2 0 [y_of cmsense]

set miller_y 118.0
set zero_y 99.0
set sense_y 120.4
set sensecap_y 98.5
foreach {side output stage zero} {-1 OUTP stagen zeron 1 OUTN stagep zerop} {

    # Miller capacitor
    set x [expr {$side * 47.0}]
    place ota1_miller $x $miller_y
    set plate_bottom [expr {$miller_y - 22.495}]
    vwire m3 [expr {$side * 40.0}] $plate_bottom [y_of top_$output]
    via2 [expr {$side * 40.0}] [y_of top_$output]
    set top_x [expr {$side * 27.0}]
    rect m4 [expr {$top_x - 0.25}] 93.35 [expr {$top_x + 0.25}] [expr {$miller_y - 21.9}]
    via3 $top_x 93.6

    # Nulling resistor, zero end at the bottom
    set x [expr {$side * 21.0}]
    place ota1_zero $x $zero_y
    hwire m3 $top_x $x 93.6
    stack $x 93.6
    net $zero m2 $x 93.6
    set stage_y [expr {$zero_y + 4.74}]
    via1 $x $stage_y
    hwire m2 $x [expr {$side * 19.8}] $stage_y
    riser [expr {$side * 19.8}] $stage_y [y_of top_$stage]

    # Sense resistor, four segments in series from the output to cmsense
    set x [expr {$side * 16.0}]
    place ota1_sense $x $sense_y
    set pad_top [expr {$sense_y + 26.0}]
    set pad_bottom [expr {$sense_y - 26.0}]
    rect m1 [expr {$x - 1.37}] [expr {$pad_top - 1.05}] [expr {$x - 0.29}] [expr {$pad_top + 1.05}]
    rect m1 [expr {$x + 0.29}] [expr {$pad_top - 1.05}] [expr {$x + 1.37}] [expr {$pad_top + 1.05}]
    rect m1 [expr {$x - 0.54}] [expr {$pad_bottom - 1.05}] [expr {$x + 0.54}] [expr {$pad_bottom + 1.05}]
    set out_x [expr {$x + $side * 1.245}]
    set sense_x [expr {$x - $side * 1.245}]
    stack $out_x $pad_bottom
    vwire m3 $out_x $pad_bottom [y_of top_$output]
    via2 $out_x [y_of top_$output]
    stack $sense_x $pad_bottom
    vwire m3 $sense_x $pad_bottom [y_of cmsense]
    via2 $sense_x [y_of cmsense]

    # Sense capacitor, output on the top plate
    set x [expr {$side * 7.0}]
    place ota1_sensecap $x $sensecap_y
    rect m4 [expr {$x - 0.25}] 91.65 [expr {$x + 0.25}] [expr {$sensecap_y - 4.6}]
    via3 $x 91.9
    vwire m3 $x 91.9 [y_of top_$output]
    via2 $x [y_of top_$output]
    set bottom_x [expr {$x + $side * 4.0}]
    vwire m3 $bottom_x [expr {$sensecap_y - 5.185}] [y_of cmsense]
    via2 $bottom_x [y_of cmsense]
}

# The cmsense gate of the CM pair rises straight to the left sense resistor
vwire m3 -14.755 $gate_y(-1) [y_of cmsense]

# OUTPUT
# The drawn cell is written flat, so DRC and extraction see every device in its context.
flatten ota1
load ota1
save ota1
gds write ota1.gds
quit -noprompt
