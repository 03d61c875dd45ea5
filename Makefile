# ----------------------------------------------------------------------
# Makefile   build, layout and checks of Shrydo
# ----------------------------------------------------------------------

IVERILOG := /usr/local/bin/iverilog -g2012
VVP      := /usr/local/bin/vvp -n
BUILD    := build
PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

RTL      := rtl/shrydo_cal.sv

LAYOUTS  := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(wildcard layout/*.tcl))

.PHONY: rtl logic reset layout layout-image sim test check crossings mismatch flow flow-figures core-rc \
        load-regulation datasheet calsweep dac-mismatch disturbances mim-overlap

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# ----------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------

rtl: $(BUILD)/rtl/shrydo_cal.vvp

$(BUILD)/rtl/shrydo_cal.vvp: rtl/shrydo_cal_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s shrydo_cal_cosim -o $@ $^

logic: $(BUILD)/tb/shrydo_cal_tb.vvp
	$(VVP) $<

reset: $(BUILD)/tb/shrydo_cal_reset.vvp
	$(VVP) $<

# The bench goes first so that its `timescale also covers the RTL
$(BUILD)/tb/%.vvp: tb/%.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $^

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic exits with 0 when its script stops on an error, so the GDS and
# the LEF abstract are removed first and must exist afterwards
$(BUILD)/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(BUILD)/lef/$*.lef
	$(MAGIC) $< < /dev/null > $(BUILD)/gds/$*.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/gds/$*.log; echo "layout: $@ was not written" >&2; exit 1; }
	@test -s $(BUILD)/lef/$*.lef || { tail -20 $(BUILD)/gds/$*.log; echo "layout: $(BUILD)/lef/$*.lef was not written" >&2; exit 1; }

layout-image: $(patsubst layout/%.tcl,doc/%_layout.png,$(wildcard layout/*.tcl))

doc/%_layout.png: $(BUILD)/gds/%.gds doc/layout_image.py
	$(KLAYOUT_PYTHON) doc/layout_image.py $< $@

# ----------------------------------------------------------------------
# OpenROAD flow of the calibration logic
# ----------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(abspath $(BUILD)/flow)
# The stock flow's own makefile is not safe under -j, so it runs on one job
FLOW_MAKE := $(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_WORK) PDK_ROOT=$(PDK_ROOT)

FLOW_GATES := $(FLOW_WORK)/shrydo_cal_gates.spice

flow: $(FLOW_GATES)

# Every run starts clean, so the layout and figures follow from the
# committed sources alone
$(FLOW_GATES): $(RTL) flow/config.mk flow/shrydo_cal.sdc flow/post_cts.tcl flow/corner_sta.tcl \
               flow/gates_spice.py flow/flow_figures.py
	rm -rf $(FLOW_WORK)
	$(FLOW_MAKE) finish
	for corner in slow fast; do \
	    CORNER=$$corner FLOW_WORK=$(FLOW_WORK) sta -no_init -no_splash -exit flow/corner_sta.tcl \
	        > $(FLOW_WORK)/sta_$$corner.rpt 2>&1 || exit 1; \
	done
	python3 flow/gates_spice.py $(FLOW_WORK)/results/sky130hd/shrydo_cal/base/6_final.v \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
	    $(FLOW_WORK)/shrydo_cal_gates.tmp
	python3 flow/flow_figures.py $(FLOW_WORK)
	mv $(FLOW_WORK)/shrydo_cal_gates.tmp $@

flow-figures:
	@python3 flow/flow_figures.py $(FLOW_WORK)

# ----------------------------------------------------------------------
# Whole circuit and checks
# ----------------------------------------------------------------------

sim: rtl
	signoff sim signoff/shrydo.toml top --corner tt

test:
	python3 -m pytest -q tests

# Every configuration runs whole and side by side, because the drawn
# blocks' DRC runs on one thread; the pending list is printed either way
check: rtl layout flow test
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > $(BUILD)/$$(basename $$config .toml).check.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).check.log; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	echo "---- simulation minutes per bench ----"; \
	python3 records/ci_minutes.py $(patsubst signoff/%.toml,$(BUILD)/signoff/%,$(CONFIGS)) || status=1; \
	exit $$status

# ----------------------------------------------------------------------
# Records, outside CI
# ----------------------------------------------------------------------

CROSSINGS := x_ss_hv_cold,x_ff_lv_hot,x_ss_cold_low_rc,x_ff_hot_high_rc,x_ss_hv_hot_high_rc
RECORD    := python3 records/write_record.py

# Each block's shortest bench and the whole circuit at the crossings of
# the specification's ranges, written to doc/crossings.rst
crossings: rtl layout
	$(RECORD) doc/crossings.rst "Shrydo at the crossings" \
	  "The runs below hold each block and the whole circuit to the sign-off rows at the crossings of the specification's ranges (records/corners.toml), and the VCO also at the locked corners and over mismatch (records/vco.toml). Rows with samples are left out of the whole-circuit runs. A status of 1 means that a row below failed or had no figure." \
	  "signoff sim records/vco.toml trim step settle mode --out $(BUILD)/records/vco" \
	  "signoff sim records/crossings.toml trim step clock start phase top --corner $(CROSSINGS) --samples 0 --out $(BUILD)/records/crossings" \
	  "signoff sim records/core_crossings.toml core_rout --corner $(CROSSINGS) --out $(BUILD)/records/core" \
	  "signoff sim records/boost_crossings.toml boost_drive --corner $(CROSSINGS) --out $(BUILD)/records/boost"

# Supply ramps from 2 to 400 us and an output short, written to
# doc/disturbances.rst
disturbances: rtl layout
	$(RECORD) doc/disturbances.rst "Shrydo under slow supply ramps and an output short" \
	  "Run 1 repeats the powerup bench with VIN ramped from zero in 2, 10, 40, 100 and 400 us at tt and in 40 and 100 us at ss_cold and ff_hot, EN tied to VIN. Run 2 repeats the disturb bench with its load and supply steps off and VOUT shorted to VSS through 10 ohm for 2 us instead, the trim held, at tt, ss_cold and ff_hot. Every analog block is extracted. The rows are those of records/disturbances.toml. A status of 1 means that a row below failed or had no figure." \
	  "signoff sim records/disturbances.toml powerup -j $(JOBS) --out $(BUILD)/records/ramps" \
	  "signoff sim records/disturbances.toml disturb -j $(JOBS) --out $(BUILD)/records/short"

# The core's row and the whole circuit at ss_hot and ff_hot with the MIM
# plates' own overlap taken out of the core's extraction, written to
# doc/mim_overlap.rst
mim-overlap: rtl layout flow
	$(RECORD) doc/mim_overlap.rst "Shrydo core without the MIM plates' own overlap" \
	  "Magic extracts each 30 x 30 um cap_mim_m3_1 unit's metal4 plate over its own metal3 plate, which the kit's MIM model already holds, so the core extraction that sign-off simulates reads CFLY and COUT about 4 % large. Sign-off takes a project's own extraction only where it holds at least half of Magic's capacitance, and the overlap is most of the core's, so each bench below takes 73.7 fF a unit off the wiring capacitance between each unit's nets in the core netlist that sign-off hands it (records/nooverlap_bench.py, records/mim_overlap.py). Run 1 repeats the core's own row at tt, ss_cold and ff_hot, and run 2 the top bench at ss_hot and ff_hot, with every other drawn block extracted as in sign-off. A status of 1 means that a row below failed or had no figure." \
	  "signoff sim records/mim_overlap.toml core_rout_nooverlap --corner tt,ss_cold,ff_hot -j 2 --out $(BUILD)/records/mim_overlap_core" \
	  "signoff sim records/mim_overlap.toml top_nooverlap --corner ss_hot,ff_hot -j 2 --out $(BUILD)/records/mim_overlap_top"

# The model bench on the core extracted with resistance, written to
# doc/core_rc.rst
core-rc: layout
	$(RECORD) doc/core_rc.rst "Shrydo core extracted with resistance" \
	  "The runs below repeat the model bench at the four locked corners with the core extracted with resistance and capacitance and the booster with capacitance (records/core_rc.toml). The whole circuit runs with the trim code held at the model's code. A status of 1 means that a row below failed." \
	  "signoff sim records/core_rc.toml model --out $(BUILD)/records/core_rc"

# Five fixed-seed samples of the whole circuit at tt, written to
# doc/top_mismatch.rst
mismatch: rtl layout
	$(RECORD) doc/top_mismatch.rst "Shrydo whole circuit over mismatch" \
	  "The run below repeats the top bench at tt with five fixed-seed mismatch samples (records/top_mismatch.toml), with the core and the booster extracted. A status of 1 means that a row below failed or had no figure." \
	  "signoff sim records/top_mismatch.toml top --corner tt --out $(BUILD)/records/top_mismatch"

# The VCO's code table at tt over temperature and supply, written to
# doc/calibration_sweep.rst, and its figures gathered for the datasheet
# plot. Three cores keep room for other runs on the machine.
calsweep:
	$(RECORD) doc/calibration_sweep.rst "Shrydo calibrated clock over temperature and supply" \
	  "Run 1 steps the VCO's schematic through all 32 trim codes in one ngspice run at each corner of records/calsweep.toml (tt, typical passives, -40, 0, 27, 85 and 125 C, 1.6, 1.8 and 1.95 V). The frequencies are the schematic's. The calibrated code and errors come from the Python model's five-window search and tracking (model/shrydo_model.py) applied to that table, and the calibrated error is the worst final code that any rounding of the window counts can reach. The untrimmed error is that of code 16. Run 2 gathers the figures of run 1 from its run folders into doc/calibration_sweep.csv." \
	  "signoff sim records/calsweep.toml vco -j 3 --out $(BUILD)/records/calsweep" \
	  "python3 records/gather_sweep.py records/calsweep.toml $(BUILD)/records/calsweep doc/calibration_sweep.csv"

# Ten fixed-seed samples of the VCO's code table at tt, ff_hot and
# ss_hot, written to doc/dac_mismatch.rst
dac-mismatch:
	$(RECORD) doc/dac_mismatch.rst "Shrydo trim DAC over mismatch" \
	  "The run below steps the VCO's schematic through all 32 trim codes with ten fixed-seed mismatch samples at each of tt (1.8 V, 27 C), ff_hot (1.95 V, 125 C, low passives) and ss_hot (1.6 V, 125 C, high passives), from records/dac_mismatch.toml. DNL and steps are those of the schematic's frequency table, and the calibrated figures printed beside them come from the Python model's search on that table." \
	  "signoff sim records/dac_mismatch.toml vco -j 3 --out $(BUILD)/records/dac_mismatch"

# Model load sweep at the locked corners, with whole-circuit points at tt
# and ff_hot and the ripple record at tt, written to
# doc/load_regulation.rst. The CSVs are gathered into doc/ even when a
# corner fails.
JOBS     ?= 3
LOAD_RUN := $(BUILD)/records/load_regulation

load-regulation: layout
	$(RECORD) doc/load_regulation.rst "Shrydo load regulation and ripple spectrum" \
	  "The first run characterises the model from block simulations at each locked corner (records/load_regulation.toml, model/load_sweep.py), with the core and the booster extracted and the other blocks schematic, and evaluates it from 0 to 400 uA in 25 uA steps. At tt and ff_hot the whole circuit is also run with the trim code held at 0, 100, 200 and 400 uA, its load resistor sized as 1.85 VIN / I and its VOUT started from the model's value at that resistor. At tt the model's output at 200 uA over 20,000 cycles is taken to its spectrum, with the trim code held where tracking rests on one code and stepped at each tracking decision where it hunts. Every efficiency leaves out the calibration logic. The spectrum is the model's deterministic ripple and holds no noise, because ngspice has no periodic noise analysis. The second run gathers the CSVs into doc/load_regulation.csv and doc/ripple_spectrum.csv and compares the model with the whole circuit, and the third prints the tracking and spectrum figures at tt." \
	  "signoff sim records/load_regulation.toml load_sweep -j $(JOBS) --out $(LOAD_RUN)" \
	  "python3 records/gather_load.py $(LOAD_RUN)/spec/load_sweep doc/load_regulation.csv doc/ripple_spectrum.csv" \
	  "grep -h -e ^note: -e ^track_ -e ^record_ -e ^line_ $(LOAD_RUN)/spec/load_sweep/tt/command.log"

# ----------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------

STARTUP_RUN := $(BUILD)/records/startup
REPLAY      := $(STARTUP_RUN)/spec/top/tt/replay.txt

# The start-up run takes about 20 CPU minutes, so it is made only when
# its waveform is missing. doc/calibration_sweep.csv comes from
# `make calsweep` and is never made here.
datasheet: rtl layout
	python3 -m pip install --quiet matplotlib
	@if [ ! -f $(REPLAY) ]; then \
	    test -f $(FLOW_WORK)/shrydo_cal_gates.spice || $(MAKE) flow || exit 1; \
	    signoff sim signoff/shrydo.toml top --corner tt --out $(STARTUP_RUN) \
	        || echo "datasheet: the start-up run exited with status $$?" >&2; \
	fi
	python3 doc/plots.py --replay $(REPLAY) --out doc
