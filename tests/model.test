# ----------------------------------------------------------------------------
# model.test   model parameters and agreement on known numbers
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
set cases [file join $root tests cases]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Delay element of known law
# t(code, trim) = a + C(code) dV / (I(trim) + offset), with the bias current
# of the mirror, 10 uA (56 + trim) / 30, a unit of 7.5 fC and 0.5 ns of
# fixed delay, so the calibration must give back a and the offset.
proc bias {} {
    lmap trim [lsearch -all [lrepeat 32 x] x] {expr {10.0 * (56 + $trim) / 30.0}}
}
proc delay {code trim a offset} {
    set current [expr {[lindex [bias] $trim] + $offset}]
    expr {$a + 7.5 * (8 + $code) / $current}
}
proc calibrated {a offset} {
    set tvd16 [lmap code [lsearch -all [lrepeat 32 x] x] {delay $code 16 $a $offset}]
    set top0 [delay 0 31 $a $offset]
    set topSpan [expr {[delay 31 31 $a $offset] - $top0}]
    model::calibrate $tvd16 $top0 $topSpan [bias]
}

# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------
test model-1.1 {fixed delay and current offset come back} -body {
    set result [calibrated 0.5 0.6]
    list [near [dict get $result a] 0.5] [near [dict get $result offset] 0.6] \
        [near [lindex [dict get $result istv] 0] [expr {10.0 * 56 / 30 + 0.6}]]
} -result {1 1 1}

test model-1.2 {twice the offset is told apart} -body {
    set result [calibrated 0.5 1.2]
    list [near [dict get $result offset] 1.2] [near [dict get $result a] 0.5]
} -result {1 1}

test model-1.3 {no offset gives the plain mirror ratio} -body {
    set result [calibrated 0.3 0.0]
    list [near [dict get $result offset] 0.0] \
        [near [dict get $result gain31] [expr {72.0 / 87.0}]]
} -result {1 1}

test model-1.4 {a span that grows with the trim is refused} -body {
    set tvd16 [lmap code [lsearch -all [lrepeat 32 x] x] {expr {3.0 + 0.3 * $code}}]
    model::calibrate $tvd16 2.5 10.0 [bias]
} -returnCodes error -match glob -result {*not shorter*}

test model-1.5 {a short table is refused} -body {
    model::calibrate {3.0 3.3} 2.5 7.0 [bias]
} -returnCodes error -match glob -result {*32 each*}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
test model-2.1 {largest difference in LSB, with its code and trim} -body {
    set measured [dict create {0 16} 5.0 {31 16} 15.0 {31 0} 18.0]
    set modelled [dict create {0 16} 5.01 {31 16} 14.9 {31 0} 18.05]
    set worst [model::worst $measured $modelled 0.3125]
    list [near [dict get $worst error] 0.32] [near [dict get $worst difference] -0.32] \
        [dict get $worst code] [dict get $worst trim]
} -result {1 1 31 16}

test model-2.2 {the worst is found in either order} -body {
    set measured [dict create {31 0} 18.0 {0 16} 5.0]
    set first  [model::worst $measured [dict create {31 0} 18.2 {0 16} 5.1] 0.3125]
    set second [model::worst $measured [dict create {31 0} 18.1 {0 16} 5.2] 0.3125]
    list [dict get $first code] [dict get $second code]
} -result {31 0}

test model-2.3 {a model result missing for a case fails} -body {
    model::worst [dict create {0 16} 5.0 {31 16} 15.0] [dict create {0 16} 5.0] 0.3125
} -returnCodes error -match glob -result {*no model result*}

# ----------------------------------------------------------------------------
# Results and law
# ----------------------------------------------------------------------------
test model-3.1 {results file read} -body {
    set table [model::results [file join $cases model_results.txt]]
    list [dict size $table] [dict get $table {2 31 0 0}]
} -result {3 18.3160}

test model-3.2 {garbled results file fails} -body {
    model::results [file join $cases model_results_garbled.txt]
} -returnCodes error -match glob -result {*unread line*}

test model-3.3 {missing results file fails} -body {
    model::results [file join $cases no_such_results.txt]
} -returnCodes error -match glob -result {*no such file*}

test model-3.4 {wrap step in LSB, signed} -body {
    set law [dict create {0 0} 5.0 {0 31} 14.6875 {1 0} 15.0 {1 31} 24.6875 {2 0} 25.3125]
    lmap step [model::wraps $law 0.3125] {format %.3f $step}
} -result {1.000 2.000}

test model-3.5 {wrap step without its code 31 fails} -body {
    model::wraps [dict create {0 0} 5.0 {1 0} 15.0] 0.3125
} -returnCodes error -match glob -result {*no firing*}

test model-3.6 {table function text} -body {
    set text [model::table wtv_width_ns width {50.0 57.75} %.3f]
    list [string match "*0: return 50.000;*" $text] [string match "*1: return 57.750;*" $text] \
        [string match "function automatic real wtv_width_ns(input int width);*" $text]
} -result {1 1 1}

test model-3.7 {a table value that is not a number fails} -body {
    model::table wtv_width_ns width {50.0 nan?} %.3f
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
