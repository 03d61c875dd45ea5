=============================
Shrydo trim DAC over mismatch
=============================

This file is written by records/write_record.py; edit the Makefile target, not this file.

The run below steps the VCO's schematic through all 32 trim codes with ten fixed-seed mismatch samples at each of tt (1.8 V, 27 C), ff_hot (1.95 V, 125 C, low passives) and ss_hot (1.6 V, 125 C, high passives), from records/dac_mismatch.toml. DNL and steps are those of the schematic's frequency table, and the calibrated figures printed beside them come from the Python model's search on that table.

1 Run 1
-------

The command below exited with status 1.

.. code-block:: none

   $ signoff sim records/dac_mismatch.toml vco -j 3 --out build/records/dac_mismatch
   vco tt mismatch: f_code0_mhz=6.8501..7.648(sigma 0.278), f_code16_mhz=10.112..11.187(sigma 0.367), f_code31_mhz=13.258..14.554(sigma 0.445), uncal_error_pct=1.117..11.869(sigma 3.67), cal_code=11..16(sigma 1.78), cal_error_pct=0.02..1.992(sigma 0.558), track_error_pct=0.02..1.992(sigma 0.645), vco_dnl_lsb=0.064259..0.17175(sigma 0.0417), vco_step_max_pct=2.8074..3.0305(sigma 0.0627), vco_step_min_pct=1.5003..1.605(sigma 0.0385), i_vco_ua=10.625..10.928(sigma 0.0941)
   vco ff_hot mismatch: f_code0_mhz=7.4515..8.1257(sigma 0.238), f_code16_mhz=11.082..11.99(sigma 0.314), f_code31_mhz=14.605..15.702(sigma 0.385), uncal_error_pct=10.822..19.904(sigma 3.14), cal_code=8..12(sigma 1.33), cal_error_pct=1.3515..1.9752(sigma 0.187), track_error_pct=0.412..1.852(sigma 0.535), vco_dnl_lsb=0.046613..0.14166(sigma 0.0326), vco_step_max_pct=2.9..3.0324(sigma 0.0444), vco_step_min_pct=1.5264..1.6239(sigma 0.0354), i_vco_ua=17.419..17.978(sigma 0.169)
   vco ss_hot mismatch: 2 of 10 runs failed: the command of bench vco exited with 1: vco: vco: no clock at code 0; see build/records/dac_mismatch/spec/vco/ss_hot_sample_4/command.log
   row dnl_mismatch, not measured: 2 of 30 runs gave no value: at ss_hot sample 4, the command of bench vco exited with 1: vco: vco: no clock at code 0; see build/records/dac_mismatch/spec/vco/ss_hot_sample_4/command.log
   row step_mismatch, not measured: 2 of 30 runs gave no value: at ss_hot sample 4, the command of bench vco exited with 1: vco: vco: no clock at code 0; see build/records/dac_mismatch/spec/vco/ss_hot_sample_4/command.log
   Not a sign-off. Schematic of shrydo_vco; runs in build/records/dac_mismatch/spec
