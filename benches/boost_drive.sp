Shrydo boost_drive: booster alone driving the core's top switches
* ----------------------------------------------------------------------
* boost_drive.sp   gate levels of MTN and MTP at 10 MHz
* ----------------------------------------------------------------------

.include ../cells/shrydo_boost.spice

.param tper=100n tdead=5n tedge=0.5n tstart=100n tstop=1.05u
.param vhigh_level={1.9*vdd} rphase=1.5k

* ----------------------------------------------------------------------
* Supplies and stimuli
* ----------------------------------------------------------------------

VSUP vsup 0 {vdd}
RSUP vsup vin 1
VHI vhsup 0 {vhigh_level}
RHI vhsup vhigh 10
CHI vhigh 0 50p
VLEV lev 0 {vdd}

* RUN rises before the first phase, so the first GTN edge is upward
VRUN runp 0 pwl(0 0 50n 0 51n {vdd})
RRUN runp run 1k
VRUNB runbp 0 pwl(0 {vdd} 50n {vdd} 51n 0)
RRUNB runbp runb 1k

* non-overlapping phases through the phase generator's output impedance
VA1 a1p 0 pulse(0 {vdd} {tstart+tdead} {tedge} {tedge} {tper/2-tdead-tedge} {tper})
RA1 a1p a1 {rphase}
VA2 a2p 0 pulse(0 {vdd} {tstart+tper/2+tdead} {tedge} {tedge} {tper/2-tdead-tedge} {tper})
RA2 a2p a2 {rphase}

XDUT vin 0 vhigh run runb a1 a2 gtn gtp shrydo_boost

* ----------------------------------------------------------------------
* Load: the core's top switches and gate straps
* ----------------------------------------------------------------------

* The top plate follows the core, VIN in phase 1 and VHIGH in phase 2,
* and moves 3.5 ns into each dead time, once the old switch is open.
VTOP topp 0 pulse({vdd} {vhigh_level} {tstart+tper/2+3.5n} 1n 1n {tper/2-1n} {tper})
RTOP topp top 10

XMTN top gtn vin 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
XMTP top gtp vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 nf=14
+ ad=20.3 as=23.2 pd=144.06 ps=164.64
CSTN gtn 0 60f
CSTP gtp 0 60f

.tran 0.1n {tstop} 0 0.2n
.save v(vin) v(vhigh) v(a1) v(a2) v(gtn) v(gtp) v(lev)

.control
run
let vmid = v(lev)[0]/2

* ----------------------------------------------------------------------
* Flat part of phases 6 to 9
* ----------------------------------------------------------------------

* Every window starts 15 ns after its phase rises and ends 3 ns before
* it falls. A missing edge leaves its window, and every figure built on
* it, undefined.
foreach k 6 7 8 9
  meas tran p1r$k when v(a1)=$&vmid rise=$k
  meas tran p1f$k when v(a1)=$&vmid fall=$k
  meas tran p2r$k when v(a2)=$&vmid rise=$k
  meas tran p2f$k when v(a2)=$&vmid fall=$k
  let s1 = p1r$k + 15n
  let e1 = p1f$k - 3n
  let s2 = p2r$k + 15n
  let e2 = p2f$k - 3n
  meas tran gtn1$k avg v(gtn) from=$&s1 to=$&e1
  meas tran vin1$k avg v(vin) from=$&s1 to=$&e1
  meas tran gtp1$k avg v(gtp) from=$&s1 to=$&e1
  meas tran gtn2$k avg v(gtn) from=$&s2 to=$&e2
  meas tran vin2$k avg v(vin) from=$&s2 to=$&e2
  meas tran gtp2$k avg v(gtp) from=$&s2 to=$&e2
  meas tran vhi$k avg v(vhigh) from=$&s1 to=$&e2
  unlet s1 e1 s2 e2
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

let gtn_high = (gtn16 + gtn17 + gtn18 + gtn19)/4
let vin_high = (vin16 + vin17 + vin18 + vin19)/4
let gtn_ratio = gtn_high/vin_high

let gtn_low_v = (gtn26 - vin26 + gtn27 - vin27 + gtn28 - vin28 + gtn29 - vin29)/4

let gtp_high = (gtp16 + gtp17 + gtp18 + gtp19)/4
let gtp_low = (gtp26 + gtp27 + gtp28 + gtp29)/4
let vhigh_avg = (vhi6 + vhi7 + vhi8 + vhi9)/4
let gtp_swing_ratio = (gtp_high - gtp_low)/vhigh_avg

print gtn_ratio
print gtn_low_v
print gtp_swing_ratio
.endc
.end
