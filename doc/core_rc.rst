=====================================
Shrydo core extracted with resistance
=====================================

This file is written by records/write_record.py; edit the Makefile target, not this file.

The runs below repeat the model bench at the four locked corners with the core extracted with resistance and capacitance and the booster with capacitance (records/core_rc.toml). The whole circuit runs with the trim code held at the model's code. A status of 1 means that a row below failed.

1 Run 1
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/core_rc.toml model --out build/records/core_rc
   model tt: vout_error_mv=0.81357, vco_dnl_lsb=0.025289, vco_dnl_code=1, vout_model_v=3.4447, vout_transistor_v=3.4439, vout_settle_mv=0.573, ratio_model=1.9143, ratio_transistor=1.9139, ripple_model_mv=19.401, ripple_transistor_mv=28.264, efficiency_model_pct=73.143, efficiency_transistor_pct=72.758, rout_ohm=632.36, rssl_ohm=613.88, rfsl_ohm=267.42, rquad_ohm=669.6, code=14, f_code_mhz=10.194, f_drive_mhz=10.191, f_code0_mhz=7.2393, f_code31_mhz=13.857, cal_error_model_pct=1.94, cfly_pf=159.84, ctop_pf=0.31727, cbot_pf=1.4156, cout_pf=845.72, cbot_extracted_pf=1.2405, ctop_extracted_pf=0.15025, cplates_extracted_pf=7.1278, cfly_units=84 and 12 more
   model ss_cold: vout_error_mv=2.4173, vco_dnl_lsb=0.024289, vco_dnl_code=28, vout_model_v=3.0561, vout_transistor_v=3.0537, vout_settle_mv=2.315, ratio_model=1.9107, ratio_transistor=1.9092, ripple_model_mv=16.892, ripple_transistor_mv=25.258, efficiency_model_pct=76.265, efficiency_transistor_pct=76.038, rout_ohm=593.82, rssl_ohm=555.62, rfsl_ohm=324.09, rquad_ohm=643.23, code=19, f_code_mhz=10.087, f_drive_mhz=10.084, f_code0_mhz=6.5408, f_code31_mhz=12.32, cal_error_model_pct=1.0032, cfly_pf=178.48, ctop_pf=0.31938, cbot_pf=1.4258, cout_pf=944.23, cbot_extracted_pf=1.2405, ctop_extracted_pf=0.15025, cplates_extracted_pf=7.1278, cfly_units=84 and 12 more
   model ss_hot: vout_error_mv=3.3647, vco_dnl_lsb=0.0415, vco_dnl_code=30, vout_model_v=3.0429, vout_transistor_v=3.0395, vout_settle_mv=0.053, ratio_model=1.9024, ratio_transistor=1.9003, ripple_model_mv=15.73, ripple_transistor_mv=22.714, efficiency_model_pct=75.025, efficiency_transistor_pct=75.034, rout_ohm=653.04, rssl_ohm=558.93, rfsl_ohm=444.34, rquad_ohm=714.03, code=20, f_code_mhz=10.024, f_drive_mhz=10.024, f_code0_mhz=6.2169, f_code31_mhz=12.197, cal_error_model_pct=1.7102, cfly_pf=178.48, ctop_pf=0.32148, cbot_pf=1.4305, cout_pf=944.23, cbot_extracted_pf=1.2405, ctop_extracted_pf=0.15025, cplates_extracted_pf=7.1278, cfly_units=84 and 12 more
   model ff_hot: vout_error_mv=1.8699, vco_dnl_lsb=0.063143, vco_dnl_code=30, vout_model_v=3.7226, vout_transistor_v=3.7207, vout_settle_mv=0.113, ratio_model=1.9096, ratio_transistor=1.9086, ripple_model_mv=22.613, ripple_transistor_mv=31.422, efficiency_model_pct=69.201, efficiency_transistor_pct=69.619, rout_ohm=714.45, rssl_ohm=697.86, rfsl_ohm=280.22, rquad_ohm=752.02, code=10, f_code_mhz=10.078, f_drive_mhz=10.078, f_code0_mhz=7.7646, f_code31_mhz=15.086, cal_error_model_pct=1.5506, cfly_pf=142.19, ctop_pf=0.31548, cbot_pf=1.4051, cout_pf=752.42, cbot_extracted_pf=1.2405, ctop_extracted_pf=0.15025, cplates_extracted_pf=7.1278, cfly_units=84 and 12 more
   row model_vout, met on the schematic: 3.3647 mV (at most 30) at ss_hot; 4 values from 0.81357 to 3.3647
   row vout_ratio_rc, met on the schematic: 1.90031 x VIN (at least 1.85) at ss_hot; 4 values from 1.9003 to 1.9139
   row ripple_rc, met on the schematic: 31.4224 mV (at most 40) at ff_hot; 4 values from 22.714 to 31.422
   Not a sign-off. Schematic of shrydo_vco, shrydo_phase, shrydo_start; runs in build/records/core_rc/spec
