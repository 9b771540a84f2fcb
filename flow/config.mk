export DESIGN_NAME = incus_cfg
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/incus_cfg.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc reads the period in ps, and the flow would take the SDC's ns figure as ps;
# at 10 MHz abc maps for area
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# a hundred-odd cells
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# both corners repaired, as the report times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# margin for the report's 5% derate
export HOLD_SLACK_MARGIN = 0.1

# port budgets follow the built tree, so repair runs after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CFG_SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# csb also reaches the frame logic as data. Balancing those gates against the gain registers
# once padded them with 272 delay buffers (50 ns), and detailed placement failed (DPL-0036)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

export OR_SEED = 1
