source layout/draw.tcl
file mkdir build/layout
cd build/layout

# DEVICE CELLS FROM THE KIT GENERATORS
device dac_array_sink_up sky130_fd_pr__nfet_01v8 {w 13 l 19 nf 1 guard 0 topc 1 botc 0}
device dac_array_sink_down sky130_fd_pr__nfet_01v8 {w 13 l 19 nf 1 guard 0 topc 0 botc 1}
device dac_array_cascode sky130_fd_pr__nfet_01v8 {w 6 l 1 nf 1 guard 0 topc 0 botc 1}
device dac_array_switch sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
device dac_array_source sky130_fd_pr__pfet_01v8 {w 25 l 16 nf 4 guard 1}
device dac_array_pcascode sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 2 guard 1}

load dac_array_drawn

# GRID
# Lengths in um, x to the right and y up. Each half cell holds 2 x 2 sinks, and a row of two sinks
# shares its middle contact, so their pitch is one device less a contact column.
set pair 19.29
set half_x 9.79
set column 9.645
set pitch_x 40.27
set pitch_y 28.84
set row_down 7.485
set row_up 21.355
set edge_x 20.98
set edge_y 14.97
set array_w [expr {4 * $pitch_x}]
set array_h [expr {4 * $pitch_y}]
set tracks {-4.5 -3.0 -1.5 0.0 1.5 3.0 4.5}

# Sink rows: y and whether the gate contact faces up
set rows [list [list [expr {-$row_down}] 1]]
for {set r 0} {$r < 4} {incr r} {
    lappend rows [list [expr {$r * $pitch_y + $row_down}] 0] [list [expr {$r * $pitch_y + $row_up}] 1]
}
lappend rows [list [expr {$array_h + $row_down}] 0]
set columns [list [expr {-$edge_x / 2}]]
for {set c 0} {$c < 4} {incr c} {
    lappend columns [expr {$c * $pitch_x + 0.7 + $half_x}] [expr {$c * $pitch_x + 0.7 + $half_x + $pair}]
}
lappend columns [expr {$array_w + $edge_x / 2}]

# SINK DEVICES AND DUMMIES
# Cells (row, column) from the lower left. Unit k has its drain half at a cell and its source
# half at the point-symmetric cell. Unit 0 sits at a corner, as dac.dev_pct assumes.
set drain_half {{0 0} {3 2} {0 2} {2 3} {1 1} {2 1} {1 3}}
set dummy_cells {{0 3} {3 0}}

proc sink {x y up} {
    if {$up} {place dac_array_sink_up $x $y} else {place dac_array_sink_down $x $y}
}

# Dummy sink: both contact columns and the gate tied to the nearest VSS stripe
proc dummy {x y up} {
    global column
    sink $x $y $up
    set s [expr {$up ? 1 : -1}]
    foreach side {-1 1} {
        set xc [expr {$x + $side * $column}]
        rect m1 [expr {$xc - 0.115}] [expr {$y + $s * 6.3}] [expr {$xc + 0.115}] [expr {$y + $s * 6.6}]
    }
    rect m1 [expr {$x - 9.76}] [expr {$y + $s * 6.505}] [expr {$x + 9.76}] [expr {$y + $s * 6.735}]
    rect m1 [expr {$x - 1}] [expr {$y + $s * 6.5}] [expr {$x + 1}] [expr {$y + $s * 7.485}]
}

set last_row [expr {[llength $rows] - 1}]
set last_column [expr {[llength $columns] - 1}]
for {set i 0} {$i <= $last_row} {incr i} {
    lassign [lindex $rows $i] y up
    for {set j 0} {$j <= $last_column} {incr j} {
        set x [lindex $columns $j]
        set cell [list [expr {($i - 1) / 2}] [expr {($j - 1) / 2}]]
        if {$i == 0 || $j == 0 || $i == $last_row || $j == $last_column || $cell in $dummy_cells} {
            dummy $x $y $up
        } else {
            sink $x $y $up
        }
    }
}

# VSS STRIPES
foreach x [list [expr {-$edge_x}] 0 $pitch_x [expr {2 * $pitch_x}] [expr {3 * $pitch_x}] $array_w \
        [expr {$array_w + $edge_x}]] {
    tap psd psc $x [expr {-$edge_y}] $x [expr {$array_h + $edge_y}]
}
foreach y [list 0 $pitch_y [expr {2 * $pitch_y}] [expr {3 * $pitch_y}] $array_h] {
    tap psd psc [expr {-$edge_x}] $y [expr {$array_w + $edge_x}] $y
}

# STEERING COLUMN POSITION
# Cascode drains reach the steering column through one metal3 jog each.
set steer_x [expr {$array_w + $edge_x + 13.5}]
set iop_x [expr {$steer_x - 3.0}]
set ion_x [expr {$steer_x + 3.5}]
set vcasn_x [expr {$steer_x - 4.0}]
set pin_x [expr {$steer_x + 5.5}]
foreach y [list [expr {-$edge_y}] [expr {$array_h + $edge_y}]] {
    tap psd psc [expr {-$edge_x}] $y [expr {$steer_x + 2.6}] $y
}
foreach x [list [expr {$steer_x - 2.0}] [expr {$steer_x + 2.6}]] {
    tap psd psc $x [expr {-$edge_y}] $x [expr {$array_h + $edge_y}]
}

# UNIT HALF CELLS
set vg_x [expr {-$edge_x - 2.2}]
set group_y {22 100 35 74 48 87 61}  ;# per unit, near the row of its drain half
set group_low [lindex [lsort -real $group_y] 0]
set group_high [lindex [lsort -real $group_y] end]

for {set k 0} {$k < 7} {incr k} {
    lassign [lindex $drain_half $k] r c
    set track [lindex $tracks $k]
    set x_drain [expr {$c * $pitch_x}]
    set y_drain [expr {$r * $pitch_y}]
    set x_source [expr {(3 - $c) * $pitch_x}]
    set y_source [expr {(3 - $r) * $pitch_y}]

    # Gate lines: a metal1 bridge along each row, one via to the VG line per sink
    foreach x0 [list $x_drain $x_source] y0 [list $y_drain $y_source] {
        set xa [expr {$x0 + 0.7 + $half_x}]
        set xb [expr {$xa + $pair}]
        set ytop [expr {$y0 + $row_up}]
        set ybottom [expr {$y0 + $row_down}]
        rect m1 [expr {$xa - 9.48}] [expr {$ytop + 6.505}] [expr {$xb + 9.48}] [expr {$ytop + 6.735}]
        rect m1 [expr {$xa - 9.48}] [expr {$ybottom - 6.735}] [expr {$xb + 9.48}] [expr {$ybottom - 6.505}]
        foreach x [list $xa $xb] {
            rect m1 [expr {$x - 0.3}] [expr {$ytop + 6.505}] [expr {$x + 0.3}] [expr {$ytop + 6.865}]
            via1 $x [expr {$ytop + 6.685}]
            rect m1 [expr {$x - 0.3}] [expr {$ybottom - 6.865}] [expr {$x + 0.3}] [expr {$ybottom - 6.505}]
            via1 $x [expr {$ybottom - 6.685}]
        }

        # Series link from the upper row's last sink to the lower row's first
        set xn [expr {$xb + $column}]
        rect m1 [expr {$xn - 0.115}] [expr {$ybottom + 6.6}] [expr {$xn + 0.115}] [expr {$ytop - 6.6}]
    }

    # Drain half: stack top to its cascode, stack bottom down to the source half
    set xt [expr {$x_drain + 0.7 + $half_x - $column}]
    set yt [expr {$y_drain + $row_up + $track}]
    set jog_x [expr {$steer_x - 5.5 - 1.0 * $k}]
    set cascode_y [expr {[lindex $group_y $k] - 5.085}]
    via1 $xt $yt
    hwire m2 $xt $jog_x $yt
    via2 $jog_x $yt
    vwire m3 $jog_x $yt $cascode_y
    via2 $jog_x $cascode_y
    hwire m2 $jog_x [expr {$steer_x - 0.645}] $cascode_y
    via1 [expr {$steer_x - 0.645}] $cascode_y

    set yb [expr {$y_drain + $row_down + $track}]
    set xm [expr {$x_drain + 3.0 + 1.2 * $k}]
    set xs [expr {$x_source + 0.7 + $half_x - $column}]
    set ys [expr {$y_source + $row_up + $track}]
    via1 $xt $yb
    hwire m2 $xt $xm $yb
    via2 $xm $yb
    vwire m3 $xm $yb $ys
    via2 $xm $ys
    hwire m2 $xm $xs $ys
    via1 $xs $ys

    # Source half: stack bottom to the VSS stripe on its left
    set ys_bottom [expr {$y_source + $row_down}]
    rect m1 [expr {$x_source - 0.2}] [expr {$ys_bottom - 6.0}] [expr {$xs + 0.115}] [expr {$ys_bottom + 6.0}]
}

# VG LINES
set vg_rows {}
for {set r 0} {$r < 4} {incr r} {
    lappend vg_rows [expr {$r * $pitch_y + $row_down - 6.685}] [expr {$r * $pitch_y + $row_up + 6.685}]
}
foreach y $vg_rows {
    hwire m2 $vg_x [expr {$array_w - 0.7}] $y
    via2 $vg_x $y
}
vwire m3 $vg_x [lindex $vg_rows 0] [lindex $vg_rows end]

# STEERING GROUPS
# Per unit: cascode below, two low-Vt switches above sharing the tail by metal1.
for {set k 0} {$k < 7} {incr k} {
    set x $steer_x
    set y [lindex $group_y $k]
    place dac_array_switch $x $y
    place dac_array_switch [expr {$x + 1.3}] $y
    place dac_array_cascode $x [expr {$y - 5.085}]

    # Tail
    rect m1 [expr {$x + 0.105}] [expr {$y - 0.655}] [expr {$x + 1.195}] [expr {$y + 0.2}]
    rect m1 [expr {$x + 0.5}] [expr {$y - 1.93}] [expr {$x + 0.8}] [expr {$y - 0.5}]

    # Outputs to IOP and ION
    rect m1 [expr {$x - 0.335}] [expr {$y - 1.3}] [expr {$x - 0.105}] [expr {$y - 0.5}]
    via1 [expr {$x - 0.22}] [expr {$y - 1.3}]
    hwire m2 [expr {$x - 0.22}] $iop_x [expr {$y - 1.3}]
    via2 $iop_x [expr {$y - 1.3}]
    rect m1 [expr {$x + 1.405}] [expr {$y - 1.3}] [expr {$x + 1.635}] [expr {$y - 0.5}]
    via1 [expr {$x + 1.52}] [expr {$y - 1.3}]
    hwire m2 [expr {$x + 1.52}] $ion_x [expr {$y - 1.3}]
    via2 $ion_x [expr {$y - 1.3}]

    # Switch gates to the D and DB pins
    rect m1 [expr {$x - 0.18}] [expr {$y + 0.505}] [expr {$x + 0.18}] [expr {$y + 0.865}]
    via1 $x [expr {$y + 0.685}]
    vwire m2 $x [expr {$y + 0.685}] [expr {$y + 2.2}]
    hwire m2 $x $pin_x [expr {$y + 2.2}]
    pin D$k m2 $pin_x [expr {$y + 2.2}] [expr {5 + 2 * $k}]
    rect m1 [expr {$x + 1.12}] [expr {$y + 0.505}] [expr {$x + 1.48}] [expr {$y + 0.865}]
    via1 [expr {$x + 1.3}] [expr {$y + 0.685}]
    hwire m2 [expr {$x + 1.3}] $pin_x [expr {$y + 0.685}]
    pin DB$k m2 $pin_x [expr {$y + 0.685}] [expr {6 + 2 * $k}]

    # Cascode gate to VCASN
    rect m1 [expr {$x - 0.48}] [expr {$y - 8.45}] [expr {$x + 0.48}] [expr {$y - 8.09}]
    via1 $x [expr {$y - 8.27}]
    hwire m2 $x $vcasn_x [expr {$y - 8.27}]
    via2 $vcasn_x [expr {$y - 8.27}]
}
vwire m3 $vcasn_x [expr {$group_low - 8.27}] [expr {$group_high - 8.27}]

# PMOS COMMON-MODE SOURCES AND CASCODES
set yp [expr {$array_h + $edge_y + 15.4}]
set source_iop 34.0
set cascode_iop [expr {$source_iop + 33.415 + 1.0 + 2.125}]
set cascode_ion [expr {$cascode_iop + 2.125 + 1.0 + 2.125}]
set source_ion [expr {$cascode_ion + 2.125 + 1.0 + 33.415}]
place dac_array_source $source_iop $yp
place dac_array_pcascode $cascode_iop $yp
place dac_array_pcascode $cascode_ion $yp
place dac_array_source $source_ion $yp
rect nwell [expr {$source_iop - 33.415}] [expr {$yp - 13.595}] [expr {$source_ion + 33.415}] [expr {$yp + 13.595}]

foreach xs [list $source_iop $source_ion] {
    # Gate bridges, top and bottom
    rect m1 [expr {$xs - 32.385}] [expr {$yp + 12.705}] [expr {$xs + 32.385}] [expr {$yp + 12.935}]
    rect m1 [expr {$xs - 32.385}] [expr {$yp - 12.935}] [expr {$xs + 32.385}] [expr {$yp - 12.705}]
    foreach dx {-24.435 -8.145 8.145 24.435} {
        rect m1 [expr {$xs + $dx - 0.3}] [expr {$yp + 12.705}] [expr {$xs + $dx + 0.3}] [expr {$yp + 13.065}]
        via1 [expr {$xs + $dx}] [expr {$yp + 12.885}]
    }

    # Drains to the cascode, sources and guard ring to VDD
    foreach dx {-32.58 0 32.58} {via1 [expr {$xs + $dx}] [expr {$yp + 3.0}]}
    foreach dx {-16.29 16.29} {via1 [expr {$xs + $dx}] [expr {$yp - 6.0}]}
    foreach dx {-33.15 33.15} {
        rect mcon [expr {$xs + $dx - 0.085}] [expr {$yp - 8.0}] [expr {$xs + $dx + 0.085}] [expr {$yp - 4.0}]
        rect m1 [expr {$xs + $dx - 0.145}] [expr {$yp - 8.06}] [expr {$xs + $dx + 0.145}] [expr {$yp - 3.94}]
        via1 [expr {$xs + $dx}] [expr {$yp - 6.0}]
    }
}
hwire m2 [expr {$source_iop - 33.15}] [expr {$source_ion + 33.15}] [expr {$yp - 6.0}]
hwire m2 [expr {$source_iop - 24.435}] [expr {$source_ion + 24.435}] [expr {$yp + 12.885}]
hwire m2 [expr {$source_iop - 32.58}] $cascode_iop [expr {$yp + 3.0}]
hwire m2 $cascode_ion [expr {$source_ion + 32.58}] [expr {$yp + 3.0}]

foreach xc [list $cascode_iop $cascode_ion] {
    rect m1 [expr {$xc - 1.095}] [expr {$yp + 5.205}] [expr {$xc + 1.095}] [expr {$yp + 5.565}]
    rect m1 [expr {$xc - 1.095}] [expr {$yp - 5.435}] [expr {$xc + 1.095}] [expr {$yp - 5.205}]
    via1 $xc [expr {$yp + 5.385}]
    via1 $xc [expr {$yp + 3.0}]
}
hwire m2 $cascode_iop $cascode_ion [expr {$yp + 5.385}]

# Cascode drains to the IOP and ION lines of the steering column
via1 [expr {$cascode_iop - 1.29}] [expr {$yp - 1.0}]
via1 [expr {$cascode_iop + 1.29}] [expr {$yp - 1.0}]
hwire m2 [expr {$cascode_iop - 1.29}] $iop_x [expr {$yp - 1.0}]
via2 $iop_x [expr {$yp - 1.0}]
vwire m3 $iop_x [expr {$yp - 1.0}] [expr {$group_low - 1.3}]
via1 [expr {$cascode_ion - 1.29}] [expr {$yp + 1.0}]
via1 [expr {$cascode_ion + 1.29}] [expr {$yp + 1.0}]
hwire m2 [expr {$cascode_ion - 1.29}] $ion_x [expr {$yp + 1.0}]
via2 $ion_x [expr {$yp + 1.0}]
vwire m3 $ion_x [expr {$yp + 1.0}] [expr {$group_low - 1.3}]

# PORTS
pin VDD m2 [expr {$source_iop - 33.15}] [expr {$yp - 6.0}] 1
pin VSS m1 [expr {-$edge_x}] [expr {-$edge_y}] 2
pin IOP m3 $iop_x [expr {$yp - 1.0}] 3
pin ION m3 $ion_x [expr {$yp + 1.0}] 4
pin VG m3 $vg_x [lindex $vg_rows 0] 19
pin VCASN m3 $vcasn_x [expr {$group_low - 8.27}] 20
pin VBP m2 [expr {$source_iop - 24.435}] [expr {$yp + 12.885}] 21
pin VCASP m2 $cascode_iop [expr {$yp + 5.385}] 22

# OUTPUT
# The drawn cell is written flat, so DRC and extraction see every device in its context.
flatten dac_array
load dac_array
save dac_array
gds write dac_array.gds
quit -noprompt
