# CONTROL LOGIC ON SKY130HD
export DESIGN_NAME     = nepsync_ctrl
export DESIGN_NICKNAME = nepsync_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/nepsync_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_HOME)/flow/nepsync_ctrl.sdc

# The kit's half adders made the fb counter a ripple chain too slow for fb.
export ADDER_MAP_FILE :=

# Mapping for speed. Mapping for area took a quarter less CPU time, but its fb counter missed the
# 294 MHz of the third ring cell's fastest fb by 0.10 ns at the slow corner.
export ABC_AREA = 0

# CORNERS
# The stock flow repairs one corner unless it is given both.
LIBERTY_HOME   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# PORTS
# up and dn reach their capture flops with no buffer, since the lock window leaves 25 ps for the wire.
# Every other output comes straight from a flop.
export DONT_BUFFER_PORTS = 1

# REPAIR
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# The SDC is read again after the clock tree, where SDC_FILE is no longer set.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_HOME)/flow/post_cts.tcl
export NEPSYNC_SDC            = $(SDC_FILE)
