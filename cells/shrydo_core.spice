* ----------------------------------------------------------------------
* shrydo_core.spice   four-switch doubler core with on-chip capacitors
* ----------------------------------------------------------------------

.subckt shrydo_core VIN VSS VOUT VHIGH GBN GBP GBS GTN GTP

* ----------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------

* The pump runs near its slow-switching limit (660 ohm at ss_cold), so
* the switches are sized for gate charge rather than on-resistance.
* Halving all four moved VOUT by under 2 mV at ss_cold and ff_hot. Once
* every block was drawn the efficiency at ff_hot fell under 65 %, so MBP
* was halved and MTN and MTP trimmed. MTP stays at 140 um, because at
* 100 um it settled TOP too slowly in the early close while VOUT is below
* VIN, and BOT fell 0.41 V below VSS on the supply ramp at tt.

* MBN: 10 ohm at ss_cold with VGS = VIN (790 ohm um)
XMBN BOT GBN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.6 ps=95.2
* MBP: 30 ohm at ss_cold (5.4 kohm um); hvt because the standard pfet
* at l = 0.15 leaks 1.7 uA per 10 um at ff_hot
XMBP BOT GBP VIN VIN sky130_fd_pr__pfet_01v8_hvt w=180 l=0.15 nf=18
+ ad=26.1 as=29 pd=185.2 ps=205.8
* MBS: soft-start switch beside MBP, 150 to 230 ohm keeps the first
* transfers near 10 mA so MTP's drain stays within 0.25 V of its well
XMBS BOT GBS VIN VIN sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7
* MTN: 93 ohm at ss_cold, gate near 1.9 VIN, body at VSS (14.8 kohm um)
XMTN TOP GTN VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
* MTP: 53 ohm at ss_cold with VSG = VOUT (7.4 kohm um)
XMTP TOP GTP VOUT NWT sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 nf=14
+ ad=20.3 as=23.2 pd=144.06 ps=164.64

* ----------------------------------------------------------------------
* MTP's well
* ----------------------------------------------------------------------

* Each transfer lifts TOP above VOUT by the transfer current times MTP's
* on-resistance, 0.5 V or more while VOUT lags 2 x VIN, so MTP has a
* well of its own, NWT, that follows TOP while TOP is above VOUT and
* sits on VHIGH otherwise.

* MWT passes TOP onto the well. Its gate sits one replica Vsg below the
* well, so it carries twice the replica's current while TOP is below the
* well and about 300 times more once TOP is 0.2 V above it. Gated from
* GTP, it pulled the well down to TOP at every phase-2 start, 0.96 V
* under VOUT, and gated from a replica on VOUT it still conducted from
* the well whenever TOP fell, 0.72 V under VOUT.
XMWT NWT GWT TOP NWT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* replica of MWT at half its width, biased by about 0.5 uA from VIN
XMWR GWT GWT NWT NWT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMWS GWT VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds GWT on the well against MWT's gate charge when TOP steps by VIN
XCWT GWT NWT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* MWV ties the well to VHIGH while TOP is at VIN in phase 1. At 10 um
* the falling GTP edge pulled the well 0.4 V under VOUT through MTP's
* gate, and a 0.8 pF capacitor on the well against it kept the well
* 0.55 V behind TOP, so MWV is wide instead.
XMWV NWT TOP VHIGH NWT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* RWT: 23 kohm holds the well on VHIGH while nothing switches, as on a
* supply ramp, with 20 mV of lag at 1 V/us
XRWT VHIGH NWT VSS sky130_fd_pr__res_high_po_0p35 l=25

* ----------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------

* flying capacitor, 84 units of 30 x 30 um, bottom plate toward the switches
XCFLY TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=84
* output capacitor, 444 units, bottom plate on VSS
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=444

.ends shrydo_core
