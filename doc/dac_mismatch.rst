=============================
Shrydo trim DAC over mismatch
=============================

This file is written by records/write_record.py; edit the Makefile target, not this file.

The run below steps the VCO's schematic through all 32 trim codes with ten fixed-seed mismatch samples at each of tt (1.8 V, 27 C), ff_hot (1.95 V, 125 C, low passives) and ss_hot (1.6 V, 125 C, high passives), from records/dac_mismatch.toml. DNL and steps are those of the schematic's frequency table, and the calibrated figures printed beside them come from the Python model's search on that table.

1 Run 1
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/dac_mismatch.toml vco -j 3 --out build/records/dac_mismatch
   vco tt mismatch: f_code0_mhz=6.8501..7.648(sigma 0.278), f_code16_mhz=10.111..11.187(sigma 0.366), f_code31_mhz=13.256..14.55(sigma 0.445), uncal_error_pct=1.114..11.869(sigma 3.66), cal_code=11..16(sigma 1.78), cal_error_pct=1.114..2.067(sigma 0.304), track_error_pct=0.518..2.067(sigma 0.616), vco_dnl_lsb=0.054979..0.17348(sigma 0.038), vco_step_max_pct=2.7906..3.0324(sigma 0.066), vco_step_min_pct=1.4722..1.6084(sigma 0.042), i_vco_ua=10.679..11.009(sigma 0.11)
   vco ff_hot mismatch: f_code0_mhz=7.4515..8.1257(sigma 0.238), f_code16_mhz=11.083..11.992(sigma 0.315), f_code31_mhz=14.6..15.705(sigma 0.386), uncal_error_pct=10.826..19.921(sigma 3.15), cal_code=8..12(sigma 1.33), cal_error_pct=1.3434..1.9752(sigma 0.187), track_error_pct=0.398..1.861(sigma 0.538), vco_dnl_lsb=0.056521..0.14023(sigma 0.0279), vco_step_max_pct=2.8849..3.0493(sigma 0.0543), vco_step_min_pct=1.5384..1.6327(sigma 0.0269), i_vco_ua=17.436..17.749(sigma 0.125)
   vco ss_hot mismatch: f_code0_mhz=5.924..6.5586(sigma 0.231), f_code16_mhz=8.8566..9.7358(sigma 0.317), f_code31_mhz=11.713..12.807(sigma 0.394), uncal_error_pct=-11.434..-2.6417(sigma 3.17), cal_code=18..23(sigma 1.78), cal_error_pct=1.022..1.821(sigma 0.294), track_error_pct=0.22..1.821(sigma 0.585), vco_dnl_lsb=0.051061..0.14751(sigma 0.0347), vco_step_max_pct=2.9261..3.076(sigma 0.047), vco_step_min_pct=1.6138..1.672(sigma 0.0217), i_vco_ua=8.7351..8.9035(sigma 0.0561)
   row dnl_mismatch, met on the schematic: 0.173478 LSB (at most 0.5) at tt sample 4; 30 values from 0.051061 to 0.17348
   row step_mismatch, met on the schematic: 3.07605 % (at most 3.1) at ss_hot sample 3; 30 values from 2.7906 to 3.076
   Not a sign-off. Schematic of shrydo_vco; runs in build/records/dac_mismatch/spec
