# ============================================================================
# flow.test  tests of the stock-flow report readers
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow flow.tcl]

proc case_text {name} {
    flow::read_file [file join $::cases $name]
}

# ------------------------------------------------------------------ routes --

test route-1 {final count, not an iteration's} -body {
    flow::route_violations [file join $cases flow_route.json]
} -result 3

test route-2 {count that is not a number} -body {
    flow::route_violations [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*no count of routing violations*}

test route-3 {missing report} -body {
    flow::route_violations [file join $cases no_such_route.json]
} -returnCodes error -match glob -result {no report*}

# ------------------------------------------------------------------- slack --

test slack-1 {seconds to ns, setup then hold, sign kept} -body {
    lmap value [flow::slacks [case_text flow_sta.txt]] {format %.4f $value}
} -result {23.1316 -0.1500}

test slack-2 {no constrained path} -body {
    flow::slacks [case_text flow_sta_unconstrained.txt]
} -returnCodes error -match glob -result {*unbounded*}

test slack-3 {hold slack missing} -body {
    flow::slacks [case_text flow_sta_no_hold.txt]
} -returnCodes error -match glob -result {*no hold slack*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
