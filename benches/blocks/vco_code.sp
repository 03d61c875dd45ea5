* shrydo_vco trim code bench
* ----------------------------------------------------------------------
* vco_code.sp   VCO frequency and VIN current at one code
* ----------------------------------------------------------------------

* The corner header goes ahead of this deck and supplies the models, .temp
* and vdd. The title line is a comment, so it stays harmless there.

.include ../../cells/shrydo_vco.spice

.param code=13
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

* The bias settles within 2 us of EN, so 30 periods are measured from 2.5 us.
.tran 0.5n 8u

.control
run
meas tran t_start when v(clk)=v(half) rise=2 td=2.5u
meas tran t_stop when v(clk)=v(half) rise=32 td=2.5u
meas tran i_avg avg i(vmeter) from=$&t_start to=$&t_stop
let freq_mhz = 30 / (t_stop - t_start) / 1e6
let iin_ua = i_avg * 1e6
print freq_mhz
print iin_ua
.endc

.end
