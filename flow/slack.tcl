read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc flow/bhima_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

# SLACK AT EACH CORNER
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set setup [expr {1e9 * [sta::worst_slack_scene $scene max]}]
    set hold [expr {1e9 * [sta::worst_slack_scene $scene min]}]
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
}

# CELLS
set logic 0
set taps 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    switch [$master getType] {
        CORE_SPACER {}
        CORE_WELLTAP { incr taps }
        default {
            incr logic
            set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
        }
    }
}
set die [[ord::get_db_block] getDieArea]
puts [format "cells: %d logic cells (%.0f um2) and %d taps on a die of %.1f x %.1f um" $logic $area $taps \
    [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]

report_checks -path_delay min_max -scenes {slow fast} -digits 3
