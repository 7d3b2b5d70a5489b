package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow run.tcl]

proc case {name} {
    file join $::here cases $name
}

# SLACK
test flow-slack-1 {worst setup and hold over both path groups} -body {
    flow::slacks [case flow_finish.rpt]
} -result {setup 7.02 hold 0.12}

test flow-slack-2 {the same paths listed in the other order} -body {
    flow::slacks [case flow_finish_swapped.rpt]
} -result {setup 7.02 hold 0.12}

test flow-slack-3 {violated slacks keep their sign} -body {
    flow::slacks [case flow_finish_violated.rpt]
} -result {setup -1.50 hold -0.04}

test flow-slack-4 {a hold section without paths fails} -body {
    flow::slacks [case flow_finish_no_paths.rpt]
} -returnCodes error -match glob -result {*no hold slack*}

test flow-slack-5 {a garbled slack fails} -body {
    flow::slacks [case flow_finish_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed slack line*}

test flow-slack-6 {a negative slack reported as met fails} -body {
    flow::slacks [case flow_finish_wrong_verdict.rpt]
} -returnCodes error -match glob -result {*reported as MET*}

test flow-slack-7 {a missing hold section fails} -body {
    flow::slacks [case flow_finish_no_hold.rpt]
} -returnCodes error -match glob -result {*no section 'finish report_checks -path_delay min'*}

test flow-slack-8 {a missing report fails} -body {
    flow::slacks [case flow_finish_absent.rpt]
} -returnCodes error -match glob -result {final timing report * is missing}

# ROUTING VIOLATIONS
test flow-drc-1 {three listed violations, as the log ends} -body {
    flow::violations [case flow_route_three.rpt] [case flow_route_three.log]
} -result 3

test flow-drc-2 {an empty report after a clean last iteration} -body {
    flow::violations [case flow_route_clean.rpt] [case flow_route_clean.log]
} -result 0

test flow-drc-3 {an empty report while the log ends with violations fails} -body {
    flow::violations [case flow_route_clean.rpt] [case flow_route_three.log]
} -returnCodes error -match glob -result {*lists 0 violations, the log ends with 3}

test flow-drc-4 {a router that did not finish fails} -body {
    flow::violations [case flow_route_clean.rpt] [case flow_route_unfinished.log]
} -returnCodes error -match glob -result {*did not finish}

test flow-drc-5 {a log without a count fails} -body {
    flow::violations [case flow_route_clean.rpt] [case flow_route_uncounted.log]
} -returnCodes error -match glob -result {*no count of violations}

test flow-drc-6 {a missing report fails} -body {
    flow::violations [case flow_route_absent.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {detailed router's report * is missing}

cleanupTests
