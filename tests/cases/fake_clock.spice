* ----------------------------------------------------------------------
* fake_clock.spice   stand-in VCO and logic for clock bench tests
* ----------------------------------------------------------------------

* Behavioural stand-ins used only to test the clock bench's measurements.
* The clock runs at fake_f1 until fake_ready and at fake_f2 after it.

.param fake_ready=26u fake_f1=10.8meg fake_f2=9.7meg

.subckt shrydo_vco VIN VSS EN T4 T3 T2 T1 T0 CLK
BCLK CLK VSS v = 0.9 + 0.9*sin(6.283185307*(time < fake_ready ? fake_f1*time : fake_f1*fake_ready + fake_f2*(time - fake_ready)))
.ends shrydo_vco

.subckt shrydo_logic VIN VSS REFCLK CLK RUN T4 T3 T2 T1 T0 SOFT READY
BRDY READY VSS v = time < fake_ready ? 0 : 1.8
* code 13
VT4 T4 VSS 0
VT3 T3 VSS 1.8
VT2 T2 VSS 1.8
VT1 T1 VSS 0
VT0 T0 VSS 1.8
VSO SOFT VSS 0
.ends shrydo_logic

.subckt shrydo_phase VIN VSS CLK SOFT VLOW GBN GBP GBS A1 A2
RLD CLK VSS 1meg
.ends shrydo_phase
