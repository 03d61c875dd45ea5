* ----------------------------------------------------------------------
* fake_shrydo_nowell.spice   stand-in core with no well node
* ----------------------------------------------------------------------

* Included ahead of fake_shrydo.spice, whose own fake_core ngspice then
* ignores, so the top and powerup benches meet a core whose MTP well
* they cannot probe.

.subckt fake_core VHIGH VIN
BTOP TOP 0 v = v(VHIGH) - 1
BBOT BOT 0 v = 0
.ends fake_core
