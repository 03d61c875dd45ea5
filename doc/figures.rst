Datasheet figures
=================

This file is written by doc/plots.py; edit the script, not this file.

.. figure:: load_regulation.png

   VOUT and efficiency against load current at tt, ss_cold, ss_hot and ff_hot. The lines are the model, characterised at each corner from block simulations with the extracted core and booster. The circles are whole-circuit runs with the trim code held at tt and ff_hot, on the extracted core and booster with the schematic VCO, phase generator and start-up block. Efficiency leaves out the calibration logic. Run: make load-regulation (records/load_regulation.toml), doc/load_regulation.csv.

.. figure:: ripple_spectrum.png

   Spectrum of the model's output ripple at 200 uA and tt over 20,000 pump cycles, each band's largest line shown. The trim code is held where tracking rests on one code and stepped at each decision where it hunts (doc/load_regulation.rst gives which). The model is characterised from block simulations with the extracted core and booster. It is deterministic ripple and holds no noise. Run: make load-regulation (records/load_regulation.toml), doc/ripple_spectrum.csv.

.. figure:: calibration_sweep.png

   Pump clock error from 10 MHz at code 16 (dashed, signed) and after calibration (solid, the worst final code of the search) over temperature at each supply, tt process. The per-code frequencies come from the schematic VCO and the calibrated error from the model's search on them. Run: make calsweep (records/calsweep.toml), doc/calibration_sweep.csv.

.. figure:: startup.png

   VOUT and READY from EN rising, at 200 uA (1.85 VIN / 200 uA with 20 pF) and tt, on the extracted core and booster with the schematic VCO, phase generator and start-up block, with the logic in d_cosim. Run: signoff sim signoff/shrydo.toml top --corner tt (benches/top.sp), made by make datasheet.
