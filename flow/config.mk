export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sinc3.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc, Yosys maps adders on sky130hd to slow ripple chains.
export SYNTH_ARGS = -noabc

# CORNERS
# The kit's libraries nearest the corners of 1.62 to 1.98 V and -40 to 85 C. The fast one stops at
# 1.95 V. The slow one at -40 C is slower than at 100 C in the flip-flops and small inverters.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
