Shrydo start: selector switching points, VHIGH shortfall and reset release
* ----------------------------------------------------------------------
* start.sp   well selector sweep and power-on reset release
* ----------------------------------------------------------------------

.include ../cells/shrydo_start.spice

.param tsweep=4u tramp=20u tstop=20u

* ----------------------------------------------------------------------
* VOUT swept across VIN with the booster load on VHIGH
* ----------------------------------------------------------------------

* 0.2 V/us up from VIN - 0.4 V and back, slow against the comparator
VIN1  vin1_src 0 {vdd}
RVIN1 vin1_src vin1 0.5
REN1  vin1 en1 50
VOUT1 vout1_src 0 pwl(0 {vdd-0.4} 1u {vdd-0.4} {1u+tsweep} {vdd+0.4} {1u+2*tsweep} {vdd-0.4})
ROUT1 vout1_src vout1 100
XSWEEP vin1 0 vout1 en1 vhigh1 run1 runb1 vlow1 shrydo_start
COUT1  vout1 0 820p
CRUN1  run1  0 50f
CRUNB1 runb1 0 20f

* booster pulses, 3 mA for 1.5 ns every 50 ns, and its static draw
VBOOST boost_wave 0 pwl(0 0 20n 0 20.25n 3 21.5n 3 21.75n 0 50n 0) r=0
GBOOST vhigh1 0 boost_wave 0 1m
IBOOST vhigh1 0 25u

* ----------------------------------------------------------------------
* Supply ramp with EN tied to VIN
* ----------------------------------------------------------------------

VRAMP  ramp_src 0 pwl(0 0 {tramp} {vdd})
RRAMP  ramp_src vin2 0.5
REN2   vin2 en2 50
XRAMP  vin2 0 vout2 en2 vhigh2 run2 runb2 vlow2 shrydo_start
COUT2  vout2 0 820p
RLOAD2 vout2 0 16k
CRUN2  run2  0 50f
CRUNB2 runb2 0 20f

.tran 2n {tstop} 0 5n
.save v(vin1) v(vout1) v(vhigh1) v(xsweep.gate_vout) v(vin2) v(run2)

.control
run

* switching points as VOUT - VIN, where the VOUT-side switch turns on
* and off again
let steer = v(xsweep.gate_vout) - 0.5*v(vhigh1)
let delta = v(vout1) - v(vin1)
meas tran cmp_up_s when steer=0 fall=1 td=1u
meas tran cmp_down_s when steer=0 rise=1 td=5u
meas tran cmp_up find delta at=cmp_up_s
meas tran cmp_down find delta at=cmp_down_s
let cmp_up_mv = cmp_up*1e3
let cmp_down_mv = cmp_down*1e3
let cmp_worst_mv = abs(cmp_up_mv)*(abs(cmp_up_mv) ge abs(cmp_down_mv)) + abs(cmp_down_mv)*(abs(cmp_down_mv) gt abs(cmp_up_mv))

* VHIGH against the higher rail through the sweep
let higher = v(vin1) + (v(vout1) - v(vin1))*(v(vout1) gt v(vin1))
let short = higher - v(vhigh1)
meas tran vhigh_short_v max short from=1u to=9u

* reset release on the slow ramp
let run_half = v(run2) - 0.5*v(vin2)
meas tran release_s when run_half=0 rise=1 td=0.5u
meas tran por_release_v find v(vin2) at=release_s

print cmp_up_mv cmp_down_mv cmp_worst_mv vhigh_short_v por_release_v
.endc
.end
