* ----------------------------------------------------------------------
* fake_start.spice   stand-in start-up block for bench tests
* ----------------------------------------------------------------------

* Behavioural stand-in used only to test the start bench's measurements.
* The VOUT-side switch turns on where VOUT - VIN passes fake_up on the way
* up and off where it passes fake_down on the way down (the sweep turns
* at 5 us), VHIGH dips by fake_short at 6 us, and RUN follows VIN once
* VIN is above fake_por.

.param fake_up=0.020 fake_down=-0.012 fake_short=0.07 fake_por=1.3

.subckt shrydo_start VIN VSS VOUT EN VHIGH RUN RUNB VLOW
BHI VHIGH VSS v = max(v(VIN), v(VOUT)) - ((time > 6u && time < 6.1u) ? fake_short : 0)
BGV GATE_VOUT VSS v = (time < 5u ? v(VOUT) - v(VIN) > fake_up : v(VOUT) - v(VIN) > fake_down) ? 0 : v(VHIGH)
BRUN RUN VSS v = v(VIN) > fake_por ? v(VIN) : 0
BRUNB RUNB VSS v = v(VIN) > fake_por ? 0 : v(VIN)
.ends shrydo_start
