# ----------------------------------------------------------------------------
# misfire.test   firing checks of the whole-channel deck
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {waveform misfire} {
    source [file join $root tcl $part.tcl]
}

# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
set loads   {{2 0} {2 31} {3 0} {3 10} {4 21}}
set samples {100e-9 220e-9 340e-9 460e-9 580e-9}
set lsb     312.5e-12

# One pulse a pass: latency t0 + effective code x step, 50 ns wide, 3.3 V
proc firings {args} {
    global loads samples lsb
    set options [dict merge {-t0 6e-9 -step 1.0 -stuck {} -width 50e-9 -peak 3.3} $args]
    set pulses {}
    foreach load $loads sample $samples {
        lassign $load count code
        foreach bit [dict get $options -stuck] {
            set code [expr {$code & ~(1 << $bit)}]
        }
        set rise [expr {$sample + [dict get $options -t0] + $code * [dict get $options -step] * $lsb}]
        lappend pulses [list $rise [expr {$rise + [dict get $options -width]}] [dict get $options -peak]]
    }
    return $pulses
}

proc misfires {pulses} {
    global loads samples
    dict get [misfire::judge $loads $samples $pulses 3.3 50e-9] misfires
}

test clean-0 {a clean run has no misfire} -body {
    misfires [firings]
} -result 0

test late-launch-1 {a launch one flop late misfires on every code-0 pass} -body {
    misfires [firings -t0 16e-9]
} -result 2

test stuck-bit4-1 {bit 4 stuck open breaks the vernier line} -body {
    expr {[misfires [firings -stuck 4]] >= 1}
} -result 1

test step-bounds-1 {a vernier step of 1.2 LSB still passes, 1.3 LSB fails} -body {
    list [misfires [firings -step 1.2]] [expr {[misfires [firings -step 1.3]] >= 1}]
} -result {0 1}

test missing-1 {a missing pulse is a misfire} -body {
    misfires [lreplace [firings] 3 3]
} -result 1

test missing-2 {no pulse at all never reads as zero} -body {
    misfires {}
} -result 5

test stray-1 {a pulse at load time, ahead of the first pass, is a misfire} -body {
    misfires [linsert [firings] 0 {50e-9 100e-9 3.3}]
} -result 1

test double-1 {two pulses in one pass are a misfire} -body {
    set pulses [firings]
    lappend pulses {640e-9 690e-9 3.3}
    misfires [lsort -real -index 0 $pulses]
} -result 1

test peak-1 {a pulse under 90 % of the swing is a misfire} -body {
    set pulses [firings]
    lset pulses 2 2 2.9
    misfires $pulses
} -result 1

test width-1 {widths 25 % off the table value misfire, 20 % off pass} -body {
    list [misfires [firings -width 40e-9]] [misfires [firings -width 36e-9]] \
        [misfires [firings -width 64e-9]]
} -result {0 5 5}

test coarse-1 {a code-0 pass 0.2 ns off the coarse step is a misfire} -body {
    set pulses [firings]
    lset pulses 2 0 [expr {[lindex $pulses 2 0] + 0.2e-9}]
    lset pulses 2 1 [expr {[lindex $pulses 2 1] + 0.2e-9}]
    misfires $pulses
} -result 1

test loads-1 {loads and sampling edges must pair up} -body {
    misfire::judge $loads [lrange $samples 0 3] [firings] 3.3 50e-9
} -returnCodes error -match glob -result {*5 loads against 4*}

test pulses-1 {pulses are found with their rise, fall and peak} -body {
    set times  {0 1 2 3 4 5 6 7 8}
    set values {0 0 2 2 0 0 3 1 0}
    set found {}
    foreach pulse [misfire::pulses $times $values 1.0] {
        lappend found [lmap value $pulse {format %.2f $value}]
    }
    set found
} -result {{1.50 3.50 2.00} {5.33 7.00 3.00}}

test pulses-2 {a pulse high at the end of the run has no fall} -body {
    lindex [misfire::pulses {0 1 2} {0 0 2} 1.0] 0 1
} -result {}

test misfire-9.1 {pulses go to the last pass whose edge they follow, in any order} -body {
    set samples {20e-9 50e-9}
    set pulses [list {60e-9 110e-9 3.3} {5e-9 55e-9 3.3} {26e-9 76e-9 3.3}]
    lassign [misfire::sort $samples $pulses] found strays
    list [lmap pass $found {lmap pulse $pass {lindex $pulse 0}}] [lmap pulse $strays {lindex $pulse 0}]
} -result {{26e-9 60e-9} 5e-9}

cleanupTests
