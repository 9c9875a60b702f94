# ==============================================================================
# config.mk - ORFS settings of the divider on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME     = ckdiv2
export DESIGN_NICKNAME = ckdiv2
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ckdiv2.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/ckdiv2.sdc

# The toggle loop must run from Q_N straight to D, because through Q and an
# inverter the slow Liberty leaves no setup slack at 0.50 ns. dfflibmap always
# takes Q, so the flip-flop is mapped by a file that takes Q_N instead.
export DFF_MAP_FILE = $(PROJECT_ROOT)/flow/dff_map.v

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Timing is repaired at both kit corners, with a little hold margin, because
# the stock flow repairs one corner only.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.02
export SETUP_SLACK_MARGIN = 0.01

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The stock grid needs a core wider than its TopMetal1 strap pattern and
# 17.5 um around the core for its ring. The pins sit together near a corner
# so that the cells are placed beside them, since the pin wires load CKOUT.
export DIE_AREA       = 0 0 100 100
export CORE_AREA      = 20 20 80 80
export PLACE_DENSITY  = 0.60
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl

# Tracks on the cells' own grid route in a third of the time.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and fill
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Output moved onto Q, and a buffer put between ck and the flip-flop, before
# the floorplan
export PRE_FLOORPLAN_TCL     = $(PROJECT_ROOT)/flow/pre_floorplan.tcl
export POST_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/clock_buffer_release.tcl
export CLOCK_BUFFER_CELL     = sg13g2_buf_2

# The clock buffer's delay comes before CLK to Q on the path to the q port, so
# a port buffer behind Q would leave that path 64 ps short of its period at
# the slow corner. The ports are therefore left unbuffered.
export DONT_BUFFER_PORTS = 1
