# refbuf_tmr in the stock flow, sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = refbuf_tmr
export DESIGN_NICKNAME = refbuf_tmr
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/refbuf_tmr.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The core spans two straps of the met5 grid (27.2 um pitch), so the grid reaches every row.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# slack of each corner alone for flow/reports.py
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corners.tcl
