* ----------------------------------------------------------------------
* shrydo_start.spice   precharge, well selector and power-on reset
* ----------------------------------------------------------------------

.subckt shrydo_start VIN VSS VOUT EN VHIGH RUN RUNB VLOW

* ----------------------------------------------------------------------
* Native precharge
* ----------------------------------------------------------------------

XMPRE VIN RUNB VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=0.9 nf=20 ad=58 as=58 pd=400.6 ps=400.6 $ 820 pF and 16 kohm to VIN - 0.45 V

* ----------------------------------------------------------------------
* Well selector
* ----------------------------------------------------------------------

* cross-coupled pair
XMCVIN  VHIGH VOUT VIN  VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=200.6 ps=200.6 $ helps outside the band
XMCVOUT VHIGH VIN  VOUT VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=200.6 ps=200.6 $ helps outside the band

* steered pair
XMSVIN  VHIGH gate_vin  VIN  VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=232 as=232 pd=1600.6 ps=1600.6 $ 3 mA pulse, 0.08 V at 1.6 V drive
XMSVOUT VHIGH gate_vout VOUT VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=232 as=232 pd=1600.6 ps=1600.6 $ 3 mA pulse, 0.08 V at 1.6 V drive

* decoupling
* Returning the capacitor to VIN rather than VSS lets VHIGH follow the
* supply ramp while VIN is still below the PMOS threshold.
XCDEC VHIGH VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=12 $ 20 pF, a 4.5 pC booster pulse during the changeover

* ----------------------------------------------------------------------
* Comparator of VOUT against VIN
* ----------------------------------------------------------------------

* bias
* Native sinks keep VIN - Vgs large at ss_cold, which cuts the spread of
* the comparator current between ss_cold and ff_hot to 1.5 times.
XRBIAS VIN bias VSS sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 Mohm, 0.6 to 0.9 uA
XMBIAS bias bias VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror reference

* common-gate pair
XMDVIN   diode_vin diode_vin VIN VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, saves VIN current
XMDVOUT1 compare  diode_vin VOUT VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2.5 to 3.8 uA set the speed
XMDVOUT2 compare  diode_vin VOUT VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2.5 to 3.8 uA set the speed
XMKVIN   diode_vin bias VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, twice the reference
XMKVOUT1 compare   bias VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units
XMKVOUT2 compare   bias VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units

* hysteresis
XMHUP   hyst_up   diode_vin VOUT      VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a tenth of the pair, 10 mV
XMHUPS  compare   compare_b hyst_up   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMHDN   hyst_down bias      VSS       VSS   sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a tenth of the sink, 10 mV
XMHDNS  compare   compare_b hyst_down VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* output stages on VHIGH
XMI1P compare_b compare VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on compare
XMI1N compare_b compare VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ threshold near VIN / 2

XMI2P compare_buf compare_b VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper
XMI2N compare_buf compare_b VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMI3P compare_buf_b compare_buf VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper
XMI3N compare_buf_b compare_buf VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper

* VOUT switch clamp
* Below about 1 V the chain has no defined state, and the 800 um switch
* would leak VHIGH into the precharging VOUT. The reset detector holds its
* driver input low until VIN is up.
XMI4P vout_sel compare_b VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper, weaker than the clamp
XMI4N vout_sel compare_b VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMCLAMP vout_sel detect VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the taper PMOS

* VOUT below VIN, at VIN level for the phase generator
* The input swings to VHIGH, so both devices are 5 V. The clamp makes
* VLOW high until the reset detector trips.
XMLOWP VLOW vout_sel VIN VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on vout_sel
XMLOWN VLOW vout_sel VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on vout_sel

* switch drivers
* The pull-down is strong and the pull-up weak. A switch then turns on
* before the other turns off, and VHIGH is never left on the decoupling
* capacitor alone.
XMGVINP  gate_vin  compare_buf_b VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ slow turn-off
XMGVINN  gate_vin  compare_buf_b VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.5 pF gate in 1 ns
XMGVOUTP gate_vout vout_sel      VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ slow turn-off
XMGVOUTN gate_vout vout_sel      VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.5 pF gate in 1 ns

* ----------------------------------------------------------------------
* Power-on reset
* ----------------------------------------------------------------------

* detector
* The resistor pulls detect to VIN at any supply, so the reset state holds
* from the start of the ramp. Res high at ss_cold and res low at ff_hot
* partly cancel the threshold shift of the NMOS stack.
XRDET1 VIN        detect_mid VSS sky130_fd_pr__res_high_po_0p35 l=1500 $ 3 Mohm in all, 0.4 to 0.65 uA
XRDET2 detect_mid detect     VSS sky130_fd_pr__res_high_po_0p35 l=1500 $ 3 Mohm in all, 0.4 to 0.65 uA
XMDET1 detect       VIN      detect_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.25 V threshold
XMDET2 detect_stack VIN      VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.25 V threshold
XMDETH detect_stack power_ok VSS          VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shorts half the stack, 0.25 V hysteresis

* NMOS-defined trip
* With the load gate on VSS the trip follows the NMOS threshold instead of
* the 5 V PMOS threshold, and the stage draws no current once detect is low.
XMOKP power_ok VSS    VIN VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load
XMOKN power_ok detect VSS VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on detect

* enable gate
XMNAP1 RUNB power_ok     VIN          VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ body at 2 VIN when running
XMNAP2 RUNB EN           VIN          VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ body at 2 VIN when running
XMNAN1 RUNB power_ok     enable_stack VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 pF on RUNB
XMNAN2 enable_stack EN   VSS          VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 pF on RUNB

XMRUNP RUN RUNB VIN VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tens of fF outside
XMRUNN RUN RUNB VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of fF outside

* reset state at low VIN
* Coupling RUNB to VIN and RUN to VSS puts both in the reset state while
* all transistors are still below threshold.
XCRUNB RUNB VIN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XCRUN  RUN  VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF

.ends shrydo_start
