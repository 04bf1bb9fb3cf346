# ----------------------------------------------------------------------------
# firing.tcl   loads, sampling edges and firing times of a channel run
# ----------------------------------------------------------------------------

namespace eval firing {
    namespace export loads code samples measure
    variable lsb    312.5e-12
    variable period 10e-9
}

# Loads from text such as "3,10 7,31", as {count code} pairs. Counts are 0 to
# 255 coarse periods and codes 0 to 31 vernier steps; anything else fails.
proc firing::loads {text} {
    set loads {}
    foreach entry [regexp -all -inline {\S+} $text] {
        if {![regexp {^([0-9]+),([0-9]+)$} $entry -> count code]} {
            error "load '$entry' is not count,code (for example 3,10)"
        }
        scan $count %d count
        scan $code %d code
        if {$count > 255} {
            error "load '$entry': count $count is over 255"
        }
        if {$code > 31} {
            error "load '$entry': code $code is over 31"
        }
        lappend loads [list $count $code]
    }
    if {[llength $loads] == 0} {
        error "no load given"
    }
    return $loads
}

# A static code (trim, width) from text, 0 to top
proc firing::code {name text top} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$name '$text' is not a whole number from 0 to $top"
    }
    scan $text %d value
    if {$value > $top} {
        error "$name $value is over $top"
    }
    return $value
}

# Sampling edges: for each rising edge of mark, the last rising clock edge at
# or before it, which must lie within one nanosecond.
proc firing::samples {times clock mark threshold} {
    if {[llength $clock] != [llength $times] || [llength $mark] != [llength $times]} {
        error "[llength $times] times against [llength $clock] clock and [llength $mark] mark values"
    }
    set samples {}
    set after -Inf
    while {![catch {waveform::cross $times $mark $threshold -edge rise -after $after} markTime]} {
        set edge -Inf
        set nth 1
        while {![catch {waveform::cross $times $clock $threshold -edge rise -nth $nth} time]} {
            if {$time > $markTime} {
                break
            }
            set edge $time
            incr nth
        }
        if {$markTime - $edge > 1e-9} {
            error [format "no clock edge under the mark at %.3f ns" [expr {$markTime * 1e9}]]
        }
        lappend samples $edge
        set after $markTime
    }
    if {[llength $samples] == 0} {
        error "no sampling edge: the mark never rises"
    }
    return $samples
}

# Firing times of a run against the ideal scale T0 + N x 10 ns + code x LSB.
# loads: {count code} a pass; samples: the clock edge that samples each
# pass's count; pulses: {rise fall peak} from misfire::pulses; swing: the
# driver supply. T0 is the latency of the first code-0 load. Returns a dict
# with t0, reference (its index), strays (pulses ahead of the first pass)
# and rows, one dict a pass: count code latency time expected error width
# problems (times in s, error in LSB, {} where the pass has no single pulse).
proc firing::measure {loads samples pulses swing} {
    variable lsb
    variable period
    if {[llength $loads] == 0} {
        error "no loads"
    }
    if {[llength $loads] != [llength $samples]} {
        error "[llength $loads] loads against [llength $samples] sampling edges"
    }

    # pulses of each pass
    set passes [llength $loads]
    lassign [misfire::sort $samples $pulses] found strays

    # latency and width of each pass
    set latencies {}
    set widths {}
    set problems {}
    foreach list $found sample $samples {
        set latency {}
        set width {}
        set problem {}
        if {[llength $list] != 1} {
            lappend problem "[llength $list] pulses"
        } else {
            lassign [lindex $list 0] rise fall peak
            set latency [expr {$rise - $sample}]
            if {$fall eq ""} {
                lappend problem "no falling edge"
            } else {
                set width [expr {$fall - $rise}]
            }
            if {$peak < 0.9 * $swing} {
                lappend problem [format "peak %.3f V" $peak]
            }
        }
        lappend latencies $latency
        lappend widths $width
        lappend problems $problem
    }

    # code-0 reference
    set reference -1
    for {set index 0} {$index < $passes} {incr index} {
        if {[lindex $loads $index 1] == 0} {
            set reference $index
            break
        }
    }
    if {$reference < 0} {
        error "no code-0 load, so the run has no T0"
    }
    set t0 [lindex $latencies $reference]
    if {$t0 eq ""} {
        lassign [lindex $loads $reference] count code
        error "the code-0 load ($count, 0) gave [lindex $problems $reference 0], so the run has no T0"
    }

    # against the ideal scale
    set rows {}
    foreach load $loads latency $latencies width $widths problem $problems {
        lassign $load count code
        set expected [expr {$t0 + $count * $period + $code * $lsb}]
        set time {}
        set error {}
        if {$latency ne ""} {
            set time [expr {$latency + $count * $period}]
            set error [expr {($time - $expected) / $lsb}]
        }
        lappend rows [dict create count $count code $code latency $latency \
            time $time expected $expected error $error width $width problems $problem]
    }
    return [dict create t0 $t0 reference $reference strays $strays rows $rows]
}
