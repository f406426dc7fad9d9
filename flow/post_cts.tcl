# the tree's buffers take the bus names of ph1, and the brackets in them no longer match their own SPEF entries
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[string match "clk*" $name]} { $inst rename [string map {[ _ ] _} $name] }
}
foreach net [$block getNets] {
    set name [$net getName]
    if {[string match "clk*" $name]} { $net rename [string map {[ _ ] _} $name] }
}

set ::clock_tree_built 1
source $::env(ADDER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
