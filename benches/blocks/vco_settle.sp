* shrydo_vco start-up bench
* ----------------------------------------------------------------------
* vco_settle.sp   VCO first edge, settling, duty and current
* ----------------------------------------------------------------------

* The corner header goes ahead of this deck and supplies the models, .temp
* and vdd. The title line is a comment, so it stays harmless there.

.include ../../cells/shrydo_vco.spice

.param code=16
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

vsupply  supply   0        {vdd}
vmeter   supply   vin      0

* EN rises at 0.2 us with a 1 ns edge
venable  en_drive 0        pwl(0 0 0.2u 0 0.201u {vdd})
renable  en_drive en       2k                                   $ logic output impedance

* trim bits, static
vt4      t4_drive 0        {bit4*vdd}
vt3      t3_drive 0        {bit3*vdd}
vt2      t2_drive 0        {bit2*vdd}
vt1      t1_drive 0        {bit1*vdd}
vt0      t0_drive 0        {bit0*vdd}
rt4      t4_drive t4       2k                                   $ logic output impedance
rt3      t3_drive t3       2k                                   $ logic output impedance
rt2      t2_drive t2       2k                                   $ logic output impedance
rt1      t1_drive t1       2k                                   $ logic output impedance
rt0      t0_drive t0       2k                                   $ logic output impedance

* ----------------------------------------------------------------------
* VCO and load
* ----------------------------------------------------------------------

xvco     vin 0 en t4 t3 t2 t1 t0 clk shrydo_vco

cload    clk      0        30f                                  $ specified load
xloadp   load_out clk vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ specified inverter
xloadn   load_out clk 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ specified inverter

vhalf    half     0        {vdd/2}

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.tran 0.2n 7u
.save v(clk) v(half) i(vmeter)

* The final frequency, duty and current are taken over 10 periods from
* 5 us. Settling is the end of the last two-period window after EN whose
* frequency is more than 1 % from the final one.
.control
run
let vmid = v(half)[0]

meas tran tfirst when v(clk)=$&vmid rise=1 td=0.2u
let first_ns = (tfirst - 0.2u)*1e9

meas tran tf1 when v(clk)=$&vmid rise=2 td=5u
meas tran tf2 when v(clk)=$&vmid rise=12 td=5u
let pfinal = (tf2 - tf1)/10
let high = v(clk) gt vmid
meas tran hfrac avg high from=$&tf1 to=$&tf2
meas tran i_avg avg i(vmeter) from=$&tf1 to=$&tf2
let f_final_mhz = 1e-6/pfinal
let duty_pct = 100*hfrac
let iin_ua = i_avg*1e6

let settle_us = 0
let edge = 1
while edge lt 80
  meas tran ta when v(clk)=$&vmid rise=$&edge td=0.2u
  let edge2 = edge + 2
  meas tran tb when v(clk)=$&vmid rise=$&edge2 td=0.2u
  if abs((tb - ta)/2/pfinal - 1) gt 0.01
    let settle_us = (tb - 0.2u)*1e6
  end
  if tb gt 5u
    break
  end
  let edge = edge + 1
end

print first_ns settle_us f_final_mhz duty_pct iin_ua
.endc

.end
