# vref_ctrl on sky130hd at 50 MHz: included by the stock flow in $(FLOW_HOME)
VREF_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = vref_ctrl
export DESIGN_NICKNAME = vref_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(VREF_FLOW)/../rtl/vref_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VREF_FLOW)/constraint.sdc
# the sdc again after the tree; SDC_FILE is unset by then
export VREF_CTRL_SDC = $(SDC_FILE)

# repair at both ends, not at typical only; the part runs to 125 degC,
# so slow is timed cold and at the kit's hottest slow view
VREF_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_cold slow_hot fast
export SLOW_COLD_LIB_FILES = $(VREF_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(VREF_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(VREF_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# timing repair once the tree is built, with the sdc's clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VREF_FLOW)/post_cts.tcl

# thirteen flops: a small core, loose enough to route
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# unrouted nets counted into reports/.../5_route_unrouted.rpt
export POST_DETAIL_ROUTE_TCL = $(VREF_FLOW)/unrouted.tcl
