# ----------------------------------------------------------------------------
# merge.tcl   parallel MOS units of an extracted netlist merged
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/merge.tcl [-group N] EXTRACTED MERGED
#
# Units of the same model, size and terminals become one device with m, so
# that a drawn core simulates at about the cost of its schematic. Copies made
# with m share one mismatch draw scaled for their whole area, as the
# schematic's groups do, but the kit draws a width and length error once per
# instance, so -group N splits every group into devices of at most N units,
# whose errors then average as drawn units' would over a few draws.
# Capacitors and MIM units are kept as drawn, so every MIM unit keeps a
# mismatch draw of its own.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval merge {
    namespace export netlist
    variable mosModel {^sg13_(lv|hv)_(nmos|pmos)$}
}

# Element line as a dict: name, nodes, model, values (in order)
proc merge::Parse {line number} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set letter [string toupper [string index $name 0]]
    switch -- $letter {
        C - R {
            if {[llength $words] != 4 || [string first = [lindex $words 3]] >= 0} {
                error "merge: line $number, '$line': a wire element needs two nodes and a value"
            }
            if {[spice::number [lindex $words 3]] eq ""} {
                error "merge: line $number, '$line': value '[lindex $words 3]' is not a number"
            }
            return [dict create name $name nodes [lrange $words 1 2] model {} \
                values [dict create value [lindex $words 3]]]
        }
        X {
            set first [lsearch -regexp [lrange $words 1 end] =]
            if {$first < 0} {
                set first [expr {[llength $words] - 1}]
            }
            set positional [lrange $words 1 $first]
            if {[llength $positional] < 2} {
                error "merge: line $number, '$line': a device needs nodes and a model"
            }
            set values [dict create]
            foreach word [lrange $words [expr {$first + 1}] end] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
                    error "merge: line $number, '$line': '$word' is not key=value"
                }
                dict set values [string tolower $key] $value
            }
            return [dict create name $name nodes [lrange $positional 0 end-1] \
                model [lindex $positional end] values $values]
        }
        default {
            error "merge: line $number, '$line': element '$name' is neither a device, a resistor nor a capacitor"
        }
    }
}

proc merge::Text {element} {
    if {[dict get $element model] eq ""} {
        return [join [list [dict get $element name] {*}[dict get $element nodes] \
            [dict get $element values value]]]
    }
    set words [list [dict get $element name] {*}[dict get $element nodes] [dict get $element model]]
    dict for {key value} [dict get $element values] {
        lappend words $key=$value
    }
    return [join $words]
}

# Drain and source in name order, with their junctions, so that a unit
# drawn flipped finds its twins
proc merge::Oriented {element} {
    lassign [dict get $element nodes] drain gate source bulk
    if {[string compare $drain $source] <= 0} {
        return $element
    }
    set values [dict get $element values]
    set swapped $values
    foreach {one other} {ad as pd ps} {
        if {[dict exists $values $one] != [dict exists $values $other]} {
            error "merge: [dict get $element name] has $one or $other but not both"
        }
        if {[dict exists $values $one]} {
            dict set swapped $one [dict get $values $other]
            dict set swapped $other [dict get $values $one]
        }
    }
    dict set element nodes [list $source $gate $drain $bulk]
    dict set element values $swapped
    return $element
}

# Text of a netlist with its MOS units merged and its dummies dropped
proc merge::netlist {text {largest 0}} {
    variable mosModel

    # continuation lines joined
    if {[catch {spice::lines $text} lines]} {
        error "merge: $lines"
    }

    set output {}
    set groups [dict create]
    set order {}
    set inside 0
    set merged 0
    set dropped 0
    foreach entry $lines {
        lassign $entry number line
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend output [list text $line]
            continue
        }
        if {[string index $trimmed 0] eq "."} {
            set card [string tolower [lindex $trimmed 0]]
            if {$card eq ".subckt"} {
                if {$inside} {
                    error "merge: line $number, nested .subckt"
                }
                set inside 1
            } elseif {$card eq ".ends"} {
                if {!$inside} {
                    error "merge: line $number, .ends without .subckt"
                }
                set inside 0
                # every group of this subcircuit goes out before its .ends
                foreach key $order {
                    foreach chunk [dict get $groups $key] {
                        lappend output [list element $chunk]
                    }
                }
                set groups [dict create]
                set order {}
            }
            lappend output [list text $line]
            continue
        }
        if {!$inside} {
            error "merge: line $number, '$line': element outside a .subckt"
        }
        set element [Parse $trimmed $number]
        if {![regexp $mosModel [dict get $element model]]} {
            lappend output [list element $element]
            continue
        }
        if {[llength [dict get $element nodes]] != 4} {
            error "merge: line $number, '$line': a MOS needs four terminals"
        }
        foreach key {w l} {
            if {![dict exists $element values $key]} {
                error "merge: line $number, '$line': a MOS without $key"
            }
        }

        # dummy
        if {[llength [lsort -unique [dict get $element nodes]]] == 1} {
            incr dropped
            continue
        }

        set element [Oriented $element]
        set count 1
        if {[dict exists $element values m]} {
            set count [dict get $element values m]
            if {![string is integer -strict $count] || $count < 1} {
                error "merge: line $number, '$line': m=$count is not a whole count"
            }
            dict unset element values m
        }
        set key [list [dict get $element model] [dict get $element nodes] \
            [lsort -stride 2 -index 0 [dict get $element values]]]
        set chunks [expr {[dict exists $groups $key] ? [dict get $groups $key] : {}}]
        set last [lindex $chunks end]
        if {$last ne "" && ($largest == 0 || [dict get $last values m] + $count <= $largest)} {
            dict set last values m [expr {[dict get $last values m] + $count}]
            lset chunks end $last
            incr merged
        } else {
            dict set element values m $count
            lappend chunks $element
            if {[llength $chunks] == 1} {
                lappend order $key
            }
        }
        dict set groups $key $chunks
    }
    if {$inside} {
        error "merge: the netlist ends inside a .subckt"
    }

    set result {}
    foreach item $output {
        lassign $item kind value
        lappend result [expr {$kind eq "text" ? $value : [Text $value]}]
    }
    return [list [join $result \n] $merged $dropped]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    set largest 0
    if {[lindex $arguments 0] eq "-group"} {
        set largest [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![string is integer -strict $largest] || $largest < 1} {
            puts stderr "merge.tcl: -group needs a whole number of units, not '$largest'"
            exit 2
        }
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh merge.tcl \[-group N\] EXTRACTED MERGED"
        exit 2
    }
    lassign $arguments source target
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        if {![regexp {^\* \S+, extracted by Magic\n} $text]} {
            error "$source was not written by signoff extract"
        }
        lassign [merge::netlist $text $largest] merged units dummies
        set channel [open $target w]
        puts -nonewline $channel "* [file tail $target]: parallel units merged by tcl/merge.tcl from [file tail $source]\n"
        puts -nonewline $channel $merged
        close $channel
    } message]} {
        puts stderr "merge.tcl: $message"
        exit 1
    }
    puts "merge.tcl: $target, $units units merged into their twins, $dummies dummies dropped"
}
