export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

# NETLIST AND CONSTRAINTS
# The flow places the netlist that syn/ctrl.ys wrote, so the layout holds the same cells as the
# analog benches' ctrl. Buffer removal, port buffering and timing-driven placement are off to keep
# those cells, output buf_2 included.
export SYNTH_NETLIST_FILES = $(AMEBIAS_ROOT)/build/logic/ctrl_syn.v
export SDC_FILE = $(AMEBIAS_ROOT)/flow/constraint.sdc
export REMOVE_ABC_BUFFERS = 0
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# CORNERS
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.02
export SKIP_CTS_REPAIR_TIMING = 1

# FLOORPLAN
# The platform's power ring needs 17.5 um outside the core. The core corner lies on the 0.48 um
# by 0.42 um track grid, so the tracks meet the cells' pins.
export DIE_AREA = 0 0 52.8 52.92
export CORE_AREA = 17.76 17.64 35.04 35.28
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(AMEBIAS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(AMEBIAS_ROOT)/flow/fastroute.tcl
export PDN_TCL = $(AMEBIAS_ROOT)/flow/pdn.tcl

# FILL
# Decap cells are left out, as the sign-off tool's closing notes for ihp-sg13g2 require.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
