# ----------------------------------------------------------------------
# shrydo_vco.tcl   ring VCO layout from the kit's generators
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

proc place {cell x y {orientation 0}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell $orientation child 0 0
}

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

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# every connection lands on its net's track in a channel above or below
proc riser {net channel x y} {
    global track connections
    set end [dict get $track($channel) $net]
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
    via2 $x $end
    lappend connections($channel,$net) $x
}

# tap strip with its li, mcon and metal1, joined to a track at its left end
proc tap_strip {kind net channel x1 x2 y} {
    if {$kind == "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    via1 [expr {$x1 + 0.13}] $y
    riser $net $channel [expr {$x1 + 0.13}] $y
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# Offsets of the kit's generator with guard 0: diffusion centre above the
# cell origin when the gate pad is at the bottom, and the pad centre
# beyond the channel end
array set family {
    n  {0.155 0.275}
    p  {0.18  0.32}
}

proc kind_of {generator} {
    return [expr {[string index $generator 0] == "p" ? "p" : "n"}]
}

proc cell_of {generator w l nf pad} {
    global cells
    set key "$generator $w $l $nf $pad"
    if {![info exists cells($key)]} {
        set top [expr {$pad == "top"}]
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
            w $w l $l nf $nf guard 0 full_metal 1 topc $top botc [expr {1 - $top}]]
    }
    return $cells($key)
}

# Draws one device centred on its diffusion. A net written as -NAME is
# joined locally by the caller and gets no riser; source and drain
# columns alternate from the left, sources first. Returns the left and
# right extent and the x of every column.
proc device {generator w l nf x y pad gate drain source channel} {
    global family
    lassign $family([kind_of $generator]) shift pad_offset
    set sign [expr {$pad == "top" ? 1 : -1}]
    place [cell_of $generator $w $l $nf $pad] $x [expr {$y + $sign * $shift}]

    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set column 0} {$column <= $nf} {incr column} {
        set column_x [expr {$x + ($column - $nf / 2.0) * $pitch}]
        lappend columns $column_x
        set net [expr {$column % 2 ? $drain : $source}]
        if {[string index $net 0] != "-"} {
            via1 $column_x $y
            riser $net $channel $column_x $y
        }
    }

    set diff_half [expr {$nf * $pitch / 2.0 + 0.145}]
    set left [expr {$x - $diff_half}]
    if {[string index $gate 0] != "-"} {
        # Short gates take their via over a column joined locally, or
        # left of the device, to clear the source and drain risers
        if {$l >= 0.7} {
            set gate_x $x
        } elseif {[string index $drain 0] == "-"} {
            set gate_x [lindex $columns 1]
        } elseif {[string index $source 0] == "-"} {
            set gate_x [lindex $columns 0]
        } else {
            set gate_x [expr {[lindex $columns 0] - 0.62}]
            set left [expr {$gate_x - 0.13}]
        }
        set pad_y [expr {$y + $sign * ($w / 2.0 + $pad_offset)}]
        rect m1 [expr {min($gate_x - 0.13, $x - 0.145)}] [expr {$pad_y - 0.115}] \
            [expr {max($gate_x + 0.13, $x + 0.145)}] [expr {$pad_y + 0.115}]
        set via_y [expr {$pad_y + $sign * 0.06}]
        via1 $gate_x $via_y
        riser $gate $channel $gate_x $via_y
    }
    return [list $left [expr {$x + $diff_half}] $columns]
}

# Draws a row left to right from x_start and returns its right end. A
# short device with both columns on risers has its gate via on its left.
proc draw_row {devices channel x_start y pad} {
    set cursor $x_start
    foreach {name generator w l gate drain source} $devices {
        set reach [expr {$l / 2.0 + 0.29}]
        if {$l < 0.7 && [string index $drain 0] != "-" && [string index $source 0] != "-"} {
            set reach [expr {$l / 2.0 + 0.895}]
        }
        set x [expr {$cursor + 0.45 + $reach}]
        lassign [device $generator $w $l 1 $x $y $pad $gate $drain $source $channel] left right
        set cursor $right
    }
    return $cursor
}

# ----------------------------------------------------------------------
# Netlist groups
# ----------------------------------------------------------------------

# name  generator  w  l  gate  drain  source
set row_p {
    xenbarp     pfet_01v8  1     0.3   EN      en_bar  VIN
    xenbufp     pfet_01v8  4     0.3   en_bar  en_buf  VIN
    xresswitch  pfet_01v8  1     0.3   en_bar  res_top VIN
    xrefp       pfet_01v8  0.5   4     ref_b   ref_b   res_top
}
for {set k 0} {$k < 5} {incr k} {
    lappend row_p xbarp$k pfet_01v8 0.42 0.15 T$k T${k}_bar VIN
}
lappend row_p xdumpdiode pfet_01v8 1 2 dump dump VIN
for {set k 1} {$k <= 4} {incr k} {
    lappend row_p xpdiode$k pfet_01v8 1 2 pgate pgate VIN
}
for {set k 1} {$k <= 4} {incr k} {
    lappend row_p xnfeed$k pfet_01v8 1 2 pgate ngate VIN
}
lappend row_p xbuf3p pfet_01v8 1 0.15 buf2 CLK VIN xbuf2p pfet_01v8 0.42 0.15 buf1 buf2 VIN

set row_n {
    xenbarn     nfet_01v8  0.5   0.3   EN      en_bar  VSS
    xenbufn     nfet_01v8  2     0.3   en_bar  en_buf  VSS
    xgateoff    nfet_01v8  0.42  0.3   en_bar  gate    VSS
    xdacswitch  nfet_01v8  1     0.15  EN      pgate   dac
}
for {set k 0} {$k < 5} {incr k} {
    lappend row_n xbarn$k nfet_01v8 0.42 0.15 T$k T${k}_bar VSS
    lappend row_n xswitch$k nfet_01v8 0.42 0.15 T$k dac bit$k
    lappend row_n xdump$k nfet_01v8 0.42 0.15 T${k}_bar dump bit$k
}
for {set k 1} {$k <= 4} {incr k} {
    lappend row_n xndiode$k nfet_01v8 1 2 ngate ngate VSS
}
lappend row_n xbuf3n nfet_01v8 0.5 0.15 buf2 CLK VSS xbuf2n nfet_01v8 0.42 0.15 buf1 buf2 VSS

# DAC order: one base unit and bit 0 on either side of the centre, the
# other 44 base units and bits 1 to 4 mirrored about it. Each side is filled
# from the centre outwards, each step taking the group furthest behind
# its share, so every bit is spread evenly along the row.
set base_units 45
set side_counts [list base [expr {($base_units - 1) / 2}] bit1 1 bit2 2 bit3 4 bit4 8]
set side_total [expr {($base_units - 1) / 2 + 15}]
set side {}
foreach {group count} $side_counts {
    set placed($group) 0
}
for {set step 1} {$step <= $side_total} {incr step} {
    set best ""
    set best_lag -1e9
    foreach {group count} $side_counts {
        set lag [expr {$count * $step / double($side_total) - $placed($group)}]
        if {$lag > $best_lag + 1e-9} {
            set best $group
            set best_lag $lag
        }
    }
    incr placed($best)
    lappend side $best
}
set dac_order [concat dummy [lreverse $side] base bit0 $side dummy]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set track_pitch 0.8
set channel_nets(dac) {VSS gate dac bit0 bit1 bit2 bit3 bit4}
set channel_nets(n) {VSS EN T0 T1 T2 T3 T4 CLK en_bar en_buf gate pgate ngate dac dump buf1 buf2 \
    T0_bar T1_bar T2_bar T3_bar T4_bar bit0 bit1 bit2 bit3 bit4 res_top ref_b}
set channel_nets(p) {VIN EN T0 T1 T2 T3 T4 CLK en_bar en_buf res_top ref_b pgate ngate dump buf1 buf2 \
    T0_bar T1_bar T2_bar T3_bar T4_bar}

# DAC row, its taps and channel
set dac_y      6.0
set dac_w      8
set bar_y      [expr {$dac_y - $dac_w / 2.0 - 0.275}]
set dac_tap_lo [expr {$bar_y - 0.65}]
set dac_tap_hi [expr {$dac_y + $dac_w / 2.0 + 0.9}]
set channel_y(dac) [expr {$dac_tap_hi + 1.25}]

proc channel_top {name} {
    global channel_y channel_nets track_pitch
    return [expr {$channel_y($name) + ([llength $channel_nets($name)] - 1) * $track_pitch}]
}

# small device rows about the ring's NMOS row; the ring's PMOS row sits
# lower than the others so that its gate and drain spines stay short
set channel_y(n) [expr {[channel_top dac] + 1.2}]
set ring_n_y   [expr {[channel_top n] + 4.3}]
set ring_p_y   [expr {$ring_n_y + 3.7}]
set row_n_y    $ring_n_y
set row_p_y    [expr {$ring_n_y + 4.5}]
set lower_y    [expr {$ring_n_y - 1.8}]
set upper_y    [expr {$ring_p_y + 1.8}]
set ptap_y     [expr {$ring_n_y - 3.2}]
set ntap_y     [expr {$ring_n_y + 7.45}]
set well_lo    [expr {$ring_n_y + 2.2}]
set channel_y(p)   [expr {$ntap_y + 1.05}]

# ring lanes between the NMOS and PMOS rows, and the stage pitch
set lane_y     [list [expr {$ring_n_y + 1.0}] [expr {$ring_n_y + 1.8}] [expr {$ring_n_y + 2.6}]]
set stage_pitch 3.4
set stage_order {1 5 2 4 3}

foreach name {dac n p} {
    set track($name) {}
    set index 0
    foreach net $channel_nets($name) {
        dict set track($name) $net [expr {$channel_y($name) + $index * $track_pitch}]
        incr index
    }
}

# join columns at the left, one for each net on more than one channel
set join_x 1.0
set joined {}
foreach net [lsort -unique [concat $channel_nets(dac) $channel_nets(n) $channel_nets(p)]] {
    set count 0
    foreach name {dac n p} {
        if {$net in $channel_nets($name)} {incr count}
    }
    if {$count > 1} {
        dict set joined $net $join_x
        set join_x [expr {$join_x + 0.6}]
    }
}
set x_left [expr {$join_x + 2.0}]

load shrydo_vco
snap internal

# ----------------------------------------------------------------------
# DAC row
# ----------------------------------------------------------------------

set diode_nf    16
set diode_half  [expr {$diode_nf * 0.79 / 2.0 + 0.145}]
set unit_pitch  3.0
set dac_left    [expr {$x_left + 1.0}]

# diode halves outside the dummies, drains and gates on the gate line
set diode_left_x [expr {$dac_left + $diode_half}]
device nfet_01v8 8 0.5 $diode_nf $diode_left_x $dac_y bottom -gate gate VSS dac
set unit_x [expr {$diode_left_x + $diode_half + 0.5 + 1.29}]

set index 0
foreach group $dac_order {
    if {$group == "dummy"} {
        # all terminals on VSS, gate pad at the top, clear of the gate line
        lassign [device nfet_01v8 $dac_w 2 1 $unit_x $dac_y top -VSS -VSS VSS dac] - - columns
        set pad_top [expr {$dac_y + $dac_w / 2.0 + 0.275 + 0.115}]
        rect m1 [expr {[lindex $columns 0] - 0.115}] [expr {$dac_y + $dac_w / 2.0 - 0.3}] \
            [expr {[lindex $columns 1] + 0.115}] $pad_top
    } else {
        set net [expr {$group == "base" ? "dac" : $group}]
        device nfet_01v8 $dac_w 2 1 $unit_x $dac_y bottom -gate $net VSS dac
    }
    set unit_x [expr {$unit_x + $unit_pitch}]
}
set diode_right_x [expr {$unit_x - $unit_pitch + 1.29 + 0.5 + $diode_half}]
device nfet_01v8 8 0.5 $diode_nf $diode_right_x $dac_y bottom -gate gate VSS dac
set dac_right [expr {$diode_right_x + $diode_half}]

# gate line along the pads, up to its track at the right end
rect m1 [expr {$dac_left - 0.2}] [expr {$bar_y - 0.115}] [expr {$dac_right + 0.73}] [expr {$bar_y + 0.115}]
via1 [expr {$dac_right + 0.6}] $bar_y
riser gate dac [expr {$dac_right + 0.6}] $bar_y

tap_strip p VSS dac [expr {$dac_left - 1.5}] [expr {$dac_right + 1.0}] $dac_tap_lo
tap_strip p VSS dac [expr {$dac_left - 0.9}] [expr {$dac_right + 1.0}] $dac_tap_hi

# ----------------------------------------------------------------------
# Small device rows
# ----------------------------------------------------------------------

set row_left [expr {$x_left + 1.0}]
set p_right [draw_row $row_p p $row_left $row_p_y top]
set n_right [draw_row $row_n n $row_left $row_n_y bottom]

# ----------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------

# Stages run in the order 1 5 2 4 3 after the buffer's first inverter,
# so no ring node spans more than two stage pitches. Each stage has its
# inverter pair facing the lanes, the starving mirrors above and below
# it and its hold switch beside it; gates and drains come down li spines
# to the lanes.
set buffer_x [expr {max($p_right, $n_right) + 2.0}]
set position 1
foreach stage $stage_order {
    set stage_x($stage) [expr {$buffer_x + $position * $stage_pitch}]
    incr position
}

# buffer's first inverter, gates on ring5
device pfet_01v8 0.58 0.15 1 $buffer_x $ring_p_y bottom -ring5 buf1 VIN p
device nfet_01v8 0.42 0.5 1 $buffer_x $ring_n_y top -ring5 buf1 VSS n
set gate_spine(buffer) $buffer_x
set spine_lo(buffer) [expr {$ring_n_y + 0.21 + 0.275}]
set spine_hi(buffer) [expr {$ring_p_y - 0.29 - 0.32}]

foreach stage {1 2 3 4 5} {
    set x $stage_x($stage)
    set input ring[expr {($stage + 3) % 5 + 1}]
    set output ring$stage

    device pfet_01v8 0.7 0.15 1 $x $ring_p_y bottom -$input -$output -up$stage p
    device nfet_01v8_lvt 0.7 0.7 1 $x $ring_n_y top -$input -$output -down$stage n

    # mirrors above and below, their drains jogged over to the switches'
    # sources clear of the hold switch's gate
    device pfet_01v8 1 2 1 [expr {$x - 0.2}] $upper_y top pgate -up$stage VIN p
    set jog [expr {$ring_p_y + 1.05}]
    rect m1 [expr {$x - 0.335}] $ring_p_y [expr {$x - 0.105}] $jog
    rect m1 [expr {$x - 0.335}] [expr {$jog - 0.115}] [expr {$x + 1.06}] [expr {$jog + 0.115}]
    rect m1 [expr {$x + 0.83}] $jog [expr {$x + 1.06}] $upper_y
    device nfet_01v8 1 2 1 [expr {$x - 0.2}] $lower_y bottom ngate -down$stage VSS n
    set jog [expr {$ring_n_y - 1.05}]
    rect m1 [expr {$x - 0.61}] $ring_n_y [expr {$x - 0.38}] $jog
    rect m1 [expr {$x - 0.61}] [expr {$jog - 0.115}] [expr {$x + 1.06}] [expr {$jog + 0.115}]
    rect m1 [expr {$x + 0.83}] $jog [expr {$x + 1.06}] $lower_y

    # hold switch, whose drain column doubles as the drain spine
    set spine [expr {$x + 1.06}]
    if {$stage % 2} {
        device pfet_01v8 0.42 0.15 1 [expr {$x + 1.28}] $ring_p_y top EN VIN -$output p
    } else {
        device nfet_01v8 0.42 0.15 1 [expr {$x + 1.28}] $ring_n_y bottom en_bar VSS -$output n
    }
    # straps to the spine, reaching past its contact where no hold
    # switch's column covers it
    set p_end [expr {$spine + ($stage % 2 ? 0.115 : 0.175)}]
    set n_end [expr {$spine + ($stage % 2 ? 0.175 : 0.115)}]
    rect m1 [expr {$x + 0.105}] [expr {$ring_p_y - 0.115}] $p_end [expr {$ring_p_y + 0.115}]
    rect m1 [expr {$x + 0.38}] [expr {$ring_n_y - 0.115}] $n_end [expr {$ring_n_y + 0.115}]
    rect li [expr {$spine - 0.085}] [expr {$ring_n_y - 0.085}] [expr {$spine + 0.085}] [expr {$ring_p_y + 0.085}]
    mcon $spine $ring_n_y
    mcon $spine $ring_p_y
    set drain_spine($output) $spine

    set gate_spine($stage) $x
    set spine_lo($stage) [expr {$ring_n_y + 0.35 + 0.275}]
    set spine_hi($stage) [expr {$ring_p_y - 0.35 - 0.32}]
}

# gate spines from the NMOS pad to the PMOS pad, whose metal1 is widened
# to the minimum area
foreach key [array names gate_spine] {
    set x $gate_spine($key)
    rect m1 [expr {$x - 0.185}] [expr {$spine_hi($key) - 0.115}] [expr {$x + 0.185}] [expr {$spine_hi($key) + 0.115}]
    rect li [expr {$x - 0.085}] [expr {$spine_lo($key) - 0.085}] [expr {$x + 0.085}] [expr {$spine_hi($key) + 0.085}]
}

# lanes: each joins one drain spine to the gate spines that it drives
set lane_of {ring5 0 ring2 0 ring1 1 ring3 1 ring4 2}
foreach {net lane} $lane_of {
    set stage [string index $net end]
    set next [expr {$stage % 5 + 1}]
    set points [list $drain_spine($net) $gate_spine($next)]
    if {$net == "ring5"} {
        lappend points $gate_spine(buffer)
    }
    set y [lindex $lane_y $lane]
    set lo [tcl::mathfunc::min {*}$points]
    set hi [tcl::mathfunc::max {*}$points]
    rect m1 $lo [expr {$y - 0.07}] $hi [expr {$y + 0.07}]
    foreach x $points {
        rect m1 [expr {$x - 0.185}] [expr {$y - 0.115}] [expr {$x + 0.185}] [expr {$y + 0.115}]
        mcon $x $y
    }
    box [grid [expr {$lo - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$lo + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c m1
}
set ring_right [expr {$stage_x(3) + 2.2}]

# ----------------------------------------------------------------------
# Wells and taps of the small rows
# ----------------------------------------------------------------------

rect nwell [expr {$row_left - 1.4}] $well_lo [expr {$ring_right + 1.2}] [expr {$ntap_y + 0.085 + 0.3}]
tap_strip n VIN p [expr {$row_left - 0.9}] [expr {$ring_right + 0.5}] $ntap_y
tap_strip p VSS n [expr {$row_left - 0.9}] [expr {$ring_right + 0.5}] $ptap_y

# ----------------------------------------------------------------------
# Reference resistors
# ----------------------------------------------------------------------

# One group of strips at the generator's 1.17 um pitch, with a dummy
# strip at each end. The generator's l is one segment, and Magic extracts
# the snake as nx segments with nothing for the bends, so a segment is
# L / nx long.
set strip_pitch 1.17
set resa_nx 15
set resb_nx 10
set resa_l [expr {1470.0 / $resa_nx}]
set resb_l [expr {960.0 / $resb_nx}]
set res_x [expr {$ring_right + 56.0}]
set top_region [expr {[channel_top n] + 1.5}]
set ring_lo [expr {$top_region + 0.5}]
set strip0 [expr {$ring_lo + 1.6}]

proc res_cell {l nx} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        l $l nx $nx snake 1 guard 0 full_metal 1]
}

# strips, bottom up: dummy, xresb, xresa, dummy
set first 0
foreach {l nx} [list $resb_l 1 $resb_l $resb_nx $resa_l $resa_nx $resa_l 1] {
    place [res_cell $l $nx] $res_x [expr {$strip0 + ($first + ($nx - 1) / 2.0) * $strip_pitch}] 90
    set first [expr {$first + $nx}]
}
set strips $first
set ring_hi [expr {$strip0 + ($strips - 1) * $strip_pitch + 1.6}]
set ring_half 52.8

# terminal: li head to metal1 and down to a track
proc terminal {net x y via_x} {
    rect mcon [expr {$x - 0.8}] [expr {$y - 0.085}] [expr {$x + 0.8}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.85}] [expr {$y - 0.145}] [expr {$x + 0.85}] [expr {$y + 0.145}]
    via1 $via_x $y
    riser $net n $via_x $y
}

set resb_head [expr {$res_x - ($resb_l / 2.0 + 0.26)}]
terminal ref_b [expr {$resb_head}] [expr {$strip0 + 1 * $strip_pitch}] [expr {$resb_head + 0.6}]
terminal gate  [expr {$resb_head}] [expr {$strip0 + 10 * $strip_pitch}] [expr {$resb_head - 0.6}]
set resa_head [expr {$resa_l / 2.0 + 1.6}]
terminal gate    [expr {$res_x + $resa_head}] [expr {$strip0 + 11 * $strip_pitch}] [expr {$res_x + $resa_head}]
terminal res_top [expr {$res_x - $resa_head}] [expr {$strip0 + 25 * $strip_pitch}] [expr {$res_x - $resa_head}]

# dummy heads to the guard ring in li
foreach {l strip} [list $resb_l 0 $resa_l [expr {$strips - 1}]] {
    set y [expr {$strip0 + $strip * $strip_pitch}]
    set head [expr {$l / 2.0 + 1.6}]
    rect li [expr {$res_x - $ring_half}] [expr {$y - 0.345}] [expr {$res_x - $head + 1.0}] [expr {$y + 0.345}]
    rect li [expr {$res_x + $head - 1.0}] [expr {$y - 0.345}] [expr {$res_x + $ring_half}] [expr {$y + 0.345}]
}

# shared guard ring, tied along its bottom side
set left  [expr {$res_x - $ring_half}]
set right [expr {$res_x + $ring_half}]
box [grid $left]um [grid $ring_lo]um [grid $right]um [grid $ring_hi]um
sky130::subconn_guard_draw
rect mcon [expr {$left + 0.4}] [expr {$ring_lo - 0.085}] [expr {$right - 0.4}] [expr {$ring_lo + 0.085}]
rect m1 [expr {$left - 0.2}] [expr {$ring_lo - 0.115}] [expr {$right - 0.34}] [expr {$ring_lo + 0.115}]
via1 [expr {$left - 0.07}] $ring_lo
riser VSS n [expr {$left - 0.07}] $ring_lo

# ----------------------------------------------------------------------
# Kick capacitors
# ----------------------------------------------------------------------

# name  side  top plate  bottom plate
set kicks {
    xkick1  14.5  en_buf  gate
    xkick2  14.5  en_buf  gate
    xkickp  11.5  en_bar  pgate
    xkickn  6     en_buf  ngate
}
set cap_x [expr {$right + 3.0}]
set plate_lo [expr {$top_region + 1.6}]
foreach {name side top_net bottom_net} $kicks {
    set half [expr {$side / 2.0}]
    set cx [expr {$cap_x + $half + 0.93}]
    set cy [expr {$plate_lo + $half + 0.2}]
    place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1] $cx $cy
    set tab_y [expr {$plate_lo - 1.8}]

    # top plate: metal4 tab down past the bottom plate
    set tab_x [expr {$cx - $half - 0.535}]
    rect m4 $tab_x [expr {$cy - $half + 0.7}] [expr {$tab_x + 0.8}] [expr {$tab_y - 0.25}]
    via3 [expr {$tab_x + 0.4}] $tab_y
    via2 [expr {$tab_x + 0.4}] $tab_y
    rect m3 [expr {$tab_x + 0.1}] [expr {$tab_y - 0.3}] [expr {$tab_x + 0.7}] [expr {$tab_y + 0.3}]
    riser $top_net n [expr {$tab_x + 0.4}] $tab_y

    # bottom plate: metal3 tab
    set plate_right [expr {$cx + $half + 0.93}]
    rect m3 [expr {$plate_right - 0.9}] [expr {$plate_lo + 0.1}] $plate_right [expr {$tab_y - 0.25}]
    via2 [expr {$plate_right - 0.45}] $tab_y
    riser $bottom_net n [expr {$plate_right - 0.45}] $tab_y

    set cap_x [expr {$plate_right + 2.0}]
}

# ----------------------------------------------------------------------
# Tracks, joins and ports
# ----------------------------------------------------------------------

set ports {VIN VSS EN T4 T3 T2 T1 T0 CLK}
set labelled {}
foreach name {dac n p} {
    dict for {net y} $track($name) {
        if {![info exists connections($name,$net)]} {
            puts stderr "channel $name has no connection on $net"
            continue
        }
        set xs $connections($name,$net)
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $joined $net]} {
            set x [dict get $joined $net]
            set lo [expr {min($lo, $x - 0.3)}]
            lappend join_y($net) $y
            via2 $x $y
        }
        if {$net in $ports && $net ni $labelled} {
            set lo 0
        }
        rect m3 $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
        if {$net ni $labelled} {
            box [grid $lo]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.6}]]um [grid [expr {$y + 0.2}]]um
            label $net c m3
            if {$net in $ports} {
                port make [expr {[lsearch $ports $net] + 1}]
            }
            lappend labelled $net
        }
    }
}
dict for {net x} $joined {
    set ys $join_y($net)
    rect m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

file mkdir build/gds
gds write build/gds/shrydo_vco.gds
file mkdir build/lef
lef write build/lef/shrydo_vco.lef -hide
quit -noprompt
