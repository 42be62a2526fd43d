# Sequencer on the kit's stock flow; NICOP_ROOT and the work folder come from nicop_seq.tcl
export DESIGN_NAME = nicop_seq
export DESIGN_NICKNAME = nicop_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NICOP_ROOT)/rtl/nicop_seq.sv
export SDC_FILE = $(NICOP_ROOT)/flow/nicop_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(NICOP_ROOT)/flow/nicop_seq.tcl

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# a block this small gains nothing from more threads
export NUM_CORES = 2

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
