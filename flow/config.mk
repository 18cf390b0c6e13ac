# OpenROAD flow of the decode and switch-control logic on ihp-sg13g2
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = megra_logic
export DESIGN_NICKNAME = megra_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/megra_logic.sv
export SDC_FILE = $(FLOW_SOURCE)/megra_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The logic sits beside the comparators and the MDAC drivers, so its ports are
# not buffered.
export DONT_BUFFER_PORTS = 1

# repair and report at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The core is sized by the power ring and straps, not by the cells.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 25 25 105 105
export PLACE_DENSITY = 0.5

# kit fanout limit of 8 on the clock trees
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The code register samples a decoded code that settles about 0.45 ns after the
# last comparator decision at the slow corner, while REL follows that decision by
# only 0.09 ns. The clock trees are built from the longer delay gates, so REL
# reaches the register about 0.67 ns later and the decode meets setup with about
# 0.1 ns to spare. The shorter gates left it 0.06 ns short.
export CTS_BUF_LIST = sg13g2_dlygate4sd2_1

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
