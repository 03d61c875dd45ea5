# ----------------------------------------------------------------------
# Makefile   build and benches of the Shrydo logic
# ----------------------------------------------------------------------

IVERILOG := /usr/local/bin/iverilog -g2012
VVP      := /usr/local/bin/vvp -n
BUILD    := build

RTL      := rtl/shrydo_cal.sv

.PHONY: rtl logic reset sim test check crossings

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
# Whole circuit and checks
# ----------------------------------------------------------------------

sim: rtl
	signoff sim signoff/shrydo.toml top --corner tt

test:
	python3 -m pytest -q tests

# Every configuration runs whole; the pending list is printed either way
check: rtl test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# VCO over the locked corners and the crossings, outside CI
crossings:
	signoff sim crossings/vco.toml trim step settle mode --out build/signoff/crossings
