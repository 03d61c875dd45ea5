Shrydo trim: VCO at code 0, then at code 31
* ----------------------------------------------------------------------
* trim.sp   VCO frequency at both ends of the trim range
* ----------------------------------------------------------------------

.include ../cells/shrydo_vco.spice

.param ten=0.2u tcode=4.2u tstop=7u

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

VSUP     supply   0        {vdd}
RSUP     supply   vin      1
VLEV     lev      0        {vdd}

* EN rises at ten, every code bit rises at tcode
VEN      en_drive 0        pwl(0 0 {ten} 0 {ten+1n} {vdd})
VCODE    t_drive  0        pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
REN      en_drive en       2k                                   $ logic output impedance
RT4      t_drive  t4       2k                                   $ logic output impedance
RT3      t_drive  t3       2k                                   $ logic output impedance
RT2      t_drive  t2       2k                                   $ logic output impedance
RT1      t_drive  t1       2k                                   $ logic output impedance
RT0      t_drive  t0       2k                                   $ logic output impedance

* ----------------------------------------------------------------------
* VCO and load
* ----------------------------------------------------------------------

XVCO     vin 0 en t4 t3 t2 t1 t0 clk shrydo_vco

* phase generator input inverter and its wire
CCLK     clk      0        30f
XLOADP   load_out clk vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOADN   load_out clk 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 0.5n {tstop}
.save v(clk) v(lev)

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

* Code 0 is counted over 8 periods from 1.8 us after EN, which ends before
* the code step down to 4 MHz. Code 31 is counted over 12 periods from
* 0.6 us after the step. Each count starts at the second rising edge,
* because ngspice can return a false time for a crossing right at td. A
* measure that misses its edge leaves its time at zero, and then no figure
* is printed.
.control
run
let vmid = v(lev)[0]/2

let t0a = 0
let t0b = 0
let t31a = 0
let t31b = 0
meas tran t0a when v(clk)=$&vmid rise=2 td=2u
meas tran t0b when v(clk)=$&vmid rise=10 td=2u
meas tran t31a when v(clk)=$&vmid rise=2 td=4.8u
meas tran t31b when v(clk)=$&vmid rise=14 td=4.8u

if t0a gt 0 and t0b gt t0a and t0b lt 4.2u
  let f_code0_mhz = 8/(t0b - t0a)/1e6
  print f_code0_mhz
else
  echo code 0 clock not found before the code step
end
if t31a gt 0 and t31b gt t31a
  let f_code31_mhz = 12/(t31b - t31a)/1e6
  print f_code31_mhz
else
  echo code 31 clock not found
end
.endc

.end
