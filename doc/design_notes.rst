=====================
Shrydo design notes
=====================

Each entry is a design failure met while building the design, with its cause and the fix that went in. Figures name the run that showed them.

1 Doubler core and drivers
==========================

1.1 Bottom-plate PMOS leakage at ff_hot
---------------------------------------
The first core used a 540 um pfet_01v8 at L = 0.15 um for MBP. With ideal gate drives the analog efficiency at ff_hot was 63.4 %, against 72 % at tt. A DC run of the switch alone at ff_hot showed 91 uA of off-state leakage at VSD = VIN, about half of which is lost every cycle. The same device at L = 0.18 um leaks 0.6 uA and the hvt device 0.05 uA. MBP, MBS and the large driver PMOS in the phase generator and booster were moved to pfet_01v8_hvt, with MBP widened to 600 um for the same on-resistance at ss_cold. The efficiency at ff_hot rose to 67.9 % in the same run.

1.2 Dead time shorter than the booster delay
--------------------------------------------
With delay inverters of L = 1 um the dead time was about 2 ns, and at the start of phase 2 MBP's gate crossed its threshold only 0.15 ns after MTP's at ff_hot. The top plate could then rise above VOUT while MTP was still open. The delay inverters were lengthened to L = 2 um, and MBP's turn-on was delayed by a further two-stage delay, which after the switches were resized gives 1.5 to 2.1 ns between MTP and MBP closing at tt, ss_cold and ff_hot (core, booster and phase generator with an ideal clock).

1.3 Inverted MBP gate sense
---------------------------
The first MBP gate path had three inversions after the NAND that combines P2 and its delayed copy, which would have opened MBP in phase 2. It was found by reading the netlist before simulation and cut to two stages.

1.4 Soft start through a slow gate
----------------------------------
The first soft start discharged MBP's gate through a weak NMOS. At tt and ff_hot the gate still crossed threshold within 10 to 20 ns, the first transfers reached about 20 mA, and MTP's drain rose 0.46 V above its well. At ss_cold the same device was so weak that VOUT was still 0.17 V short of its final value when SOFT fell, and the release gave another 0.46 V. MBP is now held open while SOFT is high, and a separate 24 um switch (MBS) beside it carries every phase 2. With ideal clocks the largest forward bias became 0.12 to 0.15 V during SOFT and 0.17 to 0.26 V at its release.

1.5 Booster latch node lifted above VHIGH
-----------------------------------------
The first forward-bias figure looked only at the core's plates, VIN, VOUT and GTP. Once it covered every PMOS source and drain in the booster and the selector, the booster's latch node LB gave the largest figure: 0.381 V at ff_hot on the power-up ramp and 0.378 V at ff_hot from enable, against 0.307 V at MTP's drain (whole sign-off run, and signoff sim with each node's maximum printed). LB sits at VHIGH through the 1 um pull-up MP2 when A2B rises, and the gate-drain capacitance of ML2 lifts it before ML2 pulls it down. The inverter that makes A2B was cut from 2/4 um at L = 0.15 um to 0.42/0.84 um at L = 0.5 um, which slows that edge. At ff_hot the figure fell to 0.319 V from enable and 0.321 V on the ramp, and at ss_cold VOUT, ripple and settling stayed within 1 mV, 0.1 mV and 0.01 us of their earlier values (signoff sim of top and powerup at ff_hot, and a direct run of top at ss_cold).

1.6 GTN kicked below VSS at the first phase 2
---------------------------------------------
Before enable GTN floated at its operating-point level of 0.36 V with DA at VIN, because MA refills it only once BB has been boosted. The first falling edge of DA then took GTN to -0.71 V at tt, where MA's drain junction to the substrate conducted. DA is now A1 AND RUN, so it rests low while RUN is low, and two small natives gated by RUNB hold GTN and BB near VIN in that state. The first GTN edge after enable now goes up. In a 4 us run of the whole circuit from enable (signoff sim at tt, ss_cold, ss_hot and ff_hot, schematic) GTN stayed at or above 1.39 V at every corner.

1.7 Plates dragged below VSS at the end of phase 1
--------------------------------------------------
MBN's gate fell together with GTN, so both plates floated while MTN's channel charge arrived, and BOT fell to -0.29 to -0.31 V in every dead time. MBN is now driven by P1 OR P1D, where P1D is P1 through two L = 2 um inverters, so it opens after MTN and holds BOT while MTN's charge is dumped. The steady-state dip fell to about 0.06 V at every corner in the same runs.

1.8 Latch node LA kicked below VSS
----------------------------------
When A2 falls, ML1's gate charge reaches LA while it is held by nothing, because MP1 turns on only after the slow A2B edge. LA fell to -0.37 V every cycle. A weak keeper from LA to VSS gated by LC cut this to -0.19 V at tt but fought MP1 at ss_cold, where LA took about 50 ns to rise at start-up with VHIGH near 1.6 V. It was replaced by a half-size dummy nfet_g5v0d10v5 on LA, driven by a fast inverted copy of A2, which returns the same charge at the same edge. LA then stayed above -0.16 V at every corner and rose within 1 ns at ss_cold (4 us runs from enable, schematic).

1.9 Plates pulled towards a low VOUT at the first cycles
--------------------------------------------------------
At the first cycles after enable VOUT still sits a native threshold below VIN, and on the supply ramp VIN goes on rising after the reset releases. MTP, closing first at the start of phase 2, then pulled the floating pair towards VOUT until MBS closed. BOT reached -0.356 V at tt from enable and -0.411 V at ff_hot on the supply ramp, over the 0.4 V limit (signoff sim of top and powerup, schematic). The start-up block now gives VLOW, at VIN level, while its comparator sees VOUT below VIN. In that state the phase generator closes MTP as phase 1 ends, while MBN still holds BOT, and keeps MBN closed until P2 rises, so TOP settles towards VOUT with BOT held. Overlaps of MTN with MTP and of MBN with MTP are harmless there, because they only pass charge from VIN to the lower VOUT. The largest excursion below VSS became 0.265 V at ff_hot and 0.311 V at ss_cold on the ramp, and 0.17 to 0.27 V in 4 us runs from enable at tt, ss_cold and ff_hot (schematic). With the core and the booster extracted, the last whole sign-off run gave 0.372 V at tt on the ramp and 0.272 V at ss_cold from enable. MTP's gate drive is only VIN at that time, so TOP has not fully settled when MBN opens, and the ramp case keeps the smallest margin.

2 Start-up block
================

The failures below were met while the start-up block was sized on its own sweep bench (benches/blocks/start_sweep.sp).

2.1 Reset released too late at ss_cold
--------------------------------------
The 5 V PMOS of the stage after the detector set the trip at VIN - abs(Vtp), and abs(Vtp) is 1.1 V at ss_cold, so the reset did not release at 1.6 V. The PMOS gate was tied to VSS so that the NMOS threshold sets the trip, and the detector NMOS was shortened from L = 12 to L = 8 um.

2.2 VHIGH held low on the ff_hot ramp
-------------------------------------
At low VHIGH the comparator stages had no defined state, and the 800 um VOUT-side switch leaked VHIGH into the precharging VOUT, leaving a 0.31 V shortfall. An NMOS gated by the reset detector now holds that switch's driver off until the reset trips.

2.3 Slow comparator
-------------------
At 1 uA the comparator switched at +81 and -107 mV on a 1.8 V/us sweep. Its current was raised to 2.5 to 3.8 uA with native sinks, whose spread over corners is 1.5 times, and its hysteresis was cut to about a tenth of the current.

2.4 Both selector switches off at once
--------------------------------------
At ss_hot a booster current pulse landed while both steered switches were changing over, and VHIGH fell 0.27 V. The drivers now pull down strongly and up weakly, so the switch that turns on does so before the other turns off.

2.5 Droop under booster pulses
------------------------------
With 400 um steered switches a 3 mA pulse drooped VHIGH by 0.135 V at ss_cold. They were widened to 800 um.

2.6 Comparator offset from unequal device widths
------------------------------------------------
A 2:4 width ratio between the two sides moved the switching points to +62 and -35 mV, because the kit's threshold shift depends on total width. Both sides are now built from identical 2 um unit devices.

2.7 VHIGH shortfall under comparator mismatch
---------------------------------------------
Over ten mismatch samples of the start bench at tt, one sample switched the selector 28 mV above VIN, and a booster pulse during the changeover left VHIGH 0.204 V below VOUT, against the 0.2 V limit. The decoupling capacitor from VHIGH to VIN was doubled to 20 pF, which brought that sample to 0.166 V (signoff sim of the start bench, 10 samples at tt).

3 VCO
=====

The failures in 3.1 to 3.8 were met while the VCO was sized on its code bench (benches/blocks/vco_code.sp), and 3.9 showed in the clock bench. Those from 3.10 on were met while the trim range was widened, on the trim and step benches and the start-up bench benches/blocks/vco_settle.sp, run through records/vco.toml over the locked corners and the crossings.

3.1 Mirror ratio moved over corners
-----------------------------------
The diode of the reference and the DAC units fell in different model bins, and their ratio moved by 10 to 15 % over corners. The diode is now one W = 320, L = 0.5 um device, whose ratio to the units stays within 1 %.

3.2 No oscillation for microseconds after EN
--------------------------------------------
The bias gate line holds 5 to 9 pF and was charged from the reference resistor alone, so the ring did not start for 1 to 3 us. MIM kicks driven from EN now bring the gate line and both starver gates near their levels at once, and the first edge comes 9 to 16 ns after EN.

3.3 Kick landing error
----------------------
A fixed kick cannot land exactly at every corner, because the settled gate voltage moves from 0.28 to 0.50 V. With the first, longer units the count of the first 4.8 us was up to 21 counts off. The units were sized for less gate-line capacitance per unit of current, which left about 5 counts, and section 3.9 covers the rest.

3.4 Frequency fell with VIN
---------------------------
The ring's switching thresholds did not follow the bias, and the frequency fell 7 % from 1.6 to 1.95 V. An lvt NMOS and a short PMOS in each stage give +3.0 % and -1.6 % at 1.6 and 1.95 V against 1.8 V at tt.

3.5 Duty cycle and output crowbar
---------------------------------
The first output buffer loaded the ring and tripped low, so the duty cycle was 41 to 45 %, and the output driver drew 2.7 uA of crowbar current. Both buffers were resized, which gives 48 to 52 % at every corner.

3.6 Leakage while disabled
--------------------------
The static logic paths leaked about 1 uA at ff_hot with EN low. They use L = 0.3 um now, which leaves 0.3 uA.

3.7 Ring locked in a three-edge mode
------------------------------------
With larger mirror units (W = 2, L = 4 um) the starver drain nodes added a pole, and the ring could lock at about 88 MHz with three edges travelling. The units were kept at W = 1, L = 2 um, and from a forced three-edge state the ring now falls back to the normal mode at all four corners. The check is benches/blocks/vco_mode.sp, which `make crossings` also runs at the crossings.

3.8 Code steps disturbed the gate line
--------------------------------------
The drains of switched-off bits floated and coupled charge into the shared gate line, so the MSB step added 1.5 extra cycles. A bit that is off now steers its current into a dump diode, and the step adds under 0.05 cycles.

3.9 MSB decided before the VCO settled
--------------------------------------
Even with the kicks the VCO needs 0.9 to 1.6 us after EN to come within 1 % of its final frequency, and the first window then counted up to 4.3 counts low at ss_cold and 4.8 high at ss_hot, enough to decide the MSB wrongly. The logic now opens the first window on the fourth reference edge after the reset is released, which adds 1.2 us to start-up. In the last whole sign-off run, before the changes of 3.10 to 3.16, the clock bench settled on code 14 at tt, 11 at ss_cold, 19 at ss_hot and 16 at ff_hot, with a worst error of 2.01 % at tt, and READY rose at most 26.3 us after EN (top bench, ss_cold).

3.10 Trim range exhausted when passives and transistors skew apart
-------------------------------------------------------------------
At ff, 1.95 V and 125 C with high passives the clock was 7.53 MHz at code 16 and 10.02 MHz at code 31. At a fixed reference current the ring ran about half as fast there as at ss, 1.6 V and -40 C (4.3 against 8.4 MHz per uA at code 0), because a starved edge travels from its rail to beyond the next stage's opposite threshold, and lower thresholds and a higher VIN lengthen that swing. The single-branch reference, (VIN - Vgs) / R, rose only about 1.5 times over the same range, and the 0.35 um res_high_po added its temperature coefficient of +0.05 %/K and a width spread of about 3 % each way that follows the transistor corner. Over the locked corners and the crossings the code-0 clock spread by a factor of 1.94, against about 1.73 that the trim covers with 5 % to spare at both ends. A second reference branch now drops a long PMOS Vgs in series with its resistor, so it carries little at ss and cold and most of its current at ff and hot, and both resistors are 0.69 um wide. The code-0 spread fell to 1.43 over the four corners and six crossings.

The trim range after the changes of 3.10 to 3.16 is given in the table below (`make crossings`, schematic). Passives are high at every ss condition and low at every ff condition except where the name says otherwise.

.. list-table::
   :header-rows: 1

   * - condition
     - VIN (V)
     - temperature (C)
     - code 0 (MHz)
     - code 31 (MHz)
     - largest step (%)
   * - tt
     - 1.80
     - 27
     - 7.24
     - 13.86
     - 2.91
   * - ss_cold
     - 1.60
     - -40
     - 6.54
     - 12.32
     - 2.83
   * - ss_hot
     - 1.60
     - 125
     - 6.22
     - 12.20
     - 2.99
   * - ff_hot
     - 1.95
     - 125
     - 7.76
     - 15.08
     - 2.95
   * - ss_cold_high_vin
     - 1.95
     - -40
     - 7.18
     - 13.55
     - 2.82
   * - ss_hot_high_vin
     - 1.95
     - 125
     - 6.61
     - 12.80
     - 2.93
   * - ff_hot_low_vin
     - 1.60
     - 125
     - 7.15
     - 14.05
     - 3.00
   * - ff_cold_low_vin
     - 1.60
     - -40
     - 7.66
     - 14.58
     - 2.85
   * - ss_cold_low_passives
     - 1.60
     - -40
     - 8.62
     - 16.09
     - 2.84
   * - ff_hot_high_passives
     - 1.95
     - 125
     - 6.01
     - 11.68
     - 2.97

Over ten fixed-seed samples the code-0 clock reached at most 8.13 MHz (ff_hot) and 9.15 MHz (ss_cold_low_passives), and the code-31 clock fell to 11.59 MHz (ss_cold), 11.71 MHz (ss_hot) and 11.27 MHz (ff_hot_high_passives). The locked corners come from `signoff sim signoff/shrydo.toml trim step`, the crossings and ss_hot from `make crossings`, all on the schematic. With the reworked VCO the clock bench settled on code 13 at tt, 19 at ss_cold, 20 at ss_hot and 10 at ff_hot, with errors of 0.34, 0.77, 0.14 and 0.68 %, and on at most 1.97 % over ten samples at tt. Before calibration the clock was up to 14.8 % from 10 MHz (ff_hot), and up to 11.6 % over the samples (`signoff sim signoff/shrydo.toml clock`, schematic).
The whole circuit with the reworked VCO gave at least 1.903 x VIN (ss_hot), at most 29.7 mV of ripple, 69.3 % analog efficiency at ff_hot against 70.0 % before, READY within 26.3 us and at most 0.333 V of junction forward bias (`signoff sim signoff/shrydo.toml top` at the four corners, schematic). From the supply ramp READY came within 28.0 us with the clock within 0.71 % of 10 MHz, and the no-load current at tt was 122.8 uA against 118 uA before (`signoff sim signoff/shrydo.toml powerup noload` at the four corners, schematic).

3.11 Mismatch from the shared mirror references
-----------------------------------------------
Ten fixed-seed samples moved the untrimmed clock by up to 13.9 % at tt. pgate was set by two W = 1, L = 2 um diodes and ngate by one, and an error in either moves every stage at once, while a starver's own error is averaged over the ten edges of a period. With four units for each reference the sigma of the code-0 clock over ten samples at tt fell from 6.2 to 3.7 % (trim bench, schematic). Longer units (L = 6 um) gave 3.1 % on their own, but made the frequency rise much faster than the current at ss, -40 C with low passives (15.5 MHz at code 0), so the unit size was kept. The four-unit references and the larger reference current raise the VCO's supply current at code 16 to 6.4 to 18.1 uA over the corners and crossings, from 4.0 to 10.2 uA before (start-up bench, schematic).

3.12 Code-0 step above 3 %
--------------------------
The ring's frequency rises slightly faster than its current, so with a base of 34 units the step from code 0 to code 1 was 3.1 to 3.3 %. The base is now 37 units, and the largest step at code 0 and the carries is 2.82 to 3.00 % over the corners and crossings.

3.13 Late first edge at ss_hot
------------------------------
The four-unit references added capacitance on pgate and ngate, and the first edge came 27.6 ns after EN at ss_hot. The pgate kick grew from 9 to 11.5 um and the ngate kick from 5 to 6 um on a side, and the first edge now comes 6.4 to 17.5 ns after EN, with the clock within 1 % of its final frequency 0.29 to 1.19 us after EN (`make crossings`, code 16).

3.14 Frequency rises with VIN
-----------------------------
The second branch's current grows with VIN faster than the first branch's, so the clock now rises 6 to 10 % from 1.6 to 1.95 V at code 0, where it fell about 5 % before. A smaller second branch halved that rise but widened the corner spread to 1.57, which leaves too little of the trim range for mismatch. The clockdrift bench still ends within 2.9 % of 10 MHz at the four corners (`signoff sim signoff/shrydo.toml clockdrift`, schematic).

3.15 Edge at td misread
-----------------------
A when-measure whose first crossing lies within about a nanosecond of td can return a false time for it. In one mismatch sample of the step bench a crossing 0.3 ns after td was reported 55 ns before td, so the first slot read a 9.3 % step. In the clock bench at tt, sample 5, the first calibrated edge came 0.45 ns after td and was skipped by the start measure but counted by the stop measure, so 19 periods were taken for 20 and the error read 5.22 % instead of 0.23 %. The trim, step, clock, clockdrift and powerup benches and the VCO's block benches now count from the second edge after td, and the clock bench runs to 31 us so that its last count still ends inside the run at ss_cold.

3.16 Duty cycle above 52 % at ff_hot
------------------------------------
Measured as the share of ten periods that CLK spends above VIN / 2, the duty cycle ran from 48.3 % at ss, -40 C with low passives to 52.1 % at ff_hot and at ff, 125 C, 1.95 V with high passives. The first buffer's PMOS was narrowed from 0.6 to 0.58 um, which lowers its trip point and gives 48.0 to 52.0 % (`make crossings`).

4 Calibration logic and its interface
=====================================

4.1 Unknown values counted as edges
-----------------------------------
The adc_bridge outputs an unknown state while its input lies between its thresholds, and Icarus counts 0 to x to 1 as two rising edges. In a test wrapper the clock saw 9 such events in 32 us at tt. The wrapper now reads an unknown level as low on the clocks and as asserted on the reset.

4.2 Outputs zero until the first input event
--------------------------------------------
d_cosim holds every output at zero until its first input event, so SOFT and T4 were low for the first 14 ns. Both leave the wrapper inverted and an inverted dac_bridge restores them, so the reset values show from time zero.

4.3 Output delay of d_cosim
---------------------------
With a d_cosim delay of 100 ps the Icarus interface reported time reversal at the first output change, and input events in that gap are dropped. A delay of 300 ps cured it until trtol was restored to 7 (4.4), after which the clock bench at tt reported time reversal at each window end and sign-off voided the run. With 1 ns the same run gave none, and the logic settled on the same code.

4.4 Simulation time of the bridges
----------------------------------
ngspice lowers trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is present, and the median transient step of the whole circuit fell from 1 ns to 57 ps. An 8 us run at tt took 89 s of CPU time with the logic in d_cosim and 26 s with the logic replaced by fixed sources. Raising the bridge delays or the d_cosim delay to 1 ns made no difference. The control variable xtrtol restores trtol to 7 for the analog part: the same run then took 46 s, with 11,455 accepted time points against 28,415, and SOFT fell at the same VCO edge (5.992 us in both runs). Every bench sets it in its spice.init.

4.5 Reset edge lost at time zero
--------------------------------
With the VCO stopped during reset, as in the clock bench, the logic never left its reset state. d_cosim applies the first input values before Icarus arms the flops, so a reset that is already high at time zero gives no edge, and the reset synchroniser stayed unknown until a clock edge came during reset. The first top runs reached READY all the same, most likely because their clock gave an edge during reset; that was not isolated further. The d_cosim wrapper now delays its reset input by 1 ps, and the clock bench reaches READY with the clock held still during reset.

4.6 Reference edges lost at a short REFCLK high time
----------------------------------------------------
The synchroniser sampled REFCLK's level with the VCO clock, so a high time shorter than one VCO period could fall between two VCO edges and be lost, which lengthened a window by 8 %. At ff, 1.95 V, 125 C with high passives and 30 % duty the search ended at 5.9 MHz and READY did not rise again after a re-enable. A toggle flop on REFCLK now flips once per reference period and its level is synchronised instead. The toggle leaves reset through two REFCLK flops, so the first window opens on the second toggle, which is still the fourth reference edge after release. The logic bench sweeps the duty from 20 to 80 %, and the clock bench at tt with 25 % duty settled on code 13 with an error of 0.38 % (signoff sim with duty = 0.25, schematic).

4.7 Tracking band of one count
------------------------------
After READY a count outside 47 to 49 stepped the code. One count is 2.1 % and a code step up to 2.9 %, so the tracked clock could rest 4.7 % from 10 MHz. Tracking now sums four windows and steps outside 188 to 196, which holds a step of up to 3.7 % without hunting even where the sum reads one count off at each end, and a single window outside 45 to 51 steps at once so that a large supply move is followed window by window. A band of 190 to 194 made the logic bench's 3.7 % and 4.2 % DAC-step cases reverse direction every decision.

4.8 Logic not loaded from a path with capitals
----------------------------------------------
The top and no-load benches wrote the project's absolute path into d_cosim's file name. ngspice lowercases the netlist, so in a clone whose path held capitals Icarus could not open the compiled logic, d_cosim reported no ports, READY never rose, and every row of both benches gave no figure (.ci/run in a fresh clone under a mktemp folder). The benches now link the compiled logic into the run folder under a lowercase name and name that link, as sign-off does for its own decks. test_command_benches covers the link and a missing compiled file.

5 Core layout
=============

The core is drawn by layout/shrydo_core.tcl from the kit's Magic generators, and ``make layout`` writes build/gds/shrydo_core.gds. A switch column on the left holds MTP, MTN, MBS, MBP and MBN from top to bottom. Each is a multi-finger device of the schematic's W, L and nf inside the generator's own guard ring, which is its body tie. MTP's n+ ring ties its well to VHIGH, and grounded p+ rings enclose MTP and the pair MBP and MBS. CFLY is 84 units of cap_mim_m3_1 (30 x 30 um) in 7 columns by 12 rows beside the switches, and COUT is 444 units in 37 columns by 12 rows, which tiles exactly. The bottom plates of each array form one metal3 sheet, and the top plates are joined by a metal4 strap over each column, running into an 8 um TOP bus and a 20 um VOUT bus of metal4 and metal5 above the arrays. VIN and VSS run on 6 um metal3 trunks along the left edge, the VSS return below the arrays is 20 um of metal3 to metal5, and nothing runs under CFLY. The layout is shown in doc/shrydo_core_layout.png (``make layout-image``).

The generator's unit is 31.86 um wide because its bottom-plate pickup sits on the right, so the columns are placed at 32.0 um and the rows at 31.6 um. At 32.0 um the pickup keeps 0.56 um from the next top plate, against 0.4 um for wide metal4.

5.1 Drawn block
---------------

The figures below come from ``signoff run signoff/shrydo_core.toml``, which found zero DRC errors (KLayout and Magic) and an LVS match.

=================================  ==========================
item                               value
=================================  ==========================
outline                            1467.9 x 430.1 um
area                               0.631 mm2
capacitor pitch                    32.0 x 31.6 um
narrowest strap of the switches    2.2 um of metal2 (MBN)
straps of MBP, MTN and MTP         4.7 um of metal2
TOP bus, VOUT bus, VSS return      8, 20 and 20 um
=================================  ==========================

The transfer current peaks at 10 to 20 mA for a few nanoseconds at the start of each phase, and tens of mA in the first cycles. At 10 MHz and 200 uA the flying capacitor moves about 20 pC each way every cycle, about 0.4 to 0.5 mA on average in TOP, BOT and VIN. The narrowest strap on that path, MBN's 2.2 um of metal2, is rated 6.2 mA average and 13 mA rms at 90 C in the kit's technology LEF (2.8 and 6.1 mA/um), and every metal3 to metal5 strap is wider still.

5.2 Unit matching of CFLY
-------------------------

The kit's model gives each cap_mim_m3_1 a local relative sigma of 4.7e-3 um divided by the square root of its area, where the drawn sides grow by 0.15 um at nominal. A 30 x 30 um unit therefore has a sigma of 0.0156 %. The 84 units are drawn and extracted as separate instances, so the total has a sigma of 0.0017 %, and the slow-switching output resistance 1/(C f) moves by the same fraction, 0.013 ohm at 763 ohm. CFLY is not ratioed against another capacitor, so its process corner (-12 and +12 % at cap low and cap high) sets its spread, not its matching.

5.3 Extracted plate parasitics
------------------------------

The plate parasitics of the extracted core are listed below, from the netlist of the signoff run above (Magic, capacitance only). Shares are of CFLY at tt, 152.7 pF from the kit's model.

=====================================  =========  ==============  ========
parasitic                              extracted  share of CFLY   estimate
=====================================  =========  ==============  ========
BOT to VSS                             1135 fF    0.74 %          1.1 pF
BOT to every net but TOP               1240 fF    0.81 %
TOP to VSS                             49 fF      0.03 %
TOP to every net but BOT               150 fF     0.10 %          0.35 pF
=====================================  =========  ==============  ========

Magic also extracts 7.13 pF from TOP to BOT and 38.4 pF from VOUT to VSS. Of these, 6.19 and 32.7 pF are the metal4 of each unit's top plate over its own metal3 bottom plate (876.8 um2 at 84.03 aF/um2 a unit), which the MIM model already holds, because the capm plate between them is at the top plate's potential. The extracted CFLY is therefore about 4 % larger than the drawn one.

5.4 Output resistance of the core
---------------------------------

The core_rout bench drives the gates from sources through 100 ohm with 1 ns edges and 5 ns of dead time and loads VOUT with 200 uA beside 20 pF. Its results are listed below. The extracted figures come from the signoff run above; the last column comes from a run outside CI on the same extracted netlist, with TOP to BOT and VOUT to VSS reduced by the counted-twice overlap of section 5.3.

=========  ==============  ==================  =========================
corner     schematic       extracted layout    extracted, overlap removed
=========  ==============  ==================  =========================
tt         695.9 ohm       675.5 ohm           701.8 ohm
ss_cold    625.0 ohm       611.7 ohm           631.6 ohm
ff_hot     789.6 ohm       763.0 ohm           796.7 ohm
=========  ==============  ==================  =========================

The row's limit is 800 ohm. The margin at ff_hot is 37 ohm on the extracted netlist as signed off, but only 3 ohm once the overlap is removed, so the row passes partly on Magic's double count. The schematic figures have no wire loads (``signoff sim ... --schematic``).

The whole circuit with the extracted core gave VOUT = 1.9165 x VIN, 22.4 mV of ripple and READY 25.8 us after EN at tt (``signoff sim signoff/shrydo.toml top --corner tt``, 356 s of CPU time including the extraction). That run carries the same double count, which at 26 ohm and 207 uA raises VOUT by about 5 mV (0.003 x VIN).

5.5 Generator drawn at the wrong scale
--------------------------------------

A first script set ``units microns`` before calling the generators, and the devices came out at a fraction of their size with "Mcon width must be at least 0.17um" for every contact. The generators compute in Magic's default units, so the script leaves them alone and gives every coordinate of its own in um on the 5 nm internal grid.

5.6 Via1 enclosure
------------------

The first full layout failed KLayout's via.5a rule 12 times and Magic's via.4a and via.5a rules 76 times, among them the gate and ring vias. A via1 drawn at its minimum of 0.26 um has 0.055 um of metal on each side, and the rule needs 0.085 um on two opposite sides. Every via1 now gets 0.03 um more metal1 and metal2 on all sides.

5.7 Thick-oxide width at MTP's outer ring
-----------------------------------------

The kit's 5 V substrate ring around MTP left its thick-oxide marker narrower than the 0.6 um rule along its top side (hvi.1), because the ring's diffusion is only as wide as its contacts. The diffusion is widened to 0.6 um before the ring is drawn, which gives a marker 0.97 um wide.

5.8 Ripple from strap resistance
--------------------------------

The rows are judged on a capacitance-only extraction, which leaves out the resistance of the straps. With a 10 um VOUT bus and VSS return, a run of the whole circuit at ff_hot with the core extracted with resistance gave 41.0 mV of ripple against 26.7 mV without it, over the 40 mV limit. The transfer current of about 11 mA crosses the VOUT bus between MTP and COUT and the VSS return between COUT and the VSS pin, and the VOUT pin sits at MTP's end of the bus, so the pin sees the drop across both. Both straps were widened to 20 um and the VSS return stitched every 10 um. The same run then gave 32.9 mV with resistance and 26.4 mV without, and the core bench alone at ff_hot gave 23.8 mV with resistance against 27.9 mV before the change and 20.2 mV without resistance. Resistance raises the core's output resistance at ff_hot from 763.0 to 769.0 ohm. The runs with resistance used a copy of the configuration with parasitics "rc" (``signoff sim ... top --corner ff_hot``, 24 minutes of CPU time), which CI does not run.

6 Booster layout
================

6.1 Drawing
-----------
The booster is drawn by layout/shrydo_boost.tcl, which places every device of cells/shrydo_boost.spice from the kit's Magic generators and wires it by rule, and ``make layout`` writes build/gds/shrydo_boost.gds. CBB and the three CBA units lie along the bottom, with CBA's top plates joined on metal4 into a GTN bar. The MTN channel's devices form the left row above them and the MTP channel's devices the right row. Every device has the generator's own tap ring, p+ on VSS around each NMOS and native, n+ around each PMOS. The 1.8 V PMOS of each row share a well on VIN, and MP1, MP2, MB1P and MB2P share one well on VHIGH inside a grounded p+ ring. Every source, drain, gate and ring tap rises on metal2 to its net's metal3 track in the channel above its row, and the capacitor plates reach their tracks on metal4. VIN and VSS take the top two tracks and run across the block. The MTN channel's ports end at the left edge and the MTP channel's at the right edge.

The block is 120.7 x 59.4 um (7,167 um2), figure shrydo_boost.area_um2 of ``signoff run signoff/shrydo_boost.toml``, which passes DRC and LVS with 27 devices and 9 ports matched.

The table below compares the wiring capacitance of the extracted layout (pex netlist of the same run, parasitics "c") with the estimates that the schematic carried until the layout was drawn. GTN's coupling to DA is Magic's metal4-to-metal3 capacitance over the area of each CBA unit (79 fF for one generator unit extracted alone), which lies in parallel with the kit's model of CBA and adds 4.6 % to it. It is most likely counted twice, since capm screens the metal4 plate from metal3. Without it gtn_ratio at ff_hot falls from 1.9073 to 1.9032.

======  ============================  =========  ======================================
net     schematic estimate            extracted  largest parts
======  ============================  =========  ======================================
GTN     none in the booster           269.0 fF   246.7 fF to DA, 13.5 fF to VSS
BB      none                          30.8 fF    15.6 fF to DB, 7.7 fF to VSS
GTP     none in the booster           15.5 fF    6.7 fF to VHIGH, 4.7 fF to VSS
DA      30 fF                         311.1 fF   246.7 fF to GTN, 54.4 fF to VSS
LA      5 fF                          17.5 fF    7.2 fF to VSS, 5.6 fF to VHIGH
LB      5 fF                          9.9 fF     4.4 fF to VSS, 2.7 fF to VHIGH
LC      10 fF                         16.8 fF    6.5 fF to VHIGH, 6.4 fF to VSS
A2B     none                          6.4 fF     4.3 fF to VSS
======  ============================  =========  ======================================

The booster's bench loads each gate with 60 fF, the strap estimate that the core's schematic carried before the core was drawn.

6.2 Booster rows
----------------
The booster's own bench (benches/boost_drive.sp) drives A1 and A2 through 1.5 kohm with 0.5 ns edges at 10 MHz and 5 ns of dead time, holds VHIGH at 1.9 x VIN through 10 ohm, and loads GTN and GTP with MTN, MTP and 60 fF each. The table below gives its figures on the extracted layout and on the schematic (``signoff sim signoff/shrydo_boost.toml boost_drive``, with and without --schematic).

=========  =========================  =========================  ===========================
corner     gtn_ratio, extracted       gtn_ratio, schematic       gtp_swing_ratio, extracted
=========  =========================  =========================  ===========================
tt         1.9210                     1.9221                     1.0000
ss_cold    1.9321                     1.9336                     1.0000
ff_hot     1.9073                     1.9078                     1.0000
=========  =========================  =========================  ===========================

The worst GTN level, 1.907 x VIN at ff_hot, leaves 0.157 x VIN above the 1.75 x VIN row (0.153 x VIN without the GTN to DA coupling of section 6.1), and GTN returns to within 0.3 mV of VIN in phase 2 at every corner. At the crossings (ss at 1.95 V and -40 C, ff at 1.6 V and 125 C, tt at -40 and 125 C, ss at 1.6 V and -40 C with low passives, ff at 1.95 V and 125 C with high passives) gtn_ratio stays between 1.907 and 1.932 and gtp_swing_ratio at 1.0000, run once outside CI with --at and a copy of the configuration with the passives exchanged.

6.3 Metal1 minimum area of lone gate pads
-----------------------------------------
The first script joined only the gate pads at the top of each device. The bottom pad of every single-finger device then stood alone at 0.067 um2, and Magic's full rules reported 24 met1.6 errors against the 0.083 um2 minimum. The pads are now joined at both ends by metal1 bars, which also serve the alternating pads of the multi-finger L = 0.15 um devices.

6.4 MTP turn-off delayed by the A2B wire
----------------------------------------
In the first placement the A2 inverters sat in the MTN row, and A2B crossed to the latch on metal4. Extraction gave A2B 17.6 fF and LA 20.6 fF, and the time from A2 falling to GTP reaching VHIGH - 1 V grew from 1.40, 1.89 and 1.28 ns on the schematic to 2.65, 3.99 and 2.26 ns at tt, ss_cold and ff_hot (boost_drive run decks with two added measures). At ss_cold that left 1.5 ns before GTN reached 1.5 x VIN. Removing the wire capacitance of each net in turn showed A2B as the largest share (0.66 ns at tt), then LA (0.41 ns). The A2 inverters now sit beside ML2 with their own VIN well, and the nets that set the delay take the tracks nearest their row. A2B fell to 6.4 fF and the delay to 2.17, 3.04 and 1.94 ns, which leaves 2.5 ns before GTN rises at ss_cold. The rest of the difference from the schematic is the wire that remains, worth 0.23, 0.34, 0.17 and 0.11 ns at tt when that of A2B, LA, LB or LC is removed in turn.

6.5 Supply current of the wire
------------------------------
In the booster's bench at tt the extracted layout draws 11.5 uA from VIN and 16.5 uA from VHIGH, against 8.7 and 13.5 uA for the schematic without wire loads. With every wiring capacitor removed from the extracted netlist the currents return to 8.8 and 13.9 uA, so the difference is the charging of the wire. Because VHIGH's charge comes from VOUT, it counts twice at VIN, and the booster's wire costs about 8 uA at VIN in all. In the top bench at tt the analog efficiency fell from 74.82 % with the booster's schematic to 73.11 % with its extracted layout, VOUT from 1.9094 to 1.9078 x VIN, and ripple rose from 23.48 to 23.70 mV (``signoff sim signoff/shrydo.toml top --corner tt``, with and without --schematic). Most of the wire is in the channel tracks and their risers, and a tighter routing of the VHIGH nets (LA, LB, LC and GTP) would recover the most per femtofarad.

7 Model, flow and logic power
=============================

7.1 Gate-level logic too slow for the whole-circuit run
-------------------------------------------------------
The calibration logic synthesised on sky130hd has about 300 cells and 3,000 transistors. Alone in ngspice at a 1 ns maximum step it took 120 s for 2 us at tt (a 2 us transient on a 10 MHz clock, 2,611 time points, 9,204 iterations), about 60 CPU seconds per simulated microsecond, four to five times the rest of the whole circuit. Inside the 67 us top bench that would have cost over an hour a corner. The top and no-load benches became command benches that run the whole circuit as before with d_cosim driving the DAC, record CLK, REFCLK, VIN and RUN, and then run the flow's gate-level netlist in a second transient on the recorded clocks from READY + 1.8 us to READY + 5 us. Its supply current over the last 1.5 us is added to the input power.

7.2 Clock edges smeared by the replay's time step
-------------------------------------------------
The first replay fed the recorded clocks through an XSPICE filesource. At a 1 ns maximum step the gates drew 5.47 uA at tt, but at 4 ns they drew 11.7 uA, because the filesource sets no breakpoints and the gates saw each 0.2 ns edge spread over a whole step, with crowbar current in every input stage. The clocks are now piecewise-linear sources built from the recorded waveform's corner points (Douglas-Peucker within 10 mV), whose breakpoints keep every edge. The same case then gave 5.58 uA at 1 ns and 5.55 uA at 5 ns, and the replay runs at a 5 ns maximum step.

7.3 Clock tree of the logic
---------------------------
The stock clock tree synthesis built the 47 flip-flops' tree from clkbuf_16 cells and added dummy loads at its leaves to balance them (a bufinv_16 and two clkinv_4). The gates then drew 13.8 uA at tt in the replay on a 10 MHz clock. With the tree limited to clkbuf_2 and clkbuf_4 and no dummy loads (CTS_ARGS in flow/config.mk) they drew 8.2 uA, with the setup slack unchanged and the hold slack at 0.276 ns (slow) and 0.102 ns (fast), both positive.

7.4 Trim code stepped wrongly in the VCO sweep
----------------------------------------------
The model bench's first sweep of the VCO through its 32 codes gave a table that was not monotonic (8.62 MHz at code 16, 10.54 MHz at code 30, 13.86 MHz at code 31). The piecewise-linear source of each code bit took its starting level from the wrong point of the previous step, so the bits did not follow the code. With the level carried over correctly the table rose smoothly from 7.24 to 13.86 MHz at tt, and a test of the code sources now checks both edges of bit 0.

7.5 Code windows too short at the low codes
-------------------------------------------
The sweep first held each code for 1.5 us and counted eight periods from 0.6 us after the step. At code 0 (7.24 MHz at tt) eight periods took 1.10 us and ran past the window, so every code was reported as missing. Each code is now held for 1.6 us and six periods are counted from 0.5 us after the step, which fits down to 5.5 MHz.

7.6 d_cosim's path lost in the command benches
----------------------------------------------
In the first run of the top bench as a command bench READY never rose, because the logic interface was included by path and its d_cosim model named $ROOT, which only signoff's deck handling replaces. ngspice reported that it could not open $root/build/rtl/shrydo_cal.vvp and the measures then failed, so the bench exited with an error. The command benches now inline the logic interface with the project's path put in.

7.7 Stock flow under a parallel make
------------------------------------
With `make -j4 check` the stock flow's own makefile received the job server and stopped at once with "No rule to make target 2_1_floorplan.sdc", because its floorplan steps are not ordered for parallel jobs. The flow is now started with -j1, which resets the job server for it alone, while the layouts and the tests still run beside it.

7.8 Plates read from an extraction with resistance
--------------------------------------------------
The first record of the model bench on the core extracted with resistance failed at every corner with "no MIM units found between the core's plates", because such an extraction splits each net into pieces named NET__label... (top__label0xt70). The simulations themselves had run. The netlist reader now takes each piece by its net's name, a test covers it, and the record was run again.

7.9 Generator columns run together
----------------------------------
The first whole CI run with the planted DAC fault failed the fault instead of catching it, because the model bench's VCO run stopped with "unknown subckt". The generator printed each node in a fixed column of nine characters, so the fault's net name bit3_last (nine characters) ran into the gate's name and the device lost a terminal. Every column is now followed by a space, which leaves the generated netlist of the clean design unchanged, and the fault was caught by the DNL row at 1.06 LSB in the next run.

7.10 Clock edge on the start of a code's window
-----------------------------------------------
In the first calibration sweep the point at 125 C and 1.8 V failed with no clock at code 30. A clock edge fell exactly on the start of that code's measuring window, and ngspice placed the crossing up to one time step before it, so the measure found an edge outside the window. The sweep now starts such a window 10 ns later and measures again, and all 15 points were measured in the sweep that followed.

8 MTP's well under supply and load disturbances
===============================================

The failures below were met while mending the forward bias of the top plate into MTP's well (design review, section 11). The figures come from the disturb bench at tt, run outside CI on the schematic with the extracted plate parasitics of section 5.3 added to the core (1.2 pF from BOT and 0.15 pF from TOP to VSS), because the schematic core has none and its floating plates were kicked 0.35 V further at every phase change.

8.1 Top plate above VHIGH under a load step
-------------------------------------------
With MTP's well on VHIGH, the 1 mA load step of the disturb bench put TOP 0.59 V above the well in every cycle of the overload (0.57 V on the extracted core). Each transfer lifts TOP above VOUT by the transfer current times MTP's on-resistance, and with VOUT 0.6 V short of 2 x VIN that exceeds any margin. MTP was given a well of its own, NWT, which follows TOP while TOP is above it and sits on VHIGH otherwise (sections 8.2 to 8.4).

8.2 Well pulled down through a switch gated from GTP
----------------------------------------------------
The first selector passed TOP onto NWT through a PMOS gated from GTP, so that it conducted with MTP. MTP closes before MBP, while TOP is still near VIN, and that PMOS then pulled the well down towards TOP at every phase-2 start. VOUT stood 0.96 V above NWT. The switch must conduct only while TOP is above the well, so its gate was taken from a replica instead.

8.3 Replica referenced to VOUT
------------------------------
A replica diode from VOUT put the switch's gate one Vsg below VOUT. Without a capacitor on that gate, TOP's step of VIN at each phase change kicked it up by 0.7 V through the switch's own gate capacitance, so the switch never conducted and TOP stood 0.58 V above the well. With 0.5 pF from the gate to VOUT the switch followed TOP, but a PMOS conducts from whichever terminal is higher, so it still drained the well into TOP whenever TOP fell below the well, and VOUT stood 0.72 V above NWT. The replica now hangs from the well itself, so the switch carries only the replica's current while TOP is below the well and grows exponentially once TOP rises above it.

8.4 Well pulled down through MTP's gate
---------------------------------------
With the replica on the well, VOUT still stood 0.41 V above NWT during the overload, at the falling GTP edge, because MTP's gate capacitance pulls the lightly loaded well down before MTP's channel forms. A 0.8 pF capacitor from NWT to VOUT held it (0.09 V), but the well then lagged TOP by 0.55 V at each transfer. MWV, which ties the well to VHIGH while TOP is low, was widened from 10 to 40 um and MWT from 10 to 20 um instead, with no capacitor on the well. The disturb bench then gave 0.28 V from TOP, 0.32 V from VOUT and 0.20 V from BOT at tt.

9 Phase generator layout
========================

The two long delays (XDL1 and XDL2) are drawn as the same translated pattern in one orientation in the bottom row, each followed by the NOR gate that it feeds, so both halves of the non-overlap loop are alike and D1 and D2 stay short. They share the row's VIN and VSS tracks, and their extracted inner nodes agree within 0.01 fF (6.42 and 6.43, 7.08 and 7.07, 6.49 and 6.48 fF). The short delays (XDL3 and XDL4) sit side by side in one orientation on one shared track (7.46 and 7.63 fF). The drivers of GBN, A1, GBS, GBP and A2 end their rows at the edge that faces the core. The block is 113.3 x 58.7 um and its extraction adds 670 fF of wiring. The bottom-switch gap on the extracted layout is 5.10, 7.56 and 4.45 ns at tt, ss_cold and ff_hot (VLOW high, the worst case), against 2.40, 3.27 and 2.25 ns on the schematic (signoff/shrydo_phase.toml).

9.1 Dead time doubled by the first floorplan
--------------------------------------------
The first script placed both NOR gates left of the two delays. D1 then carried 45 fF, 10.8 fF of it coupling to P2 on the next track, and D2 22 fF, and the gap with VLOW low grew from 6.87 ns on the schematic to 12.0 ns at tt and 17.9 ns at ss_cold. Each delay is now followed by the NOR gate it feeds, with D1's loads placed over DL1's output, which brought D1 to 22.6 fF, D2 to 6.7 fF and the tt gap to 10.8 ns. Removing every wiring capacitor from the extracted netlist gives back the schematic's gaps exactly, and about half of the remaining lengthening is the generator's own gate pads (1.2 to 1.45 fF on each L = 2 um gate). A longer dead time only widens the gap.

9.2 Ring ties missed with the bottom gate contact removed
---------------------------------------------------------
Drawing the L = 2 um devices with the generator's bottom gate contact turned off shrank the cell, the ring ties then missed the n+ rings, and LVS found six PMOS wells floating. Both contacts are kept and the gate rises from the top pad.

10 Start-up block layout
========================

MDVOUT1, MDVIN and MDVOUT2 sit in that order in the PMOS row, directly over MKVOUT1, MKVIN and MKVOUT2 in the NMOS row, so both centroids fall on the diode device. The four selector switches and both switch drivers share one well on VHIGH and every other PMOS on VHIGH a second, each inside a grounded 0.6 um thick-oxide p+ ring 1.4 um outside it. XRBIAS (40 segments) and XRDET1 and XRDET2 (30 each) are the kit's snakes of 50 um segments in one row at 0.48 um spacing inside one grounded ring, with a dummy strip of the same outline at each end tied to VSS. XCDEC is two rows of six units. VIN, VHIGH and VOUT run on 1.5 um metal3 tracks with a via1 and a metal1 strap on every finger of the switches. The block is 237.4 x 191.6 um and its extraction adds 2668 fF of wiring, of which 338 fF is the two wells' area capacitance to the substrate, so the schematic's 0.5 pF well estimate was removed with the wire loads. The reset release on the extracted layout is 1.272, 1.338 and 1.194 V at tt, ss_cold and ff_hot (signoff/shrydo_start.toml), against 1.257, 1.322 and 1.181 V on the schematic.

10.1 Snake length
-----------------
Segments sized by n l + n - 1 extracted 1.9 % short for XRBIAS (1962.1 against 2000 um), outside netgen's 1 %. Trial extractions fit n (l + 0.13) - 4.29 um, so 50 um segments are used, which extract as 2000.9 and 1499.6 um.

10.2 Comparator nets merged in the shared channel
-------------------------------------------------
The PMOS row's metal2 risers falling into the shared channel overlapped the NMOS row's rising risers where the aligned comparator columns share x, and LVS merged compare into diode_vin. The row above now drops on metal4 from a stacked via.

10.3 Open reset capacitors
--------------------------
The top plates of XCRUNB and XCRUN were open, because a via3 area on a 0.4 um track was 0.28 um tall and Magic wrote no cut. Narrow tracks now take a single via3, on a metal3 pad of 0.34 x 0.72 um for the minimum area, with 0.3 um metal4 risers clear of the ring taps.

10.4 Switching point with the drawn wire
----------------------------------------
The comparator's output node carries about 30 fF of wire, and the selector's switching point moved from 16 to 23 mV on the schematic to 30 to 32 mV extracted, and to 43.4 mV over ten mismatch samples at tt (run outside CI), against the 50 mV row. Moving the comparator's nets to the middle of the channel cut the wire only from 31 to 30 fF, so the margin is smaller than the schematic's.

11 VCO layout
=============

The 76 DAC units (nfet_01v8, 8 x 2 um, one generator instance each) stand in one row at a 3 um pitch. One base unit and bit 0 sit either side of the centre, and the other 44 base units and bits 1 to 4 are mirrored about it and spread evenly, so a linear gradient moves every bit alike. A dummy with every terminal on VSS stands next to each end unit, and each half of the reference diode (16 fingers) outside the dummies. The ring's stages are folded in the order 1, 5, 2, 4, 3 at a 3.4 um pitch, their gates and drains joined by li spines to three metal1 lanes 0.8 um apart, with the switches in shared well and tap strips, so that no ring node spans more than two pitches. The reference resistors (xresa, 15 segments, and xresb, 10) are one group at 0.48 um spacing with a dummy strip at each end, inside one shared grounded ring. The block is 283.0 x 76.1 um and its extraction adds 1391 fF of wiring, 2.3 to 3.2 fF on each ring node.

11.1 Trim range lost to the ring's wiring
-----------------------------------------
The first layout, at a 5 um stage pitch with lanes 0.4 um apart, put about 3 fF on each ring node, half of it coupling between lanes, and code 31 fell to 9.18 MHz at tt against the 10.5 MHz row. Wider lanes, mirrors above and below the switches and a 3.4 um pitch brought the wiring to 2.3 to 3.2 fF, but code 31 still reached only 9.99 MHz at tt and 8.80 MHz at ss_cold. Much of what remains is the generator's own pads and the li spines, so the review's 1 fF a node was not reached. The DAC was re-centred instead: a base of 57 units met the rows at every corner, but mismatch gave 10.34 MHz at ss_cold, so the base became 45 units and the diode 256 um, which raises the unit current by about 25 %. The extracted VCO then runs code 0 at 7.97, 7.13 and 8.50 MHz and code 31 at 13.97, 12.00 and 15.11 MHz at tt, ss_cold and ff_hot (signoff/shrydo_vco.toml), and over ten mismatch samples at each of those corners (run outside CI) at most 8.77 MHz at code 0 and at least 11.51 MHz at code 31. The schematic alone now runs about 40 % fast (11.12 MHz at code 0 at tt), so the VCO is signed off only as drawn.

11.2 Resistor length
--------------------
Magic extracts a snake as nx times l with nothing for the bends, so segments sized as (L - nx + 1)/nx made xresb read 950.31 um and fail LVS by 1.01 %. Segments of L/nx extract as 1468.26 and 959.31 um.

11.3 Ring wire-load estimate refused by LVS
-------------------------------------------
An estimate of the ring's wiring (1 fF a node, 2 fF on ring5) was put into the schematic, and LVS stopped with "the schematic holds ideal elements, which can't be drawn". The extraction carries the wiring, so the estimate was taken out again.

11.4 DRC of the first layout
----------------------------
The first layout failed on the DAC's upper tap strip too close to the dummies' gate contacts, the MIM top-plate via stack within 1.2 um of the bottom plate (capm.2b_a, capm.11) with its metal3 pad under minimum area, the ring inverters' lone metal1 gate pads under minimum area, a short mcon enclosure on the straps, and the resistor heads within 0.48 um of the guard ring (poly.9). Each was moved or enlarged.

12 MTP's well selector layout
=============================

MWV, MWT and MWR stand one above the other below the core's switch column, each the kit's generator cell with its own n-tap ring on NWT, inside one grounded thick-oxide p+ ring. MWS, RWT and the 16 x 16 um capacitor CWT sit below them. Their nets run on three metal3 spines (NWT, GWT, VHIGH) in the channel left of the switches, and TOP comes down on a metal4 spine beside the plate connections. MTP's ring joins the NWT spine, and VHIGH's pin moved to the selector.

12.1 Selector's p+ ring cut into MWV's well
-------------------------------------------
The first script took the p+ ring's outline from MWR's left edge and MWV's right edge, but MWV has four fingers and MWR one, so the ring cut into MWV's well (283 errors of diff/tap.20 and 148 of diff/tap.19). The outline is now the union of the three wells.

12.2 Resistor terminals
-----------------------
RWT's metal was first placed 1.08 um inside the strip's ends, as in the start-up block's snakes, where it met only the resistor body, and both ends were open. The kit's single strip has its contacts 1 um beyond l/2 on either side of its centre. The strip's l is also the extracted length, so it is drawn at the schematic's 25 um.

12.3 Contacts and via clearances
--------------------------------
The first selector layout also drew RWT's contacts as 1.6 um mcon bars (ct.1_b), put CWT's bottom-plate via2 within 0.1 um of the capacitor's capm (capm.8), and left MWS's drain via2 on a metal2 pad too small to enclose it (via2.4a). The generator's own metal covers the resistor's contacts, CWT's bottom plate is reached through a metal3 tab left of the plate, and the drain via2 has a pad of its own. The core then passed KLayout's and Magic's rules.

13 Efficiency with every block drawn
====================================

With all five blocks extracted the top bench gave 63.99 % of efficiency at ff_hot (65.19 % for the analog blocks alone), under the specification's 65 %, where the core and booster alone had given 67.18 %. The drive simulation of the model bench at ff_hot put the VCO at 23.1 uA, the phase generator at 41.7 uA, the booster's MTN channel at 15.5 uA and the draw on VOUT through VHIGH at 32.7 uA. The VCO's re-centred DAC (section 11.1) and the phase generator's extracted wiring (section 9) account for most of the rise, and MTP's well selector adds about 0.1 pF to TOP. The switches' gate drive is the largest cost that the core itself sets: MTP's gate alone takes about 17 uA from VHIGH at ff_hot, twice that from VIN, and MBP's about 15 uA, while halving the switches moves VOUT by under 2 mV (section 1).

13.1 MTP and MBP halved
-----------------------
MTP was first cut to 100 um and MBP halved to 180 um. The efficiency at ff_hot rose to 65.44 %, and the core's row rose from 763 to 781.8 ohm at ff_hot. On the 2 us supply ramp at tt, though, BOT fell 0.414 V below VSS at the first cycle, against the 0.4 V row (0.355 V before). While VOUT is below VIN, MTP closes as phase 1 ends and pulls TOP down to VOUT while MBN still holds BOT, and the narrower MTP had not settled TOP when MBN let BOT go, so the rest of TOP's fall (about 0.44 V) pulled the floating BOT below VSS. VOUT at ss_hot also fell to 1.875 x VIN, which misses the 1.9 x VIN stretch row. Core_rout runs at ff_hot on the schematic with the extracted plate parasitics added gave 805.7 ohm as drawn before, 810.7 ohm with MTP at 120 um, 832.4 ohm at 80 um and 808.0 ohm with MBP at 180 um.

13.2 Sizes kept
---------------
MTP is now 140 um, so it settles TOP nearly as fast as before, and MTN was cut from 260 to 160 um, which cuts the charge that the booster's bootstrap capacitor delivers each cycle. MBP stays at 180 um, and MWS's length was doubled to 16 um, which halves the replica's current from VHIGH.

14 Supply outside the power-up row
==================================

The two failures below were seen on the final design in runs outside CI of the whole circuit with all five blocks extracted and the logic in d_cosim. Neither is a row of the specification, and the design was not changed for them. The datasheet's operating conditions exclude both (datasheet, section 3).

14.1 Clock off at READY on a 100 us ramp
----------------------------------------
With EN tied to VIN and VIN ramped from zero to 1.8 V in 100 us at tt, READY rose with the clock more than 5 % from 10 MHz. The search decides its MSB while VIN is still low, where the VCO runs slow, and tracking then moves one code a window (design review, F4). Fix: with ramps slower than 2 us, EN must rise once VIN is within its range.

14.2 Bottom plate above VIN in a power-down
-------------------------------------------
With EN high and VIN falling to zero at 0.5 V/us, from 1.8 V at tt and from 1.95 V at ff_hot, BOT rose more than 0.4 V above VIN into the well of MBP and MBS. As VIN falls VOUT stands above 2 x VIN, and BOT floats above VIN while MTP closes first (design review, W2). Fix: the fall of 0.5 V/us is allowed only within VIN's range.
