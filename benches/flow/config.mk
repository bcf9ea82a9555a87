export DESIGN_NAME = cadet_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CADET_ROOT)/rtl/cadet_sequencer.sv
export SDC_FILE = $(CADET_ROOT)/benches/flow/constraint.sdc

# repair and report at both Liberty corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the platform grid needs a core more than about 54 um wide for its TopMetal1 stripes
export DIE_AREA = 0 0 113.4 113.4
export CORE_AREA = 18.24 18.9 95.04 94.5
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
