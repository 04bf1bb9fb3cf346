# ----------------------------------------------------------------------------
# trim.tcl   span trim search, firing times, operating point guess
# ----------------------------------------------------------------------------

namespace eval trim {
    namespace export search measured logline firing chainoffset nodeset
}

# Search of the trim code against the target span. The span must fall as
# the code rises. spanCommand is called with a code and returns the span
# there; each code is evaluated at most once. The result is a dict: code
# span error (span - target) pre_code pre_span clamp (none, low or high)
# and spans (every code evaluated). Without -start the search is a binary
# one. With -start it takes the middle code, then walks from the code given
# to the last code whose span is still above the target, which is the code
# that the binary search finds, in fewer steps when the start is close.
proc trim::search {spanCommand target args} {
    set options [dict merge {-bits 5} $args]
    set bits [dict get $options -bits]
    set top [expr {(1 << $bits) - 1}]
    set middle [expr {1 << ($bits - 1)}]
    set spans [dict create]

    if {[dict exists $options -start]} {
        # walk from the start
        set start [dict get $options -start]
        if {![string is integer -strict $start]} {
            error "trim: start code '$start' is not a whole number"
        }
        Span $spanCommand $middle spans
        set code [expr {min(max($start, 0), $top)}]
        if {[Span $spanCommand $code spans] > $target} {
            while {$code < $top && [Span $spanCommand [expr {$code + 1}] spans] > $target} {
                incr code
            }
        } else {
            while {$code > 0 && [Span $spanCommand $code spans] <= $target} {
                incr code -1
            }
        }
    } else {
        # successive approximation
        set code 0
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set trial [expr {$code | (1 << $bit)}]
            if {[Span $spanCommand $trial spans] > $target} {
                set code $trial
            }
        }
    }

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

# Search result with the spans at its pre code and chosen code replaced by
# spans measured otherwise (launch to out in the whole deck, in ns), and the
# error taken again on the latter
proc trim::measured {result preSpan span target} {
    foreach {name value} [list "span before trim" $preSpan "span after trim" $span] {
        if {![string is double -strict $value]} {
            error "trim: $name is '$value', not a number"
        }
    }
    return [dict merge $result [dict create \
        pre_span [expr {double($preSpan)}] \
        span     [expr {double($span)}] \
        error    [expr {$span - $target}]]]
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

# Firing times of a vernier sweep, launch to out in ns, from the dout delay
# of every code and the out delays of the first and last codes. Each code
# fires after its dout delay plus the chain delay (out - dout) on the line
# through those of the first and last codes, so the two ends keep their out
# delays.
proc trim::firing {douts first last} {
    set count [llength $douts]
    if {$count < 2} {
        error "trim: $count dout delays, at least 2 needed"
    }
    foreach dout $douts {
        if {![string is double -strict $dout]} {
            error "trim: dout delay '$dout' is not a number"
        }
    }
    foreach out [list $first $last] {
        if {![string is double -strict $out]} {
            error "trim: out delay '$out' is not a number"
        }
    }

    set top   [expr {$count - 1}]
    set start [expr {$first - [lindex $douts 0]}]
    set slope [expr {($last - [lindex $douts $top] - $start) / double($top)}]
    set times {}
    for {set code 0} {$code < $count} {incr code} {
        lappend times [expr {[lindex $douts $code] + $start + $slope * $code}]
    }
    lset times 0 [expr {double($first)}]
    lset times $top [expr {double($last)}]
    return $times
}

# Chain delay of one code less the line through those of code 0 and the
# last code, sign kept, in ns. runs is a dict of code and {out dout} from
# runs to out, holding the three codes.
proc trim::chainoffset {runs code last} {
    if {![string is integer -strict $code] || ![string is integer -strict $last]
            || $code <= 0 || $code >= $last} {
        error "trim: code '$code' is not between 0 and the last code '$last'"
    }
    set chains {}
    foreach known [list 0 $code $last] {
        if {![dict exists $runs $known]} {
            error "trim: code $known has no run to out"
        }
        set pair [dict get $runs $known]
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "trim: code $known has '$pair', not an out and a dout delay"
        }
        lappend chains [expr {[lindex $pair 0] - [lindex $pair 1]}]
    }
    lassign $chains first middle final
    return [expr {$middle - $first - ($final - $first) * $code / double($last)}]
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
