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
proc calibrated {a offset {codes {}} {trims {}}} {
    if {$codes eq ""} {
        set codes [lsearch -all [lrepeat 32 x] x]
    }
    if {$trims eq ""} {
        set trims [lsearch -all [lrepeat 32 x] x]
    }
    set tvd16 [dict create]
    foreach code $codes {
        dict set tvd16 $code [delay $code 16 $a $offset]
    }
    set currents [dict create]
    foreach trim $trims {
        dict set currents $trim [lindex [bias] $trim]
    }
    set top0 [delay 0 31 $a $offset]
    set topSpan [expr {[delay 31 31 $a $offset] - $top0}]
    model::calibrate $tvd16 $top0 $topSpan $currents
}

# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------
test model-1.1 {fixed delay and current offset come back} -body {
    set result [calibrated 0.5 0.6]
    list [near [dict get $result a] 0.5] [near [dict get $result offset] 0.6] \
        [near [dict get $result istv 0] [expr {10.0 * 56 / 30 + 0.6}]]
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
    model::calibrate {0 3.0 31 12.3} 2.5 10.0 {16 24.0 31 29.0}
} -returnCodes error -match glob -result {*not shorter*}

test model-1.5 {a delay table without code 31 is refused} -body {
    model::calibrate {0 3.0 1 3.3} 2.5 7.0 {16 24.0 31 29.0}
} -returnCodes error -match glob -result {*no delay at 31*}

test model-1.6 {a bias table without trim 31 is refused} -body {
    model::calibrate {0 3.0 31 12.3} 2.5 7.0 {16 24.0 30 28.7}
} -returnCodes error -match glob -result {*no bias current at 31*}

test model-1.7 {the end codes and two trims give the same law as full tables} -body {
    set full  [calibrated 0.5 0.6]
    set first [calibrated 0.5 0.6 {0 1 31} {16 31}]
    list [expr {[dict get $first a] == [dict get $full a]}] \
        [expr {[dict get $first offset] == [dict get $full offset]}] \
        [dict keys [dict get $first istv]] \
        [expr {[dict get $first istv 31] == [dict get $full istv 31]}]
} -result {1 1 {16 31} 1}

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

test model-2.4 {past the limit only as printed} -body {
    list [model::past 10.28392 0.25] [model::past 0.25001 0.25] [model::past 0.250004 0.25] \
        [model::past 0.13 0.25] [model::past 0.26 0.5]
} -result {1 1 0 0 0}

test model-2.5 {a worst that is not a number fails} -body {
    model::past nan? 0.25
} -returnCodes error -match glob -result {*not a number*}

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
    set text [model::table wtv_width_ns width {0 50.0 1 57.75} %.3f]
    list [string match "*0: return 50.000;*" $text] [string match "*1: return 57.750;*" $text] \
        [string match "function automatic real wtv_width_ns(input int width);*" $text]
} -result {1 1 1}

test model-3.7 {a table value that is not a number fails} -body {
    model::table wtv_width_ns width {0 50.0 1 nan?} %.3f
} -returnCodes error -match glob -result {*not a number*}

test model-3.8 {entries left out of a table fall to the default} -body {
    set text [model::table wtv_tvd16_ns code {0 3.6 31 13.0} %.4f]
    list [regexp -all -line {^\s+\d+: return} $text] [string match "*31: return 13.0000;*" $text] \
        [string match "* 1: return*" $text] [string match "*default: return 0.0;*" $text]
} -result {2 1 0 1}

test model-3.9 {a table index that is not a code fails} -body {
    model::table wtv_tvd16_ns code {0 3.6 x 13.0} %.4f
} -returnCodes error -match glob -result {*not an index*}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
test model-4.1 {each row gives its own bound, not the bench of its name} -body {
    set path [file join $cases model_limits.toml]
    list [model::limit $path model max] [model::limit $path iq max] \
        [model::limit $path array min]
} -result {0.25 150.0 0.0}

test model-4.2 {the project's own limits file is read} -body {
    set bound [model::limit [file join $root signoff channel.limits.toml] model max]
    expr {$bound > 0.0}
} -result 1

test model-4.3 {a row that is not there fails} -body {
    model::limit [file join $cases model_limits.toml] dnl max
} -returnCodes error -match glob -result {*0 rows named dnl*}

test model-4.4 {a bound that the row does not set fails} -body {
    model::limit [file join $cases model_limits.toml] model min
} -returnCodes error -match glob -result {*has no min*}

test model-4.5 {a bound that is not a number fails} -body {
    model::limit [file join $cases model_limits_garbled.toml] model max
} -returnCodes error -match glob -result {*not a number*}

test model-4.6 {two rows of one name fail} -body {
    model::limit [file join $cases model_limits_twice.toml] model max
} -returnCodes error -match glob -result {*2 rows named model*}

test model-4.7 {a line that is not read fails} -body {
    model::limit [file join $cases model_limits_unread.toml] model max
} -returnCodes error -match glob -result {*line 16 unread*}

test model-4.8 {a missing limits file fails} -body {
    model::limit [file join $cases no_such_limits.toml] model max
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
