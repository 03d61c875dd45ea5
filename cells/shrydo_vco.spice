* ----------------------------------------------------------------------
* shrydo_vco.spice   current-starved ring VCO with 5-bit bias trim
* ----------------------------------------------------------------------

.subckt shrydo_vco VIN VSS EN T4 T3 T2 T1 T0 CLK

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------

xenbarp     en_bar   EN       VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ light load, low leakage
xenbarn     en_bar   EN       VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58          $ light load, low leakage
xenbufp     en_buf   en_bar   VIN      VIN      sky130_fd_pr__pfet_01v8        w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 1 pF of kick in 3 ns
xenbufn     en_buf   en_bar   VSS      VSS      sky130_fd_pr__nfet_01v8        w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 1 pF of kick in 3 ns

* ----------------------------------------------------------------------
* Reference and gate line
* ----------------------------------------------------------------------

* The 1.2 uA branch sets the unit current, (VIN - Vgs) / R / 45.
xresswitch  res_top  en_bar   VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ Ron far below R
xres        res_top  gate     VSS               sky130_fd_pr__res_high_po_0p35 l=1160                                                 $ 1.2 MOhm, 1.2 uA at tt
xdiode      gate     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58        $ ratio 45 to a unit, flat over corners
xgateoff    gate     en_bar   VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ static, low leakage

* The gate line holds about 5 pF, and the diode alone settles it with a time
* constant near 0.2 us. Charge from en_buf lifts it close to its final level
* at EN rise, and two small kicks do the same for pgate and ngate, so the ring
* starts within 20 ns. The frequency is within 1 % about 1.7 us after EN.
xkick1      en_buf   gate                       sky130_fd_pr__cap_mim_m3_1     w=14.5 l=14.5                                          $ balances landing over corners
xkick2      en_buf   gate                       sky130_fd_pr__cap_mim_m3_1     w=14.5 l=14.5                                          $ balances landing over corners
xkickp      en_bar   pgate                      sky130_fd_pr__cap_mim_m3_1     w=9 l=9                                                $ pulls pgate below its level
xkickn      en_buf   ngate                      sky130_fd_pr__cap_mim_m3_1     w=5 l=5                                                $ pushes ngate above its level
cwgate      gate     VSS      30f                                                                                                     $ wire load estimate

* ----------------------------------------------------------------------
* Bias DAC
* ----------------------------------------------------------------------

* Every unit is its own instance, so each gets its own mismatch draw.
* Units sit in weak inversion at 27 nA, 2.2 % sigma each, which gives 0.37 LSB
* at 3 sigma on the MSB step.

* The DAC sum is opened while disabled, so the unit drains sit at VSS. At EN
* rise they share charge with pgate and pull it down at once, before the
* gate line has settled, and the ring starts within a few stage delays.
xdacswitch  pgate    EN       dac      VSS      sky130_fd_pr__nfet_01v8        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ drop under 10 mV at code 31

* base, 34 units
xbase01     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase02     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase03     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase04     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase05     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase06     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase07     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase08     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase09     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase10     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase11     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase12     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase13     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase14     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase15     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase16     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase17     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase18     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase19     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase20     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase21     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase22     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase23     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase24     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase25     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase26     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase27     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase28     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase29     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase30     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase31     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase32     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase33     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbase34     dac      gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit

* bit 0, 1 unit
xbarp0      T0_bar   T0       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xbarn0      T0_bar   T0       VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xswitch0    dac      T0       bit0     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xdump0      dump     T0_bar   bit0     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xbit0_01    bit0     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit

* bit 1, 2 units
xbarp1      T1_bar   T1       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xbarn1      T1_bar   T1       VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xswitch1    dac      T1       bit1     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xdump1      dump     T1_bar   bit1     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xbit1_01    bit1     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit1_02    bit1     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit

* bit 2, 4 units
xbarp2      T2_bar   T2       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xbarn2      T2_bar   T2       VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xswitch2    dac      T2       bit2     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xdump2      dump     T2_bar   bit2     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xbit2_01    bit2     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit2_02    bit2     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit2_03    bit2     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit2_04    bit2     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit

* bit 3, 8 units
xbarp3      T3_bar   T3       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xbarn3      T3_bar   T3       VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xswitch3    dac      T3       bit3     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xdump3      dump     T3_bar   bit3     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xbit3_01    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit3_02    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit3_03    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit3_04    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit3_05    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit3_06    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit3_07    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit3_08    bit3     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit

* bit 4, 16 units
xbarp4      T4_bar   T4       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xbarn4      T4_bar   T4       VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xswitch4    dac      T4       bit4     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xdump4      dump     T4_bar   bit4     VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop under 5 mV
xbit4_01    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_02    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_03    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_04    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_05    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_06    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_07    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_08    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_09    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_10    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_11    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_12    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_13    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_14    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_15    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit
xbit4_16    bit4     gate     VSS      VSS      sky130_fd_pr__nfet_01v8        w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ unit

* An idle bit still conducts, into this diode, so its drains stay near the
* pgate level and a code step couples almost no charge into the gate line.
xdumpdiode  dump     dump     VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit, density near pgate

* ----------------------------------------------------------------------
* Starving mirrors
* ----------------------------------------------------------------------

* Two diode halves feed one starver each side, so the ring runs at half
* the DAC current. All mirror devices share one size.
xpdiode1    pgate    pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xpdiode2    pgate    pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xnfeed      ngate    pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xndiode     ngate    ngate    VSS      VSS      sky130_fd_pr__nfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
cwpgate     pgate    VSS      10f                                                                                                     $ wire load estimate
cwngate     ngate    VSS      10f                                                                                                     $ wire load estimate

* ----------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------

* Disabled, the DAC is off, so pgate rises and ngate falls until the starvers
* carry only leakage. Each stage is then held at the level it has in a running
* ring, with one edge pending at stage 1, and CLK is low.

* The lvt NMOS and the short PMOS set thresholds that make the stage delay
* scale like the VIN - Vgs term of the bias, which keeps the frequency flat
* over VIN and over corners.

* stage 1
xup1        up1      pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xinvp1      ring1    ring5    up1      VIN      sky130_fd_pr__pfet_01v8        w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98         $ switch, low threshold
xinvn1      ring1    ring5    down1    VSS      sky130_fd_pr__nfet_01v8_lvt    w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98          $ switch and most of node load
xdown1      down1    ngate    VSS      VSS      sky130_fd_pr__nfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xhold1      ring1    EN       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum

* stage 2
xup2        up2      pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xinvp2      ring2    ring1    up2      VIN      sky130_fd_pr__pfet_01v8        w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98         $ switch, low threshold
xinvn2      ring2    ring1    down2    VSS      sky130_fd_pr__nfet_01v8_lvt    w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98          $ switch and most of node load
xdown2      down2    ngate    VSS      VSS      sky130_fd_pr__nfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xhold2      ring2    en_bar   VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum

* stage 3
xup3        up3      pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xinvp3      ring3    ring2    up3      VIN      sky130_fd_pr__pfet_01v8        w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98         $ switch, low threshold
xinvn3      ring3    ring2    down3    VSS      sky130_fd_pr__nfet_01v8_lvt    w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98          $ switch and most of node load
xdown3      down3    ngate    VSS      VSS      sky130_fd_pr__nfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xhold3      ring3    EN       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum

* stage 4
xup4        up4      pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xinvp4      ring4    ring3    up4      VIN      sky130_fd_pr__pfet_01v8        w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98         $ switch, low threshold
xinvn4      ring4    ring3    down4    VSS      sky130_fd_pr__nfet_01v8_lvt    w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98          $ switch and most of node load
xdown4      down4    ngate    VSS      VSS      sky130_fd_pr__nfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xhold4      ring4    en_bar   VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum

* stage 5
xup5        up5      pgate    VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xinvp5      ring5    ring4    up5      VIN      sky130_fd_pr__pfet_01v8        w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98         $ switch, low threshold
xinvn5      ring5    ring4    down5    VSS      sky130_fd_pr__nfet_01v8_lvt    w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98          $ switch and most of node load
xdown5      down5    ngate    VSS      VSS      sky130_fd_pr__nfet_01v8        w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit
xhold5      ring5    EN       VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------

* The first stage sees the slow ring edge, so its NMOS is long to limit
* crowbar current. Its sizes also set the duty cycle near 50 %.
xbuf1p      buf1     ring5    VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78         $ trip point for duty
xbuf1n      buf1     ring5    VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ long, limits crowbar
xbuf2p      buf2     buf1     VIN      VIN      sky130_fd_pr__pfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xbuf2n      buf2     buf1     VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xbuf3p      CLK      buf2     VIN      VIN      sky130_fd_pr__pfet_01v8        w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ under 1 ns into 40 fF
xbuf3n      CLK      buf2     VSS      VSS      sky130_fd_pr__nfet_01v8        w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ under 1 ns into 40 fF

.ends shrydo_vco
