# Shrydo

Shrydo is an on-chip charge-pump voltage doubler for SKY130. It turns a 1.6 to 1.95 V logic rail into an unregulated rail near 2 x VIN at 200 uA, with no external capacitors. A complementary four-switch core charges a 151 pF MIM flying capacitor to VIN in phase 1 and stacks it on VIN in phase 2, into 800 pF of on-chip output capacitance. The top-plate switches are driven from VHIGH, the higher of VIN and VOUT, which a comparator-steered well selector provides, and the NMOS top switch is bootstrapped to about 2 x VIN from its own capacitor so that it conducts from the first cycle. While VOUT is still below VIN, the phase generator closes the PMOS top switch as phase 1 ends, so the floating plates are never pulled below ground. The pump clock is a current-starved ring VCO with a 5-bit bias trim, which the calibration logic sets to 10 MHz against a 2.5 MHz reference after every enable and keeps tracking afterwards. Every analog block is drawn from the kit's device generators, and every whole-circuit bench simulates all five extracted. MTP, the top switch to VOUT, has a well of its own that follows the top plate through every transfer and rests on VHIGH, so the top plate never forward-biases it under an overload or a moving supply. The logic is placed and routed by the kit's stock OpenROAD flow, and its gate-level netlist gives the logic's supply current. A Python model of the doubler's losses, characterised at each corner from block simulations, predicts VOUT, ripple and efficiency. The datasheet is doc/datasheet.rst.

## 1 Block diagram

The blocks and their main signals are shown below. Every analog block is a SPICE subcircuit under cells/, written by hand except the VCO, whose regular netlist is typed out by the script beside it. The logic is SystemVerilog under rtl/ and runs inside the whole-circuit transient through d_cosim. VHIGH also holds the well of MTP in the core between transfers.

```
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
```

## 2 Results

The table below gives every row of the specification with its limit and the worst figure over the corners it is judged at. Every figure comes from one whole `signoff run` of each configuration in signoff/, made by `.ci/run` in a fresh clone with an empty HOME (the run on commit 9886827 described below). In every whole-circuit bench all five analog blocks are simulated from their extracted layout (capacitance only), which the table calls "extracted". Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -40 and 125 C, high passives) and ff_hot (1.95 V, 125 C, low passives); mismatch runs are 10 fixed seeds at tt.

| row | limit | measured | corner | source | bench |
|-----|-------|----------|--------|--------|-------|
| VOUT at 200 uA, whole circuit, typical corner | at least 1.85 x VIN | 1.910 x VIN | tt | extracted | top |
| VOUT at 200 uA, every corner | at least 1.85 x VIN | 1.881 x VIN | ss_hot | extracted | top |
| VOUT at 200 uA with the extracted core | at least 1.85 x VIN | 1.881 x VIN | ss_hot | extracted | top |
| output ripple at 200 uA with the extracted core | at most 40 mV | 26.18 mV | ff_hot | extracted | top |
| power efficiency at 200 uA, logic included | at least 65 % | 65.83 % | ff_hot | extracted, logic on standard cells | top |
| clock error after calibration | at most 5 % | 1.360 % | ss_cold | extracted | clock |
| clock error after calibration, mismatch | at most 5 % | 1.880 % | tt sample 3 | extracted | clock |
| clock error before calibration (reported) | none | 18.6 % | ff_hot | extracted | clock |
| clock error before calibration, mismatch (reported) | none | 14.4 % | tt sample 10 | extracted | clock |
| enable to READY at full load | at most 30 us | 25.50 us | ff_hot | extracted | top |
| enable to VOUT at 90 % at full load | at most 30 us | 6.779 us | ss_cold | extracted | top |
| no-load supply current, logic included | at most 350 uA | 145.2 uA | tt | extracted, logic on standard cells | noload |
| VOUT at 200 uA, stretch | at least 1.9 x VIN | 1.881 x VIN, missed | ss_hot | extracted | top |
| clock error after calibration, stretch | at most 3 % | 1.360 % | ss_cold | extracted | clock |
| power-up with EN tied to VIN, 2 us ramp | at most 30 us | 27.62 us | ss_hot | extracted | powerup |
| clock error after a power-up calibration | at most 5 % | 1.369 % | ss_cold | extracted | powerup |
| model against transistors, VOUT at 200 uA | at most 30 mV | 6.066 mV | ss_cold | model against extracted | model |
| logic bench failures | 0 | 0 | | RTL, Icarus | logic |
| unknown outputs after reset | 0 | 0 | | RTL, Icarus | reset |
| routing violations of the routed logic | 0 | 0 | | OpenROAD flow, sky130hd | flow |
| setup slack, slow corner, 5 % derate | at least 0 ns | 28.04 ns | ss 1.6 V 100 C Liberty | OpenSTA on the routed netlist | flow |
| setup slack, fast corner, 5 % derate | at least 0 ns | 29.17 ns | ff 1.95 V -40 C Liberty | OpenSTA on the routed netlist | flow |
| hold slack, slow corner, 5 % derate | at least 0 ns | 0.276 ns | ss 1.6 V 100 C Liberty | OpenSTA on the routed netlist | flow |
| hold slack, fast corner, 5 % derate | at least 0 ns | 0.102 ns | ff 1.95 V -40 C Liberty | OpenSTA on the routed netlist | flow |

The logic's supply current in efficiency_pct and in the no-load current is simulated on transistors. The top and no-load benches are command benches (benches/top.py and benches/noload.py). Each runs its whole-circuit deck with the logic in d_cosim driving the DAC, records CLK, REFCLK and VIN, and then simulates the flow's routed netlist on the kit's standard-cell SPICE (build/flow/shrydo_cal_gates.spice, written by flow/gates_spice.py from the flow's 6_final.v) in a second transient at the same corner. That transient is driven by the recorded clocks from READY + 1.8 us to READY + 5 us after a 100 ns reset, and its supply current over the last 1.5 us, the window in which the efficiency is measured, is added to the input. The replayed gates run a search window, so their counters run as after READY, but the tracking sum, one 10-bit addition a window, is not exercised. Simulating the gates inside the whole-circuit run would have cost over an hour a corner (design notes, section 7.1).

The model bench (model/model_bench.py) characterises the Python model at each corner from block simulations: the VCO at all 32 codes, CFLY and the plates by a small-signal run of the extracted core, the conduction times and overhead currents from the VCO, phase generator, booster, start-up block and extracted core with VOUT held, and each switch's on-resistance at its own gate drive on the extracted core at DC. It then runs the whole circuit at 200 uA with the trim held at the code that the model's search picks, and compares the average VOUT.

The whole-circuit configuration carries two planted faults, each a patch applied to a copy: one unit of bit 3 of the VCO's DAC drawn and netlisted as a grounded dummy, which the VCO bench's DNL row catches, and the search keeping a bit in the wrong sense, which the logic bench catches.

The clock bench calibrates against a REFCLK of 25 % duty (100 ns high), and the whole-circuit benches against 50 %. The project adds the rows below, which hold the design to the cases its design reviews found. MTP has a well of its own (NWT), so TOP and VOUT are judged against NWT and every other PMOS on VHIGH against VHIGH.

| row | limit | measured | corner | source | bench |
|-----|-------|----------|--------|--------|-------|
| PMOS junction forward bias from enable | at most 0.4 V | 0.308 V | tt | extracted | top |
| PMOS junction forward bias from the supply ramp | at most 0.4 V | 0.32 V | tt | extracted | powerup |
| PMOS junction forward bias on a 40 us supply ramp | at most 0.4 V | 0.369 V | ss_cold | extracted | powerup |
| PMOS junction forward bias through EN low and the second calibration | at most 0.4 V | 0.333 V | tt | extracted | reenable |
| PMOS junction forward bias through a 1 mA load step and 0.3 V supply steps | at most 0.4 V | 0.337 V | ss_hot | extracted | disturb |
| VHIGH shortfall below the higher rail from enable | at most 0.2 V | 0.131 V | ff_hot | extracted | top |
| VHIGH shortfall below the higher rail from the supply ramp | at most 0.2 V | 0.111 V | tt | extracted | powerup |
| n+ node below VSS from enable | at most 0.4 V | 0.342 V | ss_cold | extracted | top |
| n+ node below VSS from the supply ramp | at most 0.4 V | 0.364 V | tt | extracted | powerup |
| n+ node below VSS on a 40 us supply ramp | at most 0.4 V | 0.306 V | ss_cold | extracted | powerup |
| n+ node below VSS through EN low and the second calibration | at most 0.4 V | 0.27 V | ss_cold | extracted | reenable |
| n+ node below VSS through the load and supply steps | at most 0.4 V | 0.274 V | ss_cold | extracted | disturb |
| VOUT after the load step and after the supply steps, against before | at most 1 % | 0.15 % | ss_cold | extracted | disturb |
| READY again after EN is taken low for 2 us with VOUT high | at most 30 us | 25.60 us | ss_hot | extracted | reenable |
| clock error after that second calibration | at most 5 % | 0.709 % | tt | extracted | reenable |
| clock error after tracking VIN from 1.6 to 1.95 V (stretch 3 %) | at most 5 % | 2.833 % | ss_cold | extracted | clockdrift |
| clock error after tracking VIN from 1.95 to 1.6 V (stretch 3 %) | at most 5 % | 3.341 %, stretch missed | ss_cold vfrom=1.95 vto=1.6 | extracted | clockdrift |
| READY before VIN moves in the drift bench | at least 0.5 us | 1.496 us | tt | extracted | clockdrift |
| selector switching point from VIN | at most 50 mV | 32.31 mV | ss_cold | extracted | start |
| selector switching point over mismatch | at most 50 mV | 43.37 mV | tt sample 5 | extracted | start |
| VHIGH shortfall as VOUT crosses VIN | at most 0.2 V | 0.104 V | tt | extracted | start |
| VHIGH shortfall as VOUT crosses VIN, mismatch | at most 0.2 V | 0.0932 V | tt sample 5 | extracted | start |
| power-on reset release | 1.0 to 1.5 V | 1.338 V | ss_cold | extracted | start |
| power-on reset release over mismatch | 1.0 to 1.5 V | 1.283 V | tt sample 7 | extracted | start |
| gap between MBN and MBS or MBP | at least 1 ns | 4.448 ns | ff_hot soft=0 vlow=1 | extracted | phase |
| overlap of MBN with MBS or MBP | 0 ns | 0 ns | tt soft=0 vlow=0 | extracted | phase |
| VCO at code 0 | at most 9.5 MHz | 8.504 MHz | ff_hot | extracted | trim |
| VCO at code 0 over mismatch | at most 9.5 MHz | 8.769 MHz | ff_hot sample 10 | extracted | trim |
| VCO at code 31 | at least 10.5 MHz | 12.00 MHz | ss_cold | extracted | trim |
| VCO at code 31 over mismatch | at least 10.5 MHz | 11.51 MHz | ss_cold sample 5 | extracted | trim |
| largest VCO step at code 0 and the carries | at most 3.1 % | 2.489 % | ss_hot | extracted | step |
| largest VCO step over mismatch | at most 3.1 % | 2.467 % | tt sample 6 | extracted | step |
| smallest VCO step | at least 0.5 % | 1.437 % | ss_cold | extracted | step |
| DNL of the VCO over its 32 codes (model's DNL on the VCO's table) | at most 0.5 LSB | 0.0201 LSB | tt | extracted | vco |

The drawn blocks' own rows are in section 3. Every row not met yet, and every part not built yet, stands in signoff/pending with its reason. That run (commit 9886827, fresh clone in a folder whose path holds capitals, empty HOME, no shared/ beside it, so the lock check was not applicable, nothing else running) took 3,166 s of wall time and 21,318 s of user CPU time on 8 cores (measured with time), and ended SIGNOFF PASS for all six configurations. Every figure of the tables above that the earlier run on commit 5a9559f gave is the same in it at the precision shown; that run gave no figure for the two 40 us ramp rows at ss_cold, which then stopped at 60 us and now run to 70 us. A run of .ci/run on commit 681b5c5 before it failed in two ways, and both were mended: the top and no-load benches found no logic, because ngspice lowercased d_cosim's path in a clone whose path held capitals (design notes, section 4.8), and the drift bench's four runs up from 1.6 V passed its 10-minute time-out, which the run on 9886827 completed in at most 6.6 minutes each. Run times vary that much between whole runs on this machine, so each whole-circuit time-out now stands above the slowest run seen. CI is over the specification's 30-minute aim, which stands in signoff/pending.

The simulation minutes of every bench in that run, from its run folders (records/ci_minutes.py, printed by `make check`), are given in the table below. Each run is one ngspice process on one core, so the minutes are CPU minutes; the runs of one check share the 8 cores side by side. A run that sign-off stops at its time-out writes no file after it starts, so the table would count it as 0.0 minutes; no run of this CI run timed out.

| configuration | bench | runs | minutes |
|---|---|---|---|
| shrydo | clock | 14 | 40.5 |
| shrydo | clockdrift | 8 | 48.3 |
| shrydo | disturb | 4 | 23.7 |
| shrydo | flow | 1 | 0.0 |
| shrydo | logic | 1 | 0.0 |
| shrydo | model | 4 | 24.4 |
| shrydo | noload | 1 | 13.5 |
| shrydo | phase | 16 | 1.4 |
| shrydo | powerup | 6 | 68.3 |
| shrydo | reenable | 4 | 39.0 |
| shrydo | reset | 1 | 0.0 |
| shrydo | start | 14 | 10.2 |
| shrydo | step | 14 | 9.3 |
| shrydo | top | 4 | 59.7 |
| shrydo | trim | 34 | 9.0 |
| shrydo | vco | 1 | 2.1 |
| shrydo_boost | boost_drive | 3 | 0.2 |
| shrydo_core | core_rout | 3 | 0.4 |
| shrydo_phase | phase | 12 | 3.0 |
| shrydo_start | start | 3 | 4.2 |
| shrydo_vco | trim | 3 | 1.9 |
| all | | | 359.1 |

## 3 Drawn blocks

Every analog block is drawn by one Magic Tcl script under layout/, from the kit's device generators with no router, and `make layout` writes its GDS and a LEF abstract. Each block has a configuration of kind analog of its own (DRC, LVS, extraction, its LEF, and its own row at tt, ss_cold and ff_hot), and the whole-circuit configuration simulates the capacitance-only extraction of all five in every bench. The figures below come from `signoff run` on each block's configuration in the CI run named in section 2. Each block's extraction adds wiring of 47152 fF (core, most of it the MIM plates' own overlap), 568 fF (booster), 1391 fF (VCO), 670 fF (phase generator) and 2668 fF (start-up block).

| block | outline | area | DRC | LVS | own row | planted fault |
|-------|---------|------|-----|-----|---------|---------------|
| shrydo_core | 1467.9 x 430.1 um | 0.6313 mm2 | 0 errors | match | output resistance at 10 MHz and 200 uA, at most 765.6 ohm (ff_hot) against 800 ohm | one CFLY top plate left open, caught by LVS |
| shrydo_start | 237.4 x 191.6 um | 0.0455 mm2 | 0 errors | match | power-on reset release 1.194 to 1.338 V (ff_hot to ss_cold) against 1.0 to 1.5 V | none |
| shrydo_vco | 283.0 x 76.1 um | 0.0216 mm2 | 0 errors | match | code 0 at most 8.50 MHz (ff_hot) against 9.5 MHz, code 31 at least 12.00 MHz (ss_cold) against 10.5 MHz | none of its own; the whole circuit's DAC fault is drawn in its layout |
| shrydo_boost | 120.7 x 59.4 um | 0.0072 mm2 | 0 errors | match | GTN at 1.934 to 1.952 x VIN, GTP swing 1.000 x VHIGH | CBA at a tenth of its size, caught by the GTN row |
| shrydo_phase | 113.3 x 58.7 um | 0.0066 mm2 | 0 errors | match | smallest bottom-switch gap 4.45 ns (ff_hot, VLOW high) against 1 ns | none |

The calibration logic is placed and routed by the flow on a die of 7006.5 um2 (0.0070 mm2, `finish__design__die__area` of the flow's metrics), so the drawn IP, the five blocks and the logic, takes 0.7192 mm2 against the 0.65 mm2 that the plan budgets. The blocks are not yet placed in one top-level layout.

The matching that each block needs is drawn as below, and each layout's picture is doc/shrydo_BLOCK_layout.png (`make layout-image`).

| block | matching drawn |
|-------|----------------|
| shrydo_core | CFLY's 84 units in one array of separate instances beside the switch column, bottom plates toward the switches; MTP, MBP and MBS and the well selector each inside a grounded p+ ring |
| shrydo_boost | the A2 inverters beside the latch; the PMOS on VHIGH in one well inside a grounded thick-oxide p+ ring |
| shrydo_vco | the 76 DAC units in one row, bits interleaved about the centre with one base unit and bit 0 either side of it, a dummy at each end and the reference diode's halves outside them; the ring folded 1, 5, 2, 4, 3; the reference resistors in one guarded group with an end dummy each side |
| shrydo_phase | both long delays and both short delays side by side in one orientation, each delay next to the gate it feeds |
| shrydo_start | the comparator's common-gate pair and its sinks interleaved about the diode device; the selector switches and drivers in one VHIGH well and the other VHIGH PMOS in a second, each inside a grounded thick-oxide p+ ring; the detector and bias resistors in one guarded group with an end dummy each side |

CFLY is 84 units of cap_mim_m3_1, 30 x 30 um each. The kit's mismatch model gives one unit a sigma of 0.016 %, and the 84 separate units together 0.0017 %, which moves the slow-switching output resistance by about 0.013 ohm, so CFLY's process corner (plus and minus 12 %), not its matching, sets its spread. The extracted bottom plate (BOT) carries 1135 fF to VSS and 1240 fF to every net but TOP, 0.81 % of CFLY's 152.7 pF at tt, against the 1.1 pF that the schematic estimated. The top plate carries 150 fF to every net but BOT (0.10 %), against 0.35 pF estimated. These figures come from the extracted netlist of the core's configuration before MTP's well selector was added (design notes, section 5.3). Magic's extraction also counts each unit's metal4 plate over its own metal3 plate, which the MIM model already holds, so the simulated CFLY reads about 4 % large. That stands in signoff/pending, and `make mim-overlap` reruns the core's row and the whole circuit without it (section 4).

## 4 Records outside CI

Runs too long for CI are make targets whose output is committed under doc/, failures too.

| target | record | what it ran |
|--------|--------|-------------|
| `make crossings` | doc/crossings.rst | the VCO's trim, step, start-up and mode benches at the locked corners, six crossings and over mismatch; the whole circuit, the clock, the start-up block, the phase generator, the core and the booster at five crossings (ss at 1.95 V and -40 C; ff at 1.6 V and 125 C; ss at 1.6 V and -40 C with low passives; ff at 1.95 V and 125 C with high passives; ss at 1.95 V and 125 C with high passives) |
| `make mismatch` | doc/top_mismatch.rst | five fixed-seed mismatch samples of the whole circuit from enable at tt |
| `make load-regulation` | doc/load_regulation.rst, doc/load_regulation.csv, doc/ripple_spectrum.csv | the model from 0 to 400 uA at the locked corners, the whole circuit with the trim held at 0, 100, 200 and 400 uA at tt and ff_hot, and the spectrum of the model's ripple over 20,000 cycles at tt |
| `make calsweep` | doc/calibration_sweep.rst, doc/calibration_sweep.csv | the VCO stepped through its 32 codes at tt over -40, 0, 27, 85 and 125 C and 1.6, 1.8 and 1.95 V, with the model's search and tracking on each code table |
| `make dac-mismatch` | doc/dac_mismatch.rst | the same VCO bench with ten fixed-seed mismatch samples at tt, ff_hot and ss_hot |
| `make disturbances` | doc/disturbances.rst, not yet written (signoff/pending) | the powerup bench on supply ramps of 2, 10, 40, 100 and 400 us at tt and of 40 and 100 us at ss_cold and ff_hot, and the disturb bench with VOUT shorted through 10 ohm for 2 us at tt, ss_cold and ff_hot |
| `make mim-overlap` | doc/mim_overlap.rst | the core's own row at tt, ss_cold and ff_hot and the top bench at ss_hot and ff_hot with the MIM plates' own overlap taken out of the core's extraction |
| `make core-rc` | doc/core_rc.rst | the model bench at the locked corners with the core extracted with resistance and capacitance |

At the five crossings every binding row of the whole circuit, the core and the booster was met (doc/crossings.rst, extracted core and booster). Those runs predate the logic's gate-level replay, so they give no efficiency with the logic, and they ran the clock bench at 50 % duty with a separate 25 % case. The lowest VOUT was 1.893 x VIN at ss, 1.6 V, -40 C with low passives, which misses the 1.9 x VIN stretch row there; the calibrated clock stayed within 1.84 % while the untrimmed clock was up to 24.8 % off; and over the locked corners, six crossings and mismatch the VCO ran code 0 at 9.15 MHz at most and code 31 at 11.27 MHz at least. The five mismatch samples of the whole circuit at tt gave VOUT of 1.913 to 1.915 x VIN, ripple of 22.2 to 23.1 mV, READY 25.49 to 25.52 us after EN, and n+ nodes down to 0.359 V below VSS (doc/top_mismatch.rst).

The load-regulation record holds the model characterised at each locked corner. At 200 uA its VOUT is 1.910 to 1.918 x VIN and its ripple 15.7 to 22.9 mV, and at 400 uA VOUT falls to 1.829 x VIN at ss_hot. The whole circuit with the trim held agrees with the model within 2.4 mV on VOUT and 0.8 points on efficiency (logic left out of both). The model's ripple is low by 0.2 to 3.5 mV under load and by 4.5 to 5.0 mV at no load. At tt tracking rests on code 14, so the 20,000-cycle ripple record holds that code and has no tracking sidebands. Its spectrum has 7.25 mV at the pump frequency (10.19 MHz) and 3.21 mV at the second harmonic. It is the model's deterministic ripple, because ngspice has no periodic noise analysis, and no noise figure is given.

Over temperature and supply at tt the model's search on the schematic's code table left the clock within 2.03 % of 10 MHz at every point, against an untrimmed error at code 16 of -1.94 to 12.89 %, and the largest DNL was 0.061 LSB (doc/calibration_sweep.rst). Over ten fixed-seed mismatch samples at each of tt, ff_hot and ss_hot the largest DNL was 0.173 LSB and the largest step over all 31 codes 3.08 % (doc/dac_mismatch.rst).

With the core extracted with resistance, VOUT at 200 uA was at least 1.900 x VIN (ss_hot), the ripple at most 31.4 mV (ff_hot, against 26.6 mV with capacitance only) and the model within 3.4 mV of the transistors (doc/core_rc.rst). The records of this section that predate this change (crossings, mismatch, load regulation, calibration sweep, DAC mismatch and core-rc) were made before the VCO, the phase generator and the start-up block were drawn and before the switches were trimmed, and were not run again. `make disturbances` was not run to completion on the final design (signoff/pending).

`make datasheet` installs matplotlib and draws doc/load_regulation.png, doc/ripple_spectrum.png, doc/calibration_sweep.png and doc/startup.png from these records, with their captions in doc/figures.rst. The start-up plot comes from one run of `signoff sim signoff/shrydo.toml top --corner tt` (extracted core and booster), which gave READY 25.5 us after EN.

## 5 Use

The commands are listed in the table below.

| command | what it does |
|---------|--------------|
| `make sim` | builds the logic and runs the whole circuit from enable at tt through signoff, printing its figures |
| `make layout` | builds the GDS (build/gds/) and LEF abstract (build/lef/) of every drawn block from its Magic script in layout/ |
| `make layout-image` | draws doc/shrydo_BLOCK_layout.png of every drawn block from its GDS with KLayout |
| `make flow` | runs the kit's stock OpenROAD flow on the calibration logic into build/flow, with its slack at the slow and fast corners and its gate-level SPICE netlist |
| `make crossings`, `make mismatch`, `make load-regulation`, `make calsweep`, `make dac-mismatch`, `make disturbances`, `make mim-overlap`, `make core-rc` | the records of section 4 |
| `make datasheet` | installs matplotlib and draws the plots listed in doc/figures.rst from the records, running the whole circuit at tt first when its start-up waveform is missing |
| `make check` | builds the logic, the layouts and the flow, runs the unit tests of the model and the bench measurements, then `signoff run` whole on every configuration in signoff/, prints signoff/pending, and prints the simulation minutes of every bench from its run folders (records/ci_minutes.py) |

CI runs `.ci/run`, which checks for the tools below, installs pytest where it is missing, and runs `make -j4 check`.

## 6 Tools

The project needs the tools in the table below, as installed on the chip machine.

| tool | use |
|------|-----|
| signoff | the project's sign-off. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | every bench |
| Icarus Verilog 13 | the logic in d_cosim, the logic bench and the reset test |
| SKY130 (sky130A under PDK_ROOT) | device models, and Magic's device generators for the layout |
| Magic 8.3 | layout of the drawn blocks, in batch |
| KLayout, and its Python module ($PYTHON_EXE) | the flow's GDS, and the layout pictures |
| Yosys, OpenROAD and OpenSTA, with the stock OpenROAD flow under FLOW_HOME | synthesis, placement, routing and slack of the calibration logic on sky130hd |
| Python 3 with pytest | the model, the command benches and their tests |
| matplotlib, installed from the registry by `make datasheet` | the datasheet's plots |

## 7 Files

| folder | contents |
|--------|----------|
| cells/ | shrydo_core, shrydo_boost, shrydo_phase, shrydo_vco (generated by shrydo_vco_gen.py), shrydo_start, the logic interface shrydo_logic, and the top level shrydo |
| rtl/ | shrydo_cal and its d_cosim wrapper |
| flow/ | the flow's design configuration, SDC and scripts, the per-corner timing script, and the converter of the routed netlist to SPICE |
| model/ | the model of the doubler's losses and the calibrated clock, the model bench, the VCO code-table bench and the load sweep |
| layout/ | Magic Tcl scripts of the five drawn blocks |
| benches/ | top, reenable, disturb, noload, powerup, clock, clockdrift, trim, step, start, phase, core_rout and boost_drive decks; the command benches of top and noload with the logic's gate-level replay; block benches under benches/blocks/ |
| tb/ | the logic bench and the reset test |
| tests/ | tests of the bench measurements against behavioural stand-ins in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the whole-circuit configuration, the drawn blocks' own configurations, the locked limits and the pending list |
| records/ | configurations of the records and the scripts that write them and gather their figures |
| doc/ | the datasheet, design notes, the design review, the records, the layout pictures and the datasheet plots with their scripts |
