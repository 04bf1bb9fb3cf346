# ----------------------------------------------------------------------------
# capacitance.tcl   wire capacitance of nets in an extracted netlist
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/capacitance.tcl NETLIST [-on NET,NET...] NET:WEIGHT [NET:WEIGHT ...]
#
# Prints, for each net, its wire capacitance to every other net and that
# total divided by the weight, in fF. Devices are not counted; the
# capacitance that a bank switch or a MIM unit adds is the same in every
# unit and comes from its own model.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval capacitance {
    namespace export wires net
}

# Wire capacitors of a netlist as a list of {a b farads}
proc capacitance::wires {text} {
    set result {}
    set number 0
    set inside 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $trimmed]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $trimmed]} {
            set inside 0
        }
        if {![regexp -nocase {^C} $trimmed]} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        if {[llength $words] != 4} {
            error "capacitance: line $number, '$line': a capacitor needs two nodes and a value"
        }
        lassign $words name a b value
        set farads [spice::number $value]
        if {$farads eq ""} {
            error "capacitance: line $number, '$line': '$value' is not a capacitance"
        }
        if {!$inside} {
            error "capacitance: line $number, '$line': capacitor outside a .subckt"
        }
        lappend result [list $a $b $farads]
    }
    if {[llength $result] == 0} {
        error "capacitance: the netlist holds no capacitor"
    }
    return $result
}

# Wire capacitance of one net to each other net, in farads, as a dict
proc capacitance::Couplings {wires name} {
    set others [dict create]
    foreach wire $wires {
        lassign $wire a b farads
        if {$a eq $b} continue
        if {$a eq $name} {
            set other $b
        } elseif {$b eq $name} {
            set other $a
        } else {
            continue
        }
        set before [expr {[dict exists $others $other] ? [dict get $others $other] : 0.0}]
        dict set others $other [expr {$before + $farads}]
    }
    if {[dict size $others] == 0} {
        error "capacitance: net $name has no wire capacitor"
    }
    return $others
}

# Total wire capacitance of one net and its largest coupling to another
# net (the supplies and ground aside), in farads: {total to_ground other coupling}
proc capacitance::net {wires name {grounds {vss vdda 0}}} {
    set total 0.0
    set toGround 0.0
    set largest {}
    set coupling 0.0
    dict for {other farads} [Couplings $wires $name] {
        set total [expr {$total + $farads}]
        if {$other in $grounds} {
            set toGround [expr {$toGround + $farads}]
        } elseif {$farads > $coupling} {
            set largest $other
            set coupling $farads
        }
    }
    return [list $total $toGround $largest $coupling]
}

# Wire capacitance of one net to every net outside a set that moves with
# it, in farads. With the set {x and every switched plate}, it is the load
# a unit carries while every other unit is switched on.
proc capacitance::static {wires name moving} {
    set total 0.0
    dict for {other farads} [Couplings $wires $name] {
        if {$other ni $moving} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    set moving {}
    if {[lindex $arguments 1] eq "-on"} {
        set moving [split [lindex $arguments 2] ,]
        set arguments [lreplace $arguments 1 2]
    }
    if {[llength $arguments] < 2 || [lsearch $moving ""] >= 0} {
        puts stderr "usage: tclsh capacitance.tcl NETLIST \[-on NET,NET...\] NET:WEIGHT \[NET:WEIGHT ...\]"
        exit 2
    }
    if {[catch {
        set channel [open [lindex $arguments 0] r]
        set wires [capacitance::wires [read $channel]]
        close $channel
        set names {}
        foreach entry [lrange $arguments 1 end] {
            if {![regexp {^([^:]+):([0-9]+)$} $entry -> name weight] || $weight < 1} {
                error "'$entry' is not NET:WEIGHT"
            }
            lappend names $name $weight
        }
        set heading [format "%-10s %6s %10s %10s %10s  %s" net weight total_fF per_unit_fF ground_fF "largest coupling"]
        if {[llength $moving]} {
            append heading [format "  %s" "on_fF (the listed nets and [join $moving ,] moving)"]
        }
        puts $heading
        foreach {name weight} $names {
            lassign [capacitance::net $wires $name] total toGround other coupling
            set line [format "%-10s %6d %10.3f %10.3f %10.3f  %s %.3f fF" $name $weight \
                [expr {$total * 1e15}] [expr {$total * 1e15 / $weight}] \
                [expr {$toGround * 1e15}] [expr {$other eq "" ? "none" : $other}] [expr {$coupling * 1e15}]]
            if {[llength $moving]} {
                set static [capacitance::static $wires $name [concat $moving [dict keys $names]]]
                append line [format "  %.3f" [expr {$static * 1e15}]]
            }
            puts $line
        }
    } message]} {
        puts stderr "capacitance.tcl: $message"
        exit 1
    }
}
