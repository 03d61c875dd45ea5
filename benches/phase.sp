Shrydo phase: bottom-plate switch gaps of the phase generator
* ----------------------------------------------------------------------
* phase.sp   non-overlap of MBN against MBS and MBP
* ----------------------------------------------------------------------

.include ../cells/shrydo_phase.spice

.param vlow=0 soft=0 tstop=1.2u

* 10 MHz clock from a logic output, SOFT and VLOW held
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VCLK clkp 0 pulse(0 {vdd} 0.2u 1n 1n 49n 100n)
RCLK clkp clk 2k
VSOFT softp 0 {soft*vdd}
RSOFT softp soft 2k
VLOWS lowp 0 {vlow*vdd}
RLOW lowp vlow 2k

XPHASE vin 0 clk soft vlow gbn gbp gbs a1 a2 shrydo_phase

* switch gates of the core and the booster's inputs as loads
XMBN bot gbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.6 ps=95.2
XMBP bot gbp vin vin sky130_fd_pr__pfet_01v8_hvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8
XMBS bot gbs vin vin sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
RBOT bot 0 1meg
CA1 a1 0 60f
CA2 a2 0 60f

.tran 0.05n {tstop} 0 0.1n
.save v(vin) v(clk) v(gbn) v(gbp) v(gbs)

.control
run

* MBN is taken as off below 0.3 V, and MBS and MBP as on below VIN - 0.3 V;
* both thresholds leave margin against every corner's threshold voltage
let vnoff = 0.3
let vpon = v(vin)[0] - 0.3

* gaps of the seventh cycle, after the outputs have settled
meas tran tn_off when v(gbn)=$&vnoff fall=7
meas tran ts_on when v(gbs)=$&vpon fall=7
meas tran ts_off when v(gbs)=$&vpon rise=1 td=$&ts_on
meas tran tn_on when v(gbn)=$&vnoff rise=1 td=$&ts_off
let gap_on_ns = (ts_on - tn_off)*1e9
let gap_off_ns = (tn_on - ts_off)*1e9
let gap_ns = gap_on_ns*(gap_on_ns le gap_off_ns) + gap_off_ns*(gap_off_ns lt gap_on_ns)

* time with MBN and either PMOS on together, over cycles 2 to 10
let top_on = (v(gbs) lt vpon) + (v(gbp) lt vpon)
let both = (v(gbn) gt vnoff)*(top_on gt 0)
meas tran overlap_s integ both from=0.3u to=1.2u
let overlap_ns = overlap_s*1e9

print gap_on_ns gap_off_ns gap_ns overlap_ns
.endc
.end
