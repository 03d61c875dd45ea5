======================
Shrydo design review
======================

The plan was reviewed before any design work, again after four changes to it (the trim code tracks after READY, the reference synchroniser resets to 1, the start-up block forms RUN and gates the precharge with it, and MTP closes before MBP at the start of phase 2), and once more after two changes made while building (the first window waits for the fourth reference edge, and a small switch MBS beside MBP carries the transfers during SOFT). The plans of the Python model, its model bench, the logic's OpenROAD flow, the logic's supply current on standard cells, the last two planted faults and the records were reviewed before any of them was built (section 10). The first circuit was then read and run at conditions beyond the locked corners, four faults were found, and the changes that mend them were reviewed while they were being built, together with the floorplan of the core and the booster before either was drawn. Each review worked concrete cases through the plan by reading it, ran no simulation, and reported only faults it could show. This file keeps the result. No requirement was eased for any finding.

1 First review of the plan
==========================

The findings of the first review are listed in the table below, with the check that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ripple at ff_hot with cap low came to 57 mV against 40 mV once the phase-2 droop was counted.
     - serious
     - COUT raised to 800 pF; the ripple budget counts both droops and both gate charges.
     - ripple row of the top bench at every corner.
   * - R2
     - At ss_cold a plain cross-coupled selector leaves VHIGH a diode below the higher rail through start-up, and VOUT stalls near 1.2 x VIN.
     - serious
     - MTN's gate is bootstrapped from its own capacitor, and a comparator-steered PMOS pair holds VHIGH within 0.2 V of the higher rail.
     - vout_ratio and settle_us of the top bench at ss_cold; rows vhigh_shortfall and vhigh_shortfall_powerup (0.2 V) at every corner.
   * - R3
     - With a 10 us supply ramp READY came 33 to 35 us after the ramp started.
     - serious
     - The powerup bench ramps VIN in 2 us and the power-on reset releases above about 1.3 V.
     - powerup and clock_powerup rows at every corner.
   * - R4
     - The first transfers drive tens of mA through MTP and forward-bias its drain into its well by up to 1 V.
     - serious
     - SOFT holds MBP open through reset and the first window, and a 24 um switch beside it (MBS) carries those transfers. Guard rings come with the layout.
     - rows junction_forward_bias and junction_forward_bias_powerup (0.4 V) at every corner. Guard rings are not drawn yet and are listed in the pending list.
   * - R5
     - The CI budget left out a planted fault and priced faults at a quarter of their cost.
     - serious
     - Four faults are planned, each aimed at a short bench or at LVS.
     - the faults are not built yet and are listed in the pending list; the wall time of CI is recorded in the README.
   * - R6
     - The efficiency budget left out the top-plate current and ff_hot.
     - minor
     - The top plate is budgeted at 0.5 pF and the efficiency at ff_hot.
     - efficiency row at every corner. The logic's share is not simulated on transistors yet, so the row is pending and the top bench prints the analog blocks' efficiency instead.
   * - R7
     - Counting both VCO edges gains nothing.
     - minor
     - Rising edges are counted, a bit is kept while the count is at most 48, and the DAC base is 34 units.
     - clock rows at every corner and over 10 mismatch samples; logic bench.
   * - R8
     - An asynchronous reset release while the VCO runs falls in a flop's recovery window about 0.4 % of the time.
     - minor
     - The reset is asserted at once and released through two flops in the VCO's domain.
     - logic bench cases that release the reset at four VCO phases; reset test. Recovery and removal in the flow's timing are pending with the flow.
   * - R9
     - The flying capacitor does not stay charged to VIN while EN is low.
     - minor
     - None needed, because the first cycles restore the charge.
     - the settle_us figure of the top bench.

2 Review of the changed plan
============================

The findings of the review of the four changes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - SOFT set only for the first window leaves 8 to 10 full-strength transfers before the window opens.
     - serious
     - SOFT resets to 1 asynchronously and falls at the end of the first window.
     - reset test and logic bench (reset values at once); junction rows of the top and powerup benches.
   * - F2
     - A 6-bit window counter wraps at 14.3 MHz and the search ends at code 31.
     - serious
     - The counter has 8 bits and saturates.
     - logic bench cases with 10 MHz at codes -3 to 35.
   * - F3
     - Closing MTP first pulls about 2.8 pC back from COUT, which leaves 1.4 mV of ripple margin at 9.5 MHz.
     - minor
     - None yet. The ripple is measured on transistors.
     - ripple row at every corner.
   * - F4
     - On a 40 us supply ramp with EN tied to VIN the first window runs on a rising supply, and READY rises with the clock 9.3 % low until tracking catches up 14 us later.
     - minor
     - None in this cut. The datasheet states that READY is exact only for a supply settled before the reset releases.
     - not covered; listed in the pending list.
   * - F5
     - No bench exercised a tracking step on transistors.
     - minor
     - A clockdrift bench moves VIN from 1.6 to 1.95 V after READY and measures the clock three windows later; the logic bench drifts the VCO gain by 8 % after READY.
     - rows clock_drift and clock_drift_order at every corner; logic bench.
   * - F6
     - Swapping two equal units of the VCO's DAC between bits moves no nominal figure, so the planned fault cannot be caught.
     - minor
     - The fault will leave one unit of bit 3 unconnected instead, caught by a DNL figure from the per-code block runs.
     - not built yet; listed in the pending list.

3 Further cases
===============

The cases below were worked on the plan and the specification without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the code frozen at READY, a supply rising to 1.8 V over 1 ms after a release at 1.4 V leaves the clock 19 to 24 % off, and a part calibrated cold keeps its cold code when it warms.
     - serious
     - After READY the logic keeps counting windows and steps the code by one whenever a count leaves 47 to 49.
     - rows clock_drift and clock_drift_order; logic bench drift cases.
   * - C2
     - A REFCLK already high at reset release is taken as a rising edge by a synchroniser that resets to 0, so the first window is 4.61 us long and the MSB can be kept wrongly.
     - serious
     - The reference synchroniser and edge detector reset to 1.
     - logic bench sweep of eight REFCLK phases against the release, four of them with REFCLK already high.

4 Review of the first-window lead and the soft-start switch
===========================================================

The findings of the review of the last two changes are listed in the table below. The measured figures come from the whole `signoff run` of the first cut, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - MTP's drain is biased furthest when VOUT crosses VIN during SOFT, not at the first transfer. With VHIGH on the higher rail a hand calculation gives 0.34 to 0.39 V, and 0.54 to 0.55 V at ss_hot and ff_hot if VHIGH sits the allowed 0.2 V low while the comparator changes over.
     - serious
     - None in this cut, because the transistor runs stay inside the limit. The selector held VHIGH within 0.082 V of the higher rail from enable and 0.143 V on the supply ramp. The largest forward bias over the PMOS sources and drains on VHIGH and the drain of MBP and MBS was 0.319 V (top, ff_hot) and 0.321 V (powerup, ff_hot), after the booster's latch was mended (design notes, section 1.5). A weaker MBS is the fix if extraction moves these figures.
     - rows junction_forward_bias, junction_forward_bias_powerup, vhigh_shortfall and vhigh_shortfall_powerup at every corner.
   * - G2
     - The lead adds exactly 1.2 us, and the power-up budget comes to 28.5 us rather than 28 us.
     - minor
     - The figures are stated from simulation: READY 26.3 us after EN and 28.0 us after the start of the ramp, both at ss_cold.
     - startup_ready and powerup rows at every corner.
   * - G3
     - MBS was given without its length or the corner at each end of its resistance range.
     - minor
     - The netlist gives W = 24 um and L = 0.15 um, about 150 ohm at ff_hot and 230 ohm at ss_cold.
     - the core netlist.

The review also left one case open, which it could not settle by reading: on the power-up ramp at ff_hot the first window opens only about 0.8 us after VIN settles, which is less than the VCO's settling time measured at a steady supply. The powerup bench covers it through the clock_powerup row, whose worst error was 1.30 % at ff_hot.

5 Faults found in the first circuit
===================================

The first circuit was read and run at conditions beyond the locked corners. The four faults found are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - REFCLK at 30 % duty (120 ns high) at ff, 1.95 V, 125 C with high passives, where code 16 runs at 7.5 MHz. A high time shorter than a VCO period fell between two VCO edges, each lost edge lengthened a window by 8 %, and after a re-enable the search ended at 5.9 MHz without READY.
     - serious
     - A toggle flop on REFCLK, synchronised into the VCO domain, so every rising edge counts whatever the duty (design notes, section 4.6).
     - logic bench duty sweep from 20 to 80 %; rows clock and clock_mismatch, whose bench runs REFCLK at 25 % duty, at every corner and over 10 samples; rows reenable_ready and reenable_clock of the top bench at every corner.
   * - D2
     - At ff, 1.95 V, 125 C with high passives code 31 gave only 10.02 MHz, and mismatch alone moved the untrimmed clock by up to 13.9 %.
     - serious
     - See section 6, H1 and H2.
     - rows of the trim bench at every corner and over mismatch.
   * - D3
     - GTN reached -0.71 V at the first edge after enable, BOT -0.29 V in every dead time after phase 1, and the booster's LA -0.38 V every cycle, all n+ junctions into the substrate.
     - serious
     - DA gated by RUN and natives holding GTN and BB while RUN is low; MBN opens after MTN; a dummy on LA cancels ML1's gate charge (design notes, sections 1.6 to 1.8).
     - rows below_vss and below_vss_powerup at every corner.
   * - D4
     - The tracked clock could rest 4.72 % from 10 MHz at ss_hot, because one count is 2.1 % and a code step up to 2.9 %.
     - minor
     - Tracking sums four windows with a band of 188 to 196 and steps at once on a window outside 45 to 51 (design notes, section 4.7).
     - row clock_drift (5 %) and stretch row clock_drift_stretch (3 %) at every corner; logic bench drift and DAC-step cases.

6 Review of the changes
=======================

The changes that mend D1 to D4 were reviewed while their first cuts were being built, and every finding was taken into the design before it was kept. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The crossing list left out the slowest case of the VCO. Since the ss corner at 1.6 V and 125 C with high passives was within 9.9 % of 10 MHz and the ff case at 1.95 V with the same passives ran at 7.53 MHz, the loss comes from VIN, so ss at 1.95 V and 125 C with high passives runs at or below 7.53 MHz, and a slow mismatch sample leaves code 31 about 14 % low. The bias as described predicts the opposite sign of the VIN dependence.
     - serious
     - The ring's speed per unit of current was measured and halves from ss, cold and 1.6 V to ff, hot and 1.95 V, because a starved edge swings past a lower threshold at a higher VIN. The reference gained a second branch, a long PMOS diode in series with a resistor, which carries more at ff and hot, the resistors became the 0.69 um res_high_po, the starver references grew to four units each, and the DAC base to 37 units (design notes, sections 3.10 to 3.16). The crossings include ss at 1.95 V and 125 C with high passives.
     - rows trim_low and trim_high at every corner and over 10 samples at tt, ss_cold and ff_hot; records/vco.toml at the crossings and over mismatch at the slowest and fastest of them (make crossings).
   * - H2
     - With the DAC as I_U (B + code), a step of at most 3 % at code 0 needs B of at least 33, and the two range rows then allow an untrimmed spread of at most 1.73 times, against 1.93 measured. No row held the step between adjacent codes, so a wider range bought with a smaller base could break the 3 % stretch row and the tracking band unseen.
     - serious
     - A step bench measures the step from code 0 to 1 and at the carries 7 to 8, 15 to 16 and 23 to 24, held to 3.1 %. The reworked VCO runs code 0 at 9.15 MHz at most and code 31 at 11.27 MHz at least over the corners, the crossings and the mismatch sets run, with a largest step of 3.00 % (schematic, records/vco.toml and signoff sim of the trim and step benches).
     - rows trim_step (3.1 %) and trim_monotonic at every corner, and trim_step_mismatch over 10 samples.
   * - H3
     - A sum of four windows reads one count off at either end as the phases drift, so with a band of 189 to 195 a step above 3.2 % (a DAC step with mismatch near code 8) makes the code alternate between two values every 19.2 us. Saturation at codes 0 and 31 was not stated.
     - minor
     - The band is 188 to 196, which holds a step of up to 3.7 %, and the code saturates at 0 and 31 (design notes, section 4.7).
     - logic bench cases with a DAC step of 3.7 % and 4.2 % at code 8 over ten decisions, which fail on any reversal (a band of 190 to 194 fails them); logic bench cases with 10 MHz beyond either end of the code range.
   * - H4
     - At one step per 19.2 us a move of VIN across its range takes several decisions, about 135 us if the clock moves 16 %, and most of them outside 5 %.
     - minor
     - A single window outside 45 to 51 (beyond about 6 %) steps the code at once and restarts the sum.
     - rows clock_drift and clock_drift_down (5 %) and their stretch rows (3 %) at every corner, with VIN moving 1.6 to 1.95 V and back.
   * - H5
     - A keeper on LA weak enough for MP1 to flip the latch at ss_cold (VHIGH near 1.6 V at start-up) cuts the kick by only about 10 %, and a stronger one stops the latch.
     - minor
     - A half-size dummy on LA driven by a fast inverted copy of A2 cancels the charge. The keeper was tried first and slowed LA's rise to about 50 ns at ss_cold (design notes, section 1.8).
     - rows below_vss and below_vss_powerup at every corner.
   * - H6
     - The longer top bench, the drift bench and the new rows raise the CI time from the budgeted 107 CPU minutes to about 160.
     - minor
     - The CI time is measured on every landing and recorded in the README, against the 30 minute aim.
     - the wall time printed by .ci/run.
   * - H7
     - If RUN followed EN alone, the natives on GTN and BB would never act with EN tied to VIN.
     - minor
     - None needed. RUN is EN AND the power-on reset's release, formed at VIN level in the start-up block, and RUNB follows VIN on the ramp through its coupling capacitor.
     - row below_vss_powerup at every corner.

7 Review of the floorplan
=========================

The floorplan of the core and the booster was reviewed before either was drawn. The findings are listed in the table below with what the layout does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The generator's unit is 31.86 um wide with its bottom-plate pickup on the right, so a 31.6 um column pitch breaks capm.5 and the metal4 spacing, and the review put the legal pitch at 33.06 um and the core at 0.61 mm2.
     - serious
     - The units stay the kit's generator cells, as the plan requires, at a column pitch of 32.0 um, which is clean in KLayout and Magic. The core is 1467.9 x 430.1 um, 0.631 mm2 against the 0.60 mm2 budget, of which 0.03 mm2 is the widening of L4.
     - drc and lvs of signoff/shrydo_core.toml; area figure shrydo_core.area_um2.
   * - L2
     - Bottom-plate charge is drawn from VOUT, because MBP closes after MTP, and anything routed under CFLY raises BOT's parasitic towards the efficiency limit.
     - serious
     - BOT is one metal3 sheet with nothing under CFLY, and extracts to 1.24 pF to every net but TOP. Closing MBP no later than MTP is a change of the phase generator and is not made here.
     - extracted netlist of the core run; efficiency row of the top bench with the extracted core (run at tt only so far).
   * - L3
     - A metal5 VOUT bus over the TOP joint would add 0.30 pF to the top plate.
     - minor
     - The TOP bus and the VOUT bus lie side by side above the arrays and do not overlap, and the VSS return runs below the arrays. TOP extracts to 0.15 pF to every net but BOT.
     - extracted netlist of the core run.
   * - L4
     - Strap resistance is not in a capacitance-only extraction, so the ripple row cannot see the spike across the VOUT and VSS straps.
     - minor
     - The VOUT bus and the VSS return are 20 um of metal4 and metal5 (VSS also metal3). With 10 um straps a run with resistance gave 41.0 mV of ripple at ff_hot, and with 20 um straps 32.9 mV (design notes, section 5.8). The sign-off extraction stays capacitance only.
     - one run of the top bench at ff_hot with resistance, outside CI; listed in the pending list.

8 Review of the early MTP order
===============================

While the junction repairs were built, BOT still fell to -0.41 V at ff_hot on the supply ramp, because MTP closing first pulls the floating plates towards a VOUT still below VIN. The change that mends it (design notes, section 1.9) was reviewed after a first cut and before it was kept. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - MBN's hold, VLOW AND NOT P2, was also true in the dead time after phase 2, so MBN closed while MBS or MBP still conducted (13 mA at ff_hot during SOFT, about 40 mA through MBP after an overload).
     - serious
     - The hold is VLOW AND D1, which is true only from P1's fall until D1 releases P2.
     - rows bottom_gap (at least 1 ns) and bottom_overlap (0 ns) of the phase bench with VLOW and SOFT each high and low, at every corner.
   * - E2
     - With A2 = NOT P1, MTP stayed closed into phase 1 while MBN pulled BOT down, which returned charge from COUT, and the multiplexed A2 could glitch on a VLOW edge in phase 2.
     - minor
     - A2 = P2 OR (VLOW AND D1 AND NOT P1), so MTP closes early but still opens as P2 falls, and the gate has no hazard.
     - rows below_vss and below_vss_powerup; the phase bench.
   * - E3
     - After an overload that takes VOUT below VIN with SOFT low, the early order would run with MBP and drive about 90 mA through MTP.
     - minor
     - MBP is held open while SOFT or VLOW is high, so MBS carries those transfers.
     - the phase bench with VLOW high and SOFT low (no overlap, MBP held). An overload case on the whole circuit is not run.
   * - E4
     - A VIN dip below the power-on threshold forces the selector to VIN while VOUT is still high, which joins VHIGH to VIN below VOUT.
     - minor
     - None. The dip is outside the specified VIN range, and the hold predates this change; it keeps VHIGH defined on the supply ramp (design notes, section 2.2).
     - not covered.


9 Stability and start-up
========================

No block contains a feedback amplifier, and no bias is self-referenced: every bias current comes from a resistor from VIN into a diode. The only closed loop is the digital tracking of the trim code, and the only nodes that must find their state from the supply are latches and the selected well. The table below gives, for each block, why it needs no stability or start-up row beyond those listed, and the rows that cover it.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Loops and self-biased nodes
     - Covered by
   * - shrydo_core
     - Switches and capacitors only. VOUT starts from the native precharge.
     - startup_vout, powerup.
   * - shrydo_boost
     - The MTP channel's cross-coupled latch is rewritten by A2 and A2B every cycle, and GTN and BB are held near VIN while RUN is low.
     - gtn_boost and gtp_swing of the booster's configuration; below_vss and below_vss_powerup.
   * - shrydo_vco
     - A ring with one intended mode. Its bias is two resistor branches into a diode, so it needs no start-up circuit, and kicks from EN bring the gate lines near their levels.
     - the clock rows; first-edge, settling and three-edge-mode rows of records/vco.toml at the corners and crossings (make crossings).
   * - shrydo_phase
     - Gates and delay chains, no loop.
     - bottom_gap and bottom_overlap.
   * - shrydo_start
     - The cross-coupled well selector and the power-on detector use positive feedback for hysteresis, and VHIGH must follow the higher rail from the start of the supply ramp. The comparator is open loop.
     - vhigh_shortfall_powerup, junction_forward_bias_powerup, por_release and selector_shortfall, with mismatch samples for the last two.
   * - shrydo_cal
     - The tracking loop steps the code by one per decision within a band wider than the largest step, so it cannot oscillate.
     - logic bench DAC-step cases, which fail on any reversal; clock_drift and clock_drift_down at every corner.

10 Review of the model, flow and logic-power plans
=================================================

The plan of the model of the doubler's losses, its bench, the flow of the calibration logic, the replay of the logic's gates for their supply current, the planted faults of the DAC and the search, and the records was reviewed by reading and hand calculation before any of it was built. One side check integrated an ideal switched-RC doubler over 150 cycles, which agreed with the plan's closed forms within 0.5 mV. The findings are listed in the table below. The search and tracking model, the capture of the DAC fault and the SDC's clocks were worked through and gave no finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The drive simulation needs the model's VOUT and the model needs the drive simulation, with no first value. VOUT sits 10 to 25 mV above MTN's boosted gate level, so where VHIGH is held decides whether MTN's 22 uA of gate drive comes from VOUT, worth 13 to 17 mV of VOUT.
     - serious
     - The first VOUT comes from the plates and the slow-switching limit alone. The drive and switch simulations are run again once if the model's VOUT then moves by more than 5 mV, and the bench prints the number of passes.
     - model_vout at every corner; the model bench's figure passes (2 at tt).
   * - M2
     - The 6.2 pF that the extraction adds between the plates (74 fF under each unit) is counted nowhere if CFLY is built from the MIM units alone, 5 to 8 mV of VOUT. Filed as top-plate parasitic it would cost 57 to 86 mV. The switches' junctions are in the device models and not in the extracted capacitor list.
     - serious
     - CFLY, the top plate's and the bottom plate's capacitance and the output node's are measured by a small-signal run on the extracted core with every switch open (159.8, 0.32, 1.42 and 845.7 pF at tt). The extracted capacitor list is still read and printed beside them.
     - model_vout at every corner; the model bench's cfly_pf and ctop_pf; test_core_capacitors on a made-up netlist with a TOP to BOT wire capacitance.
   * - M3
     - A gate-level replay of 3.5 us at 60 CPU s/us in top, the same gates again inside the model bench, and the DNL fault on the whole model bench at four corners push CI past 30 minutes.
     - serious
     - The model bench leaves the logic out and compares its efficiency with the whole run's analog efficiency. The replay drives the gates from piecewise-linear sources whose corner points are breakpoints, so a 5 ns maximum step keeps every edge, and KLU brings it to about 2 CPU minutes a corner at tt. The DNL row, which the DAC fault aims at, runs at tt. The flow runs beside the layouts before sign-off.
     - CI's wall time in the README. The last run took 1,853 s, over the 30-minute aim, because sign-off runs the faults after the specification check, and the faults take about 250 s there, most of it the DAC fault's model bench. That stands in signoff/pending.
   * - M4
     - The output-resistance formula tends to R1/D1 + 0.84 R2/D2 with finite COUT, not to R_FSL, so a test against the fast-switching limit fails.
     - minor
     - The model carries the exact steady state of the switched network with finite COUT, derived in its docstring.
     - tests/test_model.py: both limits within 1 % and the exact piecewise solution within 1 % at three points.
   * - M5
     - The ripple counts the VHIGH charge twice, once in the load current and again as gate charge, 3.8 mV at ff_hot.
     - minor
     - The VOUT draw of the drive simulation is split into a steady part (its time-weighted median) and the charge above it, and only that charge is taken as the edge charge.
     - tests/test_model.py ripple cases; ripple_model_mv against ripple_transistor_mv in the model bench.
   * - M6
     - The replayed gates start a search after their reset, so the figure is the current of the search logic, not the tracking logic. The no-load bench left the logic out altogether.
     - minor
     - The replay is measured after its first window has opened, while the counters run as they do after READY. Tracking differs only by one 10-bit addition per window. The no-load bench replays the gates too and adds their current.
     - top.logic_ua and noload.logic_ua at the corners they run.
   * - M7
     - The reference-domain reset synchroniser adds up to 0.8 us to the start-up budget.
     - minor
     - None needed. The measured times already include it.
     - startup_ready, powerup.
   * - M8
     - The DNL row runs without mismatch on identical units, so it sees only the curvature of frequency against bias.
     - minor
     - The DAC's mismatch is recorded over ten samples at three corners.
     - doc/dac_mismatch.rst (make dac-mismatch); trim_step_mismatch on ten samples at tt.
   * - M9
     - The architecture's DAC fault (two units swapped between bits) leaves every bit's unit count unchanged and moves nothing.
     - minor
     - The DAC fault leaves one unit of bit 3 unconnected instead. The search fault is the architecture's logic fault.
     - the faults check of ``signoff run``.
   * - M10
     - The datasheet plan gave no source for each figure and no area, and the architecture counts 523 MIM units where the core has 528.
     - minor
     - The datasheet's table gives each figure's source and run, and the area comes from the drawn layout.
     - doc/datasheet.rst, sections 4 and 9.

11 Review of MTP's own well
===========================

The top plate forward-biased MTP's well (VHIGH) by 0.50 to 0.72 V on slow supply ramps, under a 1 mA overload, in an output short and as VIN stepped back up, because each transfer lifts TOP above VOUT by the transfer current times MTP's on-resistance while VOUT lags 2 x VIN. The change gives MTP a well of its own, NWT, held at the higher of TOP and VHIGH by a switch from TOP, a switch from VHIGH and a resistor to VHIGH. It was reviewed by reading before any design work, with the plan of a switch from TOP gated from GTP. The findings are listed in the table below. The design that followed changed that switch's gate (design notes, section 8), and W1 to W5 still apply to it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - On a supply ramp nothing drives NWT before the first phase 2, so it charges only through a forward-biased junction, about 0.65 V at tt and 0.80 V at ss_cold for 1 pF at 0.9 V/us.
     - serious
     - RWT, about 23 kohm of res_high_po_0p35 from VHIGH, holds the well on VHIGH while nothing switches, with about 20 mV of lag at 1 V/us.
     - junction_forward_bias_powerup (2 us ramp) at every corner, with TOP and VOUT judged against NWT; the ramps of ``make disturbances``.
   * - W2
     - As VIN falls, VOUT stands above 2 x VIN and the current through MTP reverses, so TOP sits below VOUT. A switch that ties NWT to TOP then forward-biases VOUT's diffusion, and BOT floats above VIN while MTP closes first (0.41 V for a fall from 1.95 to 1.6 V in 0.44 us at ff). The planned 0.3 V steps in 1 us give about 0.17 V and cannot show it.
     - minor
     - The switch from TOP now conducts only while TOP is above the well (design notes, section 8.3), so a reverse current leaves NWT on VHIGH. BOT above VIN is not mended. The datasheet allows a fall of 0.5 V/us only within VIN's range, because a power-down at that rate with EN high lifts BOT more than 0.4 V above VIN.
     - disturb_junction at every corner (BOT, TOP and VOUT), for 0.3 V steps within VIN's range; no bench lets VIN fall below 1.6 V with the pump running.
   * - W3
     - In an output short MTP closes with TOP at VIN and VOUT near 0, so BOT is pulled to -0.49 V, and VHIGH sags below VIN. The change mends neither.
     - minor
     - None in this change. The short is recorded with its junction, below-VSS and VHIGH figures, and stands in signoff/pending where it misses 0.4 V.
     - ``make disturbances`` (short through 10 ohm for 2 us at tt, ss_cold and ff_hot).
   * - W4
     - NWT is a high-impedance well. About 150 uA of electron current collected into it in a dead time forward-biases TOP and VOUT by 0.6 V and turns on the vertical PNP, beside n+ nodes that go below VSS.
     - serious
     - The selector's PMOS and MTP each sit inside a grounded thick-oxide p+ ring, as before. An n-well ring on VIN between NWT and the n+ switches is not drawn yet, because MTN sits 5.6 um below MTP's ring. It stands in signoff/pending.
     - drc and lvs of signoff/shrydo_core.toml for the p+ rings; ngspice has no substrate model, so no bench shows the injection.
   * - W5
     - After VIN steps back up, VOUT recovers with a time constant of about 0.57 us, so a recovery figure taken within 1.2 us of the edge fails.
     - minor
     - The disturb bench takes VOUT 3 to 4 us after VIN returns and 4 to 5 us after the load step ends.
     - disturb_recovery at every corner.

12 Review of the floorplans of the VCO, phase generator and start-up block
==========================================================================

The floorplans of the three blocks still schematic were reviewed by reading before any was drawn, against the matching that the plan asks of each. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A ring drawn with a metal2 riser from every terminal to a metal3 channel adds at least 2.7 fF to each ring node and 2.6 fF on a 30 um ring5 return, about 16 fF against 38 fF of device load, which scales the frequency by about 0.70 and drops code 31 to 8.2 to 8.6 MHz against 10.5 MHz.
     - serious
     - The stages are joined locally in li1 and metal1, in shared well strips, in the folded order 1, 5, 2, 4, 3, and the schematic carries an estimate of the ring wiring.
     - trim_high and trim_low of signoff/shrydo_vco.toml on the extracted VCO; trim rows of the whole circuit with the extracted VCO.
   * - P2
     - With snake on, the kit's resistor generator takes l as one segment and adds about 1 um a bend, so segments of about 100 um miss netgen's 1 % on l. The generator draws no dummies, and dummies outside each generator's own ring do nothing.
     - minor
     - Segment lengths fitted to the extracted length, resistors drawn without their own rings inside one shared grounded ring, and a dummy strip at the segment pitch at each end.
     - lvs of signoff/shrydo_vco.toml and signoff/shrydo_start.toml; por_release on the extracted start-up block.
   * - P3
     - The 68 DAC units hold two odd groups (37 base units, 1 bit-0 unit), so no mirror-symmetric order exists.
     - minor
     - Bit 0 and one base unit sit either side of the centre, bits 1 to 4 are mirror-symmetric, the dummies sit next to the end units and the diode halves outside them.
     - lvs of signoff/shrydo_vco.toml; trim_step over mismatch.
   * - P4
     - XCDEC's 12 units of 30 x 28 um do not fit in one row along a 250 um edge.
     - minor
     - Two rows of six, 192 x 58 um.
     - drc of signoff/shrydo_start.toml.
   * - P5
     - One n-well and ring per VHIGH PMOS gives about 810 um of well perimeter, about 0.74 pF in silicon against the 0.5 pF estimated, and each pF on VHIGH costs about 80 mV of shortfall on the supply ramp.
     - minor
     - The four selector switches and both gate drivers share one well and the other VHIGH PMOS a second, 502 um of perimeter in all. The extraction holds the wells' area capacitance (338 fF of the 355 fF from VHIGH to VSS), so the schematic's estimate was removed.
     - vhigh_shortfall_powerup and selector_shortfall on the extracted start-up block.

The review found no fault in the selector's current density (each 1.5 ns pulse of 3 mA averages 0.09 mA/um in its 1 um metal3 track against the kit's 6.8 mA/um at 90 C), in the guard rings of the 5 V PMOS on VHIGH, in the centroids of the comparator's common-gate pair and sinks, in the resistor values (within 11 % of the netlist's comments), or in the phase generator, whose side-by-side delays track and whose wiring can only lengthen the bottom-switch gap.

13 Review of the changes made while drawing
===========================================

Two changes were made while the blocks were drawn: the switch that lets NWT follow TOP took its gate from a replica biased from the well, and the VCO's DAC was re-centred to a base of 45 units with a 256 um reference diode for the drawn ring's wiring. Both were reviewed by reading once they were built. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With VOUT less than |Vtp| above VIN in phase 1 (a 1 mA overload at ss_cold, or the start-up), MWV is off and NWT rests on RWT alone, and the falling GTP edge pulls it down through MTP's gate by about 0.26 V. With VHIGH up to 0.2 V under VOUT the review puts VOUT 0.54 V above NWT.
     - serious
     - None beyond the design: in the CI run of the final design the forward bias through the 1 mA overload and the supply steps was at most 0.337 V (ss_hot) and from the 2 us supply ramp at most 0.320 V over the four corners. MTP was later trimmed to 140 um for the efficiency (design notes, section 13), which also cuts the charge that its gate couples into the well.
     - disturb_junction and junction_forward_bias_powerup at every corner, with TOP and VOUT judged against NWT.
   * - B2
     - On a 2 us ramp at ss_cold MWS sinks about 0.55 uA once VIN passes its threshold, so GWT settles near 2.7 us while the pump may already run from about 1.3 us, and MWT then needs TOP 0.6 to 1.1 V above the well before it conducts.
     - serious
     - None beyond the design: the pump starts only after the power-on reset releases RUN near 1.3 V, and in the CI run the forward bias on the 2 us ramp was at most 0.320 V over the four corners.
     - junction_forward_bias_powerup at every corner.
   * - B3
     - The VCO's schematic alone now runs about 40 % fast and misses the trim rows, so a model characterised on it, or a DAC fault planted in its schematic only, proves nothing. The specification also asks schematics to carry estimated wire loads.
     - serious
     - Every whole-circuit bench, the model's block simulations among them, simulates the extracted VCO through its layout key. The DAC fault is planted in the layout script as well as in the generator, so the extraction still matches and carries it. The ring's wire-load estimate cannot stay in a drawn block's schematic, because LVS refuses ideal capacitors.
     - vco_dnl, caught by the DAC fault; model_vout at every corner.
   * - B4
     - The VCO's own evidence gives no ss_hot figures and no crossings, and does not say where its largest step sits against the 1.5 s rule.
     - minor
     - The whole-circuit configuration runs the trim and step rows at all four corners on the extracted VCO. The crossings were not run again.
     - trim_low, trim_high, trim_step and trim_monotonic at every corner; the crossings are listed as not run in the datasheet.

The review found no fault in the clock window with the new steps (-2.38 to +2.08 % against 5 % and the 3 % stretch row), the trim range over corners and mismatch (7.7 % to spare at code 0 and 9.6 % at code 31), the DAC's monotonicity, the gate-oxide voltages of the selector (4.4 V at most), or the selector's extra draw on VHIGH.
