# run by flow/run.py from a fresh copy of this folder and the RTL under build/flow

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

RUN_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(RUN_DIR)sar_ctrl.sv
export SDC_FILE = $(RUN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at the kit's slow and fast Liberty
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# per-corner slack, read by flow/run.py
export POST_FINAL_REPORT_TCL = $(RUN_DIR)corner_slack.tcl
