=======================
Shrydo at the crossings
=======================

This file is written by records/write_record.py; edit the Makefile target, not this file.

The runs below hold each block and the whole circuit to the sign-off rows at the crossings of the specification's ranges (records/corners.toml), and the VCO also at the locked corners and over mismatch (records/vco.toml). Rows with samples are left out of the whole-circuit runs. The efficiency row has no figure until the logic's supply current is simulated, so that run exits with status 1.

1 Run 1
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/vco.toml trim step settle mode --out build/records/vco
   trim tt: t0a=2.2282e-06, t0b=3.333e-06, t31a=4.9131e-06, t31b=5.779e-06, f_code0_mhz=7.2408, f_code31_mhz=13.858
   trim ss_cold: t0a=2.1636e-06, t0b=3.3866e-06, t31a=4.9193e-06, t31b=5.8932e-06, f_code0_mhz=6.5411, f_code31_mhz=12.321
   trim ss_hot: t0a=2.2378e-06, t0b=3.5247e-06, t31a=4.9391e-06, t31b=5.9231e-06, f_code0_mhz=6.2165, f_code31_mhz=12.196
   trim ff_hot: t0a=2.1944e-06, t0b=3.2248e-06, t31a=4.9008e-06, t31b=5.6964e-06, f_code0_mhz=7.7646, f_code31_mhz=15.084
   trim ss_cold_high_vin: t0a=2.2079e-06, t0b=3.3224e-06, t31a=4.9272e-06, t31b=5.8129e-06, f_code0_mhz=7.1781, f_code31_mhz=13.549
   trim ss_hot_high_vin: t0a=2.2585e-06, t0b=3.4687e-06, t31a=4.9306e-06, t31b=5.8683e-06, f_code0_mhz=6.6102, f_code31_mhz=12.796
   trim ff_hot_low_vin: t0a=2.1982e-06, t0b=3.3177e-06, t31a=4.9025e-06, t31b=5.7567e-06, f_code0_mhz=7.1457, f_code31_mhz=14.049
   trim ff_cold_low_vin: t0a=2.1993e-06, t0b=3.2432e-06, t31a=4.8733e-06, t31b=5.6963e-06, f_code0_mhz=7.6636, f_code31_mhz=14.579
   trim ss_cold_low_passives: t0a=2.2091e-06, t0b=3.137e-06, t31a=4.8838e-06, t31b=5.6294e-06, f_code0_mhz=8.6216, f_code31_mhz=16.094
   trim ff_hot_high_passives: t0a=2.2019e-06, t0b=3.5322e-06, t31a=4.8959e-06, t31b=5.923e-06, f_code0_mhz=6.0139, f_code31_mhz=11.683
   trim ss_cold_low_passives mismatch: t0a=2.1182e-06..2.2254e-06(sigma 3.56e-08), t0b=2.9923e-06..3.1863e-06(sigma 6.81e-08), t31a=4.8702e-06..4.9246e-06(sigma 2.05e-08), t31b=5.5859e-06..5.714e-06(sigma 3.45e-08), f_code0_mhz=8.0429..9.1527(sigma 0.387), f_code31_mhz=15.2..16.912(sigma 0.565)
   trim ss_hot mismatch: t0a=2.1576e-06..2.3349e-06(sigma 6.81e-08), t0b=3.3953e-06..3.6854e-06(sigma 1.1e-07), t31a=4.8889e-06..4.9618e-06(sigma 2.49e-08), t31b=5.8693e-06..5.9826e-06(sigma 3.39e-08), f_code0_mhz=5.9233..6.5573(sigma 0.231), f_code31_mhz=11.711..12.808(sigma 0.394)
   trim ff_hot_high_passives mismatch: t0a=2.1812e-06..2.3085e-06(sigma 4.47e-08), t0b=3.4996e-06..3.6855e-06(sigma 6.43e-08), t31a=4.8928e-06..4.9654e-06(sigma 2.55e-08), t31b=5.8998e-06..5.9903e-06(sigma 3.27e-08), f_code0_mhz=5.7536..6.3185(sigma 0.199), f_code31_mhz=11.274..12.203(sigma 0.324)
   step tt: ta=1.8139e-06..1.5738e-05, tb=2.6426e-06..1.6224e-05, step_max_pct=2.9086, step_min_pct=1.7272
   step ss_cold: ta=1.8578e-06..1.5722e-05, tb=2.775e-06..1.6267e-05, step_max_pct=2.8301, step_min_pct=1.7117
   step ss_hot: ta=1.916e-06..1.5762e-05, tb=2.8812e-06..1.6317e-05, step_max_pct=2.9944, step_min_pct=1.8445
   step ff_hot: ta=1.8081e-06..1.5688e-05, tb=2.5808e-06..1.6136e-05, step_max_pct=2.9546, step_min_pct=1.7319
   step ss_cold_high_vin: ta=1.7901e-06..1.5722e-05, tb=2.626e-06..1.6219e-05, step_max_pct=2.8151, step_min_pct=1.6762
   step ss_hot_high_vin: ta=1.8046e-06..1.5737e-05, tb=2.7124e-06..1.6265e-05, step_max_pct=2.9276, step_min_pct=1.8338
   step ff_hot_low_vin: ta=1.7783e-06..1.5729e-05, tb=2.6179e-06..1.6211e-05, step_max_pct=3.003, step_min_pct=1.8128
   step ff_cold_low_vin: ta=1.8078e-06..1.5704e-05, tb=2.5907e-06..1.6165e-05, step_max_pct=2.848, step_min_pct=1.7521
   step ss_cold_low_passives: ta=1.7452e-06..1.5698e-05, tb=2.4412e-06..1.6114e-05, step_max_pct=2.8375, step_min_pct=1.615
   step ff_hot_high_passives: ta=1.8693e-06..1.5748e-05, tb=2.8671e-06..1.6326e-05, step_max_pct=2.9697, step_min_pct=1.7912
   settle tt: tfirst=2.0865e-07, tf1=5.1089e-06, tf2=6.0501e-06, hfrac=0.50146, i_avg=1.0789e-05, ta=2.0865e-07..4.8265e-06, tb=4.4266e-07..5.0148e-06, first_ns=8.6497, settle_us=0.76693, f_final_mhz=10.624, duty_pct=50.146, iin_ua=10.789
   settle ss_cold: tfirst=2.1238e-07, tf1=5.1673e-06, tf2=6.2167e-06, hfrac=0.48199, i_avg=6.4044e-06, ta=2.1238e-07..4.8525e-06, tb=7.7926e-07..5.0624e-06, first_ns=12.382, settle_us=1.1886, f_final_mhz=9.5301, duty_pct=48.199, iin_ua=6.4044
   settle ss_hot: tfirst=2.1754e-07, tf1=5.1253e-06, tf2=6.2066e-06, hfrac=0.51233, i_avg=8.484e-06, ta=2.1754e-07..4.8009e-06, tb=3.7219e-07..5.0172e-06, first_ns=17.541, settle_us=0.38446, f_final_mhz=9.2479, duty_pct=51.233, iin_ua=8.484
   settle ff_hot: tfirst=2.084e-07, tf1=5.0985e-06, tf2=5.9686e-06, hfrac=0.51988, i_avg=1.8101e-05, ta=2.084e-07..4.8375e-06, tb=3.1613e-07..5.0116e-06, first_ns=8.3959, settle_us=0.2876, f_final_mhz=11.493, duty_pct=51.988, iin_ua=18.101
   settle ss_cold_high_vin: tfirst=2.0644e-07, tf1=5.1784e-06, tf2=6.1356e-06, hfrac=0.48914, i_avg=1.0249e-05, ta=2.0644e-07..4.8912e-06, tb=3.7806e-07..5.0827e-06, first_ns=6.4423, settle_us=0.76628, f_final_mhz=10.447, duty_pct=48.914, iin_ua=10.249
   settle ss_hot_high_vin: tfirst=2.1039e-07, tf1=5.1253e-06, tf2=6.1506e-06, hfrac=0.51299, i_avg=1.2687e-05, ta=2.1039e-07..4.8178e-06, tb=2.8478e-07..5.0228e-06, first_ns=10.391, settle_us=0.62016, f_final_mhz=9.7534, duty_pct=51.299, iin_ua=12.687
   settle ff_hot_low_vin: tfirst=2.1289e-07, tf1=5.1271e-06, tf2=6.0661e-06, hfrac=0.51712, i_avg=1.1921e-05, ta=2.1289e-07..4.8454e-06, tb=4.0417e-07..5.0332e-06, first_ns=12.885, settle_us=0.70081, f_final_mhz=10.649, duty_pct=51.712, iin_ua=11.921
   settle ff_cold_low_vin: tfirst=2.1246e-07, tf1=5.095e-06, tf2=5.9873e-06, hfrac=0.49669, i_avg=8.6003e-06, ta=2.1246e-07..4.8273e-06, tb=7.8599e-07..5.0058e-06, first_ns=12.457, settle_us=0.96822, f_final_mhz=11.207, duty_pct=49.669, iin_ua=8.6003
   settle ss_cold_low_passives: tfirst=2.139e-07, tf1=5.0988e-06, tf2=5.8982e-06, hfrac=0.48038, i_avg=8.2987e-06, ta=2.139e-07..4.859e-06, tb=8.2199e-07..5.0189e-06, first_ns=13.903, settle_us=1.0612, f_final_mhz=12.51, duty_pct=48.038, iin_ua=8.2987
   settle ff_hot_high_passives: tfirst=2.0779e-07, tf1=5.1815e-06, tf2=6.3048e-06, hfrac=0.51852, i_avg=1.4816e-05, ta=2.0779e-07..4.8445e-06, tb=2.6178e-07..5.0692e-06, first_ns=7.7864, settle_us=0.71358, f_final_mhz=8.9028, duty_pct=51.852, iin_ua=14.816
   mode tt: t1=2.1379e-06, t2=2.6084e-06, f_mode_mhz=10.625
   mode ss_cold: t1=2.1782e-06, t2=2.7027e-06, f_mode_mhz=9.5325
   mode ss_hot: t1=2.1306e-06, t2=2.6713e-06, f_mode_mhz=9.2479
   mode ff_hot: t1=2.1471e-06, t2=2.5821e-06, f_mode_mhz=11.495
   mode ss_cold_high_vin: t1=2.1758e-06, t2=2.6544e-06, f_mode_mhz=10.449
   mode ss_hot_high_vin: t1=2.1218e-06, t2=2.6345e-06, f_mode_mhz=9.7536
   mode ff_hot_low_vin: t1=2.1304e-06, t2=2.5999e-06, f_mode_mhz=10.649
   mode ff_cold_low_vin: t1=2.1173e-06, t2=2.5634e-06, f_mode_mhz=11.208
   mode ss_cold_low_passives: t1=2.1397e-06, t2=2.5394e-06, f_mode_mhz=12.51
   mode ff_hot_high_passives: t1=2.2106e-06, t2=2.7722e-06, f_mode_mhz=8.9032
   row trim_low, met on the schematic: 8.621609 MHz (at most 9.5) at ss_cold_low_passives; 10 values from 6.0139 to 8.6216
   row trim_high, met on the schematic: 11.68298 MHz (at least 10.5) at ff_hot_high_passives; 10 values from 11.683 to 16.094
   row trim_low_mismatch, met on the schematic: 9.152658 MHz (at most 9.5) at ss_cold_low_passives sample 1; 10 values from 8.0429 to 9.1527
   row trim_high_mismatch, met on the schematic: 11.27439 MHz (at least 10.5) at ff_hot_high_passives sample 3; 20 values from 11.274 to 12.808
   row trim_step, met on the schematic: 3.003035 % (at most 3.1) at ff_hot_low_vin; 10 values from 2.8151 to 3.003
   row trim_monotonic, met on the schematic: 1.615035 % (at least 0.5) at ss_cold_low_passives; 10 values from 1.615 to 1.8445
   row first_edge, met on the schematic: 17.5415 ns (at most 20) at ss_hot; 10 values from 6.4423 to 17.541
   row settle, met on the schematic: 1.188584 us (at most 1.6) at ss_cold; 10 values from 0.2876 to 1.1886
   row duty, met on the schematic: 51.98841 % (at least 48, at most 52) at ff_hot; 10 values from 48.038 to 51.988
   row current, met on the schematic: 18.10136 uA (at most 20) at ff_hot; 10 values from 6.4044 to 18.101
   row single_edge, met on the schematic: 12.50995 MHz (at most 20) at ss_cold_low_passives; 10 values from 8.9032 to 12.51
   Not a sign-off. Schematic of shrydo_vco; runs in build/records/vco/spec

2 Run 2
-------

The command below exited with status 1.

.. code-block:: none

   $ signoff sim records/crossings.toml trim step clock start phase top --corner x_ss_hv_cold,x_ff_lv_hot,x_ss_cold_low_rc,x_ff_hot_high_rc,x_ss_hv_hot_high_rc --samples 0 --out build/records/crossings
   top x_ss_hv_cold: ten=5.005e-07, tready=2.6023e-05, vout_avg=3.7417, vin_avg=1.9495, vout_pp=0.024207, pout=0.0007762, pin=0.0010593, tset=2.6566e-06, ten2=3.4001e-05, tready2=5.9557e-05, tc1=6.0743e-05, tc2=6.2724e-05, vout_ratio=1.9194, ripple_mv=24.207, efficiency_analog_pct=73.277, ready_us=25.522, settle_us=2.1561, fwd_bias_v=0.28386, vhigh_short_v=0.078872, below_vss_v=0.31001, reenable_ready_us=25.556, reenable_error_pct=0.97338
   top x_ff_lv_hot: ten=5.005e-07, tready=2.5933e-05, vout_avg=3.0435, vin_avg=1.5995, vout_pp=0.020803, pout=0.00062589, pin=0.00085522, tset=3.1016e-06, ten2=3.4001e-05, tready2=5.9626e-05, tc1=6.0825e-05, tc2=6.2828e-05, vout_ratio=1.9029, ripple_mv=20.803, efficiency_analog_pct=73.185, ready_us=25.433, settle_us=2.6011, fwd_bias_v=0.24926, vhigh_short_v=0.066325, below_vss_v=0.14192, reenable_ready_us=25.626, reenable_error_pct=0.12484
   top x_ss_cold_low_rc: ten=5.005e-07, tready=2.5927e-05, vout_avg=3.0284, vin_avg=1.5995, vout_pp=0.024492, pout=0.00061968, pin=0.00082129, tset=6.4858e-06, ten2=3.4001e-05, tready2=5.9547e-05, tc1=6.0736e-05, tc2=6.2722e-05, vout_ratio=1.8934, ripple_mv=24.492, efficiency_analog_pct=75.453, ready_us=25.427, settle_us=5.9853, fwd_bias_v=0.34735, vhigh_short_v=0.059348, below_vss_v=0.27542, reenable_ready_us=25.546, reenable_error_pct=0.71609
   top x_ff_hot_high_rc: ten=5.005e-07, tready=2.5974e-05, vout_avg=3.7548, vin_avg=1.9494, vout_pp=0.020694, pout=0.00078164, pin=0.0011137, tset=2.5025e-06, ten2=3.4001e-05, tready2=5.9608e-05, tc1=6.0806e-05, tc2=6.2807e-05, vout_ratio=1.9261, ripple_mv=20.694, efficiency_analog_pct=70.181, ready_us=25.473, settle_us=2.002, fwd_bias_v=0.26891, vhigh_short_v=0.063548, below_vss_v=0.18438, reenable_ready_us=25.607, reenable_error_pct=0.052972
   top x_ss_hv_hot_high_rc: ten=5.005e-07, tready=2.6025e-05, vout_avg=3.7536, vin_avg=1.9494, vout_pp=0.020044, pout=0.00078115, pin=0.0010872, tset=2.6081e-06, ten2=3.4001e-05, tready2=5.955e-05, tc1=6.0655e-05, tc2=6.2666e-05, vout_ratio=1.9255, ripple_mv=20.044, efficiency_analog_pct=71.848, ready_us=25.524, settle_us=2.1076, fwd_bias_v=0.33048, vhigh_short_v=0.051637, below_vss_v=0.19396, reenable_ready_us=25.55, reenable_error_pct=0.55045
   clock x_ss_hv_cold: ten=5.005e-07, tu1=1.6206e-06, tu2=3.3289e-06, tready=2.6028e-05, tc1=2.7139e-05, tc2=2.9166e-05, cal_error_pct=1.2916, uncal_error_pct=17.072, f_cal_mhz=9.8708, f_uncal_mhz=11.707, code=8
   clock x_ff_lv_hot: ten=5.005e-07, tu1=1.6427e-06, tu2=3.8136e-06, tready=2.5932e-05, tc1=2.7108e-05, tc2=2.9072e-05, cal_error_pct=1.8361, uncal_error_pct=7.8704, f_cal_mhz=10.184, f_uncal_mhz=9.213, code=21
   clock x_ss_cold_low_rc: ten=5.005e-07, tu1=1.6397e-06, tu2=3.2418e-06, tready=2.6006e-05, tc1=2.7195e-05, tc2=2.9182e-05, cal_error_pct=0.66489, uncal_error_pct=24.834, f_cal_mhz=10.066, f_uncal_mhz=12.483, code=6
   clock x_ff_hot_high_rc: ten=5.005e-07, tu1=1.6753e-06, tu2=3.9238e-06, tready=2.5976e-05, tc1=2.7174e-05, tc2=2.9175e-05, cal_error_pct=0.040484, uncal_error_pct=11.051, f_cal_mhz=9.996, f_uncal_mhz=8.8949, code=22
   clock x_ss_hv_hot_high_rc: ten=5.005e-07, tu1=1.6374e-06, tu2=3.6902e-06, tready=2.6025e-05, tc1=2.7129e-05, tc2=2.914e-05, cal_error_pct=0.55045, uncal_error_pct=2.5742, f_cal_mhz=9.945, f_uncal_mhz=9.7426, code=17
   clock x_ss_hv_cold duty=0.25: ten=5.005e-07, tu1=1.6231e-06, tu2=3.3326e-06, tready=2.6027e-05, tc1=2.7138e-05, tc2=2.9165e-05, cal_error_pct=1.3067, uncal_error_pct=16.988, f_cal_mhz=9.8693, f_uncal_mhz=11.699, code=8
   clock x_ff_lv_hot duty=0.25: ten=5.005e-07, tu1=1.6428e-06, tu2=3.813e-06, tready=2.5932e-05, tc1=2.7108e-05, tc2=2.9072e-05, cal_error_pct=1.8309, uncal_error_pct=7.8439, f_cal_mhz=10.183, f_uncal_mhz=9.2156, code=21
   clock x_ss_cold_low_rc duty=0.25: ten=5.005e-07, tu1=1.6391e-06, tu2=3.2413e-06, tready=2.6004e-05, tc1=2.7193e-05, tc2=2.9179e-05, cal_error_pct=0.6654, uncal_error_pct=24.83, f_cal_mhz=10.067, f_uncal_mhz=12.483, code=6
   clock x_ff_hot_high_rc duty=0.25: ten=5.005e-07, tu1=1.6752e-06, tu2=3.9242e-06, tready=2.5976e-05, tc1=2.7173e-05, tc2=2.9174e-05, cal_error_pct=0.041982, uncal_error_pct=11.073, f_cal_mhz=9.9958, f_uncal_mhz=8.8927, code=22
   clock x_ss_hv_hot_high_rc duty=0.25: ten=5.005e-07, tu1=1.6373e-06, tu2=3.6902e-06, tready=2.6025e-05, tc1=2.7129e-05, tc2=2.914e-05, cal_error_pct=0.56133, uncal_error_pct=2.5762, f_cal_mhz=9.9439, f_uncal_mhz=9.7424, code=17
   start x_ss_hv_cold: cmp_up_s=3.1564e-06, cmp_down_s=7.1071e-06, cmp_up=0.014699, cmp_down=-0.014729, vhigh_short_v=0.053519, release_s=1.39e-05, por_release_v=1.3553, cmp_up_mv=14.699, cmp_down_mv=-14.729, cmp_worst_mv=14.729
   start x_ff_lv_hot: cmp_up_s=3.1755e-06, cmp_down_s=7.1355e-06, cmp_up=0.018275, cmp_down=-0.021871, vhigh_short_v=0.083297, release_s=1.399e-05, por_release_v=1.1192, cmp_up_mv=18.275, cmp_down_mv=-21.871, cmp_worst_mv=21.871
   start x_ss_cold_low_rc: cmp_up_s=3.1697e-06, cmp_down_s=7.1048e-06, cmp_up=0.017165, cmp_down=-0.014716, vhigh_short_v=0.11346, release_s=1.7439e-05, por_release_v=1.3951, cmp_up_mv=17.165, cmp_down_mv=-14.716, cmp_worst_mv=17.165
   start x_ff_hot_high_rc: cmp_up_s=3.169e-06, cmp_down_s=7.138e-06, cmp_up=0.01579, cmp_down=-0.022032, vhigh_short_v=0.06914, release_s=1.1113e-05, por_release_v=1.0835, cmp_up_mv=15.79, cmp_down_mv=-22.032, cmp_worst_mv=22.032
   start x_ss_hv_hot_high_rc: cmp_up_s=3.1641e-06, cmp_down_s=7.1327e-06, cmp_up=0.014569, cmp_down=-0.021869, vhigh_short_v=0.076034, release_s=1.286e-05, por_release_v=1.2538, cmp_up_mv=14.569, cmp_down_mv=-21.869, cmp_worst_mv=21.869
   phase x_ss_hv_cold soft=0 vlow=0: tn_off=8.0398e-07, ts_on=8.0959e-07, ts_off=8.512e-07, tn_on=8.5732e-07, overlap_s=0, gap_on_ns=5.6115, gap_off_ns=6.117, gap_ns=5.6115, overlap_ns=0
   phase x_ss_hv_cold soft=0 vlow=1: tn_off=8.0761e-07, ts_on=8.096e-07, ts_off=8.512e-07, tn_on=8.5731e-07, overlap_s=0, gap_on_ns=1.9914, gap_off_ns=6.1114, gap_ns=1.9914, overlap_ns=0
   phase x_ss_hv_cold soft=1 vlow=0: tn_off=8.0398e-07, ts_on=8.0958e-07, ts_off=8.512e-07, tn_on=8.5733e-07, overlap_s=0, gap_on_ns=5.6066, gap_off_ns=6.1305, gap_ns=5.6066, overlap_ns=0
   phase x_ss_hv_cold soft=1 vlow=1: tn_off=8.0761e-07, ts_on=8.096e-07, ts_off=8.512e-07, tn_on=8.5731e-07, overlap_s=0, gap_on_ns=1.9913, gap_off_ns=6.1114, gap_ns=1.9913, overlap_ns=0
   phase x_ff_lv_hot soft=0 vlow=0: tn_off=8.054e-07, ts_on=8.1417e-07, ts_off=8.511e-07, tn_on=8.6047e-07, overlap_s=0, gap_on_ns=8.7676, gap_off_ns=9.3698, gap_ns=8.7676, overlap_ns=0
   phase x_ff_lv_hot soft=0 vlow=1: tn_off=8.1103e-07, ts_on=8.1415e-07, ts_off=8.5111e-07, tn_on=8.6045e-07, overlap_s=0, gap_on_ns=3.1179, gap_off_ns=9.3433, gap_ns=3.1179, overlap_ns=0
   phase x_ff_lv_hot soft=1 vlow=0: tn_off=8.054e-07, ts_on=8.1417e-07, ts_off=8.511e-07, tn_on=8.6047e-07, overlap_s=0, gap_on_ns=8.7667, gap_off_ns=9.3681, gap_ns=8.7667, overlap_ns=0
   phase x_ff_lv_hot soft=1 vlow=1: tn_off=8.1103e-07, ts_on=8.1415e-07, ts_off=8.5111e-07, tn_on=8.6045e-07, overlap_s=0, gap_on_ns=3.1179, gap_off_ns=9.3433, gap_ns=3.1179, overlap_ns=0
   phase x_ss_cold_low_rc soft=0 vlow=0: tn_off=8.0649e-07, ts_on=8.1594e-07, ts_off=8.5151e-07, tn_on=8.6237e-07, overlap_s=0, gap_on_ns=9.4492, gap_off_ns=10.86, gap_ns=9.4492, overlap_ns=0
   phase x_ss_cold_low_rc soft=0 vlow=1: tn_off=8.127e-07, ts_on=8.1596e-07, ts_off=8.5151e-07, tn_on=8.6236e-07, overlap_s=0, gap_on_ns=3.2553, gap_off_ns=10.845, gap_ns=3.2553, overlap_ns=0
   phase x_ss_cold_low_rc soft=1 vlow=0: tn_off=8.0649e-07, ts_on=8.1593e-07, ts_off=8.5151e-07, tn_on=8.6237e-07, overlap_s=0, gap_on_ns=9.4477, gap_off_ns=10.861, gap_ns=9.4477, overlap_ns=0
   phase x_ss_cold_low_rc soft=1 vlow=1: tn_off=8.127e-07, ts_on=8.1596e-07, ts_off=8.5151e-07, tn_on=8.6236e-07, overlap_s=0, gap_on_ns=3.2553, gap_off_ns=10.845, gap_ns=3.2553, overlap_ns=0
   phase x_ff_hot_high_rc soft=0 vlow=0: tn_off=8.0404e-07, ts_on=8.1036e-07, ts_off=8.5105e-07, tn_on=8.5762e-07, overlap_s=0, gap_on_ns=6.3267, gap_off_ns=6.5724, gap_ns=6.3267, overlap_ns=0
   phase x_ff_hot_high_rc soft=0 vlow=1: tn_off=8.0809e-07, ts_on=8.1033e-07, ts_off=8.5105e-07, tn_on=8.576e-07, overlap_s=0, gap_on_ns=2.2352, gap_off_ns=6.5532, gap_ns=2.2352, overlap_ns=0
   phase x_ff_hot_high_rc soft=1 vlow=0: tn_off=8.0404e-07, ts_on=8.1036e-07, ts_off=8.5105e-07, tn_on=8.5762e-07, overlap_s=0, gap_on_ns=6.3204, gap_off_ns=6.5713, gap_ns=6.3204, overlap_ns=0
   phase x_ff_hot_high_rc soft=1 vlow=1: tn_off=8.0809e-07, ts_on=8.1033e-07, ts_off=8.5105e-07, tn_on=8.576e-07, overlap_s=0, gap_on_ns=2.2353, gap_off_ns=6.5532, gap_ns=2.2353, overlap_ns=0
   phase x_ss_hv_hot_high_rc soft=0 vlow=0: tn_off=8.0486e-07, ts_on=8.1297e-07, ts_off=8.5119e-07, tn_on=8.5934e-07, overlap_s=0, gap_on_ns=8.1164, gap_off_ns=8.1546, gap_ns=8.1164, overlap_ns=0
   phase x_ss_hv_hot_high_rc soft=0 vlow=1: tn_off=8.0997e-07, ts_on=8.1294e-07, ts_off=8.5119e-07, tn_on=8.5932e-07, overlap_s=0, gap_on_ns=2.9737, gap_off_ns=8.1328, gap_ns=2.9737, overlap_ns=0
   phase x_ss_hv_hot_high_rc soft=1 vlow=0: tn_off=8.0486e-07, ts_on=8.1297e-07, ts_off=8.5119e-07, tn_on=8.5934e-07, overlap_s=0, gap_on_ns=8.1172, gap_off_ns=8.1506, gap_ns=8.1172, overlap_ns=0
   phase x_ss_hv_hot_high_rc soft=1 vlow=1: tn_off=8.0997e-07, ts_on=8.1294e-07, ts_off=8.5119e-07, tn_on=8.5932e-07, overlap_s=0, gap_on_ns=2.9737, gap_off_ns=8.1328, gap_ns=2.9737, overlap_ns=0
   trim x_ss_hv_cold: t0a=2.2127e-06, t0b=3.2047e-06, t31a=4.9299e-06, t31b=5.7178e-06, f_code0_mhz=8.0648, f_code31_mhz=15.231
   trim x_ff_lv_hot: t0a=2.2279e-06, t0b=3.5205e-06, t31a=4.9369e-06, t31b=5.9236e-06, f_code0_mhz=6.1891, f_code31_mhz=12.161
   trim x_ss_cold_low_rc: t0a=2.2091e-06, t0b=3.137e-06, t31a=4.8838e-06, t31b=5.6294e-06, f_code0_mhz=8.6216, f_code31_mhz=16.094
   trim x_ff_hot_high_rc: t0a=2.2019e-06, t0b=3.5322e-06, t31a=4.8959e-06, t31b=5.923e-06, f_code0_mhz=6.0139, f_code31_mhz=11.683
   trim x_ss_hv_hot_high_rc: t0a=2.2585e-06, t0b=3.4687e-06, t31a=4.9306e-06, t31b=5.8683e-06, f_code0_mhz=6.6102, f_code31_mhz=12.796
   step x_ss_hv_cold: ta=1.8407e-06..1.5735e-05, tb=2.5848e-06..1.6177e-05, step_max_pct=2.836, step_min_pct=1.7512
   step x_ff_lv_hot: ta=1.9048e-06..1.5694e-05, tb=2.8742e-06..1.6251e-05, step_max_pct=2.9836, step_min_pct=1.8649
   step x_ss_cold_low_rc: ta=1.7452e-06..1.5698e-05, tb=2.4412e-06..1.6114e-05, step_max_pct=2.8375, step_min_pct=1.615
   step x_ff_hot_high_rc: ta=1.8693e-06..1.5748e-05, tb=2.8671e-06..1.6326e-05, step_max_pct=2.9697, step_min_pct=1.7912
   step x_ss_hv_hot_high_rc: ta=1.8046e-06..1.5737e-05, tb=2.7124e-06..1.6265e-05, step_max_pct=2.9276, step_min_pct=1.8338
   row function_typical, met on the schematic: 1.893363 x VIN (at least 1.85) at x_ss_cold_low_rc; 5 values from 1.8934 to 1.9261
   row function_corners, met on the schematic: 1.893363 x VIN (at least 1.85) at x_ss_cold_low_rc; 5 values from 1.8934 to 1.9261
   row vout_ratio, met on the schematic: 1.893363 x VIN (at least 1.85) at x_ss_cold_low_rc; 5 values from 1.8934 to 1.9261
   row ripple, met on the schematic: 24.49224 mV (at most 40) at x_ss_cold_low_rc; 5 values from 20.044 to 24.492
   row efficiency, not measured: 5 of 5 runs gave no value: at x_ss_hv_cold, no line 'efficiency_pct = number' was printed (only: ten, tready, vout_avg, vin_avg, vout_pp, pout, pin, tset and 14 more); see build/records/crossings/spec/top/x_ss_hv_cold/run.log
   row clock, met on the schematic: 1.836105 % (at most 5) at x_ff_lv_hot; 5 values from 0.040484 to 1.8361
   row clock_uncal, measured on the schematic: 17.07182 % (no limit) at x_ss_hv_cold; 5 values from 2.5742 to 24.834
   row startup_ready, met on the schematic: 25.52404 us (at most 30) at x_ss_hv_hot_high_rc; 5 values from 25.427 to 25.524
   row startup_vout, met on the schematic: 5.985327 us (at most 30) at x_ss_cold_low_rc; 5 values from 2.002 to 5.9853
   row vout_ratio_stretch, missed on the schematic: 1.893363 x VIN (at least 1.9) at x_ss_cold_low_rc; 5 values from 1.8934 to 1.9261, 1 outside
   row clock_stretch, met on the schematic: 1.836105 % (at most 3) at x_ff_lv_hot; 5 values from 0.040484 to 1.8361
   row junction_forward_bias, met on the schematic: 0.3473542 V (at most 0.4) at x_ss_cold_low_rc; 5 values from 0.24926 to 0.34735
   row vhigh_shortfall, met on the schematic: 0.07887247 V (at most 0.2) at x_ss_hv_cold; 5 values from 0.051637 to 0.078872
   row below_vss, met on the schematic: 0.3100079 V (at most 0.4) at x_ss_hv_cold; 5 values from 0.14192 to 0.31001
   row reenable_ready, met on the schematic: 25.62586 us (at most 30) at x_ff_lv_hot; 5 values from 25.546 to 25.626
   row reenable_clock, met on the schematic: 0.9733834 % (at most 5) at x_ss_hv_cold; 5 values from 0.052972 to 0.97338
   row clock_duty, met on the schematic: 1.83092 % (at most 5) at x_ff_lv_hot duty=0.25; 5 values from 0.041982 to 1.8309
   row selector_switching, met on the schematic: 22.03244 mV (at most 50) at x_ff_hot_high_rc; 5 values from 14.729 to 22.032
   row selector_shortfall, met on the schematic: 0.113461 V (at most 0.2) at x_ss_cold_low_rc; 5 values from 0.053519 to 0.11346
   row por_release, met on the schematic: 1.083463 V (at least 1, at most 1.5) at x_ff_hot_high_rc; 5 values from 1.0835 to 1.3951
   row bottom_gap, met on the schematic: 1.9913 ns (at least 1) at x_ss_hv_cold soft=1 vlow=1; 20 values from 1.9913 to 9.4492
   row bottom_overlap, met on the schematic: 0 ns (at most 0) at x_ss_hv_cold soft=0 vlow=0; 20 values from 0 to 0
   row trim_low, met on the schematic: 8.621609 MHz (at most 9.5) at x_ss_cold_low_rc; 5 values from 6.0139 to 8.6216
   row trim_high, met on the schematic: 11.68298 MHz (at least 10.5) at x_ff_hot_high_rc; 5 values from 11.683 to 16.094
   row trim_step, met on the schematic: 2.983648 % (at most 3.1) at x_ff_lv_hot; 5 values from 2.836 to 2.9836
   row trim_monotonic, met on the schematic: 1.615035 % (at least 0.5) at x_ss_cold_low_rc; 5 values from 1.615 to 1.8649
   Not a sign-off. Schematic of shrydo_vco, shrydo_phase, shrydo_start; runs in build/records/crossings/spec

3 Run 3
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/core_crossings.toml core_rout --corner x_ss_hv_cold,x_ff_lv_hot,x_ss_cold_low_rc,x_ff_hot_high_rc,x_ss_hv_hot_high_rc --out build/records/core
   core_rout x_ss_hv_cold: tfirst=3.0005e-06, tlast=5.0005e-06, vout_avg=3.7589, vin_avg=1.9495, rout_ohm=672.79, iload_ua=208.39
   core_rout x_ff_lv_hot: tfirst=3.0005e-06, tlast=5.0005e-06, vout_avg=3.0575, vin_avg=1.5996, rout_ohm=685.41, iload_ua=206.59
   core_rout x_ss_cold_low_rc: tfirst=3.0005e-06, tlast=5.0005e-06, vout_avg=3.0436, vin_avg=1.5996, rout_ohm=756.06, iload_ua=205.65
   core_rout x_ff_hot_high_rc: tfirst=3.0005e-06, tlast=5.0005e-06, vout_avg=3.7707, vin_avg=1.9495, rout_ohm=614.17, iload_ua=209.05
   core_rout x_ss_hv_hot_high_rc: tfirst=3.0005e-06, tlast=5.0005e-06, vout_avg=3.7697, vin_avg=1.9495, rout_ohm=619.09, iload_ua=208.99
   row core_rout, met: 756.0634 ohm (at most 800) at x_ss_cold_low_rc; 5 values from 614.17 to 756.06
   Not a sign-off. Extracted netlists; runs in build/records/core/spec

4 Run 4
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/boost_crossings.toml boost_drive --corner x_ss_hv_cold,x_ff_lv_hot,x_ss_cold_low_rc,x_ff_hot_high_rc,x_ss_hv_hot_high_rc --out build/records/boost
   boost_drive x_ss_hv_cold: p1r6=6.0529e-07, p1f6=6.5029e-07, p2r6=6.553e-07, p2f6=7.003e-07, gtn16=3.7528, vin16=1.95, gtp16=3.705, gtn26=1.95, vin26=1.95, gtp26=3.1955e-09, vhi6=3.7049, p1r7=7.0529e-07, p1f7=7.5029e-07, p2r7=7.553e-07, p2f7=8.003e-07, gtn17=3.7528, vin17=1.95, gtp17=3.705, gtn27=1.95, vin27=1.95, gtp27=3.1955e-09, vhi7=3.7049, p1r8=8.0529e-07, p1f8=8.5029e-07, p2r8=8.553e-07, p2f8=9.003e-07, gtn18=3.7528, vin18=1.95, gtp18=3.705, gtn28=1.95 and 17 more
   boost_drive x_ff_lv_hot: p1r6=6.0529e-07, p1f6=6.503e-07, p2r6=6.5531e-07, p2f6=7.0031e-07, gtn16=3.0671, vin16=1.6, gtp16=3.04, gtn26=1.6002, vin26=1.6, gtp26=7.4937e-08, vhi6=3.0399, p1r7=7.0529e-07, p1f7=7.503e-07, p2r7=7.5531e-07, p2f7=8.0031e-07, gtn17=3.0671, vin17=1.6, gtp17=3.04, gtn27=1.6002, vin27=1.6, gtp27=7.4937e-08, vhi7=3.0399, p1r8=8.0529e-07, p1f8=8.503e-07, p2r8=8.5531e-07, p2f8=9.0031e-07, gtn18=3.0671, vin18=1.6, gtp18=3.04, gtn28=1.6002 and 17 more
   boost_drive x_ss_cold_low_rc: p1r6=6.0529e-07, p1f6=6.5029e-07, p2r6=6.553e-07, p2f6=7.003e-07, gtn16=3.0662, vin16=1.6, gtp16=3.04, gtn26=1.6003, vin26=1.6, gtp26=2.4262e-09, vhi6=3.0399, p1r7=7.0529e-07, p1f7=7.5029e-07, p2r7=7.553e-07, p2f7=8.003e-07, gtn17=3.0662, vin17=1.6, gtp17=3.04, gtn27=1.6003, vin27=1.6, gtp27=2.4262e-09, vhi7=3.0399, p1r8=8.0529e-07, p1f8=8.5029e-07, p2r8=8.553e-07, p2f8=9.003e-07, gtn18=3.0662, vin18=1.6, gtp18=3.04, gtn28=1.6003 and 17 more
   boost_drive x_ff_hot_high_rc: p1r6=6.053e-07, p1f6=6.503e-07, p2r6=6.5531e-07, p2f6=7.0031e-07, gtn16=3.7526, vin16=1.95, gtp16=3.705, gtn26=1.9501, vin26=1.95, gtp26=8.4011e-08, vhi6=3.7049, p1r7=7.053e-07, p1f7=7.503e-07, p2r7=7.5531e-07, p2f7=8.0031e-07, gtn17=3.7526, vin17=1.95, gtp17=3.705, gtn27=1.9501, vin27=1.95, gtp27=8.4011e-08, vhi7=3.7049, p1r8=8.053e-07, p1f8=8.503e-07, p2r8=8.5531e-07, p2f8=9.0031e-07, gtn18=3.7526, vin18=1.95, gtp18=3.705, gtn28=1.9501 and 17 more
   boost_drive x_ss_hv_hot_high_rc: p1r6=6.053e-07, p1f6=6.5029e-07, p2r6=6.5531e-07, p2f6=7.0031e-07, gtn16=3.76, vin16=1.95, gtp16=3.705, gtn26=1.9501, vin26=1.95, gtp26=1.5639e-08, vhi6=3.7049, p1r7=7.053e-07, p1f7=7.5029e-07, p2r7=7.5531e-07, p2f7=8.0031e-07, gtn17=3.76, vin17=1.95, gtp17=3.705, gtn27=1.9501, vin27=1.95, gtp27=1.5639e-08, vhi7=3.7049, p1r8=8.053e-07, p1f8=8.5029e-07, p2r8=8.5531e-07, p2f8=9.0031e-07, gtn18=3.76, vin18=1.95, gtp18=3.705, gtn28=1.9501 and 17 more
   row gtn_boost, met: 1.916361 x VIN (at least 1.75) at x_ss_cold_low_rc; 5 values from 1.9164 to 1.9282
   row gtp_swing, met: 1.000021 x VHIGH (at least 0.95) at x_ss_cold_low_rc; 5 values from 1 to 1
   Not a sign-off. Extracted netlists; runs in build/records/boost/spec
