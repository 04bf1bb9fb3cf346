# ----------------------------------------------------------------------------
# flow.tcl   router markers and worst slack from flow reports
# ----------------------------------------------------------------------------

namespace eval flow {
    namespace export markers metric violations slacks worst variable
}

proc flow::Read {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Decimal numbers only, so that INF, NaN or hex never pass as a figure
proc flow::Number {text path} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$path: '$text' is not a number"
    }
    return $text
}

# Detailed router markers
# A marker is a "violation type" line, then srcs or comment lines, then its
# bbox line. An empty report is a clean route. Any other line is refused,
# so that a changed format never reads as zero.
proc flow::markers {path} {
    set count 0
    set open 0
    set number 0
    foreach line [split [Read $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "$path:$number: marker without a bbox line"
            }
            set open 1
        } elseif {[regexp {^\s+(srcs|comment):} $line]} {
            if {!$open} {
                error "$path:$number: '$line' outside a marker"
            }
        } elseif {[regexp {^\s+bbox = \([-0-9., ]+\) - \([-0-9., ]+\) on Layer \S+$} $line]} {
            if {!$open} {
                error "$path:$number: bbox outside a marker"
            }
            set open 0
            incr count
        } else {
            error "$path:$number: unparsed line '$line'"
        }
    }
    if {$open} {
        error "$path: last marker without a bbox line"
    }
    return $count
}

# One value of a metrics file, as the flow writes it ("name": value)
proc flow::metric {path name} {
    set text [Read $path]
    set pattern "\"[string map {. \\.} $name]\"\\s*:\\s*(\[^,\\s\}\]+)"
    set values [regexp -all -inline $pattern $text]
    if {[llength $values] == 0} {
        error "$path: no metric $name"
    }
    if {[llength $values] > 2} {
        error "$path: metric $name given more than once"
    }
    return [Number [lindex $values 1] $path]
}

# Markers of the routed design
# The report and the router's own count must agree.
proc flow::violations {reportPath metricsPath} {
    set count [markers $reportPath]
    set metric [metric $metricsPath detailedroute__route__drc_errors]
    if {![string is integer -strict $metric] || $metric != $count} {
        error "$reportPath holds $count markers, $metricsPath counts $metric"
    }
    return $count
}

# Worst slacks printed by report_worst_slack
# The result is a dict of max (setup, recovery) and min (hold, removal).
proc flow::slacks {path} {
    set text [Read $path]
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^worst slack (\S+)\s*(.*)$} $line -> side value]} {
            continue
        }
        if {$side ni {max min}} {
            error "$path: unknown side in '$line'"
        }
        if {[dict exists $found $side]} {
            error "$path: worst slack $side given twice"
        }
        dict set found $side [Number [string trim $value] $path]
    }
    foreach side {max min} {
        if {![dict exists $found $side]} {
            error "$path: no worst slack $side"
        }
    }
    return $found
}

# Worst of one side over several corners' dicts
proc flow::worst {reports side} {
    if {[llength $reports] == 0} {
        error "no corner to take the worst slack from"
    }
    set result {}
    foreach report $reports {
        set value [dict get $report $side]
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}

# One variable as the flow's print-NAME target prints it ("NAME: value")
proc flow::variable {text name} {
    if {![regexp -line "^[string map {. \\.} $name]: (.*)\$" $text -> value]
            || [string trim $value] eq ""} {
        error "the flow gives no value for $name"
    }
    return [string trim $value]
}
