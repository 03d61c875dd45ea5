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
   vco tt_m40c_1v60: f_code0_mhz=6.9762, f_code16_mhz=10.202, f_code31_mhz=13.277, uncal_error_pct=2.018, cal_code=16, cal_error_pct=2.028, track_error_pct=2.018, vco_dnl_lsb=0.028285, vco_step_max_pct=2.8782, vco_step_min_pct=1.5857, i_vco_ua=7.344
   vco tt_m40c_1v80: f_code0_mhz=7.3707, f_code16_mhz=10.738, f_code31_mhz=13.951, uncal_error_pct=7.379, cal_code=13, cal_error_pct=1.0946, track_error_pct=1.024, vco_dnl_lsb=0.039739, vco_step_max_pct=2.8236, vco_step_min_pct=1.5469, i_vco_ua=9.503
   vco tt_m40c_1v95: f_code0_mhz=7.7688, f_code16_mhz=11.289, f_code31_mhz=14.643, uncal_error_pct=12.886, cal_code=11, cal_error_pct=1.866, track_error_pct=1.866, vco_dnl_lsb=0.032636, vco_step_max_pct=2.83, vco_step_min_pct=1.5591, i_vco_ua=11.497
   vco tt_0c_1v60: f_code0_mhz=6.9112, f_code16_mhz=10.137, f_code31_mhz=13.23, uncal_error_pct=1.368, cal_code=16, cal_error_pct=1.368, track_error_pct=1.368, vco_dnl_lsb=0.030287, vco_step_max_pct=2.8834, vco_step_min_pct=1.6028, i_vco_ua=7.8601
   vco tt_0c_1v80: f_code0_mhz=7.3084, f_code16_mhz=10.681, f_code31_mhz=13.907, uncal_error_pct=6.815, cal_code=13, cal_error_pct=1.678, track_error_pct=0.455, vco_dnl_lsb=0.037795, vco_step_max_pct=2.8538, vco_step_min_pct=1.5762, i_vco_ua=10.162
   vco tt_0c_1v95: f_code0_mhz=7.6302, f_code16_mhz=11.137, f_code31_mhz=14.49, uncal_error_pct=11.373, cal_code=11, cal_error_pct=1.8421, track_error_pct=0.385, vco_dnl_lsb=0.055715, vco_step_max_pct=2.806, vco_step_min_pct=1.5503, i_vco_ua=12.319
   vco tt_27c_1v60: f_code0_mhz=6.8836, f_code16_mhz=10.119, f_code31_mhz=13.232, uncal_error_pct=1.194, cal_code=16, cal_error_pct=1.194, track_error_pct=1.194, vco_dnl_lsb=0.04163, vco_step_max_pct=2.9024, vco_step_min_pct=1.6078, i_vco_ua=8.2552
   vco tt_27c_1v80: f_code0_mhz=7.2393, f_code16_mhz=10.619, f_code31_mhz=13.857, uncal_error_pct=6.189, cal_code=14, cal_error_pct=1.94, track_error_pct=1.94, vco_dnl_lsb=0.025289, vco_step_max_pct=2.8982, vco_step_min_pct=1.5775, i_vco_ua=10.769
   vco tt_27c_1v95: f_code0_mhz=7.5185, f_code16_mhz=11.011, f_code31_mhz=14.353, uncal_error_pct=10.11, cal_code=12, cal_error_pct=1.286, track_error_pct=1.286, vco_dnl_lsb=0.038702, vco_step_max_pct=2.8671, vco_step_min_pct=1.5728, i_vco_ua=12.892
   vco tt_85c_1v60: f_code0_mhz=6.7408, f_code16_mhz=9.9827, f_code31_mhz=13.126, uncal_error_pct=-0.173, cal_code=17, cal_error_pct=1.888, track_error_pct=1.888, vco_dnl_lsb=0.05446, vco_step_max_pct=2.9528, vco_step_min_pct=1.653, i_vco_ua=9.3226
   vco tt_85c_1v80: f_code0_mhz=7.046, f_code16_mhz=10.388, f_code31_mhz=13.617, uncal_error_pct=3.88, cal_code=15, cal_error_pct=1.786, track_error_pct=1.786, vco_dnl_lsb=0.056835, vco_step_max_pct=2.9296, vco_step_min_pct=1.6231, i_vco_ua=11.883
   vco tt_85c_1v95: f_code0_mhz=7.2851, f_code16_mhz=10.712, f_code31_mhz=14.012, uncal_error_pct=7.124, cal_code=13, cal_error_pct=1.5425, track_error_pct=0.624, vco_dnl_lsb=0.038195, vco_step_max_pct=2.9052, vco_step_min_pct=1.6209, i_vco_ua=14.06
   vco tt_125c_1v60: f_code0_mhz=6.5958, f_code16_mhz=9.8057, f_code31_mhz=12.929, uncal_error_pct=-1.9432, cal_code=17, cal_error_pct=1.9432, track_error_pct=0.112, vco_dnl_lsb=0.061232, vco_step_max_pct=2.9818, vco_step_min_pct=1.6316, i_vco_ua=9.9879
   vco tt_125c_1v80: f_code0_mhz=6.8836, f_code16_mhz=10.185, f_code31_mhz=13.387, uncal_error_pct=1.854, cal_code=16, cal_error_pct=1.854, track_error_pct=1.854, vco_dnl_lsb=0.058608, vco_step_max_pct=2.9456, vco_step_min_pct=1.6523, i_vco_ua=12.777
   vco tt_125c_1v95: f_code0_mhz=7.1039, f_code16_mhz=10.479, f_code31_mhz=13.743, uncal_error_pct=4.789, cal_code=14, cal_error_pct=1.6152, track_error_pct=0.518, vco_dnl_lsb=0.046867, vco_step_max_pct=2.9028, vco_step_min_pct=1.6474, i_vco_ua=14.887
   row cal_error, met on the schematic: 2.028 % (at most 5) at tt_m40c_1v60; 15 values from 1.0946 to 2.028
   row cal_error_stretch, met on the schematic: 2.028 % (at most 3) at tt_m40c_1v60; 15 values from 1.0946 to 2.028
   row dnl, met on the schematic: 0.0612315 LSB (at most 0.5) at tt_125c_1v60; 15 values from 0.025289 to 0.061232
   row uncal_error, measured on the schematic: 2.018 % (no limit) at tt_m40c_1v60; 15 values from -1.9432 to 12.886
   Not a sign-off. Schematic of shrydo_vco; runs in build/records/calsweep/spec

2 Run 2
-------

The command below exited with status 0.

.. code-block:: none

   $ python3 records/gather_sweep.py records/calsweep.toml build/records/calsweep doc/calibration_sweep.csv
   doc/calibration_sweep.csv: 15 of 15 points
