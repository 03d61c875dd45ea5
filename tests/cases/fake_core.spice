* ----------------------------------------------------------------------
* fake_core.spice   stand-in core with a known output resistance
* ----------------------------------------------------------------------

* An ideal doubler behind a resistor, so the core bench must return
* that resistor. A low fake_gate_load holds GBN near ground.

.param fake_rout=500 fake_gate_load=1e9

.subckt shrydo_core VIN VSS VOUT VHIGH GBN GBP GBS GTN GTP
BPUMP PUMP VSS v = 2*v(VIN)
RPUMP PUMP VOUT {fake_rout}
RGATE GBN VSS {fake_gate_load}
.ends shrydo_core
