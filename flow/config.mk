# thalpix_logic on sg13g2_stdcell through the stock OpenROAD-flow-scripts

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = thalpix_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/thalpix_logic.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The power ring needs a core of at least 100 um, 20 um inside the die. In a 100 um core the
# block filled 70 % and detailed routing took 334 s, so the core is 140 um.
export DIE_AREA  = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.5

# slow and fast corners, as the platform names their Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break the kit's rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
