======================
Shrydo design review
======================

The plan was reviewed before any design work, again after four changes to it (the trim code tracks after READY, the reference synchroniser resets to 1, the start-up block forms RUN and gates the precharge with it, and MTP closes before MBP at the start of phase 2), and once more after two changes made while building (the first window waits for the fourth reference edge, and a small switch MBS beside MBP carries the transfers during SOFT). Each review worked concrete cases through the plan by hand and reported only faults it could show. A further set of cases was worked on the plan and the specification alone. This file keeps the result. No requirement was eased for any finding.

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

The review also left one case open by hand: on the power-up ramp at ff_hot the first window opens only about 0.8 us after VIN settles, which is less than the VCO's settling time measured at a steady supply. The powerup bench covers it through the clock_powerup row, whose worst error was 1.30 % at ff_hot.

5 Review of the core floorplan
==============================

The floorplan of the drawn core was reviewed before the arrays and straps were drawn. The findings are listed in the table below with what the layout does about each.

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
