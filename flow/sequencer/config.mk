export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

# SOURCES
export SEQUENCER_DIR  := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export PROJECT_ROOT   := $(abspath $(SEQUENCER_DIR)/../..)
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE        = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(SEQUENCER_DIR)/keep_flops.tcl

# The stock flow unsets SDC_FILE after synthesis, so the post-CTS hook reads this name.
export SEQUENCER_SDC   = $(SEQUENCER_DIR)/constraint.sdc

# The flow takes the ABC target from the SDC period without unit conversion, which would
# ask ABC for 100 ps. Give it the 100 ns period in ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# CORNERS
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port budgets count from the mean clock arrival, which exists only once the tree is built.
# The post-CTS hook reads the SDC again and repairs timing there in place of the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_DIR)/post_cts.tcl

# Every legalisation keeps a free site beside each tie cell, because conb_1 next to some
# cells breaks the npc.2 spacing rule in the GDS.
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(SEQUENCER_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_DIR)/tie_padding.tcl
