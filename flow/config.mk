export DESIGN_NAME = bist
export DESIGN_NICKNAME = bist
export PLATFORM = sky130hd

BIST_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

# DESIGN
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BIST_FLOW)/../rtl/bist.sv
export SDC_FILE = $(BIST_FLOW)/bist.sdc

# The kit's adder cells turn the error count into ripple chains that are
# 4 ns slower at the slow corner, so adders are left to ABC.
export ADDER_MAP_FILE :=

# CORNERS
# Both corners are repaired together, slow at 1.60 V and 100 C, fast at
# 1.95 V and -40 C, the kit's Liberty nearest to the macro's own extremes.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
