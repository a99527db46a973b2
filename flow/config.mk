export DESIGN_NAME = ventap_seq
export DESIGN_NICKNAME = ventap_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(VENTAP_ROOT)/rtl/ventap_seq.sv
export SDC_FILE = $(VENTAP_ROOT)/flow/ventap_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair against both corners, as they are timed afterwards
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the power ring needs a core of about 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(VENTAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(VENTAP_ROOT)/flow/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
