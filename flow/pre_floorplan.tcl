# ==============================================================================
# pre_floorplan.tcl - netlist edits ahead of the floorplan
# ==============================================================================

source $::env(PROJECT_ROOT)/flow/output_pin.tcl
source $::env(PROJECT_ROOT)/flow/clock_buffer.tcl
