Shrydo top: enable to 5 us after READY at 200 uA
* ----------------------------------------------------------------------
* top.sp   whole circuit from enable at full load
* ----------------------------------------------------------------------

.include ../cells/shrydo.spice

.param ten=0.5u tstop=32u

* supplies and stimuli
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VEN enp 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
REN enp en 50
VREF refp 0 pulse(0 {vdd} 0.13u 1n 1n 199n 400n)
RREF refp refclk 50
VLEV lev 0 {vdd}

* load at 200 uA where VOUT meets its limit
RLOAD vout 0 {1.85*vdd/200u}
CLOAD vout 0 20p
CREADY ready 0 20f

XDUT vin 0 vout en refclk ready shrydo

.tran 0.2n {tstop} 0 1n
.save v(vin) v(vout) v(en) v(ready) i(vsup) v(lev) v(refclk)
.save v(xdut.vhigh) v(xdut.xcore.top) v(xdut.xcore.nwt) v(xdut.xcore.bot) v(xdut.gtp) v(xdut.clk)
+ v(xdut.xboost.la) v(xdut.xboost.lb) v(xdut.xboost.lc) v(xdut.run) v(xdut.runb)
+ v(xdut.gtn) v(xdut.xboost.bb) v(xdut.xboost.da) v(xdut.xboost.db) v(xdut.xboost.a1b)
+ v(xdut.xboost.a2b) v(xdut.gbn) v(xdut.gbp) v(xdut.gbs) v(xdut.a1) v(xdut.a2)
+ v(xdut.xstart.diode_vin) v(xdut.xstart.compare) v(xdut.xstart.hyst_up)
+ v(xdut.xstart.compare_b) v(xdut.xstart.compare_buf) v(xdut.xstart.compare_buf_b)
+ v(xdut.xstart.vout_sel) v(xdut.xstart.gate_vin) v(xdut.xstart.gate_vout)
+ v(xdut.xstart.power_ok)

.control
run
let vnom = v(lev)[0]
let vmid = vnom/2

* timing from enable
meas tran ten when v(en)=$&vmid rise=1
meas tran tready when v(ready)=$&vmid rise=1
let t1 = tready + 3u
let t2 = tready + 5u

* output over the last 2 us
meas tran vout_avg avg v(vout) from=$&t1 to=$&t2
meas tran vin_avg avg v(vin) from=$&t1 to=$&t2
meas tran vout_pp pp v(vout) from=$&t1 to=$&t2
let vout_ratio = vout_avg/vin_avg
let ripple_mv = vout_pp*1000

* analog efficiency, logic supply not included
let pload = v(vout)*v(vout)/(1.85*vnom/200u)
let psup = -v(vin)*i(vsup)
meas tran pout avg pload from=$&t1 to=$&t2
meas tran pin avg psup from=$&t1 to=$&t2
let efficiency_analog_pct = 100*pout/pin

* settling to 90% of the final VOUT
let v90 = 0.9*vout_avg
meas tran tset when v(vout)=$&v90 rise=1
let ready_us = (tready - ten)*1e6
let settle_us = (tset - ten)*1e6

* PMOS sources and drains against their wells: TOP and VOUT against
* MTP's own well, every other PMOS on VHIGH against VHIGH, and MBP and
* MBS on VIN. The VIN-domain logic is driven inside its rails and is not
* checked.
let bad = 0
let fwd = v(xdut.xcore.bot) - v(vin)
foreach node xdut.xcore.top vout
  let fnode = 0
  let fnode = v($node) - v(xdut.xcore.nwt)
  if length(fnode) = 1
    let bad = bad + 1
  end
  let fwd = fwd + (fnode - fwd)*(fnode gt fwd)
end
foreach node vout vin xdut.gtp xdut.xboost.la xdut.xboost.lb xdut.xboost.lc xdut.xstart.diode_vin xdut.xstart.compare xdut.xstart.hyst_up xdut.xstart.compare_b xdut.xstart.compare_buf xdut.xstart.compare_buf_b xdut.xstart.vout_sel xdut.xstart.gate_vin xdut.xstart.gate_vout xdut.xstart.power_ok xdut.run xdut.runb
  let fnode = 0
  let fnode = v($node) - v(xdut.vhigh)
  if length(fnode) = 1
    let bad = bad + 1
  end
  let fwd = fwd + (fnode - fwd)*(fnode gt fwd)
end
if bad > 0
  echo "junction check: $&bad nodes missing"
  unlet fwd
end
let fwd_bias_v = vecmax(fwd)

* VHIGH against the higher rail
let higher = v(vin)*(v(vin) ge v(vout)) + v(vout)*(v(vout) gt v(vin))
let short = higher - v(xdut.vhigh)
let vhigh_short_v = vecmax(short)

* n+ diffusions below VSS: the plates, the booster, the gate drives and
* the start-up block's switching nodes
let bad = 0
let under = -v(xdut.xcore.bot)
foreach node xdut.xcore.top xdut.gtn xdut.xboost.bb xdut.xboost.da xdut.xboost.db xdut.xboost.a1b xdut.xboost.a2b xdut.xboost.la xdut.xboost.lb xdut.xboost.lc xdut.gtp xdut.gbn xdut.gbp xdut.gbs xdut.a1 xdut.a2 xdut.xstart.compare xdut.xstart.compare_b xdut.xstart.compare_buf xdut.xstart.compare_buf_b xdut.xstart.vout_sel xdut.xstart.gate_vin xdut.xstart.gate_vout xdut.xstart.power_ok xdut.run xdut.runb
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

print vout_ratio ripple_mv efficiency_analog_pct ready_us settle_us fwd_bias_v vhigh_short_v
print below_vss_v

* clock, reference and supply for the logic's gate-level replay, with
* VOUT and READY for the start-up plot
print tready pout pin
set wr_singlescale
set wr_vecnames
wrdata replay.txt v(xdut.clk) v(refclk) v(vin) v(xdut.run) v(vout) v(ready)
.endc
.end
