# ----------------------------------------------------------------------------
# capacitance.test   wire capacitance of extracted nets
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl capacitance.tcl]

proc near {value expected {tolerance 1e-21}} {
    expr {abs($value - $expected) <= $tolerance}
}

# plate0: 1 fF to vss, 2 fF to plate1 in two pieces, 0.5 fF to x
set netlist {* core, extracted by Magic
.subckt core plate0 plate1 x vss
X0 x c0 plate0 vss sg13_lv_nmos w=1.3u l=0.13u
Cw0 plate0 vss 1e-15
Cw1 plate0 plate1 1.5e-15
Cw2 plate1 plate0 0.5f
Cw3 plate0 x 5e-16
Cw4 plate1 vss 4e-15
.ends core
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test capacitance-1.1 {total, ground and largest coupling of one net} -body {
    lassign [capacitance::net [capacitance::wires $netlist] plate0] total ground other coupling
    list [near $total 3.5e-15] [near $ground 1e-15] $other [near $coupling 2e-15]
} -result {1 1 plate1 1}

test capacitance-1.2 {coupling is counted from either end} -body {
    lassign [capacitance::net [capacitance::wires $netlist] plate1] total ground other coupling
    list [near $total 6e-15] [near $ground 4e-15] $other [near $coupling 2e-15]
} -result {1 1 plate0 1}

test capacitance-1.3 {the largest coupling is found whichever comes first} -body {
    set wires {{a b 1e-15} {a c 3e-15} {a d 2e-15}}
    set forward [lindex [capacitance::net $wires a] 2]
    set backward [lindex [capacitance::net [lreverse $wires] a] 2]
    list $forward $backward
} -result {c c}

test capacitance-1.5 {the command prints the capacitance a unit} -body {
    set path [makeFile $netlist capacitance_core.spice]
    set output [exec [info nameofexecutable] [file join $root tcl capacitance.tcl] $path plate1:2]
    regexp -line {^plate1\s+2\s+6\.000\s+3\.000\s+4\.000\s+plate0 2\.000 fF$} $output
} -result 1

test capacitance-1.6 {the load with the other nets on leaves out only the moving nets} -body {
    set wires [capacitance::wires $netlist]
    list [near [capacitance::static $wires plate0 {plate0 plate1 x}] 1e-15] \
        [near [capacitance::static $wires plate0 {plate0 x}] 3e-15] \
        [near [capacitance::static $wires plate0 {}] 3.5e-15] \
        [near [capacitance::static $wires plate1 {plate0 plate1}] 4e-15]
} -result {1 1 1 1}

test capacitance-1.7 {the command prints the load with the listed nets and x on} -body {
    set path [makeFile $netlist capacitance_core.spice]
    set output [exec [info nameofexecutable] [file join $root tcl capacitance.tcl] $path -on x plate0:1 plate1:1]
    list [regexp -line {^plate0\s+1\s+3\.500\s.*fF\s+1\.000$} $output] \
        [regexp -line {^plate1\s+1\s+6\.000\s.*fF\s+4\.000$} $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
test capacitance-2.1 {a garbled value is refused} -body {
    capacitance::wires ".subckt t a\nCw0 a vss 1.5q\n.ends t\n"
} -returnCodes error -match glob -result {*is not a capacitance*}

test capacitance-2.2 {a capacitor with three nodes is refused} -body {
    capacitance::wires ".subckt t a\nCw0 a b vss 1f\n.ends t\n"
} -returnCodes error -match glob -result {*two nodes and a value*}

test capacitance-2.3 {a net with no capacitor is refused} -body {
    capacitance::net [capacitance::wires $netlist] plate7
} -returnCodes error -match glob -result {*plate7 has no wire capacitor*}

test capacitance-2.4 {a netlist without capacitors is refused} -body {
    capacitance::wires ".subckt t a\nX0 a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends t\n"
} -returnCodes error -match glob -result {*no capacitor*}

test capacitance-2.5 {the command fails on a missing netlist} -body {
    catch {exec [info nameofexecutable] [file join $root tcl capacitance.tcl] \
        [file join $root tests cases no_such.spice] plate0:1}
} -result 1

test capacitance-2.6 {the load of a net with no capacitor is refused} -body {
    capacitance::static [capacitance::wires $netlist] plate7 {x}
} -returnCodes error -match glob -result {*plate7 has no wire capacitor*}

test capacitance-2.7 {the command refuses -on without nets} -body {
    set path [makeFile $netlist capacitance_core.spice]
    catch {exec [info nameofexecutable] [file join $root tcl capacitance.tcl] $path -on , plate0:1}
} -result 1

cleanupTests
