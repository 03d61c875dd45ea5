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
proc column {net x y1 y2} {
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

# name  generator       family  finger_w  l     nf  gate  drain  source  gap
set row_mtn {
    IA1P1  pfet_01v8       lvp  4     0.15  1  A1    A1B  VIN  0
    IA1P2  pfet_01v8       lvp  4     0.15  1  RUN   A1B  VIN  1.4
    IDAP   pfet_01v8_hvt   lvp  5     0.15  4  A1B   DA   VIN  1.4
    IDBP   pfet_01v8       lvp  2     0.15  1  A1    DB   VIN  1.4
    IA2P   pfet_01v8       lvp  0.84  0.5   1  A2    A2B  VIN  1.4
    IA2FP  pfet_01v8       lvp  0.84  0.15  1  A2    A2F  VIN  1.4
    IA1N1  nfet_01v8       lvn  4     0.15  1  A1    A1B  A1S  2.5
    IA1N2  nfet_01v8       lvn  4     0.15  1  RUN   A1S  VSS  1.4
    IDAN   nfet_01v8       lvn  5     0.15  2  A1B   DA   VSS  1.4
    IDBN   nfet_01v8       lvn  1     0.15  1  A1    DB   VSS  1.4
    IA2N   nfet_01v8       lvn  0.42  0.5   1  A2    A2B  VSS  1.4
    IA2FN  nfet_01v8       lvn  0.42  0.15  1  A2    A2F  VSS  1.4
    MA     nfet_g5v0d10v5  hvn  5     0.5   2  BB    GTN  VIN  2.5
    MB     nfet_g5v0d10v5  hvn  1     0.5   1  GTN   BB   VIN  1.4
    HA     nfet_05v0_nvt   nvt  1     0.9   1  RUNB  GTN  VIN  1.4
    HB     nfet_05v0_nvt   nvt  1     0.9   1  RUNB  BB   VIN  1.4
}

set row_mtp {
    ML1    nfet_g5v0d10v5  hvn  6     0.5   1  A2    LA   VSS  0
    ML2    nfet_g5v0d10v5  hvn  6     0.5   1  A2B   LB   VSS  1.4
    MD     nfet_g5v0d10v5  hvn  3     0.5   1  A2F   LA   LA   1.4
    MB1N   nfet_g5v0d10v5  hvn  2     0.5   1  LA    LC   VSS  1.4
    MB2N   nfet_g5v0d10v5  hvn  5     0.5   2  LC    GTP  VSS  1.4
    MP1    pfet_g5v0d10v5  hvp  1     0.5   1  LB    LA   VHIGH 5.2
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

        # gate pads at both ends, joined left of the ring. Short fingers
        # in a row alternate their pads between the two ends, and a lone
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

# device rows, each with its routing channel above
set row_mtn_y   39.5
set track_pitch 1.2

set tracks_mtn {VSS VIN A1 RUN A1B A1S DA DB A2 A2B A2F GTN BB RUNB}
set tracks_mtp {VSS VHIGH A2 A2B A2F LA LB LC GTP}

set channel_mtn [expr {$row_mtn_y + 5.0}]
set track(mtn) {}
set index 0
foreach net $tracks_mtn {
    dict set track(mtn) $net [expr {$channel_mtn + $index * $track_pitch}]
    incr index
}
set row_mtp_y [expr {$channel_mtn + $index * $track_pitch + 7.5}]
set channel_mtp [expr {$row_mtp_y + 7.5}]
set track(mtp) {}
set index 0
foreach net $tracks_mtp {
    dict set track(mtp) $net [expr {$channel_mtp + $index * $track_pitch}]
    incr index
}

# ports at the left edge
set edge 0.5
set ports {VIN VSS VHIGH RUN RUNB A1 A2 GTN GTP}

load shrydo_boost
snap internal

# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------


set extent_mtn [draw_row $row_mtn mtn 3.0 $row_mtn_y]
set extent_mtp [draw_row $row_mtp mtp 3.0 $row_mtp_y]

# 1.8 V PMOS in one well on VIN
group_well $extent_mtn {IA1P1 IA1P2 IDAP IDBP IA2P IA2FP}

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
    column $net $x_tab $cap_y $top
    via3 $x_tab $top
    lappend ::connections(mtn,$net) $x_tab
}
plate_tab DB 2.6 [expr {$cbb_x - 6.9}]
plate_tab DA [expr {$cba_x - $plate_x - 1.67}] [expr {$cba_x - $plate_x + 0.03}]

foreach {net x y} [list BB [expr {$cbb_x - 3.0}] [expr {$cap_y + 5.0}] \
                        GTN $cba_x [expr {$bar_y + 0.4}]] {
    set top [dict get $track(mtn) $net]
    column $net $x $y $top
    via3 $x $top
    lappend connections(mtn,$net) $x
}

# ----------------------------------------------------------------------
# Nets shared by the two channels
# ----------------------------------------------------------------------

set x 11.0
foreach net {VSS A2 A2B A2F} {
    set low  [dict get $track(mtn) $net]
    set high [dict get $track(mtp) $net]
    via3 $x $low
    via3 $x $high
    column $net $x $low $high
    lappend connections(mtn,$net) $x
    lappend connections(mtp,$net) $x
    set x [expr {$x + 2.0}]
}

# ----------------------------------------------------------------------
# Tracks, ports and net names
# ----------------------------------------------------------------------

set labelled {}
set index 1
foreach channel {mtn mtp} {
    dict for {net y} $track($channel) {
        set xs $connections($channel,$net)
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$net in $ports} {set left $edge}
        rect m3 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
        if {$net in $labelled} continue
        lappend labelled $net
        box [grid $left]um [grid [expr {$y - 0.3}]]um [grid [expr {$left + 0.6}]]um [grid [expr {$y + 0.3}]]um
        label $net c m3
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
puts "shrydo_boost bounding box [box size]"
file mkdir build/gds
gds write build/gds/shrydo_boost.gds
quit -noprompt
