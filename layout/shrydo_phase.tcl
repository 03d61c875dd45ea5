# ----------------------------------------------------------------------
# shrydo_phase.tcl   phase generator layout from the kit's generators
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
    if {![dict exists $track($channel) $net]} {
        error "net $net has no track in channel $channel"
    }
    set top [dict get $track($channel) $net]
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    via2 $x $top
    lappend connections($channel,$net) $x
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
}

array set body {lvn VSS lvp VIN}

# space between the taps of two devices, and of an NMOS and a PMOS
set gap_same  1.0
set gap_other 1.4

# Inverter chain with each stage's NMOS and PMOS side by side, in
# alternating order, so that every inner node spans two devices
proc chain {prefix input output stages} {
    set devices {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set gate  $prefix.X[expr {$stage - 1}]
        set drain $prefix.X$stage
        if {$stage == 1} {
            set gate $input
        }
        if {$stage == $stages} {
            set drain $output
        }
        set n [list $prefix.XN$stage nfet_01v8 lvn 0.42 2 1 $gate $drain VSS]
        set p [list $prefix.XP$stage pfet_01v8 lvp 1    2 1 $gate $drain VIN]
        if {$stage % 2} {
            lappend devices {*}$n {*}$p
        } else {
            lappend devices {*}$p {*}$n
        }
    }
    return $devices
}

# Rows from the bottom. Widths are the schematic's total W, split evenly
# over nf fingers.
# name  generator  family  w  l  nf  gate  drain  source

# Clock inverter, then each delay with the NOR gate that it feeds, so
# that D1 and D2 stay short and both halves of the loop are drawn alike
set row(1) [list \
    XICKN     nfet_01v8      lvn 0.5 0.15 1 CLK  CLKB VSS \
    XICKP     pfet_01v8      lvp 1   0.15 1 CLK  CLKB VIN \
    {*}[chain XDL1 P1 D1 4] \
    XN2B      nfet_01v8      lvn 0.5 0.15 1 D1   P2   VSS \
    XN2A      nfet_01v8      lvn 0.5 0.15 1 CLKB P2   VSS \
    XP2B      pfet_01v8      lvp 2   0.15 1 D1   P2   N2 \
    XP2A      pfet_01v8      lvp 2   0.15 1 CLKB N2   VIN \
    {*}[chain XDL2 P2 D2 4] \
    XN1B      nfet_01v8      lvn 0.5 0.15 1 D2   P1   VSS \
    XN1A      nfet_01v8      lvn 0.5 0.15 1 CLK  P1   VSS \
    XP1B      pfet_01v8      lvp 2   0.15 1 D2   P1   N1 \
    XP1A      pfet_01v8      lvp 2   0.15 1 CLK  N1   VIN]

# both short delays, MBN's buffer and the A1 buffer
set row(2) [list \
    {*}[chain XDL3 P2 P2D 2] \
    {*}[chain XDL4 P1 P1D 2] \
    XB1.XN1H  nfet_01v8      lvn 1   0.15 1 D1   XB1.X1S VSS \
    XB1.XN1W  nfet_01v8      lvn 1   0.15 1 VLOW XB1.X1  XB1.X1S \
    XB1.XN1L  nfet_01v8      lvn 1   0.15 1 P1D  XB1.X1  VSS \
    XB1.XN1   nfet_01v8      lvn 1   0.15 1 P1   XB1.X1  VSS \
    XB1.XP1H  pfet_01v8      lvp 6   0.15 1 D1   XB1.X1  XB1.X1N \
    XB1.XP1W  pfet_01v8      lvp 6   0.15 1 VLOW XB1.X1  XB1.X1N \
    XB1.XP1L  pfet_01v8      lvp 6   0.15 1 P1D  XB1.X1N XB1.X1M \
    XB1.XP1   pfet_01v8      lvp 6   0.15 1 P1   XB1.X1M VIN \
    XB1.XP2   pfet_01v8_hvt  lvp 10  0.15 2 XB1.X1 GBN  VIN \
    XB1.XN2   nfet_01v8      lvn 4   0.15 1 XB1.X1 GBN  VSS \
    XB2.XN1   nfet_01v8      lvn 0.5 0.15 1 P1   XB2.X1  VSS \
    XB2.XN2   nfet_01v8      lvn 2   0.15 1 XB2.X1 A1   VSS \
    XB2.XP1   pfet_01v8      lvp 1   0.15 1 P1   XB2.X1  VIN \
    XB2.XP2   pfet_01v8      lvp 4   0.15 1 XB2.X1 A1   VIN]

# MBS and MBP drive with the A2 buffer's gate under D1, and the A2
# output stage last
set row(3) [list \
    XISN      nfet_01v8      lvn 0.5 0.15 1 SOFT  SOFTB VSS \
    XISL      nfet_01v8      lvn 0.5 0.15 1 VLOW  SOFTB VSS \
    XISP      pfet_01v8      lvp 2   0.15 1 SOFT  SOFTM VIN \
    XISQ      pfet_01v8      lvp 2   0.15 1 VLOW  SOFTB SOFTM \
    XG1P      pfet_01v8      lvp 1   0.15 1 P2    GX    VIN \
    XG2P      pfet_01v8      lvp 1   0.15 1 P2D   GX    VIN \
    XH1P      pfet_01v8      lvp 2   0.15 1 GX    GXB   VIN \
    XG2N      nfet_01v8      lvn 1   0.15 1 P2D   G1    VSS \
    XG1N      nfet_01v8      lvn 1   0.15 1 P2    GX    G1 \
    XH1N      nfet_01v8      lvn 1   0.15 1 GX    GXB   VSS \
    XB3.XN1H  nfet_01v8      lvn 1.5 0.15 1 D1    XB3.X1S XB3.X1T \
    XB3.XN1L  nfet_01v8      lvn 1.5 0.15 1 VLOW  XB3.X1  XB3.X1S \
    XB3.XN1E  nfet_01v8      lvn 1.5 0.15 1 P1B   XB3.X1T VSS \
    XB3.XN1   nfet_01v8      lvn 0.5 0.15 1 P2    XB3.X1  VSS \
    XB3.XP1H  pfet_01v8      lvp 2   0.15 1 D1    XB3.X1M VIN \
    XB3.XP1L  pfet_01v8      lvp 2   0.15 1 VLOW  XB3.X1M VIN \
    XB3.XP1E  pfet_01v8      lvp 2   0.15 1 P1B   XB3.X1M VIN \
    XB3.XP1   pfet_01v8      lvp 2   0.15 1 P2    XB3.X1  XB3.X1M \
    XIP1P     pfet_01v8      lvp 1   0.15 1 P1    P1B   VIN \
    XIP1N     nfet_01v8      lvn 0.5 0.15 1 P1    P1B   VSS \
    XM2N      nfet_01v8      lvn 1   0.15 1 SOFTB GM1   VSS \
    XM1N      nfet_01v8      lvn 1   0.15 1 GXB   GM    GM1 \
    XM1P      pfet_01v8      lvp 1   0.15 1 GXB   GM    VIN \
    XM2P      pfet_01v8      lvp 1   0.15 1 SOFTB GM    VIN \
    XE1P      pfet_01v8      lvp 8   0.15 1 GM    GY    VIN \
    XE1N      nfet_01v8      lvn 4   0.15 1 GM    GY    VSS \
    XS1N      nfet_01v8      lvn 1   0.15 1 GXB   GBS   VSS \
    XS1P      pfet_01v8      lvp 2   0.15 1 GXB   GBS   VIN \
    XE3P      pfet_01v8_hvt  lvp 20  0.15 4 GY    GBP   VIN \
    XE3N      nfet_01v8      lvn 8   0.15 2 GY    GBP   VSS \
    XB3.XN2   nfet_01v8      lvn 2   0.15 1 XB3.X1 A2   VSS \
    XB3.XP2   pfet_01v8      lvp 4   0.15 1 XB3.X1 A2   VIN]

# Geometry of a device about its centre: S/D pitch, tap half extents,
# gate pad offset, tap half width and well margin
proc outline {kind finger_w length nf} {
    global family
    lassign $family($kind) pad_offset tap_dx tap_dy tap_half well
    if {$length < 0.26 && $nf > 1} {
        set pitch 0.48
    } else {
        set pitch [expr {$length + 0.29}]
    }
    set tap_x [expr {$nf * $pitch / 2.0 + 0.145 + $tap_dx}]
    set tap_y [expr {$finger_w / 2.0 + $tap_dy}]
    return [list $pitch $tap_x $tap_y $pad_offset $tap_half $well]
}

# tallest tap half height of a row
proc row_half {devices} {
    set half 0
    foreach {name generator kind w length nf gate drain source} $devices {
        lassign [outline $kind [expr {double($w) / $nf}] $length $nf] - - tap_y
        set half [expr {max($half, $tap_y)}]
    }
    return $half
}

# Draws a row left to right from x_start and returns the tap extent of
# every device. Each device is centred on row_y with its fingers upright.
proc draw_row {devices channel x_start row_y} {
    global body gap_same gap_other
    set cursor $x_start
    set extent {}
    set previous ""
    foreach {name generator kind w length nf gate drain source} $devices {
        set finger_w [expr {double($w) / $nf}]
        lassign [outline $kind $finger_w $length $nf] pitch tap_x tap_y pad_offset tap_half well
        if {$previous == ""} {
            set gap 0
        } elseif {$previous == $kind} {
            set gap $gap_same
        } else {
            set gap $gap_other
        }
        set previous $kind

        set centre [expr {$cursor + $gap + $tap_x}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
            w $finger_w l $length nf $nf guard 1 full_metal 1]
        place $cell $centre $row_y
        set cursor [expr {$centre + $tap_x}]
        lappend extent $name [list [expr {$centre - $tap_x}] [expr {$row_y - $tap_y}] \
            [expr {$centre + $tap_x}] [expr {$row_y + $tap_y}] $well $kind]

        # source and drain columns, sources on even columns
        for {set column 0} {$column <= $nf} {incr column} {
            set x [expr {$centre + ($column - $nf / 2.0) * $pitch}]
            set net [expr {$column % 2 ? $drain : $source}]
            via1 $x $row_y
            riser $net $channel $x $row_y
        }

        # A long single finger rises from the middle of its top pad, which
        # keeps the gate bars off the slow delay nodes
        set pad_y [expr {$finger_w / 2.0 + $pad_offset}]
        if {$nf == 1 && $length > 1} {
            via1 $centre [expr {$row_y + $pad_y}]
            riser $gate $channel $centre [expr {$row_y + $pad_y}]
        } else {
            # gate pads at both ends, joined left of the ring
            set gate_x [expr {$centre - $tap_x - 0.6}]
            set last_x [expr {$centre + $nf * $pitch / 2.0}]
            rect m1 [expr {$gate_x - 0.13}] [expr {$row_y - $pad_y}] [expr {$gate_x + 0.13}] [expr {$row_y + $pad_y}]
            foreach bar_y [list [expr {$row_y - $pad_y}] [expr {$row_y + $pad_y}]] {
                rect m1 [expr {$gate_x - 0.13}] [expr {$bar_y - 0.115}] $last_x [expr {$bar_y + 0.115}]
            }
            via1 $gate_x [expr {$row_y + $pad_y}]
            riser $gate $channel $gate_x [expr {$row_y + $pad_y}]
        }

        # body ring
        set ring_x [expr {$tap_x - $tap_half}]
        set ring_y [expr {$tap_y - $tap_half}]
        ring_tie $body($kind) $channel [expr {$centre - $ring_x}] [expr {$centre + $ring_x}] [expr {$row_y + $ring_y}]
    }
    return $extent
}

# n-well over every run of neighbouring PMOS
proc row_wells {extent} {
    set run {}
    foreach {name box} [concat $extent {end {0 0 0 0 0 lvn}}] {
        if {[lindex $box 5] == "lvp"} {
            lappend run $box
            continue
        }
        if {[llength $run]} {
            set margin [lindex $run 0 4]
            rect nwell \
                [expr {[tcl::mathfunc::min {*}[lmap b $run {lindex $b 0}]] - $margin}] \
                [expr {[tcl::mathfunc::min {*}[lmap b $run {lindex $b 1}]] - $margin}] \
                [expr {[tcl::mathfunc::max {*}[lmap b $run {lindex $b 2}]] + $margin}] \
                [expr {[tcl::mathfunc::max {*}[lmap b $run {lindex $b 3}]] + $margin}]
            set run {}
        }
    }
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Tracks of each channel from its row upwards. Nets in one entry share a
# track and must not overlap along it. The inner nodes of the matched
# delays take the tracks nearest their row, with both copies on the same
# tracks. VIN and VSS are the top two tracks of every channel.
set tracks(1) {
    {XDL1.X1 XDL1.X3 XDL2.X1 XDL2.X3} {XDL1.X2 XDL2.X2} {D1 D2} {N1 N2}
    P2 P1 CLKB CLK
}
set tracks(2) {
    {XDL3.X1 XDL4.X1 D1} {P2D P1D} {XB1.X1S XB1.X1M XB2.X1} {P2 XB1.X1N}
    XB1.X1 P1 {VLOW A1} GBN
}
set tracks(3) {
    {P2D D1} {SOFTM G1 P1B GM1} {GX XB3.X1M GM} {XB3.X1S GY} {XB3.X1T P1}
    {SOFT XB3.X1} SOFTB GXB {P2 A2} {VLOW GBS} GBP
}
set supplies {VSS VIN}

set track_pitch  1.0
set track_half   0.2
set supply_half  0.3
set row_space    1.2
set edge_space   4.0

# ports at the left edge, outputs at the right edge that faces the core
set ports   {VIN VSS CLK SOFT VLOW GBN GBP GBS A1 A2}
set inputs  {VIN VSS CLK SOFT VLOW}
set port_channel {VIN 1 VSS 1 CLK 1 SOFT 3 VLOW 3 GBN 2 A1 2 GBS 3 GBP 3 A2 3}

load shrydo_phase
snap internal

# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

set y 1.0
foreach channel {1 2 3} {
    set half [row_half $row($channel)]
    set row_y [expr {$y + $half}]

    set track($channel) {}
    set index 0
    set slots($channel) [concat $tracks($channel) $supplies]
    set channel_y [expr {$row_y + $half + $row_space}]
    foreach slot $slots($channel) {
        foreach net $slot {
            dict set track($channel) $net [expr {$channel_y + $index * $track_pitch}]
        }
        incr index
    }
    set extent($channel) [draw_row $row($channel) $channel $edge_space $row_y]
    row_wells $extent($channel)
    set row_right($channel) [lindex [lindex $extent($channel) end] 2]
    set y [expr {$channel_y + ($index - 1) * $track_pitch + $supply_half + $row_space}]
}
set top_edge   [expr {$y - $row_space + 1.0}]
set right_edge [expr {[tcl::mathfunc::max $row_right(1) $row_right(2) $row_right(3)] + $edge_space}]

# ----------------------------------------------------------------------
# Joins between channels
# ----------------------------------------------------------------------

# Supplies on metal4 straps at both ends, through every channel
foreach {net x} [list VSS 1.0 VIN 2.6 VIN [expr {$right_edge - 2.6}] VSS [expr {$right_edge - 1.0}]] {
    set low  [dict get $track(1) $net]
    set high [dict get $track(3) $net]
    rect m4 [expr {$x - 0.5}] [expr {$low - 0.4}] [expr {$x + 0.5}] [expr {$high + 0.4}]
    foreach channel {1 2 3} {
        set track_y [dict get $track($channel) $net]
        foreach dx {-0.25 0.25} {
            via3 [expr {$x + $dx}] $track_y
        }
        lappend connections($channel,$net) $x
    }
}

# Signals on metal4 lines, each in the middle of its connections and
# moved right until it clears the lines already placed
set verticals {}
foreach net {P1 P2 D1 P2D VLOW} {
    set xs {}
    set channels {}
    foreach channel {1 2 3} {
        if {[info exists connections($channel,$net)]} {
            lappend xs {*}$connections($channel,$net)
            lappend channels $channel
        }
    }
    set x [expr {[tcl::mathfunc::round [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 * 5}]] / 5.0}]
    foreach other [lsort -real $verticals] {
        if {abs($other - $x) < 1.2} {
            set x [expr {$other + 1.2}]
        }
    }
    lappend verticals $x
    set low  [dict get $track([lindex $channels 0]) $net]
    set high [dict get $track([lindex $channels end]) $net]
    rect m4 [expr {$x - 0.3}] [expr {$low - 0.2}] [expr {$x + 0.3}] [expr {$high + 0.2}]
    foreach channel $channels {
        via3 $x [dict get $track($channel) $net]
        lappend connections($channel,$net) $x
    }
}

# ----------------------------------------------------------------------
# Tracks, ports and net names
# ----------------------------------------------------------------------

foreach channel {1 2 3} {
    foreach slot $slots($channel) {
        set spans {}
        foreach net $slot {
            if {![info exists connections($channel,$net)]} {
                error "net $net has a track but no connection in channel $channel"
            }
            set y  [dict get $track($channel) $net]
            set xs $connections($channel,$net)
            set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            set half  [expr {$net in $supplies ? $supply_half : $track_half}]
            set is_port [expr {$net in $ports && [dict get $port_channel $net] == $channel}]
            if {$net in $supplies} {
                set left  0
                set right $right_edge
            } elseif {$is_port && $net in $inputs} {
                set left 0
            } elseif {$is_port} {
                set right $right_edge
            }
            foreach span $spans {
                if {$left < [lindex $span 1] + 0.3 && $right > [lindex $span 0] - 0.3} {
                    error "nets of one track overlap in channel $channel: $slot"
                }
            }
            lappend spans [list $left $right]
            rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]

            # names of the top cell's own nets, ports at the block edge
            if {[string first . $net] >= 0} continue
            if {$is_port} {
                set label_x [expr {$net in $inputs ? 0 : $right_edge - 0.6}]
            } elseif {$net in $ports || ($net in $supplies && $channel != 1)} {
                continue
            } else {
                set label_x $left
            }
            box [grid $label_x]um [grid [expr {$y - $half}]]um [grid [expr {$label_x + 0.6}]]um [grid [expr {$y + $half}]]um
            label $net c m3
            if {$is_port} {
                port make [expr {[lsearch $ports $net] + 1}]
            }
        }
    }
}

puts "shrydo_phase: [format %.2f $right_edge] x [format %.2f $top_edge] um"

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

file mkdir build/gds
gds write build/gds/shrydo_phase.gds
file mkdir build/lef
lef write build/lef/shrydo_phase.lef -hide
quit -noprompt
