==========================================
Shrydo load regulation and ripple spectrum
==========================================

This file is written by records/write_record.py; edit the Makefile target, not this file.

The first run characterises the model from block simulations at each locked corner (records/load_regulation.toml, model/load_sweep.py), with the core and the booster extracted and the other blocks schematic, and evaluates it from 0 to 400 uA in 25 uA steps. At tt and ff_hot the whole circuit is also run with the trim code held at 0, 100, 200 and 400 uA, its load resistor sized as 1.85 VIN / I and its VOUT started from the model's value at that resistor. At tt the model's output at 200 uA over 20,000 cycles is taken to its spectrum, with the trim code held where tracking rests on one code and stepped at each tracking decision where it hunts. Every efficiency leaves out the calibration logic. The spectrum is the model's deterministic ripple and holds no noise, because ngspice has no periodic noise analysis. The second run gathers the CSVs into doc/load_regulation.csv and doc/ripple_spectrum.csv and compares the model with the whole circuit, and the third prints the tracking and spectrum figures at tt.

1 Run 1
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/load_regulation.toml load_sweep -j 2 --out build/records/load_regulation
   load_sweep tt: code=14, f_code_mhz=10.193, vin_v=1.7994, rout_ohm=624.5, sweep_0ua_vout_v=3.5801, sweep_0ua_ratio=1.9896, sweep_0ua_ripple_mv=2.414, sweep_0ua_efficiency_pct=0.0055127, sweep_25ua_vout_v=3.564, sweep_25ua_ratio=1.9806, sweep_25ua_ripple_mv=4.5775, sweep_25ua_efficiency_pct=27.647, sweep_50ua_vout_v=3.5478, sweep_50ua_ratio=1.9716, sweep_50ua_ripple_mv=6.7414, sweep_50ua_efficiency_pct=43.05, sweep_75ua_vout_v=3.5317, sweep_75ua_ratio=1.9627, sweep_75ua_ripple_mv=8.9052, sweep_75ua_efficiency_pct=52.781, sweep_100ua_vout_v=3.5156, sweep_100ua_ratio=1.9537, sweep_100ua_ripple_mv=11.069, sweep_100ua_efficiency_pct=59.422, sweep_125ua_vout_v=3.4994, sweep_125ua_ratio=1.9447, sweep_125ua_ripple_mv=13.233, sweep_125ua_efficiency_pct=64.195, sweep_150ua_vout_v=3.4833, sweep_150ua_ratio=1.9358 and 97 more
   load_sweep ss_cold: code=19, f_code_mhz=10.087, vin_v=1.5995, rout_ohm=574.83, sweep_0ua_vout_v=3.1845, sweep_0ua_ratio=1.9909, sweep_0ua_ripple_mv=1.8048, sweep_0ua_efficiency_pct=0.0060399, sweep_25ua_vout_v=3.1695, sweep_25ua_ratio=1.9816, sweep_25ua_ripple_mv=3.7407, sweep_25ua_efficiency_pct=31.989, sweep_50ua_vout_v=3.1545, sweep_50ua_ratio=1.9722, sweep_50ua_ripple_mv=5.6768, sweep_50ua_efficiency_pct=48.157, sweep_75ua_vout_v=3.1395, sweep_75ua_ratio=1.9628, sweep_75ua_ripple_mv=7.6129, sweep_75ua_efficiency_pct=57.805, sweep_100ua_vout_v=3.1245, sweep_100ua_ratio=1.9535, sweep_100ua_ripple_mv=9.549, sweep_100ua_efficiency_pct=64.137, sweep_125ua_vout_v=3.1095, sweep_125ua_ratio=1.9441, sweep_125ua_ripple_mv=11.485, sweep_125ua_efficiency_pct=68.555, sweep_150ua_vout_v=3.0945, sweep_150ua_ratio=1.9347 and 42 more
   load_sweep ss_hot: code=20, f_code_mhz=10.024, vin_v=1.5995, rout_ohm=619.37, sweep_0ua_vout_v=3.1833, sweep_0ua_ratio=1.9903, sweep_0ua_ripple_mv=1.842, sweep_0ua_efficiency_pct=0.0057144, sweep_25ua_vout_v=3.1672, sweep_25ua_ratio=1.9802, sweep_25ua_ripple_mv=3.576, sweep_25ua_efficiency_pct=30.794, sweep_50ua_vout_v=3.1511, sweep_50ua_ratio=1.9701, sweep_50ua_ripple_mv=5.3102, sweep_50ua_efficiency_pct=46.76, sweep_75ua_vout_v=3.1349, sweep_75ua_ratio=1.96, sweep_75ua_ripple_mv=7.0444, sweep_75ua_efficiency_pct=56.418, sweep_100ua_vout_v=3.1188, sweep_100ua_ratio=1.9499, sweep_100ua_ripple_mv=8.7786, sweep_100ua_efficiency_pct=62.809, sweep_125ua_vout_v=3.1027, sweep_125ua_ratio=1.9398, sweep_125ua_ripple_mv=10.513, sweep_125ua_efficiency_pct=67.29, sweep_150ua_vout_v=3.0865, sweep_150ua_ratio=1.9297 and 42 more
   load_sweep ff_hot: code=10, f_code_mhz=10.081, vin_v=1.9494, rout_ohm=707.96, sweep_0ua_vout_v=3.8742, sweep_0ua_ratio=1.9873, sweep_0ua_ripple_mv=3.2361, sweep_0ua_efficiency_pct=0.0048623, sweep_25ua_vout_v=3.856, sweep_25ua_ratio=1.978, sweep_25ua_ripple_mv=5.6918, sweep_25ua_efficiency_pct=23.749, sweep_50ua_vout_v=3.8378, sweep_50ua_ratio=1.9687, sweep_50ua_ripple_mv=8.148, sweep_50ua_efficiency_pct=38.137, sweep_75ua_vout_v=3.8196, sweep_75ua_ratio=1.9594, sweep_75ua_ripple_mv=10.604, sweep_75ua_efficiency_pct=47.713, sweep_100ua_vout_v=3.8015, sweep_100ua_ratio=1.9501, sweep_100ua_ripple_mv=13.06, sweep_100ua_efficiency_pct=54.489, sweep_125ua_vout_v=3.7833, sweep_125ua_ratio=1.9407, sweep_125ua_ripple_mv=15.517, sweep_125ua_efficiency_pct=59.493, sweep_150ua_vout_v=3.7651, sweep_150ua_ratio=1.9314 and 84 more
   row model_ratio_full_load, met on the schematic: 1.90955 x VIN (at least 1.85) at ss_hot; 4 values from 1.9096 to 1.9179
   row model_ripple_full_load, met on the schematic: 22.885 mV (at most 40) at ff_hot; 4 values from 15.716 to 22.885
   row transistor_ratio_full_load, met on the schematic: 1.90963 x VIN (at least 1.85) at ff_hot; 2 values from 1.9096 to 1.915
   row model_error_every_load, met on the schematic: 2.36971 mV (at most 30) at ff_hot; 2 values from 1.1279 to 2.3697
   Not a sign-off. Schematic of shrydo_vco, shrydo_phase, shrydo_start; runs in build/records/load_regulation/spec

2 Run 2
-------

The command below exited with status 0.

.. code-block:: none

   $ python3 records/gather_load.py build/records/load_regulation/spec/load_sweep doc/load_regulation.csv doc/ripple_spectrum.csv
   corner   load   VOUT model  VOUT trans.  diff   ripple model  ripple trans.  eff. model  eff. trans.
            (uA)   (V)         (V)          (mV)   (mV)          (mV)           (%)         (%)
   tt          0   3.5801      3.5790       +1.13  2.41          6.91           0.01        0.01
   tt        100   3.5120      3.5115       +0.52  11.54         14.39          60.60       60.20
   tt        200   3.4465      3.4460       +0.52  20.33         22.55          73.10       72.61
   tt        400   3.3226      3.3225       +0.08  36.96         37.18          79.60       79.33
   ff_hot      0   3.8742      3.8718       +2.37  3.24          8.27           0.00        0.00
   ff_hot    100   3.7976      3.7958       +1.87  13.58         17.09          55.67       55.94
   ff_hot    200   3.7240      3.7227       +1.34  23.52         25.65          69.16       69.77
   ff_hot    400   3.5851      3.5843       +0.84  42.29         42.46          76.83       77.63

3 Run 3
-------

The command below exited with status 0.

.. code-block:: none

   $ grep -h -e ^note: -e ^track_ -e ^record_ -e ^line_ build/records/load_regulation/spec/load_sweep/tt/command.log
   note: efficiency leaves out the calibration logic's supply, in the model and on transistors
   note: tracking rests on code 14, which is held for the whole record
   track_codes = 1
   track_code_low = 14
   track_code_high = 14
   track_hunting = 0
   record_cycles = 20000
   record_resolution_hz = 388.832
   record_ripple_mv = 19.0227
   line_pump_mhz = 10.1928
   line_pump_mv = 7.24515
   line_second_mhz = 20.3861
   line_second_mv = 3.20525
   line_sideband_khz = 0.388832
   line_sideband_mv = 8.99671e-09
