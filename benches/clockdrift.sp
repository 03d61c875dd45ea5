Shrydo clockdrift: calibrated clock after VIN moves across its range
* ----------------------------------------------------------------------
* clockdrift.sp   tracking of the trim code after READY
* ----------------------------------------------------------------------

.include ../cells/shrydo_vco.spice
.include ../cells/shrydo_phase.spice
.include ../cells/shrydo_logic.spice

* VIN moves from vfrom to vto about 1.5 us after READY. Tracking decides
* every four windows (19.2 us), so the clock is measured after the third
* decision that follows READY. EN and REFCLK stay at the lower supply.
.param ten=0.5u tmove=27.5u tstop=88u vfrom=1.6 vto=1.95

VSUP vsup 0 pwl(0 {vfrom} {tmove} {vfrom} {tmove+2u} {vto})
RSUP vsup vin 1
VEN enp 0 pwl(0 0 {ten} 0 {ten+1n} 1.6)
REN enp en 50
VREF refp 0 pulse(0 1.6 0.13u 1n 1n 199n 400n)
RREF refp refclk 50

XVCO vin 0 en t4 t3 t2 t1 t0 clk shrydo_vco
XCAL vin 0 refclk clk en t4 t3 t2 t1 t0 soft ready shrydo_logic
XPHASE vin 0 clk soft 0 gbn gbp gbs a1 a2 shrydo_phase
CREADY ready 0 20f

.tran 0.2n {tstop} 0 1n
.save v(clk) v(ready) v(vin)

.control
run

* READY must come before VIN moves
meas tran tready when v(ready)=0.8 rise=1
let early = 27.5e-6 - tready
meas tran tc1 when v(clk)=0.975 rise=2 td=84.5e-6
meas tran tc2 when v(clk)=0.975 rise=22 td=84.5e-6
let f_cal_mhz = 20/(tc2 - tc1)/1e6
let cal_error_pct = abs(f_cal_mhz/10 - 1)*100
let ready_margin_us = early*1e6
print cal_error_pct f_cal_mhz ready_margin_us
.endc
.end
