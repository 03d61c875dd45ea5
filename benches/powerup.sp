Shrydo powerup: VIN ramped from zero in 2 us with EN tied to VIN
* ----------------------------------------------------------------------
* powerup.sp   supply ramp start-up at full load
* ----------------------------------------------------------------------

.include ../cells/shrydo.spice

.param tramp=2u tstop=33u

VSUP vsup 0 pwl(0 0 {tramp} {vdd})
RSUP vsup vin 1
REN vsup en 50
VREF refp 0 pulse(0 {vdd} 0.13u 1n 1n 199n 400n)
RREF refp refclk 50
VLEV lev 0 {vdd}

RLOAD vout 0 {1.85*vdd/200u}
CLOAD vout 0 20p
CREADY ready 0 20f

XDUT vin 0 vout en refclk ready shrydo

.tran 0.2n {tstop} 0 1n
.save v(vin) v(vout) v(ready) v(lev) v(xdut.clk)
.save v(xdut.vhigh) v(xdut.xcore.top) v(xdut.xcore.nwt) v(xdut.xcore.bot) v(xdut.gtp)
+ v(xdut.xboost.la) v(xdut.xboost.lb) v(xdut.xboost.lc) v(xdut.run) v(xdut.runb)
+ v(xdut.gtn) v(xdut.xboost.bb) v(xdut.xboost.da) v(xdut.xboost.db) v(xdut.xboost.a1b)
+ v(xdut.xboost.a2b) v(xdut.gbn) v(xdut.gbp) v(xdut.gbs) v(xdut.a1) v(xdut.a2)
+ v(xdut.xstart.diode_vin) v(xdut.xstart.compare) v(xdut.xstart.hyst_up)
+ v(xdut.xstart.compare_b) v(xdut.xstart.compare_buf) v(xdut.xstart.compare_buf_b)
+ v(xdut.xstart.vout_sel) v(xdut.xstart.gate_vin) v(xdut.xstart.gate_vout)
+ v(xdut.xstart.power_ok)

.control
run
let vmid = v(lev)[0]/2

* ready and VOUT from the start of the ramp
meas tran tready when v(ready)=$&vmid rise=1
let t1 = tready + 3u
let t2 = tready + 4.5u
meas tran vout_avg avg v(vout) from=$&t1 to=$&t2
let v90 = 0.9*vout_avg
meas tran tset when v(vout)=$&v90 rise=1
let tlast = tready*(tready ge tset) + tset*(tset gt tready)
let start_us = tlast*1e6

* calibrated clock
let tb = tready + 1u
meas tran tc1 when v(xdut.clk)=$&vmid rise=2 td=$&tb
meas tran tc2 when v(xdut.clk)=$&vmid rise=22 td=$&tb
let f_cal_mhz = 20/(tc2 - tc1)/1e6
let cal_error_pct = abs(f_cal_mhz/10 - 1)*100

* clock over the last 2.2 us, after any tracking steps
let tl = time[length(time) - 1] - 2.2u
meas tran tl1 when v(xdut.clk)=$&vmid rise=1 td=$&tl
meas tran tl2 when v(xdut.clk)=$&vmid rise=11 td=$&tl
let late_error_pct = abs(10/(tl2 - tl1)/10e6 - 1)*100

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
  let fmax = vecmax(fnode)
  echo "forward bias at $node: $&fmax V"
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

print start_us cal_error_pct f_cal_mhz fwd_bias_v vhigh_short_v below_vss_v
print tready late_error_pct
.endc
.end
