# ----------------------------------------------------------------------------
# trim.test   trim search on synthetic span tables
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

# Span tables
# Linear tables in ns, falling 0.1 ns a code, so every answer is known by
# hand. Each call is counted to show that no code is evaluated twice.
proc linearTable {start code} {
    global calls
    lappend calls $code
    return [expr {$start - 0.1 * $code}]
}

# Span against istv (56 + trim) units, as the bias mirror gives
proc mirrorTable {span16 code} {
    global calls
    lappend calls $code
    return [expr {$span16 * 72.0 / (56.0 + $code)}]
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run {command target} {
    global calls
    set calls {}
    trim::search $command $target
}

# ----------------------------------------------------------------------------
# Target inside the range
# ----------------------------------------------------------------------------
test trim-1.1 {lower bracketing code is closer} -body {
    # 12.0 - 0.1 c: code 23 gives 9.7 (+0.0125), code 24 gives 9.6 (-0.0875)
    set result [run {linearTable 12.0} 9.6875]
    list [dict get $result code] [near [dict get $result error] 0.0125] \
        [dict get $result clamp]
} -result {23 1 none}

test trim-1.2 {upper bracketing code is closer} -body {
    # code 23 gives 9.7 (+0.07), code 24 gives 9.6 (-0.03)
    set result [run {linearTable 12.0} 9.63]
    list [dict get $result code] [near [dict get $result error] -0.03]
} -result {24 1}

test trim-1.3 {span before trim is taken at code 16} -body {
    set result [run {linearTable 12.0} 9.6875]
    list [dict get $result pre_code] [near [dict get $result pre_span] 10.4]
} -result {16 1}

test trim-1.4 {no code evaluated twice, at most seven} -body {
    run {linearTable 12.0} 9.6875
    list [expr {[llength $calls] <= 7}] \
        [expr {[llength [lsort -unique $calls]] == [llength $calls]}] [lindex $calls 0]
} -result {1 1 16}

test trim-1.5 {mirror table, closest code found} -body {
    # 11.0 ns at 16: 72 * 11 / 9.6875 - 56 = 25.75, so 25 or 26
    set result [run {mirrorTable 11.0} 9.6875]
    set best {}
    for {set code 0} {$code < 32} {incr code} {
        set error [expr {abs(11.0 * 72.0 / (56.0 + $code) - 9.6875)}]
        if {$best eq "" || $error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    list [dict get $result code] $best
} -result {26 26}

test trim-1.6 {answer between codes 0 and 1} -body {
    # 9.74 - 0.1 c: code 0 gives 9.74 (+0.0525), code 1 gives 9.64 (-0.0475)
    set result [run {linearTable 9.74} 9.6875]
    list [dict get $result code] [near [dict get $result error] -0.0475] \
        [expr {0 in $calls}] [dict get $result clamp]
} -result {1 1 1 none}

test trim-1.7 {answer at code 0 inside the range} -body {
    # code 0 gives 9.72 (+0.0325), code 1 gives 9.62 (-0.0675)
    set result [run {linearTable 9.72} 9.6875]
    list [dict get $result code] [near [dict get $result error] 0.0325] \
        [dict get $result clamp]
} -result {0 1 none}

# ----------------------------------------------------------------------------
# Target outside the range
# ----------------------------------------------------------------------------
test trim-2.1 {target below the range clamps at code 31} -body {
    # 15.0 - 0.1 c: code 31 gives 11.9, still 2.2125 ns long
    set result [run {linearTable 15.0} 9.6875]
    list [dict get $result code] [near [dict get $result error] 2.2125] \
        [dict get $result clamp] [expr {31 in $calls}]
} -result {31 1 high 1}

test trim-2.2 {target above the range clamps at code 0} -body {
    # 9.0 - 0.1 c: code 0 gives 9.0, still 0.6875 ns short
    set result [run {linearTable 9.0} 9.6875]
    list [dict get $result code] [near [dict get $result error] -0.6875] \
        [dict get $result clamp] [expr {0 in $calls}]
} -result {0 1 low 1}

test trim-2.3 {clamp at code 31 with the mirror table} -body {
    set result [run {mirrorTable 14.0} 9.6875]
    list [dict get $result code] [near [dict get $result span] [expr {14.0 * 72 / 87.0}]] \
        [dict get $result clamp]
} -result {31 1 high}

# ----------------------------------------------------------------------------
# Log line and failures
# ----------------------------------------------------------------------------
test trim-3.1 {log line gives the error before and after} -body {
    trim::logline [run {linearTable 12.0} 9.6875] 9.6875 0.3125
} -result {trim: before, code 16 span 10.4000 ns error +2.280 LSB; after, code 23 span 9.7000 ns error +0.040 LSB}

test trim-3.2 {log line names a clamp} -body {
    trim::logline [run {linearTable 9.0} 9.6875] 9.6875 0.3125
} -match glob -result {*after, code 0 span 9.0000 ns error -2.200 LSB; clamped at code 0*}

test trim-3.3 {a span that is not a number fails} -body {
    trim::search {string cat none} 9.6875
} -returnCodes error -result {trim: span of code 16 is 'none16', not a number}

test trim-3.4 {an error in the span command is passed on} -body {
    trim::search {error "simulation failed at"} 9.6875
} -returnCodes error -result {simulation failed at}

cleanupTests
