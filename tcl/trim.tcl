# ----------------------------------------------------------------------------
# trim.tcl   span trim search, firing times, operating point guess
# ----------------------------------------------------------------------------

namespace eval trim {
    namespace export search logline firing nodeset
}

# Binary search of the trim code against the target span. The span must fall
# as the code rises. spanCommand is called with a code and returns the span
# there; each code is evaluated at most once. The result is a dict: code
# span error (span - target) pre_code pre_span clamp (none, low or high)
# and spans (every code evaluated).
proc trim::search {spanCommand target args} {
    set options [dict merge {-bits 5} $args]
    set bits [dict get $options -bits]
    set top [expr {(1 << $bits) - 1}]
    set spans [dict create]

    # successive approximation
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[Span $spanCommand $trial spans] > $target} {
            set code $trial
        }
    }
    set middle [expr {1 << ($bits - 1)}]

    # closer of the bracketing codes
    # The search never tries code 0, so it is evaluated here, and a target
    # outside the range lands on code 0 or the top code as a clamp.
    set best {}
    foreach candidate [list $code [expr {$code + 1}]] {
        if {$candidate > $top} {
            continue
        }
        set error [expr {[Span $spanCommand $candidate spans] - $target}]
        if {$best eq "" || abs($error) < abs($bestError)} {
            set best $candidate
            set bestError $error
        }
    }
    set clamp none
    if {$best == 0 && [dict get $spans 0] < $target} {
        set clamp low
    } elseif {$best == $top && [dict get $spans $top] > $target} {
        set clamp high
    }

    return [dict create \
        code     $best \
        span     [dict get $spans $best] \
        error    $bestError \
        pre_code $middle \
        pre_span [dict get $spans $middle] \
        clamp    $clamp \
        spans    $spans]
}

proc trim::Span {spanCommand code spansName} {
    upvar 1 $spansName spans
    if {![dict exists $spans $code]} {
        set span [uplevel #0 [list {*}$spanCommand $code]]
        if {![string is double -strict $span]} {
            error "trim: span of code $code is '$span', not a number"
        }
        dict set spans $code $span
    }
    return [dict get $spans $code]
}

# Log line of the error before and after trim, spans in ns
proc trim::logline {result target lsb} {
    set before [expr {([dict get $result pre_span] - $target) / $lsb}]
    set after  [expr {[dict get $result error] / $lsb}]
    set line [format "trim: before, code %d span %.4f ns error %+.3f LSB;\
        after, code %d span %.4f ns error %+.3f LSB" \
        [dict get $result pre_code] [dict get $result pre_span] $before \
        [dict get $result code] [dict get $result span] $after]
    switch -- [dict get $result clamp] {
        low  { append line "; clamped at code 0, span short of target" }
        high { append line "; clamped at the top code, span long of target" }
    }
    return $line
}

# Firing times of a vernier sweep, launch to out in ns. outs holds the out
# delay of each code that ran on to out and "" for the others, douts the
# dout delay of every code. Where out was not run, the chain delay
# (out - dout) is taken on the line through those of the first and last
# codes, which must both reach out. The result is a dict: times, and
# deviation, the largest chain delay of another code run to out less the
# line there, sign kept (0 when there is none).
proc trim::firing {outs douts} {
    set count [llength $douts]
    if {$count < 2 || [llength $outs] != $count} {
        error "trim: [llength $outs] out delays against $count dout delays"
    }
    foreach dout $douts {
        if {![string is double -strict $dout]} {
            error "trim: dout delay '$dout' is not a number"
        }
    }
    foreach out $outs {
        if {$out ne "" && ![string is double -strict $out]} {
            error "trim: out delay '$out' is not a number"
        }
    }
    set last [expr {$count - 1}]
    foreach code [list 0 $last] {
        if {[lindex $outs $code] eq ""} {
            error "trim: code $code has no out delay, so the chain delay has no line"
        }
    }

    set first [expr {[lindex $outs 0] - [lindex $douts 0]}]
    set slope [expr {([lindex $outs $last] - [lindex $douts $last] - $first) / double($last)}]
    set times {}
    set deviation 0.0
    for {set code 0} {$code < $count} {incr code} {
        set line [expr {$first + $slope * $code}]
        set out [lindex $outs $code]
        if {$out eq ""} {
            lappend times [expr {[lindex $douts $code] + $line}]
            continue
        }
        lappend times [expr {double($out)}]
        set offset [expr {$out - [lindex $douts $code] - $line}]
        if {abs($offset) > abs($deviation)} {
            set deviation $offset
        }
    }
    return [dict create times $times deviation $deviation]
}

# .nodeset lines from the "print all" listing of an operating point, one a
# node voltage ("name = value"). Branch currents and nodes inside a device
# (names holding #) and the names that match a glob pattern of skip are
# left out, and every other line of the listing is passed over.
proc trim::nodeset {listing skip} {
    set lines {}
    foreach line [split $listing \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[string first # $name] >= 0} {
            continue
        }
        set skipped 0
        foreach pattern $skip {
            if {[string match $pattern $name]} {
                set skipped 1
            }
        }
        if {$skipped} {
            continue
        }
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
            error "trim: operating point of $name is '$value', not a voltage"
        }
        lappend lines ".nodeset v($name)=$value"
    }
    if {[llength $lines] == 0} {
        error "trim: no node voltage in the operating point listing"
    }
    return [join $lines \n]
}
