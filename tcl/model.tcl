# ----------------------------------------------------------------------------
# model.tcl   channel model parameters and agreement
# ----------------------------------------------------------------------------

namespace eval model {
    namespace export results worst calibrate wraps table
}

# Results of the model testbench, one "count code trim width latency" a
# line, as a dict {count code trim width} -> latency in ns
proc model::results {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 5} {
            error "model results: unread line '$line'"
        }
        foreach field [lrange $line 0 3] {
            if {![string is integer -strict $field]} {
                error "model results: unread line '$line'"
            }
        }
        if {![string is double -strict [lindex $line 4]]} {
            error "model results: unread line '$line'"
        }
        set key [lrange $line 0 3]
        if {[dict exists $table $key]} {
            error "model results: case '$key' twice"
        }
        dict set table $key [lindex $line 4]
    }
    if {[dict size $table] == 0} {
        error "model results: $path holds no result"
    }
    return $table
}

# Largest |model - transistors| in LSB over cases {code trim}, with the
# signed difference, code and trim where it occurs. Both tables are dicts
# keyed by {code trim}; a case missing from either is an error.
proc model::worst {measured modelled lsb} {
    set worst {}
    dict for {case latency} $measured {
        if {![dict exists $modelled $case]} {
            error "agreement: no model result for code and trim $case"
        }
        set difference [expr {([dict get $modelled $case] - $latency) / $lsb}]
        if {$worst eq "" || abs($difference) > abs([dict get $worst difference])} {
            lassign $case code trim
            set worst [dict create error [expr {abs($difference)}] \
                difference $difference code $code trim $trim]
        }
    }
    if {$worst eq ""} {
        error "agreement: no case"
    }
    if {[dict size $modelled] != [dict size $measured]} {
        error "agreement: [dict size $modelled] model results for [dict size $measured] cases"
    }
    return $worst
}

# Trim law from the block runs. tvd16: the 32 delays at trim 16 (ns); top0
# and topSpan: the code-0 delay and the span at trim 31 (ns); bias: the 32
# bias currents (uA). The starving current is the bias current plus the
# offset that gives the span ratio of trims 31 and 16, and a the fixed part
# of the delay from code 0 at both trims.
proc model::calibrate {tvd16 top0 topSpan bias {middle 16}} {
    if {[llength $tvd16] != 32 || [llength $bias] != 32} {
        error "calibrate: [llength $tvd16] delays and [llength $bias] currents, 32 each expected"
    }
    set span16 [expr {[lindex $tvd16 31] - [lindex $tvd16 0]}]
    if {$span16 <= 0 || $topSpan <= 0} {
        error "calibrate: span not positive ($span16 ns at trim $middle, $topSpan ns at trim 31)"
    }
    set gain [expr {$topSpan / $span16}]
    if {$gain >= 1.0} {
        error "calibrate: span at trim 31 is not shorter than at trim $middle"
    }
    set offset [expr {($gain * [lindex $bias 31] - [lindex $bias $middle]) / (1.0 - $gain)}]
    set a [expr {($top0 - $gain * [lindex $tvd16 0]) / (1.0 - $gain)}]
    set istv [lmap current $bias {expr {$current + $offset}}]
    return [dict create gain31 $gain offset $offset a $a istv $istv]
}

# Wrap steps in LSB, code 0 of count N + 1 less code 31 of count N, from
# a dict {count code} -> firing time in ns
proc model::wraps {law lsb} {
    set counts [lsort -integer -unique [lmap key [dict keys $law] {lindex $key 0}]]
    set steps {}
    foreach count [lrange $counts 0 end-1] {
        set next [expr {$count + 1}]
        foreach key [list [list $count 31] [list $next 0]] {
            if {![dict exists $law $key]} {
                error "wraps: no firing at count and code $key"
            }
        }
        lappend steps [expr {([dict get $law [list $next 0]]
            - [dict get $law [list $count 31]]) / $lsb}]
    }
    if {[llength $steps] == 0} {
        error "wraps: fewer than two counts"
    }
    return $steps
}

# SystemVerilog function holding a table
proc model::table {name argument values format} {
    set lines [list "function automatic real ${name}(input int ${argument});" \
        "  case ($argument)"]
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "table $name: '$value' is not a number"
        }
        lappend lines [format "    %2d: return %s;" $index [format $format $value]]
        incr index
    }
    lappend lines "    default: return 0.0;" "  endcase" "endfunction"
    return [join $lines \n]
}
