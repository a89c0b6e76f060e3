# kt_controller on sky130hd, for the stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kt_controller
export DESIGN_NICKNAME = kt_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/kt_controller.sv \
                       $(PROJECT_DIR)/rtl/kt_controller_regs.sv \
                       $(PROJECT_DIR)/rtl/kt_cal_rom.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis
# slang reads from the flow's own folder, so the table's path must be absolute, and the string
# keeps its quotes inside the braces or slang refuses the override.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = CAL_TABLE {"$(PROJECT_DIR)/rtl/kt_cal_table.memh"}
export SYNTH_ARGS = -noabc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.50

# The resizer's own pick for port buffers is the delay cell clkdlybuf4s15_1, which spent 1.4 ns
# of the register read path at the slow corner, so the ports get plain buffers.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The global route stage leaves its pin access in the database, and the router's own pass would
# repeat it for about a minute and a half, so the router reuses it.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# slack and power by corner, after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
