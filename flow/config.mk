# ----------------------------------------------------------------------
# config.mk   ORFS design of the calibration logic on sky130hd
# ----------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/..)

# Design
export DESIGN_NAME        = shrydo_cal
export DESIGN_NICKNAME    = shrydo_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/shrydo_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/shrydo_cal.sdc

# Synthesis
# The stock flow hands ABC the SDC's period in ns as if it were ps, so
# the period is given here. Area mapping suits a 40 ns clock.
export ABC_CLOCK_PERIOD_IN_PS = 40000
export ABC_AREA               = 1

# Corners
# No view of the kit reaches 125 C, so the slow corner is ss at the
# lowest supply (1.6 V) and the hottest view (100 C). The fast corner is
# ff at the highest supply (1.95 V) and -40 C, the fastest end of both
# ranges.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Clock tree
# The stock tree put x16 buffers and dummy leaf loads on 47 flip-flops,
# and the gates then drew 13.8 uA at tt against 8.2 uA with x2 and x4
# buffers alone (replay.py on a 10 MHz clock), for the same slack
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
                  -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load

# Timing repair
# The tree's latency is only known after CTS, so the stock repair there
# is skipped and the SDC is read again with propagated clocks before
# repair (post_cts.tcl). The flow's own SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl
export SHRYDO_SDC             = $(FLOW_DESIGN_DIR)/shrydo_cal.sdc
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# One thread, so that the same inputs give the same layout
export NUM_CORES = 1
