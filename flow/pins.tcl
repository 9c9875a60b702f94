# ==============================================================================
# pins.tcl - divider pins together on the left edge
# ==============================================================================

set_io_pin_constraint -pin_names {ck rstb q} -region left:22-32
