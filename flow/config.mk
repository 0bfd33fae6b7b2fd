FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sq_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,sq_logic.sv sq_regs.sv sq_seq.sv \
                         sq_bandsearch.sv sq_lockdet.sv sq_tri.sv sq_mash11.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sq_logic.sdc

# The kit's full-adder cells ripple too slowly for the modulator at FB rate,
# so ABC builds the adders.
export ADDER_MAP_FILE :=

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the tree's mean arrival, so timing is repaired after
# the tree with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SQ_LOGIC_SDC = $(SDC_FILE)
