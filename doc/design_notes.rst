=====================
Shrydo design notes
=====================

Each entry is a design failure met while building the first cut, with its cause and the fix that went in. Figures name the run that showed them.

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

3 VCO
=====

The failures in 3.1 to 3.8 were met while the VCO was sized on its code bench (benches/blocks/vco_code.sp), and 3.9 showed in the clock bench. Those from 3.10 on were met while the trim range was widened, on the trim and step benches and the start-up bench benches/blocks/vco_settle.sp, run through crossings/vco.toml over the locked corners and the crossings.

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
