export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = tinshade_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TINSHADE_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(TINSHADE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Set flip-flops take 1.2 to 1.4 ns from clock to Q at ss_n40C_1v60, so the outputs that are
# high in reset come from reset flip-flops and an inverter.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* \
    sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_* sky130_fd_sc_hd__sdfstp_* \
    sky130_fd_sc_hd__sdfsbp_* sky130_fd_sc_hd__sdfbbp_* sky130_fd_sc_hd__sdfbbn_*

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TINSHADE_ROOT)/flow/post_cts.tcl
export TINSHADE_SDC = $(SDC_FILE)
