===================================================
Shrydo calibrated clock over temperature and supply
===================================================

This file is written by records/write_record.py; edit the Makefile target, not this file.

Run 1 steps the VCO's schematic through all 32 trim codes in one ngspice run at each corner of records/calsweep.toml (tt, typical passives, -40, 0, 27, 85 and 125 C, 1.6, 1.8 and 1.95 V). The frequencies are the schematic's. The calibrated code and errors come from the Python model's five-window search and tracking (model/shrydo_model.py) applied to that table, and the calibrated error is the worst final code that any rounding of the window counts can reach. The untrimmed error is that of code 16. Run 2 gathers the figures of run 1 from its run folders into doc/calibration_sweep.csv.

1 Run 1
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/calsweep.toml vco -j 3 --out build/records/calsweep
   vco tt_m40c_1v60: f_code0_mhz=6.9762, f_code16_mhz=10.204, f_code31_mhz=13.275, uncal_error_pct=2.039, cal_code=16, cal_error_pct=2.039, track_error_pct=2.039, vco_dnl_lsb=0.025134, vco_step_max_pct=2.8719, vco_step_min_pct=1.5817, i_vco_ua=7.3474
   vco tt_m40c_1v80: f_code0_mhz=7.3707, f_code16_mhz=10.74, f_code31_mhz=13.953, uncal_error_pct=7.398, cal_code=13, cal_error_pct=1.0913, track_error_pct=1.029, vco_dnl_lsb=0.043678, vco_step_max_pct=2.8324, vco_step_min_pct=1.5402, i_vco_ua=9.4425
   vco tt_m40c_1v95: f_code0_mhz=7.7688, f_code16_mhz=11.296, f_code31_mhz=14.644, uncal_error_pct=12.96, cal_code=11, cal_error_pct=1.869, track_error_pct=1.869, vco_dnl_lsb=0.053768, vco_step_max_pct=2.8261, vco_step_min_pct=1.5612, i_vco_ua=11.502
   vco tt_0c_1v60: f_code0_mhz=6.9112, f_code16_mhz=10.137, f_code31_mhz=13.227, uncal_error_pct=1.368, cal_code=16, cal_error_pct=1.368, track_error_pct=1.368, vco_dnl_lsb=0.031643, vco_step_max_pct=2.8946, vco_step_min_pct=1.5633, i_vco_ua=7.8551
   vco tt_0c_1v80: f_code0_mhz=7.3084, f_code16_mhz=10.682, f_code31_mhz=13.906, uncal_error_pct=6.822, cal_code=13, cal_error_pct=1.6829, track_error_pct=0.408, vco_dnl_lsb=0.059566, vco_step_max_pct=2.8542, vco_step_min_pct=1.5667, i_vco_ua=10.165
   vco tt_0c_1v95: f_code0_mhz=7.6302, f_code16_mhz=11.138, f_code31_mhz=14.49, uncal_error_pct=11.381, cal_code=11, cal_error_pct=1.8437, track_error_pct=0.36, vco_dnl_lsb=0.053845, vco_step_max_pct=2.8233, vco_step_min_pct=1.5764, i_vco_ua=12.236
   vco tt_27c_1v60: f_code0_mhz=6.8836, f_code16_mhz=10.12, f_code31_mhz=13.231, uncal_error_pct=1.204, cal_code=16, cal_error_pct=1.204, track_error_pct=1.204, vco_dnl_lsb=0.051008, vco_step_max_pct=2.897, vco_step_min_pct=1.5746, i_vco_ua=8.2617
   vco tt_27c_1v80: f_code0_mhz=7.2393, f_code16_mhz=10.619, f_code31_mhz=13.858, uncal_error_pct=6.189, cal_code=14, cal_error_pct=1.93, track_error_pct=1.93, vco_dnl_lsb=0.038779, vco_step_max_pct=2.9033, vco_step_min_pct=1.5893, i_vco_ua=10.781
   vco tt_27c_1v95: f_code0_mhz=7.5185, f_code16_mhz=11.007, f_code31_mhz=14.354, uncal_error_pct=10.072, cal_code=12, cal_error_pct=1.288, track_error_pct=1.288, vco_dnl_lsb=0.053109, vco_step_max_pct=2.8785, vco_step_min_pct=1.5954, i_vco_ua=12.857
   vco tt_85c_1v60: f_code0_mhz=6.7408, f_code16_mhz=9.9845, f_code31_mhz=13.12, uncal_error_pct=-0.1548, cal_code=17, cal_error_pct=1.866, track_error_pct=1.866, vco_dnl_lsb=0.045831, vco_step_max_pct=2.9555, vco_step_min_pct=1.607, i_vco_ua=9.3503
   vco tt_85c_1v80: f_code0_mhz=7.046, f_code16_mhz=10.388, f_code31_mhz=13.616, uncal_error_pct=3.878, cal_code=15, cal_error_pct=1.778, track_error_pct=1.778, vco_dnl_lsb=0.045104, vco_step_max_pct=2.9126, vco_step_min_pct=1.6271, i_vco_ua=11.883
   vco tt_85c_1v95: f_code0_mhz=7.2851, f_code16_mhz=10.71, f_code31_mhz=14.013, uncal_error_pct=7.099, cal_code=13, cal_error_pct=1.5344, track_error_pct=0.642, vco_dnl_lsb=0.086483, vco_step_max_pct=2.9081, vco_step_min_pct=1.5597, i_vco_ua=13.951
   vco tt_125c_1v60: f_code0_mhz=6.5958, f_code16_mhz=9.8065, f_code31_mhz=12.923, uncal_error_pct=-1.9351, cal_code=17, cal_error_pct=1.9351, track_error_pct=0.117, vco_dnl_lsb=0.041594, vco_step_max_pct=2.9824, vco_step_min_pct=1.6175, i_vco_ua=9.9998
   vco tt_125c_1v80: f_code0_mhz=6.8836, f_code16_mhz=10.186, f_code31_mhz=13.378, uncal_error_pct=1.864, cal_code=16, cal_error_pct=1.864, track_error_pct=1.864, vco_dnl_lsb=0.046855, vco_step_max_pct=2.9517, vco_step_min_pct=1.594, i_vco_ua=12.755
   vco tt_125c_1v95: f_code0_mhz=7.1039, f_code16_mhz=10.478, f_code31_mhz=13.748, uncal_error_pct=4.783, cal_code=14, cal_error_pct=1.6248, track_error_pct=0.521, vco_dnl_lsb=0.072159, vco_step_max_pct=2.8893, vco_step_min_pct=1.6452, i_vco_ua=14.903
   row cal_error, met on the schematic: 2.039 % (at most 5) at tt_m40c_1v60; 15 values from 1.0913 to 2.039
   row cal_error_stretch, met on the schematic: 2.039 % (at most 3) at tt_m40c_1v60; 15 values from 1.0913 to 2.039
   row dnl, met on the schematic: 0.0864825 LSB (at most 0.5) at tt_85c_1v95; 15 values from 0.025134 to 0.086483
   row uncal_error, measured on the schematic: 2.039 % (no limit) at tt_m40c_1v60; 15 values from -1.9351 to 12.96
   Not a sign-off. Schematic of shrydo_vco; runs in build/records/calsweep/spec

2 Run 2
-------

The command below exited with status 0.

.. code-block:: none

   $ python3 records/gather_sweep.py records/calsweep.toml build/records/calsweep doc/calibration_sweep.csv
   doc/calibration_sweep.csv: 15 of 15 points
