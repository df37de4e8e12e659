# wadi_seq through the stock ORFS flow on sky130hd, then its violations and worst slacks
set root [file normalize [file join [file dirname [info script]] ..]]
set env(WADI_SDC) [file join $root flow constraint.sdc]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Run folder
# A folder of an earlier run is removed, so that no report of it can stand in for a missing one.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set reports [file join $work reports sky130hd wadi_seq base]

# Hook after clock tree synthesis
# The SDC counts port delays from the tree's mean arrival, so it is read again once the tree is
# built, and only then is timing repaired. The estimate is redone because a load set after it is
# timed wrongly.
set hook [file join $work post_cts.tcl]
set channel [open $hook w]
puts $channel {set ::clock_tree_built 1
source $::env(WADI_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement}
close $channel

# Flow
# OpenROAD writes some files into its working folder, so make runs from the run folder. Under an
# outer make -j the flow's make would inherit its job server and race on the floorplan's SDC, so it
# starts with none of the outer make's settings.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
cd $work
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 \
    POST_CTS_TCL=$hook]
set times [file join $work time.txt]
if {[catch {exec /usr/bin/time -f "%e %U %S" -o $times {*}$make >& [file join $work flow.log]}]} {
    fail "ORFS failed, see [file join $work flow.log]"
}
set channel [open $times]
lassign [lindex [split [string trim [read $channel]] \n] end] wall user system
close $channel
puts stderr [format "flow: %.0f s wall, %.0f s CPU" $wall [expr {$user + $system}]]

# Violations
# Each report lists one violation per unindented line, with its details indented below.
proc count_entries {path head} {
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set count 0
    foreach line $lines {
        if {[string trim $line] eq "" || [string is space [string index $line 0]]} continue
        if {![string match "$head*" $line]} {
            fail "unexpected line in $path: $line"
        }
        incr count
    }
    return $count
}
set routing [count_entries [file join $reports 5_route_drc.rpt] "violation type:"]
set antenna [count_entries [file join $reports drt_antennas.log] "Net: "]

# Slack, one corner at a time
# ORFS pipes the run through tee, which hides OpenROAD's exit status, so each figure is looked for.
set figures {}
foreach corner {slow fast} {
    set env(WADI_CORNER) $corner
    set log [file join $work sta_$corner.log]
    catch {exec {*}$make RUN_SCRIPT=[file join $root flow sta.tcl] run >& $log}
    set channel [open $log]
    set output [read $channel]
    close $channel
    foreach check {setup hold} {
        set name ${check}_slack_${corner}_ns
        if {![regexp -line "^$name = (\\S+)\$" $output -> slack]
            || ![string is double -strict $slack]} {
            fail "no $check slack at the $corner corner, see $log"
        }
        lappend figures $name $slack
    }
}

puts "violations = [expr {$routing + $antenna}]"
foreach {name value} $figures {
    puts "$name = $value"
}
