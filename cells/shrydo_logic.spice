* ----------------------------------------------------------------------
* shrydo_logic.spice   bridges and buffers around the calibration logic
* ----------------------------------------------------------------------

.subckt shrydo_logic VIN VSS REFCLK CLK RUN T4 T3 T2 T1 T0 SOFT READY

* ----------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------

XMN_CLK  clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light VCO load
XMP_CLK  clk_n CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n, balanced edges
XMN_REF  ref_n REFCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMP_REF  ref_n REFCLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n, balanced edges
XMN_RUN  run_n RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMP_RUN  run_n RUN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n, balanced edges

* ----------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------

* Thresholds are absolute, so they also hold while VIN ramps up. The
* logic reads a level between them as low on the clocks and as reset.
AIN  [%vd(clk_n VSS) %vd(ref_n VSS) %vd(run_n VSS)] [clk_d ref_d rst_d] shrydo_adc
.model shrydo_adc adc_bridge (in_low=0.6 in_high=0.9 rise_delay=100p fall_delay=100p)

* d_cosim cuts a time step back to its own time plus a third of this
* delay when an output changes. At 100 ps, or at 300 ps with the analog
* trtol of 7, the cut landed behind the Verilog time (time reversal in
* the Icarus shim) and input events in the gap were dropped. 1 ns gave
* none, and is a fair clock-to-output delay for the kit's flops.
ACAL [clk_d ref_d rst_d] [t4_d t3_d t2_d t1_d t0_d soft_d ready_d] shrydo_cal
.model shrydo_cal d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/shrydo_cal.vvp"] delay=1n)

* The buffers restore full VIN levels, so out_high need not track VIN.
* T4 and SOFT come inverted from the logic and are inverted back here,
* because d_cosim holds every output at zero until its first input event.
AOUT [t3_d t2_d t1_d t0_d ready_d]
+    [%vd(t3_b VSS) %vd(t2_b VSS) %vd(t1_b VSS) %vd(t0_b VSS) %vd(ready_b VSS)]
+    shrydo_dac
AOUTN [t4_d soft_d] [%vd(t4_b VSS) %vd(soft_b VSS)] shrydo_dac_inverted
.model shrydo_dac          dac_bridge (out_low=0     out_high={vdd} t_rise=100p t_fall=100p)
.model shrydo_dac_inverted dac_bridge (out_low={vdd} out_high=0     t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------

XB_T4    t4_b    T4    VIN VSS shrydo_logic_buffer
XB_T3    t3_b    T3    VIN VSS shrydo_logic_buffer
XB_T2    t2_b    T2    VIN VSS shrydo_logic_buffer
XB_T1    t1_b    T1    VIN VSS shrydo_logic_buffer
XB_T0    t0_b    T0    VIN VSS shrydo_logic_buffer
XB_SOFT  soft_b  SOFT  VIN VSS shrydo_logic_buffer
XB_READY ready_b READY VIN VSS shrydo_logic_buffer

.ends shrydo_logic

.subckt shrydo_logic_buffer IN OUT VIN VSS
XMN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate pair
XMP1 mid IN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n, balanced edges
XMN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF under 1 ns at ss_cold
XMP2 OUT mid VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n, balanced edges
.ends shrydo_logic_buffer
