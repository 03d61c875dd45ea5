Shrydo clock: VCO and calibration logic, phase generator as load
* ----------------------------------------------------------------------
* clock.sp   pump clock before and after calibration
* ----------------------------------------------------------------------

.include ../cells/shrydo_vco.spice
.include ../cells/shrydo_phase.spice
.include ../cells/shrydo_logic.spice

* REFCLK runs at 25 % duty, 100 ns high, about one VCO period at 10 MHz;
* the whole-circuit benches calibrate against 50 %
.param ten=0.5u tstop=31u duty=0.25

VSUP vsup 0 {vdd}
RSUP vsup vin 1
VEN enp 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
REN enp en 50
VREF refp 0 pulse(0 {vdd} 0.13u 1n 1n {duty*400n - 1n} 400n)
RREF refp refclk 50
VLEV lev 0 {vdd}

XVCO vin 0 en t4 t3 t2 t1 t0 clk shrydo_vco
XCAL vin 0 refclk clk en t4 t3 t2 t1 t0 soft ready shrydo_logic
XPHASE vin 0 clk soft 0 gbn gbp gbs a1 a2 shrydo_phase
CREADY ready 0 20f

.tran 0.2n {tstop} 0 1n
.save v(clk) v(ready) v(en) v(lev) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
run
let vmid = v(lev)[0]/2

* code 16 during the first window
meas tran ten when v(en)=$&vmid rise=1
let ta = ten + 1u
meas tran tu1 when v(clk)=$&vmid rise=2 td=$&ta
meas tran tu2 when v(clk)=$&vmid rise=22 td=$&ta
let f_uncal = 20/(tu2 - tu1)
let uncal_error_pct = abs(f_uncal/10e6 - 1)*100

* calibrated code, 1 us after READY
meas tran tready when v(ready)=$&vmid rise=1
let tb = tready + 1u
meas tran tc1 when v(clk)=$&vmid rise=2 td=$&tb
meas tran tc2 when v(clk)=$&vmid rise=22 td=$&tb
let f_cal = 20/(tc2 - tc1)
let cal_error_pct = abs(f_cal/10e6 - 1)*100
let f_uncal_mhz = f_uncal/1e6
let f_cal_mhz = f_cal/1e6

* final code
let code = 16*(v(t4)[length(v(t4))-1] gt vmid) + 8*(v(t3)[length(v(t3))-1] gt vmid)
let code = code + 4*(v(t2)[length(v(t2))-1] gt vmid) + 2*(v(t1)[length(v(t1))-1] gt vmid)
let code = code + (v(t0)[length(v(t0))-1] gt vmid)

print cal_error_pct uncal_error_pct f_cal_mhz f_uncal_mhz code
.endc
.end
