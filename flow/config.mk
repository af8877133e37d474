# ORFS configuration of the trim logic on sky130hd

export DESIGN_NAME = maprex_trim
export PLATFORM    = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/maprex_trim.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty of the two timing corners
# The slow view is ss at 1.60 V and -40 C, the kit's nearest below the 1.71 V logic supply. At 1.60 V the cold
# view is the slower one (flop clock-to-output 0.82 ns against 0.76 ns at 100 C).
# The fast view is ff at 1.95 V and -40 C, above the 1.89 V supply, with a faster flop clock-to-output than at
# 100 C (0.240 against 0.247 ns), so hold is judged on the fastest flops.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Typical Liberty, read by flow/routed.tcl for the power figure only
export TYPICAL_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan
export CORE_UTILIZATION = 25
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Clock tree
# Six sinks a clock. The inferred clkbuf_16 trees took 47 % of the logic's power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Ports
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
