read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# every endpoint timed
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts stderr $problems
    error "check_setup found untimed or unclocked paths"
}

# worst slack, derated by the SDC
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"

# power at 0.1 toggles a clock period on every input, with activity propagated inside
set_power_activity -input -activity 0.1 -duty 0.5
puts "power_uw = [format %.3f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]]"

# size
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
puts "die_um = [expr {[$die dx] / double($micron)}] [expr {[$die dy] / double($micron)}]"
puts "core_um = [expr {[$core dx] / double($micron)}] [expr {[$core dy] / double($micron)}]"
puts "cells = $cells"
