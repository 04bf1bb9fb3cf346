# ----------------------------------------------------------------------------
# linearity.tcl   span, end-point DNL and monotonicity of a delay line
# ----------------------------------------------------------------------------

namespace eval linearity {
    namespace export span steps dnl worst monotonic
}

proc linearity::Check {delays} {
    if {[llength $delays] < 2} {
        error "linearity: [llength $delays] delays, at least 2 needed"
    }
    foreach delay $delays {
        if {![string is double -strict $delay]} {
            error "linearity: delay '$delay' is not a number"
        }
    }
}

# Last code against first
proc linearity::span {delays} {
    Check $delays
    return [expr {[lindex $delays end] - [lindex $delays 0]}]
}

proc linearity::steps {delays} {
    Check $delays
    set result {}
    foreach previous [lrange $delays 0 end-1] next [lrange $delays 1 end] {
        lappend result [expr {$next - $previous}]
    }
    return $result
}

# DNL of every step against the end-point step (t_last - t_first) / (n - 1),
# in units of that step
proc linearity::dnl {delays} {
    set span [span $delays]
    if {$span <= 0} {
        error "linearity: span $span is not positive, no end-point step"
    }
    set step [expr {$span / double([llength $delays] - 1)}]
    set result {}
    foreach delta [steps $delays] {
        lappend result [expr {$delta / $step - 1.0}]
    }
    return $result
}

# Value of largest magnitude, sign kept
proc linearity::worst {values} {
    if {[llength $values] == 0} {
        error "linearity: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# 1 when every step is positive
proc linearity::monotonic {delays} {
    foreach delta [steps $delays] {
        if {$delta <= 0} {
            return 0
        }
    }
    return 1
}
