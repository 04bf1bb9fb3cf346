# ----------------------------------------------------------------------------
# linearity.test   span, DNL, worst value and monotonicity
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl linearity.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Ideal line of 32 codes, 312.5 ps a step after 2 ns
proc ideal {} {
    set delays {}
    for {set code 0} {$code < 32} {incr code} {
        lappend delays [expr {2.0 + 0.3125 * $code}]
    }
    return $delays
}

# ----------------------------------------------------------------------------
# Span and DNL
# ----------------------------------------------------------------------------
test linearity-1.1 {span of the ideal line} -body {
    near [linearity::span [ideal]] 9.6875
} -result 1

test linearity-1.2 {ideal line has zero DNL} -body {
    near [linearity::worst [linearity::dnl [ideal]]] 0.0
} -result 1

test linearity-1.3 {one long step, DNL against the end-point step} -body {
    # Step 10 to 11 is 0.5 LSB long; the end-point step grows by 0.5/31.
    set delays [ideal]
    for {set code 11} {$code < 32} {incr code} {
        lset delays $code [expr {[lindex $delays $code] + 0.15625}]
    }
    set step [expr {(9.6875 + 0.15625) / 31.0}]
    set dnl [linearity::dnl $delays]
    list [near [lindex $dnl 10] [expr {0.46875 / $step - 1.0}]] \
         [near [lindex $dnl 0] [expr {0.3125 / $step - 1.0}]] [llength $dnl]
} -result {1 1 31}

test linearity-1.4 {zero span fails} -body {
    linearity::dnl {1.0 1.2 1.0}
} -returnCodes error -match glob -result {*span 0.0 is not positive*}

test linearity-1.5 {negative span fails} -body {
    linearity::dnl {2.0 1.5 1.0}
} -returnCodes error -match glob -result {*span -1.0 is not positive*}

test linearity-1.6 {non-number fails} -body {
    linearity::span {1.0 nan? 2.0}
} -returnCodes error -match glob -result {*not a number}

# ----------------------------------------------------------------------------
# Worst value, either order, either sign
# ----------------------------------------------------------------------------
test linearity-2.1 {worst positive after a smaller negative} -body {
    linearity::worst {0.01 -0.2 0.05 0.3 -0.1}
} -result 0.3

test linearity-2.2 {worst positive before a smaller negative} -body {
    linearity::worst {0.3 0.01 -0.2 0.05 -0.1}
} -result 0.3

test linearity-2.3 {worst negative after a smaller positive} -body {
    linearity::worst {0.01 0.2 -0.05 -0.4 0.1}
} -result -0.4

test linearity-2.4 {worst negative first} -body {
    linearity::worst {-0.4 0.01 0.2 -0.05 0.1}
} -result -0.4

test linearity-2.5 {worst DNL found from delays, both orders} -body {
    # A short step early and a long step late, then mirrored.
    set early [ideal]
    lset early 3 [expr {[lindex $early 3] - 0.2}]
    set late [ideal]
    lset late 28 [expr {[lindex $late 28] + 0.2}]
    set first  [linearity::worst [linearity::dnl $early]]
    set second [linearity::worst [linearity::dnl $late]]
    list [expr {$first < -0.6 && $first > -0.7}] [expr {$second > 0.6 && $second < 0.7}]
} -result {1 1}

test linearity-2.6 {no values fails} -body {
    linearity::worst {}
} -returnCodes error -result {linearity: no values}

# ----------------------------------------------------------------------------
# Monotonicity
# ----------------------------------------------------------------------------
test linearity-3.1 {ideal line is monotonic} -body {
    linearity::monotonic [ideal]
} -result 1

test linearity-3.2 {one backward step is caught} -body {
    set delays [ideal]
    lset delays 16 [expr {[lindex $delays 15] - 0.01}]
    linearity::monotonic $delays
} -result 0

test linearity-3.3 {a flat step is not monotonic} -body {
    set delays [ideal]
    lset delays 1 [lindex $delays 0]
    linearity::monotonic $delays
} -result 0

cleanupTests
