Shrydo disturb: 1 mA load step and 0.3 V supply steps with the trim held
* ----------------------------------------------------------------------
* disturb.sp   load and supply disturbances, trim held
* ----------------------------------------------------------------------

.include ../cells/shrydo_core.spice
.include ../cells/shrydo_boost.spice
.include ../cells/shrydo_phase.spice
.include ../cells/shrydo_vco.spice
.include ../cells/shrydo_start.spice

* Codes near where the search settles at each corner, so the pump runs near
* 10 MHz without the logic in the run. VIN steps up from 1.6 V and down
* from 1.8 and 1.95 V, so it stays near the specification's range.
.param code={vdd < 1.7 ? 19 : (vdd > 1.9 ? 10 : 14)}
.param vstep={vdd < 1.7 ? 0.3 : -0.3}
.param load=1 supply=1 short=0
.param tload=4u tunload=9u tstep=14u tstop=23u tshort=2u
.csparam tload={tload} tunload={tunload} tstep={tstep} tstop={tstop}

* supply with its step, enable, trim code and SOFT low
VSUP vsup 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1u} {vdd+supply*vstep} {tstep+3u} {vdd+supply*vstep} {tstep+4u} {vdd})
RSUP vsup vin 1
VEN enp 0 pwl(0 0 0.1u 0 0.101u {vdd})
REN enp en 50
VT4 t4p 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VT3 t3p 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VT2 t2p 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VT1 t1p 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT0 t0p 0 {vdd*(code - 2*floor(code/2))}
RT4 t4p t4 2k
RT3 t3p t3 2k
RT2 t2p t2 2k
RT1 t1p t1 2k
RT0 t0p t0 2k
VSOFT softp 0 0
RSOFT softp soft 2k
VLEV lev 0 {vdd}

* 200 uA where VOUT meets its limit, and 800 uA more for 5 us, or VOUT
* shorted through 10 ohm for 2 us in its place
RLOAD vout 0 {1.85*vdd/200u}
CLOAD vout 0 20p
ISTEP vout 0 pwl(0 0 {tload} 0 {tload+0.1u} {load*800u} {tunload} {load*800u} {tunload+0.1u} 0)
VSHORT shorting 0 pwl(0 0 {tload} 0 {tload+10n} {short} {tload+tshort} {short} {tload+tshort+10n} 0)
BSHORT vout 0 i={v(vout)*v(shorting)/10}

XSTART vin 0 vout en vhigh run runb vlow shrydo_start
XVCO vin 0 run t4 t3 t2 t1 t0 clk shrydo_vco
XPHASE vin 0 clk soft vlow gbn gbp gbs a1 a2 shrydo_phase
XBOOST vin 0 vhigh run runb a1 a2 gtn gtp shrydo_boost
XCORE vin 0 vout vhigh gbn gbp gbs gtn gtp shrydo_core

.ic v(vout)={1.9*vdd} v(xcore.top)={vdd} v(xcore.bot)=0
.tran 0.2n {tstop} 0 1n
.save v(vin) v(vout) v(lev) v(vhigh) v(xcore.top) v(xcore.bot) v(xcore.nwt) v(gtp)
+ v(xboost.la) v(xboost.lb) v(xboost.lc) v(run) v(runb) v(gtn) v(xboost.bb) v(xboost.da)
+ v(xboost.db) v(xboost.a1b) v(xboost.a2b) v(gbn) v(gbp) v(gbs) v(a1) v(a2)
+ v(xstart.diode_vin) v(xstart.compare) v(xstart.hyst_up) v(xstart.compare_b)
+ v(xstart.compare_buf) v(xstart.compare_buf_b) v(xstart.vout_sel) v(xstart.gate_vin)
+ v(xstart.gate_vout) v(xstart.power_ok)

.control
run
let vnom = v(lev)[0]

* VOUT before the load step, after it and after the supply steps
let tb1 = tload - 1u
let ta1 = tunload + 4u
let ta2 = tstep + 8u
meas tran vout_before avg v(vout) from=$&tb1 to=$&tload
meas tran vout_after_load avg v(vout) from=$&ta1 to=$&tstep
let tb2 = ta2 - 1u
meas tran vout_after_step avg v(vout) from=$&tb2 to=$&ta2
meas tran vout_min min v(vout) from=$&tload to=$&tstop
let load_recovery_pct = abs(vout_after_load/vout_before - 1)*100
let step_recovery_pct = abs(vout_after_step/vout_before - 1)*100
let recovery_pct = load_recovery_pct*(load_recovery_pct ge step_recovery_pct) + step_recovery_pct*(step_recovery_pct gt load_recovery_pct)

* PMOS sources and drains against their wells: TOP and VOUT against
* MTP's own well, every other PMOS on VHIGH against VHIGH, and BOT
* against VIN for MBP and MBS
let bad = 0
let fwd = v(xcore.bot) - v(vin)
foreach node xcore.top vout
  let fnode = 0
  let fnode = v($node) - v(xcore.nwt)
  if length(fnode) = 1
    let bad = bad + 1
  end
  let fwd = fwd + (fnode - fwd)*(fnode gt fwd)
  let fmax = vecmax(fnode)
  echo "forward bias at $node into MTP's well: $&fmax V"
end
foreach node vout vin gtp xboost.la xboost.lb xboost.lc xstart.diode_vin xstart.compare xstart.hyst_up xstart.compare_b xstart.compare_buf xstart.compare_buf_b xstart.vout_sel xstart.gate_vin xstart.gate_vout xstart.power_ok run runb
  let fnode = 0
  let fnode = v($node) - v(vhigh)
  if length(fnode) = 1
    let bad = bad + 1
  end
  let fwd = fwd + (fnode - fwd)*(fnode gt fwd)
  let fmax = vecmax(fnode)
  echo "forward bias at $node: $&fmax V"
end
let fbot = vecmax(v(xcore.bot) - v(vin))
echo "forward bias at BOT into VIN: $&fbot V"
if bad > 0
  echo "junction check: $&bad nodes missing"
  unlet fwd
end
let fwd_bias_v = vecmax(fwd)

* n+ diffusions below VSS
let bad = 0
let under = -v(xcore.bot)
foreach node xcore.top gtn xboost.bb xboost.da xboost.db xboost.a1b xboost.a2b xboost.la xboost.lb xboost.lc gtp gbn gbp gbs a1 a2 xstart.compare xstart.compare_b xstart.compare_buf xstart.compare_buf_b xstart.vout_sel xstart.gate_vin xstart.gate_vout xstart.power_ok run runb
  let unode = 0
  let unode = -v($node)
  if length(unode) = 1
    let bad = bad + 1
  end
  let under = under + (unode - under)*(unode gt under)
end
if bad > 0
  echo "below-VSS check: $&bad nodes missing"
  unlet under
end
let below_vss_v = vecmax(under)

* VHIGH against the higher rail
let higher = v(vin)*(v(vin) ge v(vout)) + v(vout)*(v(vout) gt v(vin))
let vhigh_short_v = vecmax(higher - v(vhigh))

print vout_before vout_after_load vout_after_step vout_min vhigh_short_v
print recovery_pct fwd_bias_v below_vss_v
.endc
.end
