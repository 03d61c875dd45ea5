* ----------------------------------------------------------------------
* fake_shrydo.spice   stand-in with known waveforms for bench tests
* ----------------------------------------------------------------------

* Behavioural stand-in for the top level, used only to test the
* measurements of the benches against answers computed from the stand-in's values.

.param fake_ready=26u fake_ramp=5.5u fake_vfinal=3.42 fake_iin=0.5m
.param fake_fw_top=0.30 fake_fw_bot=0.25 fake_fw_latch=0.10 fake_fw_compare=0.05
.param fake_short=0.12 fake_fclk=9.8meg
.param fake_ready2=60u fake_fclk2=10.4meg fake_under_bot=0.05 fake_under_gtn=0.20 fake_under_la=0.10

.subckt shrydo VIN VSS VOUT EN REFCLK READY

* supply draw and the doubled output, ramping from 0.5 us
GIN VIN VSS cur={fake_iin}
BOUT VOUT VSS v = time < 0.5u ? 1.5 : time < fake_ramp ? 1.5 + (fake_vfinal - 1.5)*(time - 0.5u)/(fake_ramp - 0.5u) : fake_vfinal + 0.01*sin(6.283185307e7*(time - fake_ramp))
* READY falls with EN at 32 us and rises again at fake_ready2, and the
* clock runs at fake_fclk2 from the second enable on
BRDY READY VSS v = (time >= fake_ready && time < 32u) || time >= fake_ready2 ? 1.8 : 0
BCLK CLK VSS v = time < 34u ? 0.9 + 0.9*sin(6.283185307*fake_fclk*time) : 0.9 + 0.9*sin(6.283185307*fake_fclk2*(time - 34u))

* VHIGH is the higher rail but for one dip of fake_short at 10 us
BHI VHIGH VSS v = max(v(VIN), v(VOUT)) - ((time > 10u && time < 10.2u) ? fake_short : 0)
BGTP GTP VSS v = v(VHIGH) - 0.5
BRUN RUN VSS v = max(v(VHIGH) - 1.8, 0)
BRUNB RUNB VSS v = 0
XCORE VHIGH VIN fake_core
XBOOST VHIGH fake_boost

* gate drives, GTN below VSS by fake_under_gtn at 15 us
BGTN GTN VSS v = (time > 15u && time < 15.1u) ? -fake_under_gtn : 1.8
BGBN GBN VSS v = 0
BGBP GBP VSS v = 1.8
BGBS GBS VSS v = 1.8
BA1 A1 VSS v = 0
BA2 A2 VSS v = 0
XSTART VHIGH fake_start

.ends shrydo

.subckt fake_core VHIGH VIN
* MTP's well on VHIGH but for one step of 0.5 V at 24 us, top plate
* above it at 20 us, bottom plate above VIN at 21 us
BNWT NWT 0 v = (time > 24u && time < 24.1u) ? v(VHIGH) + 0.5 : v(VHIGH)
BTOP TOP 0 v = (time > 20u && time < 20.1u) ? v(NWT) + fake_fw_top : (time > 24u && time < 24.1u) ? v(VHIGH) + 0.3 : v(VHIGH) - 1
BBOT BOT 0 v = (time > 21u && time < 21.1u) ? v(VIN) + fake_fw_bot : (time > 16u && time < 16.1u) ? -fake_under_bot : 0
.ends fake_core

.subckt fake_boost VHIGH
* LA below VSS at 17 us
BLA LA 0 v = (time > 17u && time < 17.1u) ? -fake_under_la : v(VHIGH) - 1
* latch node LB above VHIGH at 22 us
BLB LB 0 v = (time > 22u && time < 22.1u) ? v(VHIGH) + fake_fw_latch : 0
BLC LC 0 v = v(VHIGH)
BBB BB 0 v = 1.8
BDA DA 0 v = 0
BDB DB 0 v = 0
BA1B A1B 0 v = 0
BA2B A2B 0 v = 0
.ends fake_boost

.subckt fake_start VHIGH
* comparator node above VHIGH at 23 us
BCMP COMPARE 0 v = (time > 23u && time < 23.1u) ? v(VHIGH) + fake_fw_compare : 0.5
BDV DIODE_VIN 0 v = 0.4
BHU HYST_UP 0 v = 0.4
BCB COMPARE_B 0 v = 0
BCF COMPARE_BUF 0 v = 0
BCG COMPARE_BUF_B 0 v = 0
BVS VOUT_SEL 0 v = 0
BGI GATE_VIN 0 v = 0
BGO GATE_VOUT 0 v = 0
BPO POWER_OK 0 v = 0
.ends fake_start
