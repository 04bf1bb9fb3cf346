# ----------------------------------------------------------------------------
# misfire.tcl   firing checks of the whole-channel deck
# ----------------------------------------------------------------------------

namespace eval misfire {
    namespace export pulses sort judge
    variable lsb    312.5e-12
    variable period 10e-9
}

# Output pulses as {rise fall peak}, from crossings of half the output swing.
# A pulse still high at the end of the run has fall {} and counts too.
proc misfire::pulses {times values threshold} {
    set pulses {}
    set after -Inf
    while {![catch {waveform::cross $times $values $threshold -edge rise -after $after} rise]} {
        if {[catch {waveform::cross $times $values $threshold -edge fall -after $rise} fall]} {
            set fall {}
        }
        set peak -Inf
        set stop [expr {$fall eq "" ? Inf : $fall}]
        foreach time $times value $values {
            if {$time >= $rise && $time <= $stop && $value > $peak} {
                set peak $value
            }
        }
        lappend pulses [list $rise $fall $peak]
        if {$fall eq ""} {
            break
        }
        set after $fall
    }
    return $pulses
}

# Pulses shared out over the passes, each to the last pass whose sampling
# edge it follows. Returns {found strays}: found holds a list of pulses a
# pass, and strays the pulses ahead of the first sampling edge.
proc misfire::sort {samples pulses} {
    set passes [llength $samples]
    set found [lrepeat $passes {}]
    set strays {}
    foreach pulse $pulses {
        set rise [lindex $pulse 0]
        set owner -1
        for {set index 0} {$index < $passes} {incr index} {
            if {$rise >= [lindex $samples $index]} {
                set owner $index
            }
        }
        if {$owner < 0} {
            lappend strays $pulse
        } else {
            lset found $owner [concat [lindex $found $owner] [list $pulse]]
        }
    }
    return [list $found $strays]
}

# Misfires of a run. loads: {count code} a pass; samples: the clock edge that
# samples each load's count; pulses: every output pulse of the run; swing:
# the driver supply; width: the expected pulse width. Returns a dict with the
# count and a line of findings a pass.
proc misfire::judge {loads samples pulses swing width} {
    variable lsb
    variable period
    if {[llength $loads] != [llength $samples]} {
        error "misfire: [llength $loads] loads against [llength $samples] sampling edges"
    }
    if {[llength $loads] == 0} {
        error "misfire: no loads"
    }

    # pulses of each pass, and strays ahead of the first
    set passes [llength $loads]
    set report [lrepeat $passes {}]
    lassign [sort $samples $pulses] found early
    set misfires [llength $early]
    set strays [lmap pulse $early {format "stray pulse at %.3f ns" [expr {[lindex $pulse 0] * 1e9}]}]

    # single, full and wide enough
    set position [lrepeat $passes {}]
    set bad [lrepeat $passes 0]
    for {set index 0} {$index < $passes} {incr index} {
        lassign [lindex $loads $index] count code
        set list [lindex $found $index]
        set problems {}
        if {[llength $list] != 1} {
            lappend problems "[llength $list] pulses"
        } else {
            lassign [lindex $list 0] rise fall peak
            set latency [expr {$rise - [lindex $samples $index]}]
            lset position $index [expr {$latency + $count * $period}]
            if {$peak < 0.9 * $swing} {
                lappend problems [format "peak %.3f V" $peak]
            }
            if {$fall eq ""} {
                lappend problems "no falling edge"
            } elseif {abs(($fall - $rise) - $width) > 0.25 * $width} {
                lappend problems [format "width %.2f ns" [expr {($fall - $rise) * 1e9}]]
            }
            if {$code == 0 && $latency >= 12e-9} {
                lappend problems [format "code-0 latency %.3f ns" [expr {$latency * 1e9}]]
            }
        }
        lset bad $index [expr {[llength $problems] > 0}]
        lset report $index [list $count $code $problems]
    }

    # vernier line through the code-0 and code-31 pulses of the lowest count
    set zero -1
    set full -1
    for {set index 0} {$index < $passes} {incr index} {
        lassign [lindex $loads $index] count code
        if {$code == 0 && $zero < 0} {
            set zero $index
        }
    }
    if {$zero >= 0} {
        set base [lindex $loads $zero 0]
        for {set index 0} {$index < $passes} {incr index} {
            if {[lindex $loads $index] eq [list $base 31]} {
                set full $index
            }
        }
    }
    set line {}
    if {$zero >= 0 && $full >= 0 && [lindex $position $zero] ne "" && [lindex $position $full] ne ""} {
        set step [expr {([lindex $position $full] - [lindex $position $zero]) / 31.0}]
        if {$step < 0.75 * $lsb || $step > 1.25 * $lsb} {
            lset bad $full 1
            lset report $full 2 end+1 [format "vernier step %.3f LSB" [expr {$step / $lsb}]]
        } else {
            set line [list [lindex $position $zero] $base $step]
        }
    }

    # every pulse on the line, where the loads give one
    for {set index 0} {$index < $passes} {incr index} {
        lassign [lindex $loads $index] count code
        set at [lindex $position $index]
        if {$at eq ""} {
            continue
        }
        if {$full < 0} {
            continue
        }
        if {$line eq ""} {
            lset bad $index 1
            lset report $index 2 end+1 "no vernier line to check against"
            continue
        }
        lassign $line origin base step
        set expected [expr {$origin + ($count - $base) * $period + $code * $step}]
        if {abs($at - $expected) > 0.5 * $lsb} {
            lset bad $index 1
            lset report $index 2 end+1 [format "%.3f LSB off the line" [expr {($at - $expected) / $lsb}]]
        }
        if {$code == 0 && $count != $base} {
            set coarse [expr {($at - $origin) / ($count - $base)}]
            if {abs($coarse - $period) > 0.1e-9} {
                lset bad $index 1
                lset report $index 2 end+1 [format "coarse step %.3f ns" [expr {$coarse * 1e9}]]
            }
        }
    }

    foreach flag $bad {
        incr misfires $flag
    }
    return [dict create misfires $misfires report $report strays $strays \
        positions $position]
}
