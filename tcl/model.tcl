# ----------------------------------------------------------------------------
# model.tcl   channel model parameters and agreement
# ----------------------------------------------------------------------------

namespace eval model {
    namespace export results worst calibrate wraps table limit past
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

# Whether a worst difference, as the bench prints it (five decimals), is
# past a maximum, so that a run stopped on it cannot meet the row
proc model::past {worst maximum} {
    foreach value [list $worst $maximum] {
        if {![string is double -strict $value]} {
            error "past: '$value' is not a number"
        }
    }
    return [expr {double([format %.5f $worst]) > $maximum}]
}

# Trim law from the block runs. tvd16: delays at trim 16 (ns) by code, with
# codes 0 and 31; top0 and topSpan: the code-0 delay and the span at trim
# 31 (ns); bias: bias currents (uA) by trim, with trims middle and 31. The
# starving current is the bias current plus the offset that gives the span
# ratio of trims 31 and 16, and a the fixed part of the delay from code 0
# at both trims. istv holds a starving current for each trim of bias.
proc model::calibrate {tvd16 top0 topSpan bias {middle 16}} {
    foreach {table name keys} [list $tvd16 delay {0 31} $bias "bias current" [list $middle 31]] {
        if {[catch {dict size $table}]} {
            error "calibrate: the ${name}s are not a table"
        }
        foreach key $keys {
            if {![dict exists $table $key]} {
                error "calibrate: no $name at $key"
            }
        }
    }
    set span16 [expr {[dict get $tvd16 31] - [dict get $tvd16 0]}]
    if {$span16 <= 0 || $topSpan <= 0} {
        error "calibrate: span not positive ($span16 ns at trim $middle, $topSpan ns at trim 31)"
    }
    set gain [expr {$topSpan / $span16}]
    if {$gain >= 1.0} {
        error "calibrate: span at trim 31 is not shorter than at trim $middle"
    }
    set offset [expr {($gain * [dict get $bias 31] - [dict get $bias $middle]) / (1.0 - $gain)}]
    set a [expr {($top0 - $gain * [dict get $tvd16 0]) / (1.0 - $gain)}]
    set istv [dict map {trim current} $bias {expr {$current + $offset}}]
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

# SystemVerilog function holding a table, from a dict index -> value in
# the order given; an index left out returns 0.0
proc model::table {name argument values format} {
    set lines [list "function automatic real ${name}(input int ${argument});" \
        "  case ($argument)"]
    dict for {index value} $values {
        if {![string is integer -strict $index] || $index < 0} {
            error "table $name: '$index' is not an index"
        }
        if {![string is double -strict $value]} {
            error "table $name: '$value' is not a number"
        }
        lappend lines [format "    %2d: return %s;" $index [format $format $value]]
    }
    lappend lines "    default: return 0.0;" "  endcase" "endfunction"
    return [join $lines \n]
}

# Bound (min or max) of a row of the specification in a limits file: the
# [[spec]] table whose name is row. Only tables, comments and one-line
# key = value entries are read; any other line fails.
proc model::limit {path row bound} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tables {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> kind]} {
            lappend tables [dict create kind $kind]
        } elseif {[regexp {^\[\s*[\w.]+\s*\]$} $line]} {
            lappend tables [dict create kind table]
        } elseif {[regexp {^(\w+)\s*=\s*(\S.*)$} $line -> key value]} {
            if {[llength $tables] == 0} {
                continue
            }
            set table [lindex $tables end]
            if {[dict exists $table $key]} {
                error "limits: $path line $number sets $key twice"
            }
            lset tables end [dict set table $key $value]
        } else {
            error "limits: $path line $number unread: '$line'"
        }
    }
    set found {}
    foreach table $tables {
        if {[dict get $table kind] eq "spec" && [dict exists $table name]
                && [regexp {^"([^"]*)"\s*(#.*)?$} [dict get $table name] -> name] && $name eq $row} {
            lappend found $table
        }
    }
    if {[llength $found] != 1} {
        error "limits: $path holds [llength $found] rows named $row, exactly 1 expected"
    }
    set table [lindex $found 0]
    if {![dict exists $table $bound]} {
        error "limits: row $row in $path has no $bound"
    }
    if {![regexp {^(\S+?)\s*(#.*)?$} [dict get $table $bound] -> value]
            || ![string is double -strict $value]} {
        error "limits: $bound of row $row in $path is not a number: [dict get $table $bound]"
    }
    return [expr {double($value)}]
}
