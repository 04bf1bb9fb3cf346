# ----------------------------------------------------------------------------
# firing.test   loads, sampling edges and firing times of a channel run
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {waveform misfire firing} {
    source [file join $root tcl $part.tcl]
}

# ----------------------------------------------------------------------------
# Loads and static codes
# ----------------------------------------------------------------------------
test loads-1 {loads read as count,code pairs, in order} -body {
    firing::loads "3,10  7,31\t255,0"
} -result {{3 10} {7 31} {255 0}}

test loads-2 {leading zeros are decimal, not octal} -body {
    firing::loads "010,08"
} -result {{10 8}}

test loads-3 {the largest count and code pass, one more fails} -body {
    list [firing::loads "255,31"] \
        [catch {firing::loads "256,3"} message] $message \
        [catch {firing::loads "3,32"} message] $message
} -result {{{255 31}} 1 {load '256,3': count 256 is over 255} 1 {load '3,32': code 32 is over 31}}

test loads-4 {malformed entries fail and name the entry} -body {
    set messages {}
    foreach text {"3;10" "3," ",3" "3,10,1" "a,b" "-1,3" "3.5,1" "2,0 7"} {
        catch {firing::loads $text} message
        lappend messages $message
    }
    set messages
} -result [list \
    {load '3;10' is not count,code (for example 3,10)} \
    {load '3,' is not count,code (for example 3,10)} \
    {load ',3' is not count,code (for example 3,10)} \
    {load '3,10,1' is not count,code (for example 3,10)} \
    {load 'a,b' is not count,code (for example 3,10)} \
    {load '-1,3' is not count,code (for example 3,10)} \
    {load '3.5,1' is not count,code (for example 3,10)} \
    {load '7' is not count,code (for example 3,10)}]

test loads-5 {an empty list fails} -body {
    firing::loads "  "
} -returnCodes error -result {no load given}

test code-1 {static codes within range, garbled or over range fail} -body {
    list [firing::code trim 31 31] [firing::code width 07 7] \
        [catch {firing::code trim 40 31} message] $message \
        [catch {firing::code width 1x 7} message] $message \
        [catch {firing::code width "" 7} message] $message
} -result {31 7 1 {trim 40 is over 31} 1 {width '1x' is not a whole number from 0 to 7} 1 {width '' is not a whole number from 0 to 7}}

# ----------------------------------------------------------------------------
# Sampling edges
# ----------------------------------------------------------------------------
# Waveforms as breakpoints {time value ...}, evaluated on the union of
# their times, so that every edge keeps its own shape
proc sampled {args} {
    set times {}
    foreach points $args {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set result [list $times]
    foreach points $args {
        set values {}
        foreach time $times {
            lappend values [Interpolate $points $time]
        }
        lappend result $values
    }
    return $result
}

proc Interpolate {points time} {
    set previousTime {}
    foreach {pointTime value} $points {
        if {$time <= $pointTime} {
            if {$previousTime eq "" || $pointTime == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue)
                * ($time - $previousTime) / ($pointTime - $previousTime)}]
        }
        set previousTime $pointTime
        set previousValue $value
    }
    return $previousValue
}

# Clock of 10 ns, 1.2 V, 50 ps edges, rising at 5 ns + k x 10 ns and falling
# at k x 10 ns
proc clockPoints {stop} {
    set points {}
    for {set start 0.0} {$start < $stop} {set start [expr {$start + 10e-9}]} {
        foreach offset {0 5e-9 5.05e-9 9.95e-9} value {0 0 1.2 1.2} {
            lappend points [expr {$start + $offset}] $value
        }
    }
    return $points
}

# Marks of 1.2 V rising over 80 ps, 0.33 ns after the given times, 12 ns long
proc markPoints {edges} {
    set points {0.0 0.0}
    foreach edge $edges {
        foreach offset {0.33e-9 0.41e-9 12e-9 12.08e-9} value {0 1.2 1.2 0} {
            lappend points [expr {$edge + $offset}] $value
        }
    }
    return $points
}

test samples-1 {each mark is paired with the clock edge under it} -body {
    lassign [sampled [clockPoints 300e-9] [markPoints {85e-9 185e-9}]] times clock mark
    lmap edge [firing::samples $times $clock $mark 0.6] {format %.3f [expr {$edge * 1e9}]}
} -result {85.025 185.025}

test samples-2 {a mark that never rises fails} -body {
    lassign [sampled [clockPoints 100e-9]] times clock
    firing::samples $times $clock [lrepeat [llength $times] 0.0] 0.6
} -returnCodes error -result {no sampling edge: the mark never rises}

test samples-3 {a falling clock edge is never taken as the sampling edge} -body {
    # mark rising just after the falling edge at 100 ns, 5 ns after the rise
    lassign [sampled [clockPoints 200e-9] [markPoints {100e-9}]] times clock mark
    firing::samples $times $clock $mark 0.6
} -returnCodes error -result {no clock edge under the mark at 100.370 ns}

test samples-4 {clock and mark of unequal length fail} -body {
    lassign [sampled [clockPoints 100e-9] [markPoints {45e-9}]] times clock mark
    firing::samples $times $clock [lrange $mark 0 end-1] 0.6
} -returnCodes error -match glob -result {* times against * clock and * mark values}

# ----------------------------------------------------------------------------
# Firing times
# ----------------------------------------------------------------------------
set lsb 312.5e-12

# One pulse a pass at sample + t0 + code x step x LSB + shift, 50 ns, 3.3 V
proc firings {loads samples args} {
    global lsb
    set options [dict merge {-t0 5.674e-9 -step 1.0 -shift {} -width 50e-9} $args]
    set pulses {}
    set index 0
    foreach load $loads sample $samples {
        lassign $load count code
        set rise [expr {$sample + [dict get $options -t0] + $code * [dict get $options -step] * $lsb}]
        set shift [lindex [dict get $options -shift] $index]
        if {$shift ne ""} {
            set rise [expr {$rise + $shift * $lsb}]
        }
        lappend pulses [list $rise [expr {$rise + [dict get $options -width]}] 3.3]
        incr index
    }
    return $pulses
}

proc errors {result} {
    set list {}
    foreach row [dict get $result rows] {
        set error [dict get $row error]
        if {$error eq ""} {
            lappend list none
        } else {
            lappend list [format %+.3f [expr {round($error * 1000) / 1000.0}]]
        }
    }
    return $list
}

set loads   {{3 0} {3 10} {7 31} {7 0}}
set samples {85e-9 185e-9 285e-9 385e-9}

test measure-1 {known answer: T0, times on the count scale and errors} -body {
    set result [firing::measure $loads $samples \
        [firings $loads $samples -shift {0 -0.622 -1.818 0.25}] 3.3]
    set row [lindex [dict get $result rows] 2]
    list [format %.4f [expr {[dict get $result t0] * 1e9}]] [dict get $result reference] \
        [format %.4f [expr {[dict get $row time] * 1e9}]] \
        [format %.4f [expr {[dict get $row expected] * 1e9}]] \
        [format %.2f [expr {[dict get $row width] * 1e9}]] \
        [errors $result]
} -result {5.6740 0 84.7934 85.3615 50.00 {+0.000 -0.622 -1.818 +0.250}}

test measure-2 {a vernier step of twice the LSB shows as code x 1 LSB of error} -body {
    errors [firing::measure $loads $samples [firings $loads $samples -step 2.0] 3.3]
} -result {+0.000 +10.000 +31.000 +0.000}

test measure-3 {a coarse period off by a sampling edge shows as 32 LSB} -body {
    # the count-7 code-0 pass fires one clock period late
    errors [firing::measure $loads $samples \
        [firings $loads $samples -shift {0 0 0 32}] 3.3]
} -result {+0.000 +0.000 +0.000 +32.000}

test measure-4 {T0 comes from the first code-0 load, wherever it stands} -body {
    set order {{3 10} {5 0} {3 0}}
    set at {85e-9 185e-9 285e-9}
    set result [firing::measure $order $at [firings $order $at -shift {0 1 0}] 3.3]
    list [dict get $result reference] [errors $result]
} -result {1 {-1.000 +0.000 -1.000}}

test measure-5 {a missing pulse is reported, never measured} -body {
    set result [firing::measure $loads $samples \
        [lreplace [firings $loads $samples] 1 1] 3.3]
    list [errors $result] [dict get [lindex [dict get $result rows] 1] problems]
} -result {{+0.000 none +0.000 +0.000} {{0 pulses}}}

test measure-6 {the code-0 reference without a pulse fails} -body {
    firing::measure $loads $samples [lrange [firings $loads $samples] 1 end] 3.3
} -returnCodes error -result {the code-0 load (3, 0) gave 0 pulses, so the run has no T0}

test measure-7 {loads without code 0 fail} -body {
    firing::measure {{3 10}} {85e-9} [firings {{3 10}} {85e-9}] 3.3
} -returnCodes error -result {no code-0 load, so the run has no T0}

test measure-8 {a pulse ahead of the first pass is a stray, two in a pass are reported} -body {
    set pulses [firings $loads $samples]
    set pulses [linsert $pulses 0 {40e-9 90e-9 3.3}]
    lappend pulses {440e-9 490e-9 3.3}
    set result [firing::measure $loads $samples $pulses 3.3]
    list [llength [dict get $result strays]] [errors $result] \
        [dict get [lindex [dict get $result rows] 3] problems]
} -result {1 {+0.000 +0.000 +0.000 none} {{2 pulses}}}

test measure-9 {a low pulse and one without a fall are reported} -body {
    set pulses [firings $loads $samples]
    lset pulses 1 2 2.8
    lset pulses 3 1 {}
    set result [firing::measure $loads $samples $pulses 3.3]
    list [dict get [lindex [dict get $result rows] 1] problems] \
        [dict get [lindex [dict get $result rows] 3] problems] \
        [dict get [lindex [dict get $result rows] 3] width]
} -result {{{peak 2.800 V}} {{no falling edge}} {}}

test measure-10 {loads and sampling edges must pair up} -body {
    firing::measure $loads [lrange $samples 0 2] [firings $loads $samples] 3.3
} -returnCodes error -result {4 loads against 3 sampling edges}

# ----------------------------------------------------------------------------
# Whole chain on a synthetic run
# ----------------------------------------------------------------------------
test chain-1 {waveforms to errors: out at half of vddh after the sampling edge} -body {
    lassign [sampled [clockPoints 300e-9] [markPoints {85e-9 185e-9}]] times clock mark
    set samples [firing::samples $times $clock $mark 0.6]

    # out ramps over 1 ns, crossing 1.65 V 6 ns and 9.4 ns after the edges
    set outTimes {0.0}
    set out {0.0}
    foreach edge $samples delay {6e-9 9.4e-9} {
        foreach offset {-0.5e-9 0.5e-9 49.5e-9 50.5e-9} value {0.0 3.3 3.3 0.0} {
            lappend outTimes [expr {$edge + $delay + $offset}]
            lappend out $value
        }
    }
    set result [firing::measure {{2 0} {2 11}} $samples \
        [misfire::pulses $outTimes $out 1.65] 3.3]
    list [format %.3f [expr {[dict get $result t0] * 1e9}]] [errors $result]
} -result {6.000 {+0.000 -0.120}}

cleanupTests
