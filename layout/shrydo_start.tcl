# ----------------------------------------------------------------------
# shrydo_start.tcl   start-up block layout from the kit's generators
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
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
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

# Every connection lands on its net's track in its row's channel. Rows
# above the shared channel drop on metal4, so that they never meet the
# metal2 risers of the row below.
proc riser {net channel x y {layer m2}} {
    global track connections
    set level [dict get $track($channel) $net]
    if {$layer == "m2"} {
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $level
        via2 $x $level
    } else {
        via2 $x $y
        via3 $x $y
        rect m3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
        rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        via3 $x $level
    }
    lappend connections($channel,$net) $x
}

# metal4 line of a given width from y1 up to a track, landed by a via3 area
proc m4_drop {net channel x half y1} {
    global track track_width connections
    set level [dict get $track($channel) $net]
    set half_track [expr {[dict get $track_width($channel) $net] / 2.0}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$level + $half_track}]
    if {$half_track < 0.5} {
        via3 $x $level
    } else {
        rect via3 [expr {$x - $half + 0.1}] [expr {$level - $half_track + 0.06}] \
            [expr {$x + $half - 0.1}] [expr {$level + $half_track - 0.06}]
    }
    lappend connections($channel,$net) [expr {$x - $half}] [expr {$x + $half}]
}

# li ring tap: mcon strip along one side and a via1 at its right end
proc ring_tie {net channel left right side_y {layer m2}} {
    set middle [expr {($left + $right) / 2.0}]
    rect mcon $middle [expr {$side_y - 0.085}] [expr {$right - 0.3}] [expr {$side_y + 0.085}]
    rect m1 [expr {$middle - 0.1}] [expr {$side_y - 0.115}] $right [expr {$side_y + 0.115}]
    via1 $right $side_y
    riser $net $channel $right $side_y $layer
}

# Grounded ring along a centreline box. The thick-oxide ring's diffusion
# is widened first to the 0.6 um thick-oxide width.
proc outer_ring {kind left bottom right top} {
    if {$kind == "mv"} {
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
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# Offsets of the kit's generator per family: gate pad centre beyond the
# channel end, tap outer edge beyond the diffusion (x) and the channel
# end (y), tap half width, and n-well beyond the tap
array set family {
    lvn  {0.275 0.51 0.87  0.085 0}
    hvn  {0.275 0.67 1.11  0.145 0}
    hvp  {0.32  0.67 1.155 0.145 0.33}
    nvt  {0.275 0.67 1.11  0.145 0}
}

array set body {lvn VSS hvn VSS hvp VHIGH nvt VSS}

# Draws a row left to right from x_start and returns the tap extent of
# every device. Each device is centred on row_y with its fingers upright,
# and its connections rise (side 1) or fall (side -1) to the channel.
proc draw_row {devices channel side x_start row_y} {
    global family body
    set layer [expr {$side > 0 ? "m2" : "m4"}]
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
            [expr {$centre + $tap_x}] [expr {$row_y + $tap_y}] $well $centre]

        # source and drain columns, sources on even columns
        for {set column 0} {$column <= $nf} {incr column} {
            set x [expr {$centre + ($column - $nf / 2.0) * $pitch}]
            set net [expr {$column % 2 ? $drain : $source}]
            via1 $x $row_y
            riser $net $channel $x $row_y $layer
        }

        # gate pads at both ends, joined left of the ring
        set gate_x [expr {$centre - $tap_x - 0.6}]
        set last_x [expr {$centre + $nf * $pitch / 2.0}]
        set pad_y [expr {$finger_w / 2.0 + $pad_offset}]
        rect m1 [expr {$gate_x - 0.13}] [expr {$row_y - $pad_y}] [expr {$gate_x + 0.13}] [expr {$row_y + $pad_y}]
        foreach bar_y [list [expr {$row_y - $pad_y}] [expr {$row_y + $pad_y}]] {
            rect m1 [expr {$gate_x - 0.13}] [expr {$bar_y - 0.115}] $last_x [expr {$bar_y + 0.115}]
        }
        via1 $gate_x [expr {$row_y + $side * $pad_y}]
        riser $gate $channel $gate_x [expr {$row_y + $side * $pad_y}] $layer

        # body ring
        set ring_x [expr {$tap_x - $tap_half}]
        set ring_y [expr {$tap_y - $tap_half}]
        ring_tie $body($kind) $channel [expr {$centre - $ring_x}] [expr {$centre + $ring_x}] \
            [expr {$row_y + $side * $ring_y}] $layer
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

# well on VHIGH with a grounded thick-oxide ring 1.4 um outside it, tied
# on the channel's side
proc vhigh_well {extent names channel side} {
    lassign [group_well $extent $names] left bottom right top
    set left   [expr {$left - 1.4}]
    set bottom [expr {$bottom - 1.4}]
    set right  [expr {$right + 1.4}]
    set top    [expr {$top + 1.4}]
    outer_ring mv $left $bottom $right $top
    ring_tie VSS $channel $left $right [expr {$side > 0 ? $top : $bottom}] \
        [expr {$side > 0 ? "m2" : "m4"}]
    return [list $left $bottom $right $top]
}

# Selector row: the four switches and both PMOS drivers share one well.
# The precharge and the NMOS drivers sit beyond its ring.
# name     generator        family finger_w  l    nf  gate           drain      source  gap
set row_switch {
    MGVINP   pfet_g5v0d10v5   hvp   8     0.5   2   compare_buf_b  gate_vin   VHIGH   0
    MCVIN    pfet_g5v0d10v5   hvp   10    0.5   10  VOUT           VHIGH      VIN     1.4
    MSVIN    pfet_g5v0d10v5   hvp   10    0.5   80  gate_vin       VHIGH      VIN     1.4
    MSVOUT   pfet_g5v0d10v5   hvp   10    0.5   80  gate_vout      VHIGH      VOUT    1.4
    MCVOUT   pfet_g5v0d10v5   hvp   10    0.5   10  VIN            VHIGH      VOUT    1.4
    MGVOUTP  pfet_g5v0d10v5   hvp   8     0.5   2   vout_sel       gate_vout  VHIGH   1.4
    MGVINN   nfet_g5v0d10v5   hvn   10    0.5   6   compare_buf_b  gate_vin   VSS     4.5
    MGVOUTN  nfet_g5v0d10v5   hvn   10    0.5   6   vout_sel       gate_vout  VSS     1.4
    MPRE     nfet_05v0_nvt    nvt   10    0.9   20  RUNB           VIN        VOUT    1.4
}

# Comparator, reset and enable NMOS. The sinks lead the row, each under
# its PMOS in the row above.
set row_nmos {
    MKVOUT1  nfet_05v0_nvt    nvt   2     4     1   bias           compare       VSS   0
    MKVIN    nfet_05v0_nvt    nvt   2     4     1   bias           diode_vin     VSS   1.4
    MKVOUT2  nfet_05v0_nvt    nvt   2     4     1   bias           compare       VSS   1.4
    MBIAS    nfet_05v0_nvt    nvt   1     4     1   bias           bias          VSS   1.4
    MHDN     nfet_05v0_nvt    nvt   0.42  4     1   bias           hyst_down     VSS   1.4
    MHDNS    nfet_g5v0d10v5   hvn   1     0.5   1   compare_b      compare       hyst_down 1.4
    MI1N     nfet_g5v0d10v5   hvn   0.42  1     1   compare        compare_b     VSS   1.4
    MI2N     nfet_g5v0d10v5   hvn   2     0.5   1   compare_b      compare_buf   VSS   1.4
    MI3N     nfet_g5v0d10v5   hvn   4     0.5   1   compare_buf    compare_buf_b VSS   1.4
    MI4N     nfet_g5v0d10v5   hvn   2     0.5   1   compare_b      vout_sel      VSS   1.4
    MCLAMP   nfet_g5v0d10v5   hvn   4     0.5   1   detect         vout_sel      VSS   1.4
    MLOWN    nfet_g5v0d10v5   hvn   0.42  0.5   1   vout_sel       VLOW          VSS   1.4
    MDET1    nfet_g5v0d10v5   hvn   0.42  8     1   VIN            detect        detect_stack 1.4
    MDET2    nfet_g5v0d10v5   hvn   0.42  8     1   VIN            detect_stack  VSS   1.4
    MDETH    nfet_01v8        lvn   0.42  0.5   1   power_ok       detect_stack  VSS   2.5
    MOKN     nfet_01v8        lvn   0.42  0.5   1   detect         power_ok      VSS   1.4
    MNAN1    nfet_01v8        lvn   4     0.15  1   power_ok       RUNB          enable_stack 1.4
    MNAN2    nfet_01v8        lvn   4     0.15  1   EN             enable_stack  VSS   1.4
    MRUNN    nfet_01v8        lvn   1     0.15  1   RUNB           RUN           VSS   1.4
}

# Comparator PMOS, output stages and reset PMOS in one well on VHIGH.
# MDVIN sits between the two VOUT units, so both halves of the pair share
# one centroid. The gaps of 1.5 and 4.4 um put each PMOS over its sink.
set row_pmos {
    MDVOUT1  pfet_g5v0d10v5   hvp   2     1     1   diode_vin      compare       VOUT  1.5
    MDVIN    pfet_g5v0d10v5   hvp   2     1     1   diode_vin      diode_vin     VIN   4.4
    MDVOUT2  pfet_g5v0d10v5   hvp   2     1     1   diode_vin      compare       VOUT  4.4
    MHUP     pfet_g5v0d10v5   hvp   0.42  1     1   diode_vin      hyst_up       VOUT  1.4
    MHUPS    pfet_g5v0d10v5   hvp   1     0.5   1   compare_b      compare       hyst_up 1.4
    MI1P     pfet_g5v0d10v5   hvp   2     0.5   1   compare        compare_b     VHIGH 1.4
    MI2P     pfet_g5v0d10v5   hvp   4     0.5   1   compare_b      compare_buf   VHIGH 1.4
    MI3P     pfet_g5v0d10v5   hvp   8     0.5   1   compare_buf    compare_buf_b VHIGH 1.4
    MI4P     pfet_g5v0d10v5   hvp   4     0.5   1   compare_b      vout_sel      VHIGH 1.4
    MLOWP    pfet_g5v0d10v5   hvp   0.84  0.5   1   vout_sel       VLOW          VIN   1.4
    MOKP     pfet_g5v0d10v5   hvp   0.42  4     1   VSS            power_ok      VIN   1.4
    MNAP1    pfet_g5v0d10v5   hvp   6     0.5   1   power_ok       RUNB          VIN   1.4
    MNAP2    pfet_g5v0d10v5   hvp   6     0.5   1   EN             RUNB          VIN   1.4
    MRUNP    pfet_g5v0d10v5   hvp   4     0.5   1   RUNB           RUN           VIN   1.4
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set edge      0.5
set spine_x   2.0
set row_x     16.0

# decoupling array, two rows of six 30 x 28 um units
set cdec_w       30
set cdec_l       28
set cdec_pitch_x 32.0
set cdec_pitch_y 30.0
set cdec_x       [expr {$row_x + 5.0 + 15.93}]
set cdec_y       [expr {2.0 + 14.2}]
set cdec_m3_x    15.93
set cdec_m3_y    14.2
set cdec_m4_left  -15.535
set cdec_m4_right 14.075
set cdec_m4_y     13.805
set cdec_top     [expr {$cdec_y + $cdec_pitch_y + $cdec_m3_y}]
set bar          [list [expr {$cdec_top + 0.6}] [expr {$cdec_top + 2.6}]]

# rows and channels from the bottom up: selector row, its channel, NMOS
# row, the shared logic channel, PMOS row
set switch_y     [expr {[lindex $bar 1] + 9.0}]
set track_space  1.0

# net, width
set tracks(switch) {
    VHIGH 1.5  VIN 1.5  VOUT 1.5  gate_vin 0.8  gate_vout 0.8
    compare_buf_b 0.4  vout_sel 0.4  RUNB 0.4  RUN 0.4  VSS 1.0
}
# NMOS nets at the bottom, PMOS nets at the top, and the comparator's
# own nodes in the middle, where their risers from both rows are shortest
set tracks(logic) {
    VSS 0.4  hyst_down 0.4  detect_stack 0.4  enable_stack 0.4  bias 0.4
    detect 0.4  EN 0.4  power_ok 0.4  compare_buf 0.4  diode_vin 0.4
    compare 0.4  compare_b 0.4  vout_sel 0.4  compare_buf_b 0.4  VLOW 0.4
    RUNB 0.4  RUN 0.4  VIN 0.4  hyst_up 0.4  detect_mid 0.4  VOUT 0.4  VHIGH 0.4
}

proc lay_tracks {channel bottom} {
    global tracks track track_width track_space
    set track($channel) {}
    set track_width($channel) {}
    set level $bottom
    foreach {net width} $tracks($channel) {
        set level [expr {$level + $width / 2.0}]
        dict set track($channel) $net $level
        dict set track_width($channel) $net $width
        set level [expr {$level + $width / 2.0 + $track_space}]
    }
    return [expr {$level - $track_space}]
}

set switch_channel [expr {$switch_y + 9.5}]
set switch_top     [lay_tracks switch $switch_channel]
set nmos_y         [expr {$switch_top + 5.0}]
set logic_channel  [expr {$nmos_y + 5.0}]
set logic_top      [lay_tracks logic $logic_channel]
set pmos_y         [expr {$logic_top + 8.5}]

# nets of both channels, joined by metal4 spines left of the rows
set spines {VIN VSS VHIGH VOUT RUNB RUN compare_buf_b vout_sel}
set ports  {VIN VSS VOUT EN VHIGH RUN RUNB VLOW}

# poly resistors: snake segments of 50 um, 0.48 um apart
set segment     50.0
set res_pitch   0.83
set res_w       0.35

load shrydo_start
snap internal

# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

set extent_switch [draw_row $row_switch switch 1 $row_x $switch_y]
set extent_nmos   [draw_row $row_nmos logic 1 $row_x $nmos_y]
set extent_pmos   [draw_row $row_pmos logic -1 $row_x $pmos_y]

set switch_ring [vhigh_well $extent_switch {MGVINP MCVIN MSVIN MSVOUT MCVOUT MGVOUTP} switch 1]
set pmos_ring   [vhigh_well $extent_pmos [dict keys $extent_pmos] logic -1]

# ----------------------------------------------------------------------
# Poly resistors
# ----------------------------------------------------------------------

# Magic extracts a snake of n segments of length l as n (l + 0.13) -
# 4.29 um, so 50 um segments give 2000.9 um for XRBIAS (40) and 1499.6 um
# for each detector resistor (30). A single strip of l = 45.84 um has the
# segments' outline and stands at each end of the group as a dummy.
set res_bottom [expr {$logic_top + 3.0}]
set res_y      [expr {$res_bottom + $segment / 2.0}]
set res_left   [expr {[lindex $pmos_ring 2] + 4.0}]

set dummy [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l 45.84 nx 1 guard 0 full_metal 1]

# name   segments  left net    right net
set resistors {
    RBIAS  40  bias        VIN
    RDET1  30  VIN         detect_mid
    RDET2  30  detect_mid  detect
}

set strip_x [expr {$res_left + $res_w / 2.0}]
place $dummy $strip_x $res_y
set dummy_x [list $strip_x]
foreach {name count left_net right_net} $resistors {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l $segment nx $count snake 1 guard 0 full_metal 1]
    set first [expr {$strip_x + $res_pitch}]
    set last  [expr {$first + ($count - 1) * $res_pitch}]
    place $cell [expr {($first + $last) / 2.0}] $res_y

    # terminals at the bottom of the first and last segment
    foreach {x net} [list $first $left_net $last $right_net] {
        set y [expr {$res_bottom + 1.08}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.8}] [expr {$x + 0.085}] [expr {$y + 0.8}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.86}] [expr {$x + 0.13}] [expr {$y + 0.86}]
        via1 $x $y
        riser $net logic $x $y m4
    }
    set strip_x $last
}
set strip_x [expr {$strip_x + $res_pitch}]
place $dummy $strip_x $res_y
lappend dummy_x $strip_x

# one ground ring around the group, and both dummies tied to it in li
set ring [list [expr {$res_left - 1.5}] [expr {$res_bottom - 1.5}] \
    [expr {$strip_x + $res_w / 2.0 + 1.5}] [expr {$res_bottom + $segment + 1.5}]]
outer_ring lv {*}$ring
lassign $ring left bottom right top
foreach x $dummy_x ring_x [list $left $right] {
    foreach y [list [expr {$res_bottom + 1.08}] [expr {$res_bottom + $segment - 1.08}]] {
        rect li $x [expr {$y - 0.5}] $ring_x [expr {$y + 0.5}]
    }
}
ring_tie VSS logic $left [expr {$left + 6.0}] $bottom m4

# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------

set cdec [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cdec_w l $cdec_l nx 1 ny 1]
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        place $cdec [expr {$cdec_x + $column * $cdec_pitch_x}] [expr {$cdec_y + $row * $cdec_pitch_y}]
    }
}
set cdec_left  [expr {$cdec_x - $cdec_m3_x}]
set cdec_right [expr {$cdec_x + 5 * $cdec_pitch_x + $cdec_m3_x}]

# bottom plates in one metal3 sheet with a tab on the left up to VIN
rect m3 [expr {$cdec_left - 4.0}] [expr {$cdec_y - $cdec_m3_y}] $cdec_right $cdec_top
rect via3 [expr {$cdec_left - 3.7}] [expr {$cdec_y - 10.0}] [expr {$cdec_left - 0.7}] [expr {$cdec_y + 40.0}]
rect m4 [expr {$cdec_left - 4.0}] [expr {$cdec_y - 10.3}] [expr {$cdec_left - 0.4}] [expr {$cdec_y + 40.3}]
m4_drop VIN switch [expr {$cdec_left - 2.2}] 1.8 [expr {$cdec_y + 40.0}]

# top plates: a metal4 strap per column into a bar, and a line from every
# column up to VHIGH
for {set column 0} {$column < 6} {incr column} {
    set x [expr {$cdec_x + $column * $cdec_pitch_x}]
    rect m4 [expr {$x + $cdec_m4_left}] [expr {$cdec_y - $cdec_m4_y}] [expr {$x + $cdec_m4_right}] [lindex $bar 1]
    m4_drop VHIGH switch [expr {$x - 0.73}] 1.0 [lindex $bar 0]
}
rect m4 [expr {$cdec_x + $cdec_m4_left}] [lindex $bar 0] \
    [expr {$cdec_x + 5 * $cdec_pitch_x + $cdec_m4_right}] [lindex $bar 1]

# reset-state capacitors right of the array
set crunb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10 nx 1 ny 1]
set crun  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5 nx 1 ny 1]
set crunb_x [expr {$cdec_right + 3.0 + 5.93}]
set crun_x  [expr {$crunb_x + 5.93 + 3.0 + 3.43}]
set small_y [expr {$cdec_top - 8.0}]
place $crunb $crunb_x $small_y
place $crun $crun_x $small_y
m4_drop RUNB switch [expr {$crunb_x - 0.73}] 0.3 [expr {$small_y + 4.0}]
m4_drop VIN switch [expr {$crunb_x + 5.67}] 0.3 [expr {$small_y + 4.8}]
m4_drop RUN switch [expr {$crun_x - 0.73}] 0.3 [expr {$small_y + 1.8}]
m4_drop VSS switch [expr {$crun_x + 3.17}] 0.3 [expr {$small_y + 2.3}]

# ----------------------------------------------------------------------
# Spines, tracks, ports and net names
# ----------------------------------------------------------------------

set index 0
foreach net $spines {
    set x [expr {$spine_x + $index * 1.4}]
    set low  [dict get $track(switch) $net]
    set high [dict get $track(logic) $net]
    rect m4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    via3 $x $low
    via3 $x $high
    lappend connections(switch,$net) $x
    lappend connections(logic,$net) $x
    incr index
}

set labelled {}
foreach channel {logic switch} {
    dict for {net y} $track($channel) {
        set half [expr {[dict get $track_width($channel) $net] / 2.0}]
        set xs $connections($channel,$net)
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set first [expr {$net ni $labelled}]
        if {$first && $net in $ports} {
            set left $edge
        }
        rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        if {!$first} continue
        lappend labelled $net
        box [grid $left]um [grid [expr {$y - $half}]]um [grid [expr {$left + 0.6}]]um [grid [expr {$y + $half}]]um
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
gds write build/gds/shrydo_start.gds
file mkdir build/lef
lef write build/lef/shrydo_start.lef -hide
quit -noprompt
