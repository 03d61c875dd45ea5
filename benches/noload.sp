Shrydo noload: supply current with no load after READY
* ----------------------------------------------------------------------
* noload.sp   whole circuit switching with no load
* ----------------------------------------------------------------------

.include ../cells/shrydo.spice

.param ten=0.5u tstop=32u

VSUP vsup 0 {vdd}
RSUP vsup vin 1
VEN enp 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
REN enp en 50
VREF refp 0 pulse(0 {vdd} 0.13u 1n 1n 199n 400n)
RREF refp refclk 50
VLEV lev 0 {vdd}
CREADY ready 0 20f

XDUT vin 0 vout en refclk ready shrydo

.tran 0.2n {tstop} 0 1n
.save v(vin) v(vout) v(ready) i(vsup) v(lev) v(xdut.clk) v(refclk) v(xdut.run)

.control
run
let vmid = v(lev)[0]/2
meas tran tready when v(ready)=$&vmid rise=1
let t1 = tready + 3u
let t2 = tready + 5u
meas tran isup avg i(vsup) from=$&t1 to=$&t2
meas tran vout_avg avg v(vout) from=$&t1 to=$&t2
let iin_analog_ua = -isup*1e6
print iin_analog_ua vout_avg tready

* clock, reference and supply for the logic's gate-level replay
set wr_singlescale
set wr_vecnames
wrdata replay.txt v(xdut.clk) v(refclk) v(vin) v(xdut.run)
.endc
.end
