# ----------------------------------------------------------------------------
# flow.test   router markers and worst slack from flow reports
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    file join $cases $name
}

# ----------------------------------------------------------------------------
# Router markers
# ----------------------------------------------------------------------------
test flow-1.1 {empty report is a clean route} -body {
    flow::markers [case flow_drc_clean.rpt]
} -result 0

test flow-1.2 {three markers counted} -body {
    flow::markers [case flow_drc_three.rpt]
} -result 3

test flow-1.3 {marker cut short is refused} -body {
    flow::markers [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*marker without a bbox line}

test flow-1.4 {missing report is refused} -body {
    flow::markers [case flow_drc_none.rpt]
} -returnCodes error -match glob -result {*flow_drc_none.rpt: missing}

test flow-1.5 {unknown line is refused} -body {
    flow::markers [case flow_timing_slow.rpt]
} -returnCodes error -match glob -result {*:1: unparsed line 'OpenROAD*}

test flow-1.6 {report and router count agree} -body {
    list [flow::violations [case flow_drc_clean.rpt] [case flow_route_clean.json]] \
        [flow::violations [case flow_drc_three.rpt] [case flow_route_three.json]]
} -result {0 3}

test flow-1.7 {report and router count disagree} -body {
    flow::violations [case flow_drc_three.rpt] [case flow_route_clean.json]
} -returnCodes error -match glob -result {*holds 3 markers*counts 0}

test flow-1.8 {metric by its whole name, not an iteration's} -body {
    list [flow::metric [case flow_route_clean.json] detailedroute__route__drc_errors] \
        [flow::metric [case flow_route_clean.json] detailedroute__route__drc_errors__iter:0]
} -result {0 37}

test flow-1.9 {missing metric is refused} -body {
    flow::metric [case flow_route_clean.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*no metric finish__timing__setup__ws}

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
test flow-2.1 {slacks read from a timing report} -body {
    flow::slacks [case flow_timing_slow.rpt]
} -result {max 5.0010 min 0.1935}

test flow-2.2 {worst taken whichever corner comes first} -body {
    set slow [flow::slacks [case flow_timing_slow.rpt]]
    set fast [flow::slacks [case flow_timing_fast.rpt]]
    list [flow::worst [list $slow $fast] max] [flow::worst [list $fast $slow] max] \
        [flow::worst [list $slow $fast] min] [flow::worst [list $fast $slow] min]
} -result {5.0010 5.0010 0.1091 0.1091}

test flow-2.3 {negative slack kept negative, in both orders} -body {
    set negative [flow::slacks [case flow_timing_negative.rpt]]
    set fast [flow::slacks [case flow_timing_fast.rpt]]
    list [flow::worst [list $negative $fast] max] [flow::worst [list $fast $negative] max] \
        [flow::worst [list $negative $fast] min]
} -result {-0.0420 -0.0420 0.1091}

test flow-2.4 {slack that is no number is refused} -body {
    flow::slacks [case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*'INF' is not a number}

test flow-2.5 {missing timing report is refused} -body {
    flow::slacks [case flow_timing_none.rpt]
} -returnCodes error -match glob -result {*flow_timing_none.rpt: missing}

test flow-2.6 {report without slack lines is refused} -body {
    flow::slacks [case flow_drc_three.rpt]
} -returnCodes error -match glob -result {*no worst slack max}

test flow-2.7 {no corner gives no worst slack} -body {
    flow::worst {} max
} -returnCodes error -result {no corner to take the worst slack from}

# ----------------------------------------------------------------------------
# Flow variables
# ----------------------------------------------------------------------------
test flow-3.1 {variable as print-NAME gives it} -body {
    flow::variable "SLOW_LIB_FILES: /kit/slow.lib \nFAST_LIB_FILES: /kit/fast.lib" FAST_LIB_FILES
} -result /kit/fast.lib

test flow-3.2 {empty variable is refused} -body {
    flow::variable "SLOW_LIB_FILES: " SLOW_LIB_FILES
} -returnCodes error -result {the flow gives no value for SLOW_LIB_FILES}

cleanupTests
