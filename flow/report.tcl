# ==============================================================================
# report.tcl - routed divider timing and violations
# ==============================================================================

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set library $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# ------------------------------------------------------------------------------
# Design at both corners
# ------------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $library/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $library/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/ckdiv2.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
set setup {}
set hold  {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold  [sta::worst_slack -min -corner $corner]
    lappend setup $corner_setup
    lappend hold  $corner_hold
    puts [format "setup_slack_%s_ns = %.4f" $corner $corner_setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $corner_hold]
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

report_checks -path_delay max -corner slow -fields {slew cap fanout} -digits 4
report_checks -path_delay min -corner fast -fields {slew cap fanout} -digits 4

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
# The detailed router writes its report even when it is clean, so a missing
# file means that routing did not finish.
set drc_file [open $reports/5_route_drc.rpt]
set routing 0
foreach line [split [read $drc_file] "\n"] {
    if { [string match "violation type:*" [string trim $line]] } {
        incr routing
    }
}
close $drc_file

# The counts below read the checkers that report_check_types sets up, and
# OpenSTA crashes on the fanout count without it.
report_check_types -max_slew -max_capacitance -max_fanout -violators

set antenna    [check_antennas]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                          + [sta::max_fanout_violation_count]}]
set placement  [catch { check_placement -verbose }]

puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
puts "electrical_violations = $electrical"
puts "placement_violations = $placement"
puts "violations = [expr {$routing + $antenna + $electrical + $placement}]"

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { ![$master isFiller] } {
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] \
                                * [ord::dbu_to_microns [$master getHeight]]}]
    }
}
puts [format "cell_area_um2 = %.2f" $area]
