export DESIGN_NAME = lynrow_logic_top
export DESIGN_NICKNAME = lynrow_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(LYNROW_ROOT)/rtl/,sequencer.sv encoder.sv lynrow_logic.sv lynrow_logic_top.sv)
export SDC_FILE = $(LYNROW_ROOT)/flow/lynrow_logic.sdc

# slowest and fastest Liberty of the kit
LYNROW_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LYNROW_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LYNROW_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# one thread for repeatable runs
export NUM_CORES = 1
