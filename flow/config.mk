# ----------------------------------------------------------------------------
# config.mk
# Stock ORFS design configuration of sar_ctrl on sky130hd
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME            = sar_ctrl
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE               = $(FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 62500

# Delay cells are kept out, as in the converter's own netlist. The port
# buffers otherwise come out as clkdlybuf4s15, which spends 1.3 ns of the
# output budget at the slow corner.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*

# ---------------------------------------------------------------- corners
# The stock flow repairs every corner that it is given. Slow is the cold ss
# library, which is slower than the hot one at 1.60 V, and fast the cold ff
# library, which has the least hold slack.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60
