==================================
Shrydo whole circuit over mismatch
==================================

This file is written by records/write_record.py; edit the Makefile target, not this file.

The run below repeats the top bench at tt with five fixed-seed mismatch samples (records/top_mismatch.toml), with the core and the booster extracted. The efficiency row has no figure until the logic's supply current is simulated, so the run exits with status 1.

1 Run 1
-------

The command below exited with status 1.

.. code-block:: none

   $ signoff sim records/top_mismatch.toml top --corner tt --out build/records/top_mismatch
   top tt: ten=5.005e-07, tready=2.6028e-05, vout_avg=3.444, vin_avg=1.7995, vout_pp=0.023019, pout=0.00071237, pin=0.00097233, tset=2.5404e-06, ten2=3.4001e-05, tready2=5.9632e-05, tc1=6.0734e-05, tc2=6.2742e-05, vout_ratio=1.9139, ripple_mv=23.019, efficiency_analog_pct=73.264, ready_us=25.528, settle_us=2.0399, fwd_bias_v=0.27251, vhigh_short_v=0.075004, below_vss_v=0.23347, reenable_ready_us=25.632, reenable_error_pct=0.35523
   top tt mismatch: ten=5.005e-07..5.005e-07(sigma 8.37e-14), tready=2.5992e-05..2.6023e-05(sigma 1.21e-08), vout_avg=3.4427..3.4451(sigma 0.000998), vin_avg=1.7995..1.7995(sigma 3.42e-06), vout_pp=0.022239..0.023133(sigma 0.000366), pout=0.00071186..0.00071283(sigma 4.13e-07), pin=0.00095942..0.00097497(sigma 6.29e-06), tset=2.4821e-06..2.5847e-06(sigma 4.08e-08), ten2=3.4001e-05, tready2=5.953e-05..5.9615e-05(sigma 3.69e-08), tc1=6.0712e-05..6.0806e-05(sigma 4.75e-08), tc2=6.2702e-05..6.2795e-05(sigma 4.04e-08), vout_ratio=1.9132..1.9145(sigma 0.000557), ripple_mv=22.239..23.133(sigma 0.366), efficiency_analog_pct=73.062..74.197(sigma 0.457), ready_us=25.491..25.522(sigma 0.0121), settle_us=1.9816..2.0842(sigma 0.0408), fwd_bias_v=0.27041..0.27252(sigma 0.000831), vhigh_short_v=0.064813..0.083414(sigma 0.00718), below_vss_v=0.23257..0.35932(sigma 0.0552), reenable_ready_us=25.53..25.614(sigma 0.0369), reenable_error_pct=0.19761..1.1526(sigma 0.37)
   row function_typical, met on the schematic: 1.913889 x VIN (at least 1.85) at tt
   row function_corners, met on the schematic: 1.913889 x VIN (at least 1.85) at tt
   row vout_ratio, met on the schematic: 1.913889 x VIN (at least 1.85) at tt
   row ripple, met on the schematic: 23.01862 mV (at most 40) at tt
   row efficiency, not measured: 1 of 1 runs gave no value: at tt, no line 'efficiency_pct = number' was printed (only: ten, tready, vout_avg, vin_avg, vout_pp, pout, pin, tset and 14 more); see build/records/top_mismatch/spec/top/tt/run.log
   row startup_ready, met on the schematic: 25.52766 us (at most 30) at tt
   row startup_vout, met on the schematic: 2.03986 us (at most 30) at tt
   row vout_ratio_stretch, met on the schematic: 1.913889 x VIN (at least 1.9) at tt
   row junction_forward_bias, met on the schematic: 0.2725108 V (at most 0.4) at tt
   row vhigh_shortfall, met on the schematic: 0.07500386 V (at most 0.2) at tt
   row below_vss, met on the schematic: 0.2334744 V (at most 0.4) at tt
   row reenable_ready, met on the schematic: 25.6316 us (at most 30) at tt
   row reenable_clock, met on the schematic: 0.3552336 % (at most 5) at tt
   row vout_ratio_samples, met on the schematic: 1.913195 x VIN (at least 1.85) at tt sample 2; 5 values from 1.9132 to 1.9145
   row ripple_samples, met on the schematic: 23.13296 mV (at most 40) at tt sample 2; 5 values from 22.239 to 23.133
   row ready_samples, met on the schematic: 25.52212 us (at most 30) at tt sample 4; 5 values from 25.491 to 25.522
   row below_vss_samples, met on the schematic: 0.3593156 V (at most 0.4) at tt sample 5; 5 values from 0.23257 to 0.35932
   row junction_samples, met on the schematic: 0.2725249 V (at most 0.4) at tt sample 3; 5 values from 0.27041 to 0.27252
   Not a sign-off. Schematic of shrydo_start, shrydo_vco, shrydo_phase; runs in build/records/top_mismatch/spec
