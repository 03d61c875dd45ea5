Shrydo step: VCO frequency step at the low end and at the carries
* ----------------------------------------------------------------------
* step.sp   relative frequency step between adjacent trim codes
* ----------------------------------------------------------------------

.include ../cells/shrydo_vco.spice

* The code runs through 0, 1, 7, 8, 15, 16, 23 and 24, one slot each.
* The first slot is longer because the bias settles after EN.
.param ten=0.2u tfirst=3.2u tslot=2u tstop={tfirst+7*tslot}
.param s1={tfirst} s2={tfirst+tslot} s3={tfirst+2*tslot} s4={tfirst+3*tslot}
.param s5={tfirst+4*tslot} s6={tfirst+5*tslot} s7={tfirst+6*tslot}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

VSUP     supply   0        {vdd}
RSUP     supply   vin      1
VLEV     lev      0        {vdd}

VEN      en_drive 0        pwl(0 0 {ten} 0 {ten+1n} {vdd})
REN      en_drive en       2k                                   $ logic output impedance

* code bits over the slots: 0 1 7 8 15 16 23 24
VT0      t0_drive 0        pwl(0 0 {s1} 0 {s1+1n} {vdd} {s3} {vdd} {s3+1n} 0 {s4} 0 {s4+1n} {vdd} {s5} {vdd} {s5+1n} 0 {s6} 0 {s6+1n} {vdd} {s7} {vdd} {s7+1n} 0)
VT1      t1_drive 0        pwl(0 0 {s2} 0 {s2+1n} {vdd} {s3} {vdd} {s3+1n} 0 {s4} 0 {s4+1n} {vdd} {s5} {vdd} {s5+1n} 0 {s6} 0 {s6+1n} {vdd} {s7} {vdd} {s7+1n} 0)
VT2      t2_drive 0        pwl(0 0 {s2} 0 {s2+1n} {vdd} {s3} {vdd} {s3+1n} 0 {s4} 0 {s4+1n} {vdd} {s5} {vdd} {s5+1n} 0 {s6} 0 {s6+1n} {vdd} {s7} {vdd} {s7+1n} 0)
VT3      t3_drive 0        pwl(0 0 {s3} 0 {s3+1n} {vdd} {s5} {vdd} {s5+1n} 0 {s7} 0 {s7+1n} {vdd})
VT4      t4_drive 0        pwl(0 0 {s5} 0 {s5+1n} {vdd})
RT0      t0_drive t0       2k                                   $ logic output impedance
RT1      t1_drive t1       2k                                   $ logic output impedance
RT2      t2_drive t2       2k                                   $ logic output impedance
RT3      t3_drive t3       2k                                   $ logic output impedance
RT4      t4_drive t4       2k                                   $ logic output impedance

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

* Each slot counts 6 periods from the second rising edge after 0.4 us
* past its code change, which ends inside the slot down to 4.4 MHz. The
* first slot starts 1.4 us after EN. The first edge is skipped because
* ngspice can return a false time for a crossing right at td. A slot
* whose edges are not all found keeps its frequency at zero, and then no
* figure is printed.
.control
run
let vmid = v(lev)[0]/2
let freq = vector(8)
let found = 0
let slot = 0
while slot lt 8
  let tfrom = 1.6u + slot*2u
  let tto = tfrom + 1.6u
  let ta = 0
  let tb = 0
  meas tran ta when v(clk)=$&vmid rise=2 td=$&tfrom
  meas tran tb when v(clk)=$&vmid rise=8 td=$&tfrom
  if ta gt 0 and tb gt ta and tb lt tto
    let freq[$&slot] = 6/(tb - ta)
    let found = found + 1
  else
    echo slot $&slot: clock not found
  end
  let slot = slot + 1
end

if found eq 8
  let step = vector(4)
  let step[0] = freq[1]/freq[0] - 1
  let step[1] = freq[3]/freq[2] - 1
  let step[2] = freq[5]/freq[4] - 1
  let step[3] = freq[7]/freq[6] - 1
  let step_max_pct = 100*vecmax(step)
  let step_min_pct = 100*vecmin(step)
  print step_max_pct step_min_pct
end
.endc

.end
