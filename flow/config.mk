export DESIGN_NAME = selquad_cal
export DESIGN_NICKNAME = selquad_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SELQUAD_ROOT)/rtl/selquad_cal.sv
export SDC_FILE = $(SELQUAD_ROOT)/flow/selquad_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -DKIT_CLOCK_GATE

# setup at the slow corner and hold at the fast one, in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(SELQUAD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SELQUAD_ROOT)/flow/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
