* ----------------------------------------------------------------------
* shrydo_boost.spice   bootstrapped gate drivers of the top switches
* ----------------------------------------------------------------------

.subckt shrydo_boost VIN VSS VHIGH RUN RUNB A1 A2 GTN GTP

* ----------------------------------------------------------------------
* MTN channel: GTN swings VIN to about 1.9 VIN from its own capacitor
* ----------------------------------------------------------------------

* kick drivers, DA = A1 AND RUN, DB = NOT A1
* DA stays low while RUN is low, so CBA rests with VIN across it and the
* first GTN edge after enable goes up. Ungated, the first falling kick
* took GTN from its floating level to -0.71 V.
XIA1N1 A1B A1 A1S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
XIA1N2 A1S RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
XIA1P1 A1B A1 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA1P2 A1B RUN VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* DA pushes the 0.37 pF MTN gate through CBA in well under 1 ns
XIDAN DA A1B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.6 ps=21.2
XIDAP DA A1B VIN VIN sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=20.6 ps=30.9
* DB only kicks MA's gate
XIDBN DB A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDBP DB A1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bootstrap capacitors, top plate on the boosted node
* CBA: 15 x the 0.37 pF MTN gate, so GTN reaches over 1.9 VIN after sharing
XCBA GTN DA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* CBB: 10 x the gate of MA
XCBB BB DB sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1

* cross-coupled recharge to VIN, each gated by the other boosted node
* MA: refills GTN to VIN within the 5 ns dead time
XMA GTN BB VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.16 ps=22.32
* MB: refills BB, small load
XMB BB GTN VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle hold of both boosted nodes while RUN is low
* Natives pass VIN less about 0.45 V of body-raised threshold, and are
* off with RUNB at VSS, because their source then sits at VIN.
XHA GTN RUNB VIN VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHB BB RUNB VIN VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* MTP channel: GTP swings 0 to VHIGH, low while A2 is high
* ----------------------------------------------------------------------

* A2 complement for the latch. Kept weak, because a fast A2B edge lifts
* LB above VHIGH through ML2's gate-drain capacitance before ML2 pulls
* it down, and the 1 um pull-up cannot hold it.
XIA2N A2B A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA2P A2B A2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch pull-downs: gate at VIN against 5 V thresholds near 0.9 V at ss_cold
XML1 LA A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XML2 LB A2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* latch loads: weak enough for the pull-downs to win at ss_cold
XMP1 LA LB VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 LB LA VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LA charge cancel
* When A2 falls, ML1's gate charge kicked the floating LA to -0.37 V
* before MP1 turned on. A half-size dummy on LA, driven by a fast copy
* of A2B, puts the same charge back at the same edge.
XIA2FN A2F A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA2FP A2F A2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD LA A2F LA VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VHIGH buffer, LA is low while A2 is high; GTP = LA after two stages
XMB1N LC LA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1P LC LA VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* last stage: 0.39 pF of MTP gate in about 0.9 ns from a 1.6 V VHIGH
XMB2N GTP LC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.6 ps=21.2
XMB2P GTP LC VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7

.ends shrydo_boost
