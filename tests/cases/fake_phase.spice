* ----------------------------------------------------------------------
* fake_phase.spice   stand-in phase generator for bench tests
* ----------------------------------------------------------------------

* Behavioural stand-in used only to test the phase bench's measurements.
* Every 100 ns from 0.2 us, GBN is high for 40 ns, GBS falls fake_on
* after GBN falls and rises fake_off before GBN rises again, and GBP
* falls fake_lead before GBN does, which makes an overlap of fake_lead
* in each cycle.

.param fake_on=5n fake_off=7n fake_lead=0 fake_stuck=0

.subckt shrydo_phase VIN VSS CLK SOFT VLOW GBN GBP GBS A1 A2
.param tn=0.2u
BGBN GBN VSS v = (time > tn && (time - tn) - 100n*floor((time - tn)/100n) < 40n) ? 1.8 : 0
BGBS GBS VSS v = fake_stuck > 0 ? 1.8 : ((time > tn && (time - tn) - 100n*floor((time - tn)/100n) > 40n + fake_on && (time - tn) - 100n*floor((time - tn)/100n) < 100n - fake_off) ? 0 : 1.8)
BGBP GBP VSS v = (time > tn && (time - tn) - 100n*floor((time - tn)/100n) > 40n - fake_lead && (time - tn) - 100n*floor((time - tn)/100n) < 40n + fake_on + 20n) ? 0 : 1.8
.ends shrydo_phase

* the bench's load devices, as open circuits
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
RDS d s 1g
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
RDS d s 1g
.ends sky130_fd_pr__pfet_01v8_hvt
