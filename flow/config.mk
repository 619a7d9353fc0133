export DESIGN_NAME = pga_agc_logic
export DESIGN_NICKNAME = pga_agc_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(AGC_ROOT)/rtl/pga_agc_logic.sv
export SDC_FILE = $(AGC_ROOT)/flow/pga_agc_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The flow repairs against the kit's own views, which the sign-off timing reads too.
export KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# A core under about 120 um a side leaves no room for the TopMetal1 straps.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
export MAKE_TRACKS = $(AGC_ROOT)/flow/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING AND FILL
export FASTROUTE_TCL = $(AGC_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
