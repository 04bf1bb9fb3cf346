# ----------------------------------------------------------------------------
# waveform.tcl   threshold crossings, edge times and delays
# ----------------------------------------------------------------------------

namespace eval waveform {
    namespace export cross edge delay
}

# Time of the nth crossing of threshold (rise, fall or either) after a time,
# by linear interpolation between samples. A missing crossing is an error.
proc waveform::cross {times values threshold args} {
    set options [dict merge {-edge rise -nth 1 -after -Inf} $args]
    set edge  [dict get $options -edge]
    set nth   [dict get $options -nth]
    set after [dict get $options -after]
    if {$edge ni {rise fall either}} {
        error "crossing: edge '$edge' is not rise, fall or either"
    }
    if {![string is integer -strict $nth] || $nth < 1} {
        error "crossing: nth must be a positive integer, not '$nth'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing: [llength $times] times against [llength $values] values"
    }

    set count 0
    set previousTime  [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising  [expr {$previousValue < $threshold && $value >= $threshold}]
        set falling [expr {$previousValue > $threshold && $value <= $threshold}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set crossing [expr {$previousTime + ($threshold - $previousValue)
                * ($time - $previousTime) / double($value - $previousValue)}]
            if {$crossing > $after && [incr count] == $nth} {
                return $crossing
            }
        }
        set previousTime  $time
        set previousValue $value
    }
    error [format "crossing: no %s crossing %d of %g after %g (found %d)" \
        $edge $nth $threshold $after $count]
}

# 10-90 % edge time between the levels low and high. The far threshold is
# found first and the near one is the last crossing before it, so a glitch
# ahead of the edge does not stretch it.
proc waveform::edge {times values low high args} {
    set options [dict merge {-edge rise -after -Inf} $args]
    set edge  [dict get $options -edge]
    set after [dict get $options -after]
    set level10 [expr {$low + 0.1 * ($high - $low)}]
    set level90 [expr {$low + 0.9 * ($high - $low)}]
    switch -- $edge {
        rise { set near $level10; set far $level90 }
        fall { set near $level90; set far $level10 }
        default { error "edge: edge '$edge' is not rise or fall" }
    }

    set farTime [cross $times $values $far -edge $edge -after $after]
    set nearTime {}
    set nth 1
    while {1} {
        if {[catch {cross $times $values $near -edge $edge -after $after -nth $nth} time]} {
            break
        }
        if {$time > $farTime} {
            break
        }
        set nearTime $time
        incr nth
    }
    if {$nearTime eq ""} {
        error "edge: no $edge crossing of $near before $farTime"
    }
    return [expr {$farTime - $nearTime}]
}

# Delay from an edge on one vector to an edge on another, each given as
# {times values threshold edge}; both are searched after the same time.
proc waveform::delay {from to args} {
    set options [dict merge {-after -Inf} $args]
    set after [dict get $options -after]
    lassign $from fromTimes fromValues fromThreshold fromEdge
    lassign $to toTimes toValues toThreshold toEdge
    set start [cross $fromTimes $fromValues $fromThreshold -edge $fromEdge -after $after]
    set end   [cross $toTimes $toValues $toThreshold -edge $toEdge -after $after]
    return [expr {$end - $start}]
}
