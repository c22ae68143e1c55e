package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow figures.tcl]
set cases [file join $here cases]

proc figures {name} {
    global cases
    set folder [file join $cases $name]
    flowfigures::collect $folder $folder {slow fast}
}

proc pick {figures names} {
    lmap name $names {dict get $figures $name}
}

# known answers

test flow-figures-1 {slow worse at setup and hold} {
    pick [figures flow_slow_worse] {setup_slack_ns hold_slack_ns route_violations}
} {0.907 0.092 0}

test flow-figures-2 {fast worse, with a violated setup path} {
    pick [figures flow_fast_worse] {setup_slack_ns hold_slack_ns route_violations}
} {-0.125 0.033 3}

test flow-figures-3 {each corner keeps its own worst} {
    pick [figures flow_fast_worse] {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns}
} {1.850 -0.125 0.266 0.033}

# reports that must fail

test flow-figures-4 {a missing corner fails} -body {
    figures flow_missing_corner
} -returnCodes error -match glob -result {no timing report *6_timing_fast.rpt}

test flow-figures-5 {a garbled slack fails} -body {
    figures flow_garbled
} -returnCodes error -match glob -result {*line *: unparsed slack '0.9o7*}

test flow-figures-6 {a path of the other corner fails} -body {
    figures flow_wrong_corner
} -returnCodes error -match glob -result {*path of corner fast in the report of slow}

test flow-figures-7 {a report without hold paths fails} -body {
    figures flow_no_hold
} -returnCodes error -result {6_timing_slow.rpt: no hold path}

test flow-figures-8 {a negative slack marked met fails} -body {
    figures flow_false_met
} -returnCodes error -match glob -result {*slack -0.200 marked MET}

test flow-figures-9 {a violation count that is no number fails} -body {
    figures flow_route_garbled
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors is '"N/A"', not a number}

test flow-figures-10 {a missing run fails} -body {
    figures flow_no_such_run
} -returnCodes error -match glob -result {no timing report *}

test flow-figures-11 {a missing route metrics file fails} -body {
    flowfigures::route_violations [file join $cases flow_no_hold]
} -returnCodes error -match glob -result {no metrics file *5_2_route.json}

test flow-metric-1 {a key is not taken for its per-iteration twins} {
    flowfigures::metric [file join $cases flow_fast_worse 5_2_route.json] detailedroute__route__drc_errors__iter:1
} 9

test flow-metric-2 {a missing key fails} -body {
    flowfigures::metric [file join $cases flow_fast_worse 5_2_route.json] finish__design__die__area
} -returnCodes error -result {5_2_route.json: 0 entries of finish__design__die__area}

cleanupTests
