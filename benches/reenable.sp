Shrydo reenable: EN taken low for 2 us with VOUT high, then READY again
* ----------------------------------------------------------------------
* reenable.sp   second calibration after EN was low
* ----------------------------------------------------------------------

.include ../cells/shrydo.spice

.param ton=2u tstop=33u

* supplies and stimuli
* VOUT and the flying capacitor start where a calibrated pump left them,
* and EN stays low for 2 us, so the calibration starts from a stopped
* VCO with VOUT still high.
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VEN enp 0 pwl(0 0 {ton} 0 {ton+1n} {vdd})
REN enp en 50
VREF refp 0 pulse(0 {vdd} 0.13u 1n 1n 199n 400n)
RREF refp refclk 50
VLEV lev 0 {vdd}

* load at 200 uA where VOUT meets its limit
RLOAD vout 0 {1.85*vdd/200u}
CLOAD vout 0 20p
CREADY ready 0 20f

XDUT vin 0 vout en refclk ready shrydo

.ic v(vout)={1.9*vdd} v(xdut.xcore.top)={vdd} v(xdut.xcore.bot)=0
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

* READY and the calibrated clock after EN rises
meas tran ten when v(en)=$&vmid rise=1
meas tran tready when v(ready)=$&vmid rise=1
let tc = tready + 1u
meas tran tc1 when v(xdut.clk)=$&vmid rise=2 td=$&tc
meas tran tc2 when v(xdut.clk)=$&vmid rise=22 td=$&tc
let reenable_ready_us = (tready - ten)*1e6
let reenable_error_pct = abs(20/(tc2 - tc1)/10e6 - 1)*100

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

print reenable_ready_us reenable_error_pct fwd_bias_v vhigh_short_v below_vss_v
.endc
.end
