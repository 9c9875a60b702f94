# ==============================================================================
# clock_buffer.tcl - kit buffer between the ck pin and the flip-flop
# ==============================================================================
# CKOUT reaches the divider with edges of about a third of its period at the
# slow corner, and the flip-flop's own clock inverter then switches late in
# every cycle. A buffer at the flip-flop hands it a sharp edge. Its delay is
# common to launch and capture, so it costs the toggle loop nothing, and it
# is kept out of the reach of the flow's buffer removal until placement is
# over (clock_buffer_release.tcl).

set block  [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(CLOCK_BUFFER_CELL)]
if { $master eq "NULL" } {
    error "clock_buffer.tcl: no cell $::env(CLOCK_BUFFER_CELL)"
}

set clock_net [$block findNet ck]
set sinks {}
foreach iterm [$clock_net getITerms] {
    if { [[$iterm getMTerm] getName] eq "CLK" } {
        lappend sinks $iterm
    }
}
if { [llength $sinks] != 1 } {
    error "clock_buffer.tcl: expected one flip-flop on ck, found [llength $sinks]"
}

set buffered [odb::dbNet_create $block ck_buffered]
set buffer   [odb::dbInst_create $block $master clock_buffer]
foreach iterm $sinks {
    $iterm disconnect
    $iterm connect $buffered
}
[$buffer findITerm A] connect $clock_net
[$buffer findITerm X] connect $buffered
set_dont_touch [list [get_cells clock_buffer] [get_nets ck_buffered]]
puts "clock_buffer.tcl: $::env(CLOCK_BUFFER_CELL) inserted on ck"
