# ----------------------------------------------------------------------
# shrydo_core.tcl   doubler core layout from the kit's generators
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

proc pin {name layer index x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

# via1 with 0.085 um of both metals on every side
proc via1 {x1 y1 x2 y2} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# li guard ring along a centerline box, with a metal1 strip on its
# bottom side and a via1 at the strip's left end
proc ring_tap {left bottom right} {
    rect mcon [expr {$left + 0.4}] [expr {$bottom - 0.085}] [expr {$right - 0.4}] [expr {$bottom + 0.085}]
    rect m1 [expr {$left - 0.2}] [expr {$bottom - 0.115}] [expr {$right - 0.34}] [expr {$bottom + 0.115}]
    via1 [expr {$left - 0.2}] [expr {$bottom - 0.13}] [expr {$left + 0.06}] [expr {$bottom + 0.13}]
}

proc outer_ring {kind left bottom right top} {
    if {$kind == "mv"} {
        # The generator's ring is too narrow for the 0.6 um thick-oxide
        # width, so its diffusion is widened first
        rect mvpsd [expr {$left - 0.3}] [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$bottom + 0.3}]
        rect mvpsd [expr {$left - 0.3}] [expr {$top - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
        rect mvpsd [expr {$left - 0.3}] [expr {$bottom - 0.3}] [expr {$left + 0.3}] [expr {$top + 0.3}]
        rect mvpsd [expr {$right - 0.3}] [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
    }
    box [grid $left]um [grid $bottom]um [grid $right]um [grid $top]um
    if {$kind == "mv"} {
        sky130::mvsubconn_guard_draw
    } else {
        sky130::subconn_guard_draw
    }
    ring_tap $left $bottom $right
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# capacitor units and arrays
set unit_pitch_x 32.0
set unit_pitch_y 31.6
set rows          12
set cfly_columns  7
set cout_columns  37

# unit outline about its origin, as the kit's generator draws it
set m3_half_x     15.93
set m3_half_y     15.2
set m4_left      -15.535
set m4_right      14.075
set m4_half_y     14.805

# switch column: trunks on the left, plate connections on the right
set vss_trunk    {0 6}
set vin_trunk    {8 14}
set vout_riser   {16 22}
set ring_left    28.0
set plate_left   52.0
set top_island   57.5

set cfly_x       [expr {$plate_left + 7.0 + $m3_half_x}]
set cout_x       [expr {$cfly_x + ($cfly_columns - 1) * $unit_pitch_x + 33.0}]
set array_y      [expr {24.0 + $m3_half_y}]
set array_bottom [expr {$array_y - $m3_half_y}]
set array_top    [expr {$array_y + ($rows - 1) * $unit_pitch_y + $m3_half_y}]
set right_edge   [expr {$cout_x + ($cout_columns - 1) * $unit_pitch_x + $m3_half_x}]

# buses above the arrays
set top_bus      [list [expr {$array_top + 0.6}] [expr {$array_top + 8.6}]]
set vout_bus     [list [expr {$array_top + 10.1}] [expr {$array_top + 30.1}]]
set vss_bus      {2 22}

# ----------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------

# Finger pitch, gate pad offset beyond the diffusion, guard ring offsets
# and the well or implant margin beyond the ring, as the kit's generator
# draws each family
array set family {
    lv_n  {0.48 0.275 0.57 0.785 0.21}
    lv_p  {0.48 0.32  0.57 0.83  0.265}
    hv_n  {0.79 0.275 0.67 0.965 0.33}
    hv_p  {0.79 0.32  0.67 1.01  0.475}
}

# name  generator               family  finger_w  l     nf  center_y  gate  drain  source  ring
set switches {
    MTP  pfet_g5v0d10v5          hv_p    10        0.5   14  385       GTP   TOP    VOUT    NWT
    MTN  nfet_g5v0d10v5          hv_n    10        0.5   16  365       GTN   TOP    VIN     VSS
    MBS  pfet_01v8_hvt           lv_p    6         0.15  4   345       GBS   BOT    VIN     VIN
    MBP  pfet_01v8_hvt           lv_p    10        0.15  18  330       GBP   BOT    VIN     VIN
    MBN  nfet_01v8               lv_n    5         0.15  16  310       GBN   BOT    VSS     VSS
}

foreach {name generator kind finger_w length nf center_y gate drain source ring} $switches {
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
        w $finger_w l $length nf $nf guard 1 full_metal 1]
}
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 30 l 30 nx 1 ny 1]

load shrydo_core
snap internal

# left end of every net's m2 line
set trunk_x(VSS)   [lindex $vss_trunk 0]
set trunk_x(VIN)   [lindex $vin_trunk 0]
set trunk_x(VOUT)  [lindex $vout_riser 0]
# spines of MTP's well selector in the channel left of the switches
set spine_x(NWT)   23.0
set spine_x(GWT)   24.5
set spine_x(VHIGH) 26.0
set trunk_x(NWT)   [expr {$spine_x(NWT) - 0.3}]
set top_straps {}
set bot_straps {}

foreach {name generator kind finger_w length nf center_y gate drain source ring} $switches {
    lassign $family($kind) pitch pad_offset ring_dx ring_dy well_margin
    set ring_half_x [expr {$nf * $pitch / 2.0 + $ring_dx}]
    set ring_half_y [expr {$finger_w / 2.0 + $ring_dy}]
    set center_x    [expr {$ring_left + $ring_half_x}]
    set half_w      [expr {$finger_w / 2.0}]
    set geometry($name) [list $center_x $center_y $ring_half_x $ring_half_y $well_margin]
    place $cell($name) $center_x $center_y

    # gate bars at both ends of the fingers, joined left of the ring
    set join_x   [expr {$center_x - $ring_half_x - 0.6}]
    set last_x   [expr {$center_x + $nf * $pitch / 2.0}]
    set bar_top  [expr {$center_y + $half_w + $pad_offset}]
    set bar_bot  [expr {$center_y - $half_w - $pad_offset}]
    foreach bar_y [list $bar_top $bar_bot] {
        rect m1 [expr {$join_x - 0.13}] [expr {$bar_y - 0.115}] $last_x [expr {$bar_y + 0.115}]
    }
    rect m1 [expr {$join_x - 0.13}] [expr {$bar_bot - 0.115}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.115}]
    via1 [expr {$join_x - 0.13}] [expr {$bar_top - 0.13}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.13}]
    rect m2 0 [expr {$bar_top - 0.25}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.25}]
    set gate_y($gate) $bar_top

    # drains on odd columns, strapped in the upper half
    set drain_y [list [expr {$center_y + 0.25}] [expr {$center_y + $half_w - 0.05}]]
    for {set column 1} {$column < $nf} {incr column 2} {
        set x [expr {$center_x + ($column - $nf / 2.0) * $pitch}]
        via1 [expr {$x - 0.13}] [expr {[lindex $drain_y 0] + 0.06}] [expr {$x + 0.13}] [expr {[lindex $drain_y 1] - 0.06}]
    }
    set drain_left [expr {$center_x + (1 - $nf / 2.0) * $pitch - 0.3}]
    if {$drain == "TOP"} {
        rect m2 $drain_left [lindex $drain_y 0] $top_island [lindex $drain_y 1]
        lappend top_straps $drain_y
    } else {
        rect m2 $drain_left [lindex $drain_y 0] [expr {$cfly_x - $m3_half_x}] [lindex $drain_y 1]
        lappend bot_straps $drain_y
    }

    # sources on even columns, strapped in the lower half
    set source_y [list [expr {$center_y - $half_w + 0.05}] [expr {$center_y - 0.25}]]
    for {set column 0} {$column <= $nf} {incr column 2} {
        set x [expr {$center_x + ($column - $nf / 2.0) * $pitch}]
        via1 [expr {$x - 0.13}] [expr {[lindex $source_y 0] + 0.06}] [expr {$x + 0.13}] [expr {[lindex $source_y 1] - 0.06}]
    }
    rect m2 $trunk_x($source) [lindex $source_y 0] [expr {$last_x + 0.3}] [lindex $source_y 1]
    set source_strap($name) $source_y

    # body ring
    set ring_bottom [expr {$center_y - $ring_half_y}]
    ring_tap [expr {$center_x - $ring_half_x}] $ring_bottom [expr {$center_x + $ring_half_x}]
    rect m2 $trunk_x($ring) [expr {$ring_bottom - 0.25}] [expr {$center_x - $ring_half_x + 0.06}] [expr {$ring_bottom + 0.25}]
    set ring_y($name) $ring_bottom
}

# grounded p+ rings outside the PMOS wells
proc well_box {name gap} {
    global geometry
    lassign $geometry($name) x y half_x half_y margin
    set outset [expr {$margin + $gap}]
    return [list [expr {$x - $half_x - $outset}] [expr {$y - $half_y - $outset}] \
        [expr {$x + $half_x + $outset}] [expr {$y + $half_y + $outset}]]
}

lassign [well_box MTP 1.6] left bottom right top
outer_ring mv $left $bottom $right $top
rect m2 $trunk_x(VSS) [expr {$bottom - 0.25}] [expr {$left + 0.06}] [expr {$bottom + 0.25}]

lassign [well_box MBP 1.6] left bottom right
lassign [well_box MBS 1.6] - - - top
outer_ring lv $left $bottom $right $top
rect m2 $trunk_x(VSS) [expr {$bottom - 0.25}] [expr {$left + 0.06}] [expr {$bottom + 0.25}]

# ----------------------------------------------------------------------
# Trunks, plate connections and pins of the switch column
# ----------------------------------------------------------------------

set column_top [expr {[lindex [well_box MTP 1.6] 3] + 1.0}]
rect m3 [lindex $vss_trunk 0] [lindex $vss_bus 0] [lindex $vss_trunk 1] $column_top
rect m3 [lindex $vin_trunk 0] 228 [lindex $vin_trunk 1] 375

# every m2 line that ends on a trunk lands through a via2 across it
proc land {trunk y1 y2} {
    rect via2 [expr {[lindex $trunk 0] + 0.3}] [expr {$y1 + 0.03}] [expr {[lindex $trunk 1] - 0.3}] [expr {$y2 - 0.03}]
}
foreach {name generator kind finger_w length nf center_y gate drain source ring} $switches {
    lassign $source_strap($name) y1 y2
    switch $source {
        VSS  {land $vss_trunk $y1 $y2}
        VIN  {land $vin_trunk $y1 $y2}
        VOUT {land $vout_riser $y1 $y2}
    }
    set y $ring_y($name)
    switch $ring {
        VSS  {land $vss_trunk [expr {$y - 0.25}] [expr {$y + 0.25}]}
        VIN  {land $vin_trunk [expr {$y - 0.25}] [expr {$y + 0.25}]}
    }
}
foreach name {MTP MBP} {
    set y [lindex [well_box $name 1.6] 1]
    land $vss_trunk [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# MTP source up to the VOUT bus
lassign $source_strap(MTP) y1 y2
rect via3 [expr {[lindex $vout_riser 0] + 0.3}] [expr {$y1 + 0.03}] [expr {[lindex $vout_riser 1] - 0.3}] [expr {$y2 - 0.03}]
rect m4 [lindex $vout_riser 0] $y1 [lindex $vout_riser 1] [lindex $vout_bus 1]

# drains of MTN and MTP up to metal4, which joins CFLY's first column
foreach strap $top_straps {
    lassign $strap y1 y2
    rect m3 $plate_left $y1 $top_island $y2
    rect via2 [expr {$plate_left + 0.3}] [expr {$y1 + 0.03}] [expr {$plate_left + 2.5}] [expr {$y2 - 0.03}]
    rect via3 [expr {$plate_left + 2.8}] [expr {$y1 + 0.03}] [expr {$top_island - 0.3}] [expr {$y2 - 0.03}]
}
set top_low [tcl::mathfunc::min {*}[lmap strap $top_straps {lindex $strap 0}]]
rect m4 $plate_left $top_low [expr {$cfly_x + $m4_left + 1.0}] [lindex $top_bus 1]

# drains of the bottom-plate switches onto CFLY's metal3
set bot_low  [tcl::mathfunc::min {*}[lmap strap $bot_straps {lindex $strap 0}]]
set bot_high [tcl::mathfunc::max {*}[lmap strap $bot_straps {lindex $strap 1}]]
rect m3 $plate_left $bot_low [expr {$cfly_x - $m3_half_x + 0.5}] $bot_high
foreach strap $bot_straps {
    lassign $strap y1 y2
    rect via2 [expr {$plate_left + 0.3}] [expr {$y1 + 0.03}] [expr {$cfly_x - $m3_half_x - 0.3}] [expr {$y2 - 0.03}]
}

# ----------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------

proc unit_x {origin column} {
    global unit_pitch_x
    return [expr {$origin + $column * $unit_pitch_x}]
}
proc unit_y {row} {
    global array_y unit_pitch_y
    return [expr {$array_y + $row * $unit_pitch_y}]
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $cfly_columns} {incr column} {
        place $unit [unit_x $cfly_x $column] [unit_y $row]
    }
    for {set column 0} {$column < $cout_columns} {incr column} {
        place $unit [unit_x $cout_x $column] [unit_y $row]
    }
}

# bottom plates: one metal3 sheet per array
set cfly_right [expr {[unit_x $cfly_x [expr {$cfly_columns - 1}]] + $m3_half_x}]
rect m3 [expr {$cfly_x - $m3_half_x}] $array_bottom $cfly_right $array_top
rect m3 [expr {$cout_x - $m3_half_x}] [lindex $vss_bus 0] $right_edge $array_top
rect m3 0 [lindex $vss_bus 0] [expr {$cout_x - $m3_half_x}] [lindex $vss_bus 1]

# CFLY top plates: a metal4 strap per column up into the TOP bus
for {set column 0} {$column < $cfly_columns} {incr column} {
    set x [unit_x $cfly_x $column]
    rect m4 [expr {$x + $m4_left}] [expr {[unit_y 0] - $m4_half_y}] [expr {$x + $m4_right}] [lindex $top_bus 1]
}
rect m4 $plate_left [lindex $top_bus 0] [expr {[unit_x $cfly_x [expr {$cfly_columns - 1}]] + $m4_right}] [lindex $top_bus 1]

# COUT top plates: a metal4 strap per column up into the VOUT bus
for {set column 0} {$column < $cout_columns} {incr column} {
    set x [unit_x $cout_x $column]
    rect m4 [expr {$x + $m4_left}] [expr {[unit_y 0] - $m4_half_y}] [expr {$x + $m4_right}] [lindex $vout_bus 1]
}

# VOUT bus on metal4 doubled on metal5
rect m4 0 [lindex $vout_bus 0] $right_edge [lindex $vout_bus 1]
rect m5 0 [lindex $vout_bus 0] $right_edge [lindex $vout_bus 1]
rect via4 1.0 [expr {[lindex $vout_bus 0] + 0.5}] [expr {$right_edge - 1.0}] [expr {[lindex $vout_bus 1] - 0.5}]

# VSS return below the arrays on metal3 to metal5, stitched every 10 um
lassign $vss_bus y1 y2
rect m4 0 $y1 $right_edge $y2
rect m5 0 $y1 $right_edge $y2
for {set x 2.0} {$x < $right_edge - 4.0} {set x [expr {$x + 10.0}]} {
    rect via3 $x [expr {$y1 + 0.5}] [expr {$x + 2.0}] [expr {$y2 - 0.5}]
    rect via4 [expr {$x + 2.5}] [expr {$y1 + 0.5}] [expr {$x + 4.9}] [expr {$y2 - 0.5}]
}

# ----------------------------------------------------------------------
# MTP's well selector
# ----------------------------------------------------------------------

# The selector sits below the switches. Its nets run on metal3 spines in
# the channel left of the switches, TOP comes down on metal4 beside the
# plate connections, and MTP's ring joins the NWT spine.
proc spine_via {net y} {
    global spine_x
    set x $spine_x($net)
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m2 line from x to a spine on the left, or to the TOP spine on the right
set top_spine_x 50.5
proc hook {net x y} {
    global spine_x top_spine_x
    if {$net == "TOP"} {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$top_spine_x + 0.3}] [expr {$y + 0.25}]
        rect m3 [expr {$top_spine_x - 0.3}] [expr {$y - 0.3}] [expr {$top_spine_x + 0.3}] [expr {$y + 0.3}]
        rect via2 [expr {$top_spine_x - 0.14}] [expr {$y - 0.14}] [expr {$top_spine_x + 0.14}] [expr {$y + 0.14}]
        rect via3 [expr {$top_spine_x - 0.16}] [expr {$y - 0.16}] [expr {$top_spine_x + 0.16}] [expr {$y + 0.16}]
    } else {
        rect m2 [expr {$spine_x($net) - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
        spine_via $net $y
    }
}

# name  generator        finger_w  l    nf  center_y  gate  drain  source  ring
set selector {
    MWV  pfet_g5v0d10v5  10        0.5  4   288       TOP   NWT    VHIGH   NWT
    MWT  pfet_g5v0d10v5  10        0.5  2   270       GWT   NWT    TOP     NWT
    MWR  pfet_g5v0d10v5  10        0.5  1   252       GWT   GWT    NWT     NWT
}
set selector_x 36.0

foreach {name generator finger_w length nf center_y gate drain source ring} $selector {
    set kind [expr {[string match pfet* $generator] ? "hv_p" : "hv_n"}]
    lassign $family($kind) - pad_offset ring_dx ring_dy well_margin
    set pitch [expr {$length + 0.29}]
    set ring_half_x [expr {$nf * $pitch / 2.0 + $ring_dx}]
    set ring_half_y [expr {$finger_w / 2.0 + $ring_dy}]
    set geometry($name) [list $selector_x $center_y $ring_half_x $ring_half_y $well_margin]
    place [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
        w $finger_w l $length nf $nf guard 1 full_metal 1] $selector_x $center_y

    # gate bars joined left of the ring
    set half_w   [expr {$finger_w / 2.0}]
    set join_x   [expr {$selector_x - $ring_half_x - 0.6}]
    set bar_top  [expr {$center_y + $half_w + $pad_offset}]
    set bar_bot  [expr {$center_y - $half_w - $pad_offset}]
    foreach bar_y [list $bar_top $bar_bot] {
        rect m1 [expr {$join_x - 0.13}] [expr {$bar_y - 0.115}] [expr {$selector_x + $nf * $pitch / 2.0}] [expr {$bar_y + 0.115}]
    }
    rect m1 [expr {$join_x - 0.13}] [expr {$bar_bot - 0.115}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.115}]
    via1 [expr {$join_x - 0.13}] [expr {$bar_top - 0.13}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.13}]
    hook $gate $join_x $bar_top

    # sources on even columns strapped in the lower half, drains on odd
    # columns in the upper half, each strap hooked from its left end or,
    # for TOP, from its right end
    foreach {first net sign} [list 0 $source -1 1 $drain 1] {
        set y [expr {$center_y + $sign * 0.25 * $finger_w}]
        set xs {}
        for {set column $first} {$column <= $nf} {incr column 2} {
            set x [expr {$selector_x + ($column - $nf / 2.0) * $pitch}]
            via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            lappend xs $x
        }
        set left  [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$left - 0.13}] [expr {$y - 0.25}] [expr {$right + 0.13}] [expr {$y + 0.25}]
        hook $net [expr {$net == "TOP" ? $right : $left}] $y
    }

    # body ring
    set ring_bottom [expr {$center_y - $ring_half_y}]
    ring_tap [expr {$selector_x - $ring_half_x}] $ring_bottom [expr {$selector_x + $ring_half_x}]
    hook $ring [expr {$selector_x - $ring_half_x}] $ring_bottom
}

# MWS, the replica's sink. Its source joins its grounded ring in li, and
# its drain leaves on metal3 below the finger, because the finger is too
# short for three metal2 lines side by side.
set mws_y 236.0
lassign $family(hv_n) - pad_offset ring_dx ring_dy
set pitch [expr {16.0 + 0.29}]
set ring_half_x [expr {$pitch / 2.0 + $ring_dx}]
set ring_half_y [expr {0.21 + $ring_dy}]
place [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w 0.42 l 16 nf 1 guard 1 full_metal 1] $selector_x $mws_y
set source_x [expr {$selector_x - $pitch / 2.0}]
set drain_x  [expr {$selector_x + $pitch / 2.0}]
set ring_left [expr {$selector_x - $ring_half_x}]
rect li $ring_left [expr {$mws_y - 0.085}] $source_x [expr {$mws_y + 0.085}]

set join_x  [expr {$ring_left - 0.6}]
set bar_top [expr {$mws_y + 0.21 + $pad_offset}]
set bar_bot [expr {$mws_y - 0.21 - $pad_offset}]
foreach bar_y [list $bar_top $bar_bot] {
    rect m1 [expr {$join_x - 0.13}] [expr {$bar_y - 0.115}] $selector_x [expr {$bar_y + 0.115}]
}
rect m1 [expr {$join_x - 0.13}] [expr {$bar_bot - 0.115}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.115}]
via1 [expr {$join_x - 0.13}] [expr {$bar_top - 0.13}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.13}]
rect m2 $trunk_x(VIN) [expr {$bar_top - 0.25}] [expr {$join_x + 0.13}] [expr {$bar_top + 0.25}]
land $vin_trunk [expr {$bar_top - 0.25}] [expr {$bar_top + 0.25}]

via1 [expr {$drain_x - 0.13}] [expr {$mws_y - 0.13}] [expr {$drain_x + 0.13}] [expr {$mws_y + 0.13}]
set low_y [expr {$mws_y - 3.0}]
rect m2 [expr {$drain_x - 0.3}] [expr {$mws_y - 0.25}] [expr {$drain_x + 0.3}] [expr {$mws_y + 0.25}]
rect m3 [expr {$drain_x - 0.3}] [expr {$low_y - 0.3}] [expr {$drain_x + 0.3}] [expr {$mws_y + 0.3}]
rect via2 [expr {$drain_x - 0.14}] [expr {$mws_y - 0.14}] [expr {$drain_x + 0.14}] [expr {$mws_y + 0.14}]
rect via2 [expr {$drain_x - 0.14}] [expr {$low_y - 0.14}] [expr {$drain_x + 0.14}] [expr {$low_y + 0.14}]
rect m2 [expr {$drain_x - 0.3}] [expr {$low_y - 0.25}] [expr {$drain_x + 0.3}] [expr {$low_y + 0.25}]
hook GWT $drain_x $low_y

set ring_bottom [expr {$mws_y - $ring_half_y}]
ring_tap $ring_left $ring_bottom [expr {$selector_x + $ring_half_x}]
rect m2 $trunk_x(VSS) [expr {$ring_bottom - 0.25}] [expr {$ring_left + 0.06}] [expr {$ring_bottom + 0.25}]
land $vss_trunk [expr {$ring_bottom - 0.25}] [expr {$ring_bottom + 0.25}]

# one grounded thick-oxide ring around the three PMOS wells
set boxes [lmap name {MWV MWT MWR} {well_box $name 1.6}]
set left   [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
set bottom [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
set right  [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
set top    [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
outer_ring mv $left $bottom $right $top
rect m2 $trunk_x(VSS) [expr {$bottom - 0.25}] [expr {$left + 0.06}] [expr {$bottom + 0.25}]
land $vss_trunk [expr {$bottom - 0.25}] [expr {$bottom + 0.25}]

# RWT, one strip from the VHIGH spine to the NWT spine
set rwt_x 46.0
set rwt_l 25.0
set rwt_y [expr {224.0 - $rwt_l / 2.0}]
place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $rwt_l nx 1 guard 0 full_metal 1] $rwt_x $rwt_y
foreach {net y} [list VHIGH [expr {$rwt_y + $rwt_l / 2.0 + 1.0}] NWT [expr {$rwt_y - $rwt_l / 2.0 - 1.0}]] {
    rect m1 [expr {$rwt_x - 0.13}] [expr {$y - 0.86}] [expr {$rwt_x + 0.13}] [expr {$y + 0.86}]
    via1 [expr {$rwt_x - 0.13}] [expr {$y - 0.16}] [expr {$rwt_x + 0.13}] [expr {$y + 0.16}]
    hook $net $rwt_x $y
}

# CWT, GWT over NWT, its bottom plate reached on metal2
foreach {name side center_y top_net bottom_net} {
    CWT 16 170 GWT NWT
} {
    place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1] 38.0 $center_y
    set m4_left [expr {38.0 - $side / 2.0 - 0.535}]
    set m3_left [expr {38.0 - $side / 2.0 - 0.93}]

    # top plate out to the left on metal4 and down onto its spine
    set x $spine_x($top_net)
    rect m4 [expr {$x - 0.3}] [expr {$center_y - 1.0}] [expr {$m4_left + 1.0}] [expr {$center_y + 1.0}]
    rect m3 [expr {$x - 0.3}] [expr {$center_y - 0.3}] [expr {$x + 0.3}] [expr {$center_y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$center_y - 0.16}] [expr {$x + 0.16}] [expr {$center_y + 0.16}]

    # bottom plate through a metal3 tab left of the plate, clear of capm
    set y [expr {$center_y - $side / 2.0 + 0.6}]
    set tab_x [expr {$m3_left - 1.0}]
    rect m3 [expr {$tab_x - 0.4}] [expr {$y - 0.4}] [expr {$m3_left + 0.2}] [expr {$y + 0.4}]
    rect via2 [expr {$tab_x - 0.14}] [expr {$y - 0.14}] [expr {$tab_x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$spine_x($bottom_net) - 0.3}] [expr {$y - 0.25}] [expr {$tab_x + 0.3}] [expr {$y + 0.25}]
    spine_via $bottom_net $y
}

# spines, the TOP spine from the drain straps down, and VHIGH to its pin
set spine_top [expr {$ring_y(MTP) + 0.3}]
rect m3 [expr {$spine_x(NWT) - 0.3}] 158.0 [expr {$spine_x(NWT) + 0.3}] $spine_top
rect m3 [expr {$spine_x(GWT) - 0.3}] 160.0 [expr {$spine_x(GWT) + 0.3}] 277.0
rect m3 [expr {$spine_x(VHIGH) - 0.3}] 220.0 [expr {$spine_x(VHIGH) + 0.3}] 292.0
spine_via NWT $ring_y(MTP)
rect m4 [expr {$top_spine_x - 0.5}] 260.0 [expr {$top_spine_x + 0.5}] [expr {$top_low + 0.5}]
rect m4 [expr {$top_spine_x - 0.5}] $top_low $plate_left [expr {$top_low + 0.5}]
set vhigh_y 228.0
rect m2 0 [expr {$vhigh_y - 0.25}] [expr {$spine_x(VHIGH) + 0.3}] [expr {$vhigh_y + 0.25}]
spine_via VHIGH $vhigh_y

# ----------------------------------------------------------------------
# Pins and net names
# ----------------------------------------------------------------------

pin VIN   m3 1 [lindex $vin_trunk 0] 300 [lindex $vin_trunk 1] 302
pin VSS   m3 2 0 [lindex $vss_bus 0] [lindex $vss_trunk 1] [lindex $vss_bus 1]
pin VOUT  m4 3 0 [lindex $vout_bus 0] 2 [lindex $vout_bus 1]
pin VHIGH m2 4 0 [expr {$vhigh_y - 0.25}] 1 [expr {$vhigh_y + 0.25}]
set index 5
foreach gate {GBN GBP GBS GTN GTP} {
    pin $gate m2 $index 0 [expr {$gate_y($gate) - 0.25}] 1 [expr {$gate_y($gate) + 0.25}]
    incr index
}

box [grid $plate_left]um [grid [lindex $top_bus 0]]um [grid [expr {$plate_left + 2}]]um [grid [lindex $top_bus 1]]um
label TOP c m4
box [grid [expr {$cfly_x}]]um [grid [expr {$array_y}]]um [grid [expr {$cfly_x + 2}]]um [grid [expr {$array_y + 2}]]um
label BOT c m3

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

file mkdir build/gds
gds write build/gds/shrydo_core.gds
file mkdir build/lef
lef write build/lef/shrydo_core.lef -hide
quit -noprompt
