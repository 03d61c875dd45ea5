* shrydo_vco three-edge start bench
* ----------------------------------------------------------------------
* vco_mode.sp   VCO ring started with three edges travelling
* ----------------------------------------------------------------------

* The corner header goes ahead of this deck and supplies the models, .temp
* and vdd. The title line is a comment, so it stays harmless there.

.include ../../cells/shrydo_vco.spice

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* enabled from the start at code 16
vsupply  vin      0        {vdd}
venable  en       0        {vdd}
vt4      t4       0        {vdd}
vt3      t3       0        0
vt2      t2       0        0
vt1      t1       0        0
vt0      t0       0        0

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

* Stages 1 and 2, 3 and 4, and 5 and 1 start equal, which puts three edges
* in the ring. The normal mode runs near 10 MHz at code 16 and the
* three-edge mode near three times that.
.ic v(xvco.ring1)=0 v(xvco.ring2)=0 v(xvco.ring3)={vdd} v(xvco.ring4)={vdd} v(xvco.ring5)=0
.tran 0.1n 3u
.save v(clk) v(half)

.control
run
meas tran t1 when v(clk)=v(half) rise=2 td=2u
meas tran t2 when v(clk)=v(half) rise=7 td=2u
let f_mode_mhz = 5/(t2 - t1)/1e6
print f_mode_mhz
.endc

.end
