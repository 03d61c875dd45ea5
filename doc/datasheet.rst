==================
Shrydo datasheet
==================

On-chip charge-pump voltage doubler for SKY130, 1.6 to 1.95 V in, about 2 x VIN out at 200 uA, no external capacitors.

1 Design
========

Shrydo turns a 1.6 to 1.95 V logic rail into an unregulated rail near 2 x VIN. A complementary four-switch core charges a flying capacitor (CFLY, 84 cap_mim_m3_1 units of 30 x 30 um, 151 pF typical) to VIN in phase 1 through MBN and MTN, and stacks it on VIN in phase 2 through MBP and MTP into 444 units of output capacitance (COUT, 799 pF typical). MTN's gate is bootstrapped to about 2 x VIN by the booster, and MTP's gate swings between VSS and VHIGH, the higher of VIN and VOUT, which a comparator-steered well selector in the start-up block provides. MTP sits in a well of its own, which a small selector in the core holds on VHIGH and lets follow the top plate whenever a transfer lifts the plate above VOUT, so the plate never forward-biases the well under an overload or a moving supply. A native precharge lifts VOUT to about VIN before the first cycle. The pump clock is a current-starved ring VCO with a 5-bit binary-weighted bias trim. After every enable the calibration logic counts VCO edges over 12 periods of the 2.5 MHz reference, sets the trim by binary search and raises READY, and then keeps tracking the code against the reference.

The blocks are shown below. Every analog block is a SPICE subcircuit drawn from the kit's device generators, and the logic is SystemVerilog, hardened by the kit's OpenROAD flow on sky130hd.

.. code-block:: none

     EN ------+            REFCLK
              v              v
          +-------+  RUN  +------+ T[4:0] +-----+
          | start |------>| cal  |------->| vco |<-- RUN
          |       |       | (SV) |<-------|     |
          +-------+       +--+---+  CLK   +--+--+
           ^  |  | VLOW      | SOFT  READY   | CLK
           |  |  +--------+  v               v
           |  |         +-v--------------------+
           |  |         |        phase         |
           |  |         +---+--------------+---+
           |  | VHIGH,      | A1 A2        | GBN GBP GBS
           |  v RUN         v              v
           |  +---------------+  GTN GTP  +------+
           |  |     boost     |---------->| core |-----> VOUT
           |  +---------------+           +--+---+
           +-------------- VOUT -------------+

2 Pins
======

The IP has the pins listed in the table below. Logic levels are those of VIN.

======  =========  ==============================================================
Pin     Direction  Description
======  =========  ==============================================================
VIN     supply     1.6 to 1.95 V input rail
VSS     supply     ground
VOUT    output     doubled rail, up to 200 uA with 20 pF beside the load
EN      input      enable, asynchronous, high to run
REFCLK  input      2.5 MHz reference clock, any duty cycle from 20 to 80 %
READY   output     high once the pump clock is calibrated, low at once when EN falls
======  =========  ==============================================================

3 Operating conditions
======================

The design is specified and simulated over the conditions in the table below. The four sign-off corners combine them as tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -40 and 125 C, high passives) and ff_hot (1.95 V, 125 C, low passives).

======================  =======================  ==========================================
Condition               Range                    Note
======================  =======================  ==========================================
VIN                     1.6 to 1.95 V            fed through 1 ohm in every testbench
Junction temperature    -40 to 125 C
Load                    0 to 200 uA, 20 pF       resistor of 1.85 VIN / 200 uA in the benches
REFCLK                  2.5 MHz                  through 50 ohm with 1 ns edges
Process                 tt, ss, ff               with MIM and poly at typical, high or low
======================  =======================  ==========================================

With EN tied to VIN the power-on reset releases the logic once VIN has passed 1.19 to 1.34 V over the corners (start bench, extracted start-up block). On a 2 us supply ramp READY rises within 30 us of the start of the ramp. With EN tied to VIN the clock row holds on the 2 us ramp. On a 100 us ramp at tt READY rises with the clock more than 5 % from 10 MHz, so with slower ramps EN must rise once VIN is within its range (section 6). Within its range VIN may fall at up to 0.5 V/us. A power-down at that rate with EN high lifts BOT more than 0.4 V above VIN into the well of MBP and MBS, so it fails the junction limit (a run outside CI of the whole circuit with all five blocks extracted and the logic in d_cosim, VIN falling to zero from 1.8 V at tt and from 1.95 V at ff_hot, from a deck that is not in the project). As VIN falls, VOUT stands above 2 x VIN, and BOT floats above VIN while MTP closes first (design review, W2).

4 Electrical characteristics
============================

The table below gives every figure of the specification with its limit, its worst value over the corners at which it is judged, that corner, its source and the bench that made it. Every figure comes from one whole ``signoff run`` of each configuration in signoff/, made by ``.ci/run`` in a fresh clone with an empty HOME on commit 5a9559f (README, section 2). "Extracted" means all five analog blocks simulated from their capacitance-only extraction; "gates" means the logic's supply current from its routed netlist on the kit's standard cells (section 10).

==============================================  ===============  ==============  =========  ===================  ==========
Parameter                                       Limit            Worst           Corner     Source               Bench
==============================================  ===============  ==============  =========  ===================  ==========
VOUT at 200 uA, averaged over a cycle           >= 1.85 x VIN    1.881 x VIN     ss_hot     extracted            top
VOUT at 200 uA, stretch                         >= 1.9 x VIN     1.881 x VIN     ss_hot     extracted            top
Output ripple at 200 uA, peak to peak           <= 40 mV         26.18 mV        ff_hot     extracted            top
Power efficiency at 200 uA, logic included      >= 65 %          65.83 %         ff_hot     extracted, gates     top
Clock error after calibration                   <= 5 %           1.36 %          ss_cold    extracted            clock
Clock error after calibration, 10 samples       <= 5 %           1.88 %          tt         extracted            clock
Clock error after calibration, stretch          <= 3 %           1.36 %          ss_cold    extracted            clock
Clock error before calibration                  reported         18.6 %          ff_hot     extracted            clock
Clock error before calibration, 10 samples      reported         14.4 %          tt         extracted            clock
Enable to READY at full load                    <= 30 us         25.50 us        ff_hot     extracted            top
Enable to VOUT at 90 % at full load             <= 30 us         6.78 us         ss_cold    extracted            top
No-load supply current, logic included          <= 350 uA        145.2 uA        tt         extracted, gates     noload
Power-up, 2 us ramp, to READY and VOUT at 90 %  <= 30 us         27.62 us        ss_hot     extracted            powerup
Clock error after a power-up calibration        <= 5 %           1.37 %          ss_cold    extracted            powerup
Model against transistors, VOUT at 200 uA       <= 30 mV         6.07 mV         ss_cold    model, extracted     model
Logic bench failures                            0                0               none       RTL, Icarus          logic
Unknown outputs after reset                     0                0               none       RTL, Icarus          reset
Routing violations of the logic                 0                0               none       OpenROAD             flow
Setup slack, slow and fast, 5 % derate          >= 0 ns          28.04, 29.17    none       OpenSTA, routed      flow
Hold slack, slow and fast, 5 % derate           >= 0 ns          0.276, 0.102    none       OpenSTA, routed      flow
==============================================  ===============  ==============  =========  ===================  ==========

The project's own rows on the junctions, VHIGH, the plates below VSS, the load and supply disturbances, re-enable, tracking, the start-up block, the phase generator and the VCO's trim range are listed with their figures in the README. Sections 5, 6 and 7 below still give the figures of the CI run before the VCO, the phase generator and the start-up block were drawn (commit 2404ba5), except where they say otherwise, and were not run again in full.

5 Calibrated clock
==================

The pump clock is trimmed by a 5-bit DAC that sets the VCO's bias to I_U (45 + code), so one code moves the clock by 1.4 to 2.4 % on the extracted VCO. The logic counts rising VCO edges over 12 reference periods (48 at 10 MHz, one count being 2.1 %), keeps a bit while the count is at most 48, and after READY sums four windows and steps the code by one when the sum leaves 188 to 196, or at once when one window leaves 45 to 51.

The clock's error before and after calibration is given in the table below. The clock bench calibrates the schematic VCO, loaded by the phase generator's input, against a REFCLK of 25 % duty. Its figures come from the CI run named in section 4.

========================================  ========  ========  ========  ========  ===================
Clock error from 10 MHz                   tt        ss_cold   ss_hot    ff_hot    10 samples at tt
========================================  ========  ========  ========  ========  ===================
before calibration (code 16)              5.97 %    4.89 %    7.61 %    14.74 %   0.95 to 11.64 %
after calibration                         0.34 %    0.77 %    0.13 %    1.64 %    0.17 to 1.70 %
after the second calibration (top)        0.36 %    0.77 %    0.14 %    1.63 %    not run
after a power-up calibration (powerup)    0.37 %    1.14 %    1.79 %    1.65 %    not run
after tracking VIN 1.6 to 1.95 V          2.20 %    0.91 %    1.26 %    2.09 %    not run
after tracking VIN 1.95 to 1.6 V          1.01 %    1.11 %    1.79 %    0.25 %    not run
========================================  ========  ========  ========  ========  ===================

Over temperature and supply at the tt process the VCO's code table was simulated at 15 points, and the model's search on each table (the count taken as either of its two possible values in every window) left the clock within 2.03 % of 10 MHz, against an untrimmed error at code 16 of -1.94 to +12.89 % (doc/calibration_sweep.rst, schematic VCO, model search, ``make calsweep``). The figure below shows it.

.. figure:: calibration_sweep.png

   Clock error from 10 MHz at code 16 (dashed) and after calibration (solid) over temperature at 1.6, 1.8 and 1.95 V, tt process. Schematic VCO, model's search. Run: ``make calsweep``.

The DAC's DNL, each step of the frequency table against the mean step, is at most 0.061 LSB over that sweep and 0.063 LSB at the four corners (model bench, ff_hot). Over ten fixed-seed mismatch samples at each of tt, ff_hot and ss_hot it reached 0.173 LSB, and the largest relative step over all 31 codes 3.08 % (doc/dac_mismatch.rst, schematic, ``make dac-mismatch``).

6 Start-up
==========

Start-up is given in the table below. From EN rising, VOUT reaches 90 % of its final value within a few microseconds, and READY rises once the five windows of the search are done. With EN tied to VIN and VIN ramped from zero in 2 us, the power-on reset releases the logic near 1.3 V. The figures come from the CI run named in section 4, with the core and the booster extracted.

========================================  ========  ========  ========  ========  ==========
Time                                      tt        ss_cold   ss_hot    ff_hot    Limit
========================================  ========  ========  ========  ========  ==========
EN to VOUT at 90 % at 200 uA              2.04 us   5.64 us   3.46 us   1.63 us   30 us
EN to READY at 200 uA                     25.53 us  25.47 us  25.47 us  25.50 us  30 us
EN low for 2 us and raised, to READY      25.63 us  25.56 us  25.57 us  25.59 us  30 us
2 us ramp to READY and VOUT at 90 %       27.22 us  27.63 us  27.19 us  26.77 us  30 us
========================================  ========  ========  ========  ========  ==========

The figure below shows VOUT and READY from EN at tt.

.. figure:: startup.png

   VOUT and READY from EN rising at 200 uA and tt, extracted core and booster, schematic VCO, phase generator and start-up block, logic in d_cosim. Run: ``signoff sim signoff/shrydo.toml top --corner tt`` (``make datasheet``).

With MTP in a well of its own, the top plate's forward bias on a 40 us supply ramp at tt was 0.330 V and an n+ node went 0.267 V below VSS, with READY 53.6 us after the start of the ramp (CI run of section 4). On a 100 us ramp at tt the final design fails the clock row: the search decides its MSB while VIN is still low, where the VCO runs slow, so READY rises with the clock more than 5 % from 10 MHz, and tracking then moves it one code a window (a run outside CI of the whole circuit with all five blocks extracted and the logic in d_cosim; design review, F4). The other slower ramps and the output short (``make disturbances``) were not run to completion on the final design. Runs of it outside CI on an earlier sizing, with MTP at 100 um, kept the forward bias at or below 0.36 V on 100 us ramps at tt, ss_cold and ff_hot, but READY rose while VIN was still rising and the clock was up to 9.8 % from 10 MHz at READY (section 11).

7 Model
=======

The model (model/shrydo_model.py) gives VOUT, ripple and efficiency from the output resistance, the plate parasitics and the overhead currents. The output resistance is the exact steady state of the flying capacitor switched between VIN through R1 (MBN and MTN) for t1 and COUT through R2 (MBP and MTP) for t2. It tends to the slow-switching limit 1/(CFLY f) for complete transfers and to the fast-switching limit R1/D1 + R2/D2 for short phases. VOUT is VIN (1 + CFLY / (CFLY + C_TOP)) less the pump current times that resistance, less the sawtooth of the ripple, and the pump current is the load plus what VHIGH and the start-up block draw from VOUT.

Its parameters come from block simulations at each corner, made by the model bench (model/model_bench.py) in CI: the VCO at all 32 codes, a small-signal run of the extracted core for CFLY and the plates, the VCO, phase generator, booster, start-up block and extracted core with VOUT held for the conduction times and overhead currents, and the extracted core at DC for each switch's on-resistance at its own gate drive. The bench then runs the whole circuit at 200 uA with the trim held at the code the model's search picks, and compares average VOUT. The table below gives the model's terms and its agreement at each corner.

========================================  ==========  ==========  ==========  ==========
Model bench                               tt          ss_cold     ss_hot      ff_hot
========================================  ==========  ==========  ==========  ==========
CFLY (small-signal, extracted)            159.8 pF    178.5 pF    178.5 pF    142.2 pF
R_MBN + R_MTN                             34.4 ohm    44.7 ohm    63.3 ohm    39.3 ohm
R_MBP + R_MTP                             50.3 ohm    50.7 ohm    72.0 ohm    55.0 ohm
t1, t2                                    41.4, 38.4  40.3, 33.6  37.1, 34.7  41.1, 42.2
trim code and clock                       14, 10.19   19, 10.09   20, 10.02   10, 10.08
slow-switching limit                      613.7 ohm   555.5 ohm   559.0 ohm   697.8 ohm
fast-switching limit                      210.0 ohm   259.8 ohm   377.2 ohm   224.2 ohm
output resistance                         624.2 ohm   574.8 ohm   618.6 ohm   708.1 ohm
current from VOUT through VHIGH           21.8 uA     17.9 uA     18.5 uA     26.2 uA
VOUT, model                               3.4466 V    3.0606 V    3.0504 V    3.7239 V
VOUT, transistors (trim held)             3.4463 V    3.0590 V    3.0481 V    3.7224 V
difference                                0.27 mV     1.54 mV     2.34 mV     1.45 mV
ripple, model, circuit                    20.3, 22.1  17.8, 20.1  16.2, 18.8  23.5, 26.4
efficiency without logic, model, circuit  73.1, 72.7  76.4, 75.9  75.2, 75.3  69.1, 69.6
========================================  ==========  ==========  ==========  ==========

The conduction times t1 and t2 are in ns, the clock in MHz, the ripple in mV and the efficiency in percent. The trim code is the one that the model's search picks on the VCO's table at that corner.

The model and the whole circuit with the trim held were also compared from 0 to 400 uA at tt and ff_hot. They agreed within 2.4 mV on VOUT and 0.8 points on efficiency, and the model's ripple was low by 0.2 to 3.5 mV under load and by 4.5 to 5.0 mV at no load (doc/load_regulation.rst, ``make load-regulation``). With the core extracted with resistance as well, VOUT at 200 uA was at least 1.900 x VIN (ss_hot), the ripple at most 31.4 mV (ff_hot), and the model within 3.4 mV of the transistors (doc/core_rc.rst, ``make core-rc``). The figures below show the load regulation and the ripple spectrum.

.. figure:: load_regulation.png

   VOUT and efficiency against load at the four corners. Lines: the model from block simulations with the extracted core and booster. Circles: the whole circuit with the trim held, at tt and ff_hot. Efficiency leaves out the logic. Run: ``make load-regulation``.

.. figure:: ripple_spectrum.png

   Spectrum of the model's output ripple at 200 uA and tt over 20,000 cycles. Tracking rests on code 14, so the code is held and the spectrum has no tracking sidebands. Run: ``make load-regulation``.

The spectrum has 7.25 mV at the pump frequency (10.19 MHz) and 3.21 mV at its second harmonic. It is the model's deterministic ripple. ngspice has no periodic noise analysis, so no noise figure of the clocked circuit is given.

8 Flying capacitor
==================

CFLY is 84 separate cap_mim_m3_1 units of 30 x 30 um. The kit's mismatch model gives one unit a local sigma of 0.0156 %, so the 84 units together have 0.0017 %, which moves the slow-switching output resistance by about 0.013 ohm. CFLY is not ratioed against another capacitor, so its process corner (-12 % and +12 % at cap low and cap high) sets its spread, not its matching.

Its parasitics are given in the table below from two sources: the capacitors of the core's extraction (capacitance only) and a small-signal run of the extracted core with every switch open, which also holds the switches' junctions. Both are at tt (model bench, signoff sim at tt, extracted core).

==========================================  ==================  ======================
Quantity                                    Extracted list      Small-signal run
==========================================  ==================  ======================
CFLY, TOP to BOT                            84 units            159.8 pF
bottom plate (BOT) to every net but TOP     1.24 pF (0.81 %)    1.42 pF
top plate (TOP) to every net but BOT        0.15 pF (0.10 %)    0.32 pF
wiring between TOP and BOT                  7.13 pF             in CFLY above
output node (VOUT) to every other net       798.6 pF of units   845.7 pF
==========================================  ==================  ======================

The 7.13 pF between the plates is Magic's count of each unit's metal4 plate over its own metal3 plate, about 74 fF a unit. The kit's MIM model already holds that capacitance, so the simulated CFLY reads about 4 % large. This is listed as a tool item in signoff/pending.

9 Area
======

The areas of the blocks are given in the table below. Every analog block is drawn, and its outline comes from its layout. The logic is placed and routed by the flow, and its die is given. The blocks are not yet placed together in one layout, so the total is the sum of the outlines.

==============  ======================  ===========  =================
Block           Outline                 Area         Source
==============  ======================  ===========  =================
shrydo_core     1467.9 x 430.1 um       0.6313 mm2   drawn
shrydo_start    237.4 x 191.6 um        0.0455 mm2   drawn
shrydo_vco      283.0 x 76.1 um         0.0216 mm2   drawn
shrydo_boost    120.7 x 59.4 um         0.0072 mm2   drawn
shrydo_phase    113.3 x 58.7 um         0.0066 mm2   drawn
shrydo_cal      83.7 x 83.7 um          0.0070 mm2   placed and routed
total                                   0.7192 mm2
==============  ======================  ===========  =================

The total is 11 % over the 0.65 mm2 that the plan budgeted. The core's straps were widened to meet its output resistance (design notes, section 5.4), and the start-up block is larger than estimated because its PMOS on VHIGH sit in guarded wells and its decoupling takes two rows of MIM units. The drawn layouts are shown below (``make layout-image``).

.. figure:: shrydo_core_layout.png

   Drawn core: CFLY (84 units) and COUT (444 units) of cap_mim_m3_1 with the four switches and MTP's well selector, 1467.9 x 430.1 um.

.. figure:: shrydo_boost_layout.png

   Drawn booster, 120.7 x 59.4 um.

.. figure:: shrydo_vco_layout.png

   Drawn VCO: the DAC row with its interleaved units, the folded ring and the reference resistors, 283.0 x 76.1 um.

.. figure:: shrydo_phase_layout.png

   Drawn phase generator, 113.3 x 58.7 um.

.. figure:: shrydo_start_layout.png

   Drawn start-up block: the selector and comparator wells, the resistor group and the decoupling, 237.4 x 191.6 um.

10 Calibration logic
====================

The calibration logic (rtl/shrydo_cal.sv) is placed and routed by the kit's stock OpenROAD flow on sky130hd (``make flow``, flow/config.mk and flow/shrydo_cal.sdc). The SDC clocks the logic at 40 ns (25 MHz, about 1.5 times the fastest VCO frequency over the trim range, corners and crossings), puts REFCLK at 400 ns in its own asynchronous group, treats the reset input as asynchronous, and times the two reset synchronisers' outputs for recovery and removal, all with a 5 % derate. The flow's figures are given in the table below, from the CI run named in section 4.

=============================  ==========  ==========
Figure                         Slow        Fast
=============================  ==========  ==========
Liberty corner                 ss 1.6 V    ff 1.95 V
                               100 C       -40 C
setup slack (with recovery)    28.04 ns    29.17 ns
hold slack (with removal)      0.276 ns    0.102 ns
routing violations             0
cells, flip-flops              307, 47
die                            83.7 x 83.7 um
=============================  ==========  ==========

The clock tree is built from clkbuf_2 and clkbuf_4 cells with no dummy loads, because the stock tree's x16 buffers nearly doubled the logic's supply current for the same slack (design notes, section 7.3).

The logic's supply current is simulated on the flow's final netlist with the kit's standard-cell SPICE. The top and no-load benches run the whole circuit with the logic in d_cosim, record CLK, REFCLK and VIN, and then run the gate-level netlist in a second transient on those clocks from READY + 1.8 us to READY + 5 us. Its current over the last 1.5 us is added to the input. The replayed logic restarts a search after a 100 ns reset, so it runs the same counters as after READY but not the tracking sum.

11 Not run or not met
=====================

The items below were not run, or were run and not met. Each is also in the README or in signoff/pending.

- VOUT at 200 uA is 1.881 x VIN at ss_hot (a run outside CI before the CI run of section 4), which meets the specification's 1.85 x VIN but misses the 1.9 x VIN stretch row (section 4). The switches were trimmed for the efficiency at ff_hot once every block was drawn (design notes, section 13).
- Sign-off's extraction counts each MIM unit's metal4 over its own metal3, so CFLY reads about 4 % large (section 8). With that overlap taken out the core's output resistance at ff_hot is 798.0 ohm against 800 ohm, against 765.6 ohm as sign-off simulates it, and the whole circuit was not run without it (doc/mim_overlap.rst).
- The disturbance record (``make disturbances``: ramps of 2 to 400 us and VOUT shorted through 10 ohm for 2 us) was not run to completion on the final design, and doc/disturbances.rst is not committed. On the final design the 100 us ramp at tt fails the clock row: READY rises with the clock more than 5 % from 10 MHz (section 6). On an earlier sizing (MTP at 100 um), ramps of 100 us gave READY while VIN was still rising, with the clock 5.1 to 9.8 % from 10 MHz at READY and 3.8 to 6.0 % at the end of the run, 30 us after the ramp. The specification's power-up row is for a 2 us ramp, where the clock is within 1.4 %.
- VIN falling faster than 0.5 V/us was not run. The design review puts BOT above VIN at such rates, and a power-down at 0.5 V/us with EN high fails the junction limit (section 3).
- The n-well guard ring on VIN around MTP's own well, which the design review asks for against latch-up, is not drawn. ngspice has no substrate model, so no run shows the difference.
- At the crossing of ss, 1.6 V and -40 C with low passives VOUT was 1.893 x VIN (doc/crossings.rst). The crossings were run before the VCO, the phase generator and the start-up block were drawn and before the switches were trimmed, and were not run again.
- The model bench compares the model with the whole circuit with the trim held at the model's code, not with the calibrated run of the top bench.
- The logic's supply current is that of a search in progress, not of tracking (section 10).
- No noise figure is given, because ngspice has no periodic noise analysis.
- Mismatch was run on the whole circuit for five samples at tt only (doc/top_mismatch.rst, before the blocks were drawn), on the clock bench at tt only, and not on the drift bench.
- The blocks are not placed together in one top-level layout (section 9).
