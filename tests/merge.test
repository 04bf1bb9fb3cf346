# ----------------------------------------------------------------------------
# merge.test   parallel unit merge of extracted netlists
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl merge.tcl]
set cases [file join $root tests cases]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of the merged netlist that name a device or wire, sorted
proc elements {text} {
    lsort [lsearch -all -inline -regexp [split $text \n] {^[XCR]}]
}

proc mergedUnits {} {
    lindex [merge::netlist [slurp [file join $::cases extracted_units.spice]]] 0
}

# ----------------------------------------------------------------------------
# Merge and drop
# ----------------------------------------------------------------------------
test merge-1.1 {a pair of equal units becomes one device with m=2} -body {
    lsearch -all -inline -regexp [elements [mergedUnits]] {w=0.5u}
} -result {{X0 out in vss vss sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0 m=2}}

test merge-1.2 {a unit drawn flipped joins its twin, whichever comes first} -body {
    set text [slurp [file join $cases extracted_units.spice]]
    set lines [split $text \n]
    set swapped [linsert [lreplace $lines 2 2] 3 [lindex $lines 2]]
    lsearch -all -inline -regexp [elements [lindex [merge::netlist [join $swapped \n]] 0]] {w=0.5u}
} -result {{X1 out in vss vss sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0 m=2}}

test merge-1.3 {a dummy with every terminal on vss is dropped} -body {
    set result [merge::netlist [slurp [file join $cases extracted_units.spice]]]
    list [llength [lsearch -all -regexp [elements [lindex $result 0]] {sg13_lv_nmos}]] \
        [lindex $result 1] [lindex $result 2]
} -result {2 1 1}

test merge-1.4 {a unit of another width stays apart} -body {
    lsearch -all -inline -regexp [elements [mergedUnits]] {w=0.6u}
} -result {{X3 out in vss vss sg13_lv_nmos w=0.6u l=6u ad=0.204p as=0.204p pd=1.88u ps=1.88u pre_layout=0 m=1}}

test merge-1.5 {m already on a unit is added, not counted as one} -body {
    # drain and source come out in name order
    set text "* t, extracted by Magic\n.subckt t a b\nX0 a b 0 0 sg13_lv_pmos w=1u l=1u m=3\nX1 a b 0 0 sg13_lv_pmos w=1u l=1u m=2\n.ends t\n"
    elements [lindex [merge::netlist $text] 0]
} -result {{X0 0 b a 0 sg13_lv_pmos w=1u l=1u m=5}}

test merge-1.6 {a flipped unit takes its junctions along, unequal ones stay apart} -body {
    set text "* t, extracted by Magic\n.subckt t a b\nX0 a b s 0 sg13_lv_nmos w=1u l=1u ad=0.2p as=0.1p\nX1 s b a 0 sg13_lv_nmos w=1u l=1u ad=0.1p as=0.2p\nX2 s b a 0 sg13_lv_nmos w=1u l=1u ad=0.2p as=0.1p\n.ends t\n"
    elements [lindex [merge::netlist $text] 0]
} -result {{X0 a b s 0 sg13_lv_nmos w=1u l=1u ad=0.2p as=0.1p m=2} {X2 a b s 0 sg13_lv_nmos w=1u l=1u ad=0.1p as=0.2p m=1}}

proc fiveUnits {} {
    set lines [list "* t, extracted by Magic" ".subckt t a b"]
    for {set unit 0} {$unit < 5} {incr unit} {
        lappend lines "X$unit a b 0 0 sg13_lv_nmos w=0.5u l=6u"
    }
    lappend lines "X5 a b 0 0 sg13_lv_nmos w=0.5u l=6u m=3" ".ends t"
    join $lines \n
}

test merge-1.7 {-group splits a group into devices of at most N units} -body {
    elements [lindex [merge::netlist [fiveUnits] 2] 0]
} -result {{X0 0 b a 0 sg13_lv_nmos w=0.5u l=6u m=2} {X2 0 b a 0 sg13_lv_nmos w=0.5u l=6u m=2} {X4 0 b a 0 sg13_lv_nmos w=0.5u l=6u m=1} {X5 0 b a 0 sg13_lv_nmos w=0.5u l=6u m=3}}

test merge-1.8 {-group keeps every unit, whatever the order} -body {
    set lines [split [fiveUnits] \n]
    set reversed [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end-1]] [lrange $lines end end]]
    set total 0
    set sizes {}
    foreach line [elements [lindex [merge::netlist [join $reversed \n] 4] 0]] {
        regexp {m=([0-9]+)} $line -> m
        incr total $m
        lappend sizes $m
    }
    list $total [lsort -integer $sizes]
} -result {8 {4 4}}

test merge-1.9 {a group smaller than -group stays one device} -body {
    elements [lindex [merge::netlist [fiveUnits] 16] 0]
} -result {{X0 0 b a 0 sg13_lv_nmos w=0.5u l=6u m=8}}

# ----------------------------------------------------------------------------
# Kept as drawn
# ----------------------------------------------------------------------------
test merge-2.1 {every MIM unit and capacitor is kept as drawn} -body {
    lsearch -all -inline -regexp [elements [mergedUnits]] {^(C|X\S+ \S+ \S+ cap_cmim)}
} -result {{Cw0 out vss 1.25e-15} {Cw1 in out 2e-16} {X4 vss plate0 cap_cmim w=2.06u l=2.06u} {X5 vss plate1 cap_cmim w=2.06u l=2.06u} {X6 vss vss cap_cmim w=2.06u l=2.06u}}

test merge-2.2 {the subcircuit line and the resistors stay} -body {
    set lines [split [mergedUnits] \n]
    list [lindex $lines 1] [lsearch -inline $lines Rfloat*] [lsearch -inline $lines .ends*]
} -result {{.subckt unit_core out in vss} {Rfloat0 plate0 0 1e15} {.ends unit_core}}

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
test merge-3.1 {a parameter that is not key=value is refused} -body {
    merge::netlist [slurp [file join $cases extracted_garbled.spice]]
} -returnCodes error -match glob -result {*'l' is not key=value*}

test merge-3.2 {a capacitor without a value is refused} -body {
    merge::netlist "* t, extracted by Magic\n.subckt t a b\nCw0 a b\n.ends t\n"
} -returnCodes error -match glob -result {*two nodes and a value*}

test merge-3.3 {a netlist cut inside its subcircuit is refused} -body {
    merge::netlist "* t, extracted by Magic\n.subckt t a b\nX0 a b 0 0 sg13_lv_nmos w=1u l=1u\n"
} -returnCodes error -match glob -result {*ends inside a .subckt*}

test merge-3.4 {a MOS with three terminals is refused} -body {
    merge::netlist "* t, extracted by Magic\n.subckt t a b\nX0 a b 0 sg13_lv_nmos w=1u l=1u\n.ends t\n"
} -returnCodes error -match glob -result {*four terminals*}

test merge-3.5 {the command fails on a missing file and writes nothing} -body {
    set target [makeFile {} merged_missing.spice]
    file delete $target
    set status [catch {exec [info nameofexecutable] [file join $root tcl merge.tcl] \
        [file join $cases no_such_netlist.spice] $target} message]
    list $status [file exists $target]
} -result {1 0}

test merge-3.6 {the command refuses a netlist that signoff extract did not write} -body {
    set target [makeFile {} merged_foreign.spice]
    file delete $target
    catch {exec [info nameofexecutable] [file join $root tcl merge.tcl] \
        [file join $cases rc.sp] $target} message
    string match "*not written by signoff extract*" $message
} -result 1

test merge-3.7 {the command writes the merged netlist} -body {
    set target [makeFile {} merged_units.spice]
    exec [info nameofexecutable] [file join $root tcl merge.tcl] \
        [file join $cases extracted_units.spice] $target
    set text [slurp $target]
    list [string match "* merged_units.spice: parallel units merged*" [lindex [split $text \n] 0]] \
        [llength [lsearch -all -regexp [split $text \n] {sg13_lv_nmos}]]
} -result {1 2}

test merge-3.8 {a wire value that is no number is refused} -body {
    merge::netlist "* t, extracted by Magic\n.subckt t a b\nCw0 a b 1.5q\n.ends t\n"
} -returnCodes error -match glob -result {*'1.5q' is not a number*}

test merge-3.9 {the command refuses a group of no whole units} -body {
    set path [makeFile [fiveUnits] merge_five.spice]
    list [catch {exec [info nameofexecutable] [file join $root tcl merge.tcl] -group 0 $path [file join [temporaryDirectory] merged_five.spice]}] \
        [catch {exec [info nameofexecutable] [file join $root tcl merge.tcl] -group x $path [file join [temporaryDirectory] merged_five.spice]}]
} -result {1 1}

cleanupTests
