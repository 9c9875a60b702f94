# ==============================================================================
# clock_buffer_release.tcl - clock buffer powered after global placement
# ==============================================================================
# The global connections skip a cell marked do not touch, which the clock
# buffer must be while the floorplan and global placement remove buffers.
# Global placement is the last step that does, so the mark is lifted here and
# the buffer's supply pins are connected.

set buffer [[ord::get_db_block] findInst clock_buffer]
if { $buffer eq "NULL" } {
    error "clock_buffer_release.tcl: the clock buffer was removed"
}
unset_dont_touch [list [get_cells clock_buffer] [get_nets ck_buffered]]
global_connect
foreach pin {VDD VSS} {
    if { [[$buffer findITerm $pin] getNet] eq "NULL" } {
        error "clock_buffer_release.tcl: $pin of the clock buffer is not connected"
    }
}
puts "clock_buffer_release.tcl: clock buffer kept and powered"
