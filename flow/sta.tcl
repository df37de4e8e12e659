# Worst slack of the routed sequencer at one corner, run through ORFS's `make run`
set corner $::env(WADI_CORNER)
set results $::env(RESULTS_DIR)

# Design and parasitics
# The flow extracts one set of parasitics with its own rules, and both corners use it.
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Constraints after the tree
set ::clock_tree_built 1
source $::env(WADI_SDC)

# Slack
check_setup -verbose
foreach {side name} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        error "no constrained $name path at the $corner corner"
    }
    report_checks -path_delay $side -group_path_count 5 -fields {slew cap fanout} \
        > $::env(REPORTS_DIR)/wadi_${name}_$corner.rpt
    puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}
