# ----------------------------------------------------------------------------
# waveform.test   crossings, edge times and delays
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl waveform.tcl]

proc near {value expected {tolerance 1e-15}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Synthetic pulses
# launch rises 2.00 to 2.10 ns and falls 32.00 to 32.10 ns (0 to 1.2 V);
# out rises 5.00 to 6.00 ns and falls 9.00 to 9.50 ns (0 to 3.3 V), so the
# 50 % delay is exactly 3.45 ns rising and 7.20 ns falling.
set launchTimes  {0 2.0e-9 2.1e-9 32.0e-9 32.1e-9 40e-9}
set launchValues {0 0      1.2    1.2     0       0}
set outTimes     {0 5.0e-9 6.0e-9 9.0e-9 9.5e-9 40e-9}
set outValues    {0 0      3.3    3.3    0      0}
set launch [list $launchTimes $launchValues 0.6 rise]
set out    [list $outTimes $outValues 1.65 rise]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
test waveform-1.1 {rising crossing interpolated} -body {
    near [waveform::cross $launchTimes $launchValues 0.6] 2.05e-9
} -result 1

test waveform-1.2 {falling crossing interpolated} -body {
    near [waveform::cross $outTimes $outValues 0.33 -edge fall] 9.45e-9
} -result 1

test waveform-1.3 {nth crossing of either edge} -body {
    list [near [waveform::cross $outTimes $outValues 1.65 -edge either -nth 1] 5.5e-9] \
         [near [waveform::cross $outTimes $outValues 1.65 -edge either -nth 2] 9.25e-9]
} -result {1 1}

test waveform-1.4 {crossing after a time} -body {
    near [waveform::cross $launchTimes $launchValues 0.6 -edge either -after 10e-9] 32.05e-9
} -result 1

test waveform-1.5 {absent crossing fails} -body {
    waveform::cross $outTimes $outValues 1.65 -edge rise -after 6e-9
} -returnCodes error -match glob -result {crossing: no rise crossing 1 of 1.65*}

test waveform-1.6 {threshold above the swing fails} -body {
    waveform::cross $launchTimes $launchValues 1.5
} -returnCodes error -match glob -result {crossing: no rise crossing*}

test waveform-1.7 {second rise absent fails} -body {
    waveform::cross $launchTimes $launchValues 0.6 -nth 2
} -returnCodes error -match glob -result {*found 1*}

# ----------------------------------------------------------------------------
# Edge times
# ----------------------------------------------------------------------------
test waveform-2.1 {10-90 % rise of a 1 ns ramp is 0.8 ns} -body {
    near [waveform::edge $outTimes $outValues 0 3.3] 0.8e-9
} -result 1

test waveform-2.2 {10-90 % fall of a 0.5 ns ramp is 0.4 ns} -body {
    near [waveform::edge $outTimes $outValues 0 3.3 -edge fall] 0.4e-9
} -result 1

test waveform-2.3 {a glitch ahead of the edge does not stretch it} -body {
    set times  {0 1e-9 1.1e-9 1.2e-9 5.0e-9 6.0e-9 7e-9}
    set values {0 0    0.5    0      0      3.3    3.3}
    near [waveform::edge $times $values 0 3.3] 0.8e-9
} -result 1

test waveform-2.4 {edge with no full swing fails} -body {
    waveform::edge {0 1e-9 2e-9} {0 2.0 2.0} 0 3.3
} -returnCodes error -match glob -result {crossing: no rise crossing 1 of 2.97*}

# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------
test waveform-3.1 {rising delay, launch to out} -body {
    near [waveform::delay $launch $out] 3.45e-9
} -result 1

test waveform-3.2 {swapped vectors give the negative delay} -body {
    near [waveform::delay $out $launch] -3.45e-9
} -result 1

test waveform-3.3 {falling delay, launch fall to out fall} -body {
    near [waveform::delay [list $launchTimes $launchValues 0.6 fall] \
        [list $outTimes $outValues 1.65 fall]] -22.8e-9
} -result 1

test waveform-3.4 {wrong edge on the target fails} -body {
    waveform::delay $launch [list {0 5e-9 6e-9 40e-9} {0 0 3.3 3.3} 1.65 fall]
} -returnCodes error -match glob -result {crossing: no fall crossing*}

test waveform-3.5 {delay from a fall to a rise} -body {
    near [waveform::delay [list $outTimes $outValues 1.65 fall] \
        [list $launchTimes $launchValues 0.6 fall]] 22.8e-9
} -result 1

cleanupTests
