* ----------------------------------------------------------------------
* fake_disturb_nowell.spice   stand-in core with no well node
* ----------------------------------------------------------------------

* Included ahead of fake_disturb.spice, whose own core ngspice then
* ignores, so the disturb bench meets a core whose MTP well it cannot
* probe.

.subckt shrydo_core VIN VSS VOUT VHIGH GBN GBP GBS GTN GTP
BPUMP PUMP VSS v = 2*v(VIN)
RPUMP PUMP VOUT 100
BTOP TOP VSS v = v(VIN)
BBOT BOT VSS v = 0
.ends shrydo_core
