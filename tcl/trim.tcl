# ----------------------------------------------------------------------------
# trim.tcl   span trim search against the target span
# ----------------------------------------------------------------------------

namespace eval trim {
    namespace export search logline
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
