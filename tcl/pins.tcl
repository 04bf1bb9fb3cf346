# ----------------------------------------------------------------------------
# pins.tcl   ports of a drawn cell at its edge
# ----------------------------------------------------------------------------

namespace eval pins {
    namespace export inside report line

    # half the kit's 0.005 um grid, for figures written with three decimals
    variable tolerance 0.0025
}

# Decimal numbers only, so that nan or inf never pass as a coordinate
proc pins::Number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $text]} {
        error "$where: '$text' is not a coordinate"
    }
    return $text
}

proc pins::Box {box where} {
    if {[llength $box] != 4} {
        error "$where: box '$box' needs four coordinates"
    }
    lassign $box x1 y1 x2 y2
    foreach value $box {
        Number $value $where
    }
    if {$x1 > $x2 || $y1 > $y2} {
        error "$where: box '$box' is not lower left, upper right"
    }
    return $box
}

# ----------------------------------------------------------------------------
# Edge check
# ----------------------------------------------------------------------------
# Ports, each {name layer {x1 y1 x2 y2}} in um, whose box reaches none of
# the four edges of the bounding box, in their given order. A port that
# reaches past the bounding box is refused.
proc pins::inside {bbox ports} {
    variable tolerance
    lassign [Box $bbox bbox] left bottom right top
    set result {}
    foreach port $ports {
        if {[llength $port] != 3} {
            error "port '$port' is not name, layer and box"
        }
        lassign $port name layer box
        lassign [Box $box "port $name"] x1 y1 x2 y2
        if {$x1 < $left - $tolerance || $y1 < $bottom - $tolerance
                || $x2 > $right + $tolerance || $y2 > $top + $tolerance} {
            error "port $name: box '$box' reaches outside bbox '$bbox'"
        }
        if {$x1 > $left + $tolerance && $y1 > $bottom + $tolerance
                && $x2 < $right - $tolerance && $y2 < $top - $tolerance} {
            lappend result $port
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Port file
# ----------------------------------------------------------------------------
# The file that tcl/pins_magic.tcl writes, as a dict of cell, bbox and
# ports. Blank lines aside, every line must be read, and the file must name
# one cell, one bounding box and at least one port.
proc pins::report {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cell ""
    set bbox ""
    set ports {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set where "$path: line $number"
        switch -- [lindex $words 0] {
            "" {
                continue
            }
            cell {
                if {[llength $words] != 2} {
                    error "$where, '$line' cannot be read"
                }
                if {$cell ne ""} {
                    error "$where: a second cell"
                }
                set cell [lindex $words 1]
            }
            bbox {
                if {[llength $words] != 5} {
                    error "$where, '$line' cannot be read"
                }
                if {$bbox ne ""} {
                    error "$where: a second bbox"
                }
                set bbox [Box [lrange $words 1 4] $where]
            }
            port {
                if {[llength $words] != 7} {
                    error "$where, '$line' cannot be read"
                }
                lappend ports [list [lindex $words 1] [lindex $words 2] [Box [lrange $words 3 6] $where]]
            }
            default {
                error "$where, '$line' cannot be read"
            }
        }
    }
    if {[llength $ports] == 0} {
        error "$path: no ports"
    }
    if {$cell eq ""} {
        error "$path: no cell"
    }
    if {$bbox eq ""} {
        error "$path: no bbox"
    }
    return [dict create cell $cell bbox $bbox ports $ports]
}

# One line a cell: counts, and the names of the ports inside
proc pins::line {cell ports inside} {
    set edge [expr {[llength $ports] - [llength $inside]}]
    set line "$cell: $edge ports on the edge, [llength $inside] inside"
    if {[llength $inside] > 0} {
        set names {}
        foreach port $inside {
            lappend names [lindex $port 0]
        }
        append line " ([join $names {, }])"
    }
    return $line
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set directory [lindex $argv 0]
    set cells [lrange $argv 1 end]
    if {[llength $cells] == 0} {
        puts stderr "usage: tclsh pins.tcl DIRECTORY CELL ..."
        exit 2
    }

    set status 0
    foreach cell $cells {
        if {[catch {
            set result [pins::report [file join $directory $cell.txt]]
            if {[dict get $result cell] ne $cell} {
                error "file of [dict get $result cell], not of $cell"
            }
            set ports [dict get $result ports]
            set inside [pins::inside [dict get $result bbox] $ports]
            puts [pins::line $cell $ports $inside]
            if {[llength $inside] > 0} {
                set status 1
            }
        } message]} {
            puts "$cell: cannot be checked, $message"
            set status 1
        }
    }
    exit $status
}
