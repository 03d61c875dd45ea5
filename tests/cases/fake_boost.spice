* ----------------------------------------------------------------------
* fake_boost.spice   stand-in booster and top switches for bench tests
* ----------------------------------------------------------------------

* Behavioural stand-ins used only to test the boost_drive bench's
* measurements. GTN sits fake_gain x A1 above VIN and fake_low x A2 / vdd
* away from it, GTP drops by fake_swing x VHIGH while A2 is high, and
* fake_load pulls A1 toward VSS. The switches are plain gate capacitors.

.param fake_gain=0.9 fake_low=-0.05 fake_swing=0.97 fake_load=1e12

.subckt shrydo_boost VIN VSS VHIGH RUN RUNB A1 A2 GTN GTP
BGTN GTN VSS v = v(VIN) + fake_gain*v(A1) + fake_low*v(A2)/vdd
BGTP GTP VSS v = v(VHIGH)*(1 - fake_swing*v(A2)/vdd)
RLOAD A1 VSS {fake_load}
.ends shrydo_boost

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
CGATE g s 0.6p
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
CGATE g s 0.45p
.ends sky130_fd_pr__pfet_g5v0d10v5
