* ----------------------------------------------------------------------
* fake_disturb.spice   stand-in blocks for the disturb bench tests
* ----------------------------------------------------------------------

* Behavioural stand-ins used only to test the disturb bench. The core is
* an ideal doubler behind fake_rout, its output offset by fake_offset
* from 20 us on. TOP rises fake_fw_top above MTP's well at 6 us, BOT
* fake_fw_bot above VIN at 7 us and below VSS by fake_under_bot at 8 us,
* and the booster's LB fake_fw_latch above VHIGH at 11 us.

.param fake_rout=100 fake_offset=0 fake_fw_top=0.2 fake_fw_bot=0.1 fake_under_bot=0.1
.param fake_fw_latch=0.05

.subckt shrydo_core VIN VSS VOUT VHIGH GBN GBP GBS GTN GTP
BPUMP PUMP VSS v = 2*v(VIN) + (time > 20u ? fake_offset : 0)
RPUMP PUMP VOUT {fake_rout}
BNWT NWT VSS v = v(VHIGH)
BTOP TOP VSS v = (time > 6u && time < 6.1u) ? v(NWT) + fake_fw_top : v(VIN)
BBOT BOT VSS v = (time > 7u && time < 7.1u) ? v(VIN) + fake_fw_bot : (time > 8u && time < 8.1u) ? -fake_under_bot : 0
.ends shrydo_core

.subckt shrydo_boost VIN VSS VHIGH RUN RUNB A1 A2 GTN GTP
BGTN GTN VSS v = 2*v(VIN)
BGTP GTP VSS v = v(VHIGH)
BLA LA VSS v = 0
BLB LB VSS v = (time > 11u && time < 11.1u) ? v(VHIGH) + fake_fw_latch : 0
BLC LC VSS v = 0
BBB BB VSS v = v(VIN)
BDA DA VSS v = 0
BDB DB VSS v = 0
BA1B A1B VSS v = 0
BA2B A2B VSS v = 0
.ends shrydo_boost

.subckt shrydo_start VIN VSS VOUT EN VHIGH RUN RUNB VLOW
BHI VHIGH VSS v = max(v(VIN), v(VOUT))
BRUN RUN VSS v = v(VIN)
BRUNB RUNB VSS v = 0
BLOW VLOW VSS v = 0
BDV DIODE_VIN VSS v = 0.4
BCMP COMPARE VSS v = 0.4
BHU HYST_UP VSS v = 0.4
BCB COMPARE_B VSS v = 0
BCF COMPARE_BUF VSS v = 0
BCG COMPARE_BUF_B VSS v = 0
BVS VOUT_SEL VSS v = 0
BGI GATE_VIN VSS v = 0
BGO GATE_VOUT VSS v = 0
BPO POWER_OK VSS v = v(VIN)
.ends shrydo_start

.subckt shrydo_vco VIN VSS EN T4 T3 T2 T1 T0 CLK
BCLK CLK VSS v = 0
.ends shrydo_vco

.subckt shrydo_phase VIN VSS CLK SOFT VLOW GBN GBP GBS A1 A2
BGBN GBN VSS v = 0
BGBP GBP VSS v = v(VIN)
BGBS GBS VSS v = v(VIN)
BA1 A1 VSS v = 0
BA2 A2 VSS v = 0
.ends shrydo_phase
