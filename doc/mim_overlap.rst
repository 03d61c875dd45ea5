===============================================
Shrydo core without the MIM plates' own overlap
===============================================

This file is written by records/write_record.py; edit the Makefile target, not this file.

Magic extracts each 30 x 30 um cap_mim_m3_1 unit's metal4 plate over its own metal3 plate, which the kit's MIM model already holds, so the core extraction that sign-off simulates reads CFLY and COUT about 4 % large. Run 1 extracts the core as sign-off does, run 2 takes 73.7 fF a unit off the wiring capacitance between each unit's nets (records/mim_overlap.py), run 3 repeats the core's own row on that netlist and run 4 the top bench at ss_hot and ff_hot, with every other drawn block extracted as in sign-off. A status of 1 means that a row below failed or had no figure.

1 Run 1
-------

The command below exited with status 0.

.. code-block:: none

   $ signoff extract signoff/shrydo_core.toml shrydo_core
   wrote build/extracted/shrydo_core.spice

2 Run 2
-------

The command below exited with status 0.

.. code-block:: none

   $ python3 records/mim_overlap.py build/extracted/shrydo_core.spice build/extracted/shrydo_core_nooverlap.spice
   note: bot to top: 84 units, 0.9407 pF left
   note: vout to vss: 444 units, 5.674 pF left
   note: gwt to nwt: 1 units of another size left as extracted

3 Run 3
-------

The command below exited with status 1.

.. code-block:: none

   $ signoff sim records/mim_overlap.toml core_rout --corner tt,ss_cold,ff_hot --out build/records/mim_overlap_core
   core_rout tt: build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   core_rout ss_cold: build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   core_rout ff_hot: build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row core_rout_no_overlap, not measured: 3 of 3 runs gave no value: at tt, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   Not a sign-off. Configured netlists; runs in build/records/mim_overlap_core/spec

4 Run 4
-------

The command below exited with status 1.

.. code-block:: none

   $ signoff sim records/mim_overlap.toml top --corner ss_hot,ff_hot --out build/records/mim_overlap_top
   top ss_hot: build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   top ff_hot: build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row function_typical, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row function_corners, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row vout_ratio, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row ripple, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row efficiency, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row startup_ready, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row startup_vout, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row vout_ratio_stretch, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row vout_no_overlap, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row ripple_no_overlap, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   row efficiency_no_overlap, not measured: 2 of 2 runs gave no value: at ss_hot, build/extracted/shrydo_core_nooverlap.spice is not an extraction of this cell: it holds 8340 fF of wiring, under half of the 4.724e+04 fF that Magic finds
   Not a sign-off. Configured netlists; runs in build/records/mim_overlap_top/spec
