# ----------------------------------------------------------------------
# shrydo_boost.tcl   booster layout from the kit's generators
# ----------------------------------------------------------------------

drc off
snap internal

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Coordinates are in um and snapped to Magic's 5 nm internal grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# Vias about a centre. The lower and upper metals are stretched
# vertically for the directional enclosure of each cut.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# every connection lands on its net's track in the channel above its row
proc riser {net channel x y} {
    global track connections
    set top [dict get $track($channel) $net]
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    via2 $x $top
    lappend connections($channel,$net) $x
}

# metal4 line between two tracks, or from a plate up to a track
proc m4_line {x y1 y2} {
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# li ring tap: mcon strip along the top side and a via1 at its right end
proc ring_tie {net channel left right top} {
    set middle [expr {($left + $right) / 2.0}]
    rect mcon $middle [expr {$top - 0.085}] [expr {$right - 0.3}] [expr {$top + 0.085}]
    rect m1 [expr {$middle - 0.1}] [expr {$top - 0.115}] $right [expr {$top + 0.115}]
    via1 $right $top
    riser $net $channel $right $top
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# Offsets of the kit's generator per family: gate pad centre beyond the
# channel end, tap outer edge beyond the diffusion (x) and the channel
# end (y), tap half width, and n-well beyond the tap
array set family {
    lvn  {0.275 0.51 0.87  0.085 0}
    lvp  {0.32  0.51 0.915 0.085 0.18}
    hvn  {0.275 0.67 1.11  0.145 0}
    hvp  {0.32  0.67 1.155 0.145 0.33}
    nvt  {0.275 0.67 1.11  0.145 0}
}

array set body {lvn VSS lvp VIN hvn VSS hvp VHIGH nvt VSS}

# gap is the space from the previous device's tap
# name  generator       family  finger_w  l     nf  gate  drain  source  gap
set row_mtn {
    IA1P1  pfet_01v8       lvp  4     0.15  1  A1    A1B  VIN  0
    IA1P2  pfet_01v8       lvp  4     0.15  1  RUN   A1B  VIN  1.4
    IDAP   pfet_01v8_hvt   lvp  5     0.15  4  A1B   DA   VIN  1.4
    IDBP   pfet_01v8       lvp  2     0.15  1  A1    DB   VIN  1.4
    IA1N1  nfet_01v8       lvn  4     0.15  1  A1    A1B  A1S  2.5
    IA1N2  nfet_01v8       lvn  4     0.15  1  RUN   A1S  VSS  1.4
    IDAN   nfet_01v8       lvn  5     0.15  2  A1B   DA   VSS  1.4
    IDBN   nfet_01v8       lvn  1     0.15  1  A1    DB   VSS  1.4
    MA     nfet_g5v0d10v5  hvn  5     0.5   2  BB    GTN  VIN  2.5
    MB     nfet_g5v0d10v5  hvn  1     0.5   1  GTN   BB   VIN  1.4
    HA     nfet_05v0_nvt   nvt  1     0.9   1  RUNB  GTN  VIN  1.4
    HB     nfet_05v0_nvt   nvt  1     0.9   1  RUNB  BB   VIN  1.4
}

# The A2 inverters sit beside the latch, because A2B, LA and LB set
# MTP's turn-off delay and their wire doubled it when A2B crossed
# between the rows.
set row_mtp {
    IA2FP  pfet_01v8       lvp  0.84  0.15  1  A2    A2F  VIN  0
    IA2P   pfet_01v8       lvp  0.84  0.5   1  A2    A2B  VIN  1.4
    IA2FN  nfet_01v8       lvn  0.42  0.15  1  A2    A2F  VSS  2.5
    IA2N   nfet_01v8       lvn  0.42  0.5   1  A2    A2B  VSS  1.4
    ML2    nfet_g5v0d10v5  hvn  6     0.5   1  A2B   LB   VSS  2.5
    MD     nfet_g5v0d10v5  hvn  3     0.5   1  A2F   LA   LA   1.4
    ML1    nfet_g5v0d10v5  hvn  6     0.5   1  A2    LA   VSS  1.4
    MB1N   nfet_g5v0d10v5  hvn  2     0.5   1  LA    LC   VSS  1.4
    MB2N   nfet_g5v0d10v5  hvn  5     0.5   2  LC    GTP  VSS  1.4
    MP1    pfet_g5v0d10v5  hvp  1     0.5   1  LB    LA   VHIGH 4.0
    MP2    pfet_g5v0d10v5  hvp  1     0.5   1  LA    LB   VHIGH 1.4
    MB1P   pfet_g5v0d10v5  hvp  5     0.5   1  LA    LC   VHIGH 1.4
    MB2P   pfet_g5v0d10v5  hvp  6     0.5   4  LC    GTP  VHIGH 1.4
}

# Draws a row left to right from x_start and returns the tap extent of
# every device. Each device is centred on row_y with its fingers upright.
proc draw_row {devices channel x_start row_y} {
    global family body
    set cursor $x_start
    set extent {}
    foreach {name generator kind finger_w length nf gate drain source gap} $devices {
        lassign $family($kind) pad_offset tap_dx tap_dy tap_half well
        if {$length < 0.26 && $nf > 1} {
            set pitch 0.48
        } else {
            set pitch [expr {$length + 0.29}]
        }
        set diff_half [expr {$nf * $pitch / 2.0 + 0.145}]
        set tap_x [expr {$diff_half + $tap_dx}]
        set tap_y [expr {$finger_w / 2.0 + $tap_dy}]

        set centre [expr {$cursor + $gap + $tap_x}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
            w $finger_w l $length nf $nf guard 1 full_metal 1]
        place $cell $centre $row_y
        set cursor [expr {$centre + $tap_x}]
        lappend extent $name [list [expr {$centre - $tap_x}] [expr {$row_y - $tap_y}] \
            [expr {$centre + $tap_x}] [expr {$row_y + $tap_y}] $well]

        # source and drain columns, sources on even columns
        for {set column 0} {$column <= $nf} {incr column} {
            set x [expr {$centre + ($column - $nf / 2.0) * $pitch}]
            set net [expr {$column % 2 ? $drain : $source}]
            via1 $x $row_y
            riser $net $channel $x $row_y
        }

        # gate pads at both ends, joined left of the ring. Fingers of
        # L = 0.15 um alternate their pads between the ends, and a lone
        # pad is under the metal1 minimum area.
        set gate_x [expr {$centre - $tap_x - 0.6}]
        set last_x [expr {$centre + $nf * $pitch / 2.0}]
        set pad_y [expr {$finger_w / 2.0 + $pad_offset}]
        rect m1 [expr {$gate_x - 0.13}] [expr {$row_y - $pad_y}] [expr {$gate_x + 0.13}] [expr {$row_y + $pad_y}]
        foreach bar_y [list [expr {$row_y - $pad_y}] [expr {$row_y + $pad_y}]] {
            rect m1 [expr {$gate_x - 0.13}] [expr {$bar_y - 0.115}] $last_x [expr {$bar_y + 0.115}]
        }
        via1 $gate_x [expr {$row_y + $pad_y}]
        riser $gate $channel $gate_x [expr {$row_y + $pad_y}]

        # body ring
        set ring_x [expr {$tap_x - $tap_half}]
        set ring_y [expr {$tap_y - $tap_half}]
        ring_tie $body($kind) $channel [expr {$centre - $ring_x}] [expr {$centre + $ring_x}] [expr {$row_y + $ring_y}]
    }
    return $extent
}

# n-well over a group of PMOS
proc group_well {extent names} {
    set boxes [lmap name $names {dict get $extent $name}]
    set well [lindex $boxes 0 4]
    set box [list \
        [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] - $well}] \
        [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] - $well}] \
        [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] + $well}] \
        [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]] + $well}]]
    rect nwell {*}$box
    return $box
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# capacitor row: CBB, then the three CBA units, which keep their left
# edge whatever their width
set cap_y       17.5
set cbb_x       11.0
set cba_w       30
set cba_l       30
set cba_x       [expr {22.3 + $cba_w / 2.0 + 0.93}]
set cba_pitch   [expr {$cba_w + 3.5}]

# device rows side by side above the capacitors, each with its routing
# channel above it
set row_y       40.5
set channel_y   [expr {$row_y + 7.0}]
set track_pitch 1.4

# Nets that set a delay run on the tracks nearest their row. VIN and VSS
# take the top two tracks of both channels and run across the block.
set tracks(mtn) {A1B DA GTN BB DB A1S A1 RUN RUNB}
set tracks(mtp) {A2B LB LA LC A2F GTP A2 VHIGH}
set shared      {VIN VSS}

set first_shared [expr {max([llength $tracks(mtn)], [llength $tracks(mtp)])}]
foreach channel {mtn mtp} {
    set track($channel) {}
    set index 0
    foreach net $tracks($channel) {
        dict set track($channel) $net [expr {$channel_y + $index * $track_pitch}]
        incr index
    }
    set index $first_shared
    foreach net $shared {
        dict set track($channel) $net [expr {$channel_y + $index * $track_pitch}]
        incr index
    }
}

# ports of the MTN channel at the left edge, of the MTP channel at the right
set edge 0.5
set ports {VIN VSS VHIGH RUN RUNB A1 A2 GTN GTP}

load shrydo_boost
snap internal

# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

set extent_mtn [draw_row $row_mtn mtn 3.0 $row_y]
set mtn_right [lindex [dict get $extent_mtn HB] 2]
set extent_mtp [draw_row $row_mtp mtp [expr {$mtn_right + 5.0}] $row_y]

# 1.8 V PMOS in a well on VIN in each row
group_well $extent_mtn {IA1P1 IA1P2 IDAP IDBP}
group_well $extent_mtp {IA2FP IA2P}

# PMOS on VHIGH in one well, then a grounded ring outside it. The ring's
# diffusion is widened first to the 0.6 um thick-oxide width.
lassign [group_well $extent_mtp {MP1 MP2 MB1P MB2P}] left bottom right top
set left   [expr {$left - 1.4}]
set bottom [expr {$bottom - 1.4}]
set right  [expr {$right + 1.4}]
set top    [expr {$top + 1.4}]
rect mvpsd [expr {$left - 0.3}] [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$bottom + 0.3}]
rect mvpsd [expr {$left - 0.3}] [expr {$top - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
rect mvpsd [expr {$left - 0.3}] [expr {$bottom - 0.3}] [expr {$left + 0.3}] [expr {$top + 0.3}]
rect mvpsd [expr {$right - 0.3}] [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
box [grid $left]um [grid $bottom]um [grid $right]um [grid $top]um
sky130::mvsubconn_guard_draw
ring_tie VSS mtp $left $right $top

# ----------------------------------------------------------------------
# Bootstrap capacitors
# ----------------------------------------------------------------------

set cbb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 12 l 12 nx 1 ny 1]
set cba [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cba_w l $cba_l nx 1 ny 1]
place $cbb $cbb_x $cap_y

# outline of a CBA unit about its centre, as the generator draws it
set plate_x   [expr {$cba_w / 2.0 + 0.93}]
set plate_y   [expr {$cba_l / 2.0 + 0.2}]
set top_left  [expr {$cba_w / 2.0 + 0.535}]
set top_right [expr {$cba_w / 2.0 - 0.925}]
set top_y     [expr {$cba_l / 2.0 - 0.195}]
set bar_y     [expr {$cap_y + $cba_l / 2.0 + 0.6}]

for {set unit 0} {$unit < 3} {incr unit} {
    set x [expr {$cba_x + $unit * $cba_pitch}]
    place $cba $x $cap_y

    # top plate up into the GTN bar, bottom plate joined to the next unit
    rect m4 [expr {$x - $top_left}] [expr {$cap_y + $top_y}] [expr {$x + $top_right}] [expr {$bar_y + 1.0}]
    if {$unit < 2} {
        rect m3 [expr {$x + $plate_x - 0.03}] [expr {$cap_y - $plate_y}] \
            [expr {$x + $cba_pitch - $plate_x + 0.03}] [expr {$cap_y + $plate_y}]
    }
}
set cba_last [expr {$cba_x + 2 * $cba_pitch}]
rect m4 [expr {$cba_x - $top_left}] $bar_y [expr {$cba_last + $top_right}] [expr {$bar_y + 1.0}]

# plates up to their tracks: bottom plates from a metal3 tab on the left
# of each capacitor, top plates straight from their metal4
proc plate_tab {net x_tab x_plate} {
    global cap_y track
    rect m3 [expr {$x_tab - 0.6}] [expr {$cap_y - 1.0}] $x_plate [expr {$cap_y + 1.0}]
    via3 $x_tab $cap_y
    set top [dict get $track(mtn) $net]
    m4_line $x_tab $cap_y $top
    via3 $x_tab $top
    lappend ::connections(mtn,$net) $x_tab
}
plate_tab DB 2.6 [expr {$cbb_x - 6.9}]
plate_tab DA [expr {$cba_x - $plate_x - 1.67}] [expr {$cba_x - $plate_x + 0.03}]

foreach {net x y} [list BB [expr {$cbb_x - 3.0}] [expr {$cap_y + 5.0}] \
                        GTN $cba_x [expr {$bar_y + 0.4}]] {
    set top [dict get $track(mtn) $net]
    m4_line $x $y $top
    via3 $x $top
    lappend connections(mtn,$net) $x
}

# ----------------------------------------------------------------------
# Tracks, ports and net names
# ----------------------------------------------------------------------

set right_edge [expr {$cba_last + $plate_x}]
foreach channel {mtn mtp} {
    dict for {net y} $track($channel) {
        set xs $connections($channel,$net)
        if {$net in $shared} {
            if {$channel == "mtp"} continue
            lappend xs {*}$connections(mtp,$net)
        }
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set label_x $left
        if {$net in $ports && $channel == "mtn"} {
            set left $edge
            set label_x $edge
        } elseif {$net in $ports} {
            set right $right_edge
            set label_x [expr {$right_edge - 0.6}]
        }
        rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        box [grid $label_x]um [grid [expr {$y - 0.2}]]um [grid [expr {$label_x + 0.6}]]um [grid [expr {$y + 0.2}]]um
        label $net c m3
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

file mkdir build/gds
gds write build/gds/shrydo_boost.gds
file mkdir build/lef
lef write build/lef/shrydo_boost.lef -hide
quit -noprompt
