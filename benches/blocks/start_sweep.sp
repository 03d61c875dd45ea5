* shrydo_start sweep
* ----------------------------------------------------------------------
* start_sweep.sp   start-up block ramp, well sweep and enable
* ----------------------------------------------------------------------

.include ../../cells/shrydo_start.spice

.param ramp_time   = 2u
.param sweep_start = 0.5u
.param sweep_time  = 2u
.param slow_time   = 30u

* ----------------------------------------------------------------------
* Supply ramp with EN tied to VIN
* ----------------------------------------------------------------------

VRAMP  ramp_src 0 PWL(0 0 {ramp_time} {vdd})
RRAMP1 ramp_src vin1 0.5
REN1   vin1 en1 50
XRAMP  vin1 0 vout1 en1 vhigh1 run1 runb1 vlow1 shrydo_start
COUT1  vout1 0 820p
RLOAD1 vout1 0 16k
CRUN1  run1  0 50f
CRUNB1 runb1 0 20f

* same ramp with EN low, precharge alone
RRAMP5 ramp_src vin5 0.5
REN5   en5 0 50
XPRE   vin5 0 vout5 en5 vhigh5 run5 runb5 vlow5 shrydo_start
COUT5  vout5 0 820p
RLOAD5 vout5 0 16k
CRUN5  run5  0 50f
CRUNB5 runb5 0 20f

* slow ramp up and down for the static reset thresholds
VSLOW  slow_src 0 PWL(0 0 {slow_time} {vdd} {2*slow_time} 0)
RSLOW  slow_src vin7 0.5
REN7   vin7 en7 50
XSLOW  vin7 0 vout7 en7 vhigh7 run7 runb7 vlow7 shrydo_start
COUT7  vout7 0 820p
RLOAD7 vout7 0 16k
CRUN7  run7  0 50f
CRUNB7 runb7 0 20f

* ----------------------------------------------------------------------
* VOUT swept across VIN with the booster load on VHIGH
* ----------------------------------------------------------------------

VIN2   vin2_src 0 {vdd}
RVIN2  vin2_src vin2 0.5
REN2   vin2 en2 50
VOUT2  vout2_src 0 PWL(0 0 {sweep_start} 0 {sweep_start+sweep_time} {2*vdd} {sweep_start+2*sweep_time} 0)
ROUT2  vout2_src vout2 100
XSWEEP vin2 0 vout2 en2 vhigh2 run2 runb2 vlow2 shrydo_start

* The output capacitor stays on VOUT as on the chip. Without it each booster
* pulse drags VOUT 0.3 V through the 100 ohm source.
COUT2  vout2 0 820p
RLOAD2 vout2 0 16k
CRUN2  run2  0 50f
CRUNB2 runb2 0 20f

* booster, 3 mA for 1.5 ns at each clock edge
* The pulse train is a repeated PWL voltage turned into a current, because
* ngspice takes r= on voltage sources only.
VBOOST boost_wave 0 PWL(0 0 20n 0 20.25n 3 21.5n 3 21.75n 0 50n 0) r=0
GBOOST vhigh2 0 boost_wave 0 1m
IBOOST vhigh2 0 25u

* ----------------------------------------------------------------------
* EN toggled while VOUT is doubled
* ----------------------------------------------------------------------

VIN3   vin3_src 0 {vdd}
RVIN3  vin3_src vin3 0.5
VEN3   en3_src 0 PULSE({vdd} 0 1u 1n 1n 1u 10u)
REN3   en3_src en3 50
VOUT3  vout3_src 0 {2*vdd}
ROUT3  vout3_src vout3 100
XEN    vin3 0 vout3 en3 vhigh3 run3 runb3 vlow3 shrydo_start
COUT3  vout3 0 820p
RLOAD3 vout3 0 16k
CRUN3  run3  0 50f
CRUNB3 runb3 0 20f

* ----------------------------------------------------------------------
* Static currents and precharge leakage
* ----------------------------------------------------------------------

VIN4   vin4  0 {vdd}
VOUT4  vout4 0 {2*vdd}
XIDLE  vin4 0 vout4 vin4 vhigh4 run4 runb4 vlow4 shrydo_start

VIN6   vin6  0 {vdd}
VOUT6  vout6 0 3.9
XLEAK  vin6 0 vout6 vin6 vhigh6 run6 runb6 vlow6 shrydo_start

VREF   vref 0 {vdd}

.control
set noaskquit
option noinit

* ----------------------------------------------------------------------
* Static currents
* ----------------------------------------------------------------------

op
let vdd = v(vref)
let i_vout_ua = -i(vout4)*1e6
let i_vin_ua = -i(vin4)*1e6
let i_por_ua = (@m.xidle.xmdet1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xidle.xmokn.msky130_fd_pr__nfet_01v8[id])*1e6
let i_comparator_vin_ua = (@m.xidle.xmbias.msky130_fd_pr__nfet_05v0_nvt[id] + @m.xidle.xmkvin.msky130_fd_pr__nfet_05v0_nvt[id])*1e6
let leak_precharge_na = -@m.xleak.xmpre.msky130_fd_pr__nfet_05v0_nvt[id]*1e9
let i_vout_leak_ua = -i(vout6)*1e6
let run_static = v(run4)
echo "vdd = $&vdd"
echo "run_static = $&run_static"
echo "i_vout_ua = $&i_vout_ua"
echo "i_vin_ua = $&i_vin_ua"
echo "i_por_ua = $&i_por_ua"
echo "i_comparator_vin_ua = $&i_comparator_vin_ua"
echo "leak_precharge_na = $&leak_precharge_na"
echo "i_vout_3v9_ua = $&i_vout_leak_ua"

* ----------------------------------------------------------------------
* Reset thresholds on a 30 us ramp
* ----------------------------------------------------------------------

tran 20n 60u 0 50n
let run_half = v(run7) - 0.5*v(vin7)
meas tran slow_rise_s when run_half=0 rise=1 td=1u
meas tran por_rise_static find v(vin7) at=slow_rise_s
meas tran slow_fall_s when run_half=0 fall=1 td=30u
meas tran por_fall_static find v(vin7) at=slow_fall_s
let before_release = time lt (slow_rise_s - 0.5u)
let slow_run_low_max = vecmax(v(run7)*before_release)
set rise_static = "$&por_rise_static"
set slow_low = "$&slow_run_low_max"
set fall_static = "$&por_fall_static"

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------

tran 1n 5u 0 2n
let vdd = v(vref)[0]

* supply ramp
let run_half = v(run1) - 0.5*v(vin1)
meas tran por_release_s when run_half=0 rise=1 td=0.2u
meas tran por_release_vin find v(vin1) at=por_release_s
meas tran vout_at_release find v(vout1) at=por_release_s
meas tran por_cross_s when v(vin1)=$rise_static
let por_delay_ns = (por_release_s - por_cross_s)*1e9
let before_release = time lt (por_release_s - 20n)
let run_low_max = vecmax(v(run1)*before_release)
let top1 = v(vin1) + (v(vout1) - v(vin1))*(v(vout1) gt v(vin1))
let vhigh_short_ramp = vecmax(top1 - v(vhigh1))

* forward bias of every PMOS junction node
let fwd1 = v(vin1) - v(vhigh1)
foreach node vout1 xramp.diode_vin xramp.compare xramp.hyst_up xramp.compare_b xramp.compare_buf xramp.compare_buf_b xramp.vout_sel xramp.gate_vin xramp.gate_vout xramp.power_ok runb1 run1
  let fwd_node = v($node) - v(vhigh1)
  let fwd1 = fwd1 + (fwd_node - fwd1)*(fwd_node gt fwd1)
end
let fwd_ramp = vecmax(fwd1)

* precharge alone, 2 us after VIN is final
meas tran vin_precharge find v(vin5) at=4u
meas tran vout_precharge find v(vout5) at=4u
let precharge_gap = vin_precharge - vout_precharge

* well sweep
let top2 = v(vin2) + (v(vout2) - v(vin2))*(v(vout2) gt v(vin2))
let vhigh_short_sweep = vecmax(top2 - v(vhigh2))
let fwd2 = v(vin2) - v(vhigh2)
foreach node vout2 xsweep.diode_vin xsweep.compare xsweep.hyst_up xsweep.compare_b xsweep.compare_buf xsweep.compare_buf_b xsweep.vout_sel xsweep.gate_vin xsweep.gate_vout xsweep.power_ok runb2 run2
  let fwd_node = v($node) - v(vhigh2)
  let fwd2 = fwd2 + (fwd_node - fwd2)*(fwd_node gt fwd2)
end
let fwd_sweep = vecmax(fwd2)
let steer = v(xsweep.gate_vout) - 0.5*v(vhigh2)
meas tran cmp_up_s when steer=0 fall=1
meas tran cmp_down_s when steer=0 rise=1 td=2.5u
let delta2 = v(vout2) - v(vin2)
meas tran cmp_up find delta2 at=cmp_up_s
meas tran cmp_down find delta2 at=cmp_down_s
let cmp_up_mv = cmp_up*1e3
let cmp_down_mv = cmp_down*1e3

* EN
let run3_half = v(run3) - 0.5*v(vin3)
meas tran run_fall_s when run3_half=0 fall=1
meas tran run_rise_s when run3_half=0 rise=1
let run_fall_ns = (run_fall_s - 1.0005u)*1e9
let run_rise_ns = (run_rise_s - 2.0015u)*1e9

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

let por_release_us = por_release_s*1e6
echo "por_rise_static = $rise_static"
echo "por_fall_static = $fall_static"
echo "por_release_vin = $&por_release_vin"
echo "por_release_us = $&por_release_us"
echo "por_delay_ns = $&por_delay_ns"
echo "run_low_max = $&run_low_max"
echo "slow_run_low_max = $slow_low"
echo "vout_at_release = $&vout_at_release"
echo "vhigh_short_ramp = $&vhigh_short_ramp"
echo "fwd_ramp = $&fwd_ramp"
echo "precharge_gap = $&precharge_gap"
echo "vhigh_short_sweep = $&vhigh_short_sweep"
echo "fwd_sweep = $&fwd_sweep"
echo "cmp_up_mv = $&cmp_up_mv"
echo "cmp_down_mv = $&cmp_down_mv"
echo "run_fall_ns = $&run_fall_ns"
echo "run_rise_ns = $&run_rise_ns"
quit
.endc

.end
