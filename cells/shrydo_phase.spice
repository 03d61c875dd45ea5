* ----------------------------------------------------------------------
* shrydo_phase.spice   non-overlapping two-phase generator and drivers
* ----------------------------------------------------------------------

.subckt shrydo_phase VIN VSS CLK SOFT VLOW GBN GBP GBS A1 A2

* ----------------------------------------------------------------------
* Non-overlap core, phase 1 while CLK is low
* ----------------------------------------------------------------------

* clock inverter, minimum load on the VCO
XICKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XICKP CLKB CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P1 = NOR(CLK, D2), series PMOS at 4 x the NMOS for equal edges
XN1A P1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN1B P1 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1A N1 CLK VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B P1 D2 N1 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* P2 = NOR(CLKB, D1), same sizes
XN2A P2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN2B P2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP2A N2 CLKB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B P2 D1 N2 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dead-time delays, four inverters of L = 2 um each
XDL1 P1 D1 VIN VSS shrydo_phase_delay
XDL2 P2 D2 VIN VSS shrydo_phase_delay

* ----------------------------------------------------------------------
* Phase 1 outputs: MBN gate and the booster's MTN channel
* ----------------------------------------------------------------------

* MBN opens two slow stages after P1 falls, behind MTN. Opened first,
* it left both plates floating when MTN's channel charge arrived, and
* BOT fell to -0.31 V in every dead time. While VOUT is below VIN it
* stays closed until D1 falls and releases P2, so TOP has settled onto
* VOUT through the early MTP before BOT is let go. D1 is low after
* phase 2, so the hold never meets MBS or MBP.
XDL4 P1 P1D VIN VSS shrydo_phase_short
XB1 P1 P1D VLOW D1 GBN VIN VSS shrydo_phase_buf_mbn
XB2 P1 A1 VIN VSS shrydo_phase_buf_small

* ----------------------------------------------------------------------
* Phase 2 outputs: the booster's MTP channel, then MBS and MBP
* ----------------------------------------------------------------------

* While VOUT is below VIN, A2 also covers the dead time after phase 1
* (D1 high, P1 low), so MTP closes as phase 1 ends and holds TOP at VOUT
* while MBN still holds BOT. Closed at the start of phase 2 instead, it
* pulled the floating plates down towards VOUT, and BOT fell to -0.41 V
* at the first cycles of the ff_hot supply ramp. MTP still opens as P2
* falls.
XIP1N P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIP1P P1B P1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 P2 VLOW D1 P1B A2 VIN VSS shrydo_phase_buf_a2

* MBP closes a two-stage delay after A2 rises, so MTP closes first,
* and opens as soon as P2 falls; minimum NAND into one inverter
XDL3 P2 P2D VIN VSS shrydo_phase_short
XG1N GX P2 G1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N G1 P2D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1P GX P2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2P GX P2D VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GX low means MBP on, inverter sized for two gate loads
XH1N GXB GX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1P GXB GX VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* soft switch MBS follows every phase 2, about 50 fF of gate and strap
XS1N GBS GXB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P GBS GXB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MBP is held open while SOFT or VLOW is high, GM = NAND(GXB, SOFTB),
* minimum. With VOUT below VIN after an overload, MBP would drive a
* transfer of about 90 mA, so MBS carries it as during SOFT.
XM1N GM GXB GM1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2N GM1 SOFTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1P GM GXB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2P GM SOFTB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISN SOFTB SOFT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XISL SOFTB VLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XISP SOFTM SOFT VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XISQ SOFTB VLOW SOFTM VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two stages to MBP's gate, fan-out of about 4
XE1N GY GM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE1P GY GM VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.38 pF of MBP gate in about 0.5 ns each way
XE3P GBP GY VIN VIN sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=20.6 ps=30.9
XE3N GBP GY VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.6 ps=17.2

.ends shrydo_phase

* ----------------------------------------------------------------------
* Delay of four long-channel inverters, non-inverting
* ----------------------------------------------------------------------

.subckt shrydo_phase_delay IN OUT VIN VSS
* L = 2 um sets about 1 ns a stage at tt
XN1 X1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 X1 IN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 X2 X1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 X3 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 X3 X2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 OUT X3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 OUT X3 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrydo_phase_delay

* ----------------------------------------------------------------------
* Delay of two long-channel inverters, non-inverting
* ----------------------------------------------------------------------

.subckt shrydo_phase_short IN OUT VIN VSS
XN1 X1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 X1 IN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 OUT X1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrydo_phase_short

* ----------------------------------------------------------------------
* Buffer to MBN's gate, OUT = IN OR LATE OR (LOW AND HOLD)
* ----------------------------------------------------------------------

.subckt shrydo_phase_buf_mbn IN LATE LOW HOLD OUT VIN VSS
* complex gate, three PMOS in series at three times the inverter's width
XN1 X1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1L X1 LATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1W X1 LOW X1S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.58
XN1H X1S HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.58 ps=2.58
XP1 X1M IN VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1L X1N LATE X1M VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1W X1 LOW X1N VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1H X1 HOLD X1N VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 OUT X1 VIN VIN sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
.ends shrydo_phase_buf_mbn

* ----------------------------------------------------------------------
* Buffer to the booster's A2, OUT = IN OR (LOW AND HOLD AND EARLY)
* ----------------------------------------------------------------------

.subckt shrydo_phase_buf_a2 IN LOW HOLD EARLY OUT VIN VSS
* AOI31 with the strength of the small buffer's first stage
XN1 X1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN1L X1 LOW X1S VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.8
XN1H X1S HOLD X1T VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.8 ps=1.8
XN1E X1T EARLY VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
XP1 X1 IN X1M VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1L X1M LOW VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1H X1M HOLD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1E X1M EARLY VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 OUT X1 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends shrydo_phase_buf_a2

* ----------------------------------------------------------------------
* Buffer to a booster input, about 50 fF
* ----------------------------------------------------------------------

.subckt shrydo_phase_buf_small IN OUT VIN VSS
XN1 X1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1 X1 IN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 OUT X1 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends shrydo_phase_buf_small
