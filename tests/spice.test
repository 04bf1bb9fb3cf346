# ----------------------------------------------------------------------------
# spice.test   header conditions and ngspice sessions
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl rawfile.tcl]
source [file join $root tcl waveform.tcl]
set cases [file join $root tests cases]

set header [join {
    "* tt sample 3"
    ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch"
    ".option seed=3 "
    ".temp 85"
    ".param vdd=1.14"
    ".param vddh=3.0"
} \n]

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

test spice-0.1 {a scale and an exponent give the same value} -body {
    list [near [spice::number 0.5f] 5e-16] [near [spice::number 5e-16] 5e-16] \
        [near [spice::number 2.5pF] 2.5e-12] [near [spice::number 1meg] 1e6] \
        [near [spice::number 1m] 1e-3] [near [spice::number 10kOhm] 1e4]
} -result {1 1 1 1 1 1}

test spice-0.2 {meg is not milli} -body {
    expr {[spice::number 2meg] / [spice::number 2m]}
} -result 1000000000.0

test spice-0.3 {garbled numbers give nothing} -body {
    lmap text {1.5q 1e15x e3 {} abc 1..2 --1} {spice::number $text}
} -result {{} {} {} {} {} {} {}}

# ----------------------------------------------------------------------------
# Header conditions
# ----------------------------------------------------------------------------
test spice-0.4 {continuation lines join the element they continue} -body {
    spice::lines "* title\nxm1 a b\n+ c d w=1u\n+ l=2u\n\nr1 a 0 1k"
} -result {{1 {* title}} {2 {xm1 a b  c d w=1u  l=2u}} {5 {}} {6 {r1 a 0 1k}}}

test spice-0.5 {a continuation of nothing is refused} -body {
    spice::lines "+ l=2u\nr1 a 0 1k"
} -returnCodes error -result {line 1 continues no element}

test spice-0.6 {a continuation of a comment is refused} -body {
    spice::lines "r1 a 0 1k\n* note\n+ l=2u"
} -returnCodes error -result {line 3 continues no element}

test spice-1.1 {values read from the header} -body {
    list [spice::header_value $header temp] [spice::header_value $header vdd] \
        [spice::header_value $header vddh]
} -result {85 1.14 3.0}

test spice-1.2 {conditions replaced, process and seed kept} -body {
    spice::conditions $header 27 1.2 3.3
} -result [join {
    "* tt sample 3"
    ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch"
    ".option seed=3 "
    ".temp 27"
    ".param vdd=1.2"
    ".param vddh=3.3"
} \n]

test spice-1.3 {header with no vddh fails} -body {
    spice::conditions [string map {".param vddh=3.0" ""} $header] 27 1.2 3.3
} -returnCodes error -result {spice header: 0 lines set vddh, exactly 1 expected}

test spice-1.4 {header setting vdd twice fails} -body {
    spice::header_value "$header\n.param vdd=1.26" vdd
} -returnCodes error -result {spice header: 2 lines set vdd, exactly 1 expected}

# ----------------------------------------------------------------------------
# Command bench inputs
# ----------------------------------------------------------------------------
proc withInputs {settings body} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
    set saved [array get ::env SIGNOFF_*]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $settings
    set status [catch {uplevel 1 $body} result]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return -code $status $result
}

test spice-1.5 {bench inputs read from the environment} -body {
    withInputs [list SIGNOFF_HEADER [file join $cases bench_header.spice] \
            SIGNOFF_NETLIST [file join $cases rc.sp] SIGNOFF_DIR $cases SIGNOFF_CORNER slow] {
        set inputs [spice::bench SIGNOFF_CORNER]
    }
    list [spice::header_value [dict get $inputs header] vdd] \
        [expr {[dict get $inputs netlist] eq [file normalize [file join $cases rc.sp]]}]
} -result {1.14 1}

test spice-1.6 {a missing name fails} -body {
    withInputs [list SIGNOFF_HEADER [file join $cases bench_header.spice] \
            SIGNOFF_NETLIST [file join $cases rc.sp] SIGNOFF_DIR $cases] {
        spice::bench SIGNOFF_CORNER
    }
} -returnCodes error -result {SIGNOFF_CORNER is not set}

test spice-1.7 {an unreadable header fails} -body {
    withInputs [list SIGNOFF_HEADER [file join $cases no_such_header.spice] \
            SIGNOFF_NETLIST [file join $cases rc.sp] SIGNOFF_DIR $cases] {
        spice::bench {}
    }
} -returnCodes error -match glob -result {cannot read *no_such_header.spice}

# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
set work $cases

test spice-2.1 {two transients in one session, source altered between} -body {
    set session [spice::open [file join $work rc.sp] $work]
    set raw [spice::transient $session 4e-9 5e-12 [file join $work one.raw] {v(a) v(b)}]
    set plot [rawfile::read $raw]
    set first [waveform::cross [rawfile::vector $plot time] [rawfile::vector $plot b] 0.5]
    spice::command $session "alter r1 2k"
    set raw [spice::transient $session 6e-9 5e-12 [file join $work two.raw] {v(a) v(b)}]
    set plot [rawfile::read $raw]
    set second [waveform::cross [rawfile::vector $plot time] [rawfile::vector $plot b] 0.5]
    spice::close $session
    # RC of 1 ns and 2 ns: the 50 % point is ln 2 RC after the step.
    list [expr {abs($first - 1.0005e-9 - log(2) * 1e-9) < 5e-12}] \
         [expr {abs($second - 1.0005e-9 - log(2) * 2e-9) < 5e-12}]
} -result {1 1}

test spice-2.6 {two sessions run side by side keep their own circuits} -body {
    set first  [spice::open [file join $work rc.sp] $work]
    set second [spice::open [file join $work rc.sp] $work]
    spice::command $second "alter r1 2k"
    spice::start $first  6e-9 5e-12 [file join $work one.raw] {v(a) v(b)}
    spice::start $second 6e-9 5e-12 [file join $work two.raw] {v(a) v(b)}
    set crossings {}
    foreach session [list $second $first] raw {two.raw one.raw} {
        set plot [rawfile::read [spice::finish $session [file join $work $raw]]]
        lappend crossings [waveform::cross [rawfile::vector $plot time] [rawfile::vector $plot b] 0.5]
        spice::close $session
    }
    lassign $crossings slow fast
    list [expr {abs($fast - 1.0005e-9 - log(2) * 1e-9) < 5e-12}] \
         [expr {abs($slow - 1.0005e-9 - log(2) * 2e-9) < 5e-12}]
} -result {1 1}

test spice-2.7 {output polled without waiting, then received} -body {
    set session [spice::open [file join $work rc.sp] $work]
    spice::start $session 4e-9 5e-12 [file join $work one.raw] {v(a) v(b)}
    set polls 0
    while {![spice::ready $session] && [incr polls] < 2000} {
        after 5
    }
    set plot [rawfile::read [spice::finish $session [file join $work one.raw]]]
    set crossing [waveform::cross [rawfile::vector $plot time] [rawfile::vector $plot b] 0.5]
    set again [spice::command $session "echo twice"]
    spice::close $session
    list [expr {$polls < 2000}] [expr {abs($crossing - 1.0005e-9 - log(2) * 1e-9) < 5e-12}] \
        [string match *twice* $again]
} -result {1 1 1}

test spice-2.2 {an ngspice error fails the command} -body {
    set session [spice::open [file join $work rc.sp] $work]
    catch {spice::command $session "alter rnone 2k"} message
    spice::close $session
    set message
} -match regexp -result {^ngspice: rc.sp: .*(Error|rror).*}

test spice-2.3 {a missing simulator fails} -body {
    spice::open [file join $work rc.sp] $work -program nokit-ngspice
} -returnCodes error -match glob -result {ngspice: *}

test spice-2.4 {a missing deck fails} -body {
    spice::open [file join $work none.sp] $work
} -returnCodes error -match glob -result {ngspice: cannot read deck *none.sp}

test spice-2.5 {an unknown subcircuit fails at start} -body {
    spice::open [file join $work unknown_cell.sp] $work
} -returnCodes error -match glob -result {ngspice: unknown_cell.sp: Error: unknown subckt*}

cleanupTests
