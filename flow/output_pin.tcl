# ==============================================================================
# output_pin.tcl - divider output taken from the flip-flop's Q
# ==============================================================================
# Synthesis feeds Q_N back to D and inverts Q_N once more for the output. That
# inverter loads the toggle loop, and the slow corner then misses setup, so
# it is removed and its output net is driven from Q, which carries the same
# value.

set block   [ord::get_db_block]
set removed 0

foreach flop [$block getInsts] {
    if { [[$flop getMaster] getName] ne "sg13g2_dfrbp_1" } {
        continue
    }
    set q_term [$flop findITerm Q]
    set q_n_net [[$flop findITerm Q_N] getNet]
    if { [$q_term getNet] ne "NULL" || $q_n_net eq "NULL" } {
        continue
    }

    foreach load [$q_n_net getITerms] {
        set gate [$load getInst]
        if { ![string match sg13g2_inv_* [[$gate getMaster] getName]] } {
            continue
        }
        set output [[$gate findITerm Y] getNet]
        odb::dbInst_destroy $gate
        $q_term connect $output
        incr removed
        break
    }
}

if { $removed != 1 } {
    error "output_pin.tcl: expected one inverter on Q_N, removed $removed"
}
puts "output_pin.tcl: output moved onto Q"
