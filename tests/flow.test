package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases]

# SLACK REPORTS

test flow-1.1 {period, setup and hold of a timing session} -body {
    set slacks [flow::session_slacks [file join $cases flow_slack_good.log]]
    format "%.3f %.3f %.3f" [dict get $slacks period] [dict get $slacks setup] [dict get $slacks hold]
} -result {17857.143 8033.507 0.322}

test flow-1.2 {negative slack keeps its sign} -body {
    set slacks [flow::session_slacks [file join $cases flow_slack_negative.log]]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {-1.25 -0.042}

test flow-1.3 {an unconstrained design reports no slack} -body {
    flow::session_slacks [file join $cases flow_slack_unconstrained.log]
} -returnCodes error -match glob -result {*setup slack is '1.0000000150474662e+30'}

test flow-1.4 {a session that stopped before its hold line fails} -body {
    flow::session_slacks [file join $cases flow_slack_truncated.log]
} -returnCodes error -match glob -result {*expected one 'hold' slack line, found 0}

test flow-1.5 {two hold lines in one session fail} -body {
    flow::session_slacks [file join $cases flow_slack_twice.log]
} -returnCodes error -match glob -result {*expected one 'hold' slack line, found 2}

test flow-1.6 {a slack that is no number fails} -body {
    flow::session_slacks [file join $cases flow_slack_text.log]
} -returnCodes error -match glob -result {*setup slack is 'INF'}

test flow-1.7 {a missing session log fails} -body {
    flow::session_slacks [file join $cases flow_slack_absent.log]
} -returnCodes error -match glob -result {missing report *}

# WORST OF THE CORNERS

test flow-2.1 {worst slack, smaller first} -body {
    flow::worst {0.106 0.322}
} -result 0.106

test flow-2.2 {worst slack, smaller last} -body {
    flow::worst {0.322 0.106}
} -result 0.106

test flow-2.3 {a negative slack is the worst} -body {
    flow::worst {8033.5 -0.2}
} -result -0.2

test flow-2.4 {no slack at all fails} -body {
    flow::worst {}
} -returnCodes error -result {no slack to compare}

# FLOW METRICS

test flow-3.1 {routing violations from the route metrics} -body {
    flow::metric [file join $cases flow_route_three.json] detailedroute__route__drc_errors
} -result 3

test flow-3.2 {a key that the metrics lack fails} -body {
    flow::metric [file join $cases flow_route_three.json] finish__design__instance__count__stdcell
} -returnCodes error -match glob -result {*has no finish__design__instance__count__stdcell}

test flow-3.3 {a count that is no number fails} -body {
    flow::metric [file join $cases flow_route_text.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*is 'ERR', not a number}

test flow-3.4 {truncated metrics fail} -body {
    flow::metric [file join $cases flow_route_truncated.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*is not JSON}

test flow-3.5 {missing metrics fail} -body {
    flow::metric [file join $cases flow_route_absent.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {missing report *}

cleanupTests
