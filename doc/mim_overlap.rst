===============================================
Shrydo core without the MIM plates' own overlap
===============================================

This file is written by records/write_record.py; edit the Makefile target, not this file.

Magic extracts each 30 x 30 um cap_mim_m3_1 unit's metal4 plate over its own metal3 plate, which the kit's MIM model already holds, so the core extraction that sign-off simulates reads CFLY and COUT about 4 % large. Sign-off takes a project's own extraction only where it holds at least half of Magic's capacitance, and the overlap is most of the core's, so each bench below takes 73.7 fF a unit off the wiring capacitance between each unit's nets in the core netlist that sign-off hands it (records/nooverlap_bench.py, records/mim_overlap.py). Run 1 repeats the core's own row at tt, ss_cold and ff_hot, and run 2 the top bench at ss_hot and ff_hot, with every other drawn block extracted as in sign-off. A status of 1 means that a row below failed or had no figure.

1 Run 1
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff sim records/mim_overlap.toml core_rout_nooverlap --corner tt,ss_cold,ff_hot -j 2 --out build/records/mim_overlap_core
   core_rout_nooverlap tt: tfirst=3.0005e-06, tlast=5.0005e-06, rout_ohm=707.39, iload_ua=207.35, vout_avg=3.4524
   core_rout_nooverlap ss_cold: tfirst=3.0005e-06, tlast=5.0005e-06, rout_ohm=660.92, iload_ua=206.92, vout_avg=3.0624
   core_rout_nooverlap ff_hot: tfirst=3.0005e-06, tlast=5.0005e-06, rout_ohm=797.97, iload_ua=207.01, vout_avg=3.7339
   row core_rout_no_overlap, met: 797.97 ohm (at most 800) at ff_hot; 3 values from 660.92 to 797.97
   Not a sign-off. Configured netlists; runs in build/records/mim_overlap_core/spec

2 Run 2
-------

The command below exited with status 1.

.. code-block:: none

   $ signoff sim records/mim_overlap.toml top_nooverlap --corner ss_hot,ff_hot -j 2 --out build/records/mim_overlap_top
   top_nooverlap ss_hot: the command of bench top_nooverlap had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/mim_overlap_top/spec/top_nooverlap/ss_hot/command.log
   top_nooverlap ff_hot: the command of bench top_nooverlap had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/mim_overlap_top/spec/top_nooverlap/ff_hot/command.log
   row vout_no_overlap, not measured: 2 of 2 runs gave no value: at ss_hot, the command of bench top_nooverlap had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/mim_overlap_top/spec/top_nooverlap/ss_hot/command.log
   row ripple_no_overlap, not measured: 2 of 2 runs gave no value: at ss_hot, the command of bench top_nooverlap had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/mim_overlap_top/spec/top_nooverlap/ss_hot/command.log
   row efficiency_no_overlap, not measured: 2 of 2 runs gave no value: at ss_hot, the command of bench top_nooverlap had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/mim_overlap_top/spec/top_nooverlap/ss_hot/command.log
   Not a sign-off. Configured netlists; runs in build/records/mim_overlap_top/spec
