Shrydo core_rout: output resistance of the doubler core at 10 MHz and 200 uA
* ----------------------------------------------------------------------
* core_rout.sp   core alone, gates driven from bench sources
* ----------------------------------------------------------------------

.include ../cells/shrydo_core.spice

.param period=100n edge=1n dead=5n rgate=100
.param width={period/2 - dead - edge}
.param tstop=5.05u

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VHI vhip 0 {2*vdd}
RHI vhip vhigh 10
VLEV lev 0 {vdd}

* phase 1: GBN 0 to VIN, GTN VIN to 1.9 VIN
VGBN gbnp 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
RGBN gbnp gbn {rgate}
VGTN gtnp 0 pulse({vdd} {1.9*vdd} 0 {edge} {edge} {width} {period})
RGTN gtnp gtn {rgate}

* phase 2, low is on: GBP and GBS VIN to 0, GTP VHIGH to 0
VGBP gbpp 0 pulse({vdd} 0 {period/2} {edge} {edge} {width} {period})
RGBP gbpp gbp {rgate}
VGBS gbsp 0 pulse({vdd} 0 {period/2} {edge} {edge} {width} {period})
RGBS gbsp gbs {rgate}
VGTP gtpp 0 pulse({2*vdd} 0 {period/2} {edge} {edge} {width} {period})
RGTP gtpp gtp {rgate}

* load at 200 uA where VOUT meets its limit
RLOAD vout 0 {1.85*vdd/200u}
CLOAD vout 0 20p

XDUT vin 0 vout vhigh gbn gbp gbs gtn gtp shrydo_core

* VOUT starts near its final value so that it settles within the run
.ic v(vout)={2*vdd - 0.15}

.tran 0.1n {tstop} 0 0.5n
.save v(vin) v(vout) v(gbn) v(lev)

.control
run
let vmid = v(lev)[0]/2

* whole cycles between two GBN rising edges after settling
let tfirst = -1
let tlast = -1
meas tran tfirst when v(gbn)=$&vmid rise=31
meas tran tlast when v(gbn)=$&vmid rise=51
if tfirst lt 0 or tlast le tfirst
  echo "core_rout: GBN edges not found, no figure"
else
  meas tran vout_avg avg v(vout) from=$&tfirst to=$&tlast
  meas tran vin_avg avg v(vin) from=$&tfirst to=$&tlast
  let iload = vout_avg/(1.85*v(lev)[0]/200u)
  let rout_ohm = (2*vin_avg - vout_avg)/iload
  let iload_ua = iload*1e6
  print rout_ohm iload_ua vout_avg
end
.endc
.end
