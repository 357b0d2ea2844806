# SEQUENCER THROUGH THE STOCK FLOW
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ANNTRIM_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ANNTRIM_ROOT)/flow/constraint.sdc

# CORNERS
# The flow repairs one corner unless both are named, so slow and fast are loaded together.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# The die must hold the platform's TopMetal ring, so utilisation is low for 120 cells.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# METAL FILL
# Without fill the KLayout deck reports every density rule of the die.
export USE_FILL = 1
