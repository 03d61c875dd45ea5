* ----------------------------------------------------------------------
* fake_vco.spice   stand-in VCO for trim and step bench tests
* ----------------------------------------------------------------------

* Behavioural stand-in used only to test the trim and step benches. The
* clock runs at fake_f0 + code*fake_df from EN on, with fake_extra added
* at codes 16 and above, and stops at fake_stop.

.param fake_f0=7meg fake_df=0.2meg fake_extra=0 fake_stop=1

.subckt shrydo_vco VIN VSS EN T4 T3 T2 T1 T0 CLK

* code read from the bit inputs
BCODE code VSS v = 16*(v(T4) > 0.9) + 8*(v(T3) > 0.9) + 4*(v(T2) > 0.9) + 2*(v(T1) > 0.9) + (v(T0) > 0.9)

* cycles counted on a 1 uF integrator
BFREQ VSS cycles i = (v(EN) > 0.9 && time < fake_stop) ? 1e-6*(fake_f0 + v(code)*fake_df + (v(code) > 15.5 ? fake_extra : 0)) : 0
CCYC cycles VSS 1u
RCYC cycles VSS 1e12
BCLK CLK VSS v = 0.9 - 0.9*cos(6.283185307*v(cycles))

.ends shrydo_vco

* kit devices of the bench's load inverter, as gate capacitance only
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
CGATE g s 2f
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
CGATE g s 1f
.ends sky130_fd_pr__nfet_01v8
