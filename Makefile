# ----------------------------------------------------------------------
# Makefile   build and benches of the Shrydo logic
# ----------------------------------------------------------------------

IVERILOG := /usr/local/bin/iverilog -g2012
VVP      := /usr/local/bin/vvp -n
BUILD    := build

RTL      := rtl/shrydo_cal.sv
PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   := $(or $(PYTHON_EXE),python3)

.PHONY: rtl logic reset layout layout-png sim test check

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

layout: $(BUILD)/gds/shrydo_boost.gds

# Magic runs from the project root, where each script writes its GDS
$(BUILD)/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< > $(BUILD)/gds/$*.log 2>&1 || (tail -20 $(BUILD)/gds/$*.log; exit 1)
	@test -s $@ || (echo "$@ was not written; see $(BUILD)/gds/$*.log"; exit 1)

layout-png: doc/shrydo_boost_layout.png

doc/%_layout.png: $(BUILD)/gds/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# ----------------------------------------------------------------------
# Whole circuit and checks
# ----------------------------------------------------------------------

sim: rtl
	signoff sim signoff/shrydo.toml top --corner tt

test:
	python3 -m pytest -q tests

# Every configuration runs whole; the pending list is printed either way
check: rtl layout test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status
