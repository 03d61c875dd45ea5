=====================================
Shrydo power-up on a slow supply ramp
=====================================

This file is written by records/write_record.py; edit the Makefile target, not this file.

The run below repeats the powerup bench at tt with VIN ramped from zero in 40 us and EN tied to VIN (records/slow_ramp.toml), with the core and the booster extracted and the rest schematic. The reset releases at 1.2 to 1.3 V, so the first window is counted on a rising supply. A status of 1 means that a row below failed.

1 Run 1
-------

The command below exited with status 1.

.. code-block:: none

   $ signoff sim records/slow_ramp.toml powerup --corner tt --out build/records/slow_ramp
   powerup tt: tready=2.7219e-05, vout_avg=3.4441, tset=4.093e-06, tc1=2.8321e-05, tc2=3.0328e-05, tl1=3.083e-05, tl2=3.1833e-05, start_us=27.219, cal_error_pct=0.36566, f_cal_mhz=9.9634, fwd_bias_v=0.27151, vhigh_short_v=0.071192, below_vss_v=0.37227, late_error_pct=0.32991
   powerup tt tramp=40u tstop=90u: tready=5.3189e-05, vout_avg=3.4436, tset=3.6864e-05, tc1=5.4292e-05, tc2=5.6299e-05, tl1=8.7808e-05, tl2=8.8811e-05, start_us=53.189, cal_error_pct=0.34828, f_cal_mhz=9.9652, fwd_bias_v=0.5023, vhigh_short_v=0.054771, below_vss_v=0.25044, late_error_pct=0.32196
   row powerup, met on the schematic: 27.21865 us (at most 30) at tt
   row clock_powerup, met on the schematic: 0.365658 % (at most 5) at tt
   row junction_forward_bias_powerup, met on the schematic: 0.2715063 V (at most 0.4) at tt
   row vhigh_shortfall_powerup, met on the schematic: 0.07119241 V (at most 0.2) at tt
   row below_vss_powerup, met on the schematic: 0.372274 V (at most 0.4) at tt
   row slow_ramp_ready, measured on the schematic: 53.18901 us (no limit) at tt tramp=40u tstop=90u
   row slow_ramp_clock, met on the schematic: 0.3482828 % (at most 5) at tt tramp=40u tstop=90u
   row slow_ramp_tracked, met on the schematic: 0.3219601 % (at most 5) at tt tramp=40u tstop=90u
   row slow_ramp_junction, missed on the schematic: 0.502303 V (at most 0.4) at tt tramp=40u tstop=90u
   Not a sign-off. Schematic of shrydo_start, shrydo_vco, shrydo_phase; runs in build/records/slow_ramp/spec
