FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = maeref_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/maeref_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair sees both sign-off corners, not only the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree runs in post_cts.tcl, once the SDC is read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export MAEREF_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
