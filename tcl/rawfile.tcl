# ----------------------------------------------------------------------------
# rawfile.tcl   ngspice binary raw-file reader
# ----------------------------------------------------------------------------

namespace eval rawfile {
    namespace export read plots vector
}

# Every plot in a file, in order, as dicts: title plotname flags points
# names vectors. A file that is not whole fails; no partial data is returned.
proc rawfile::plots {path} {
    if {![file exists $path]} {
        error "raw file $path: no such file"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "raw file $path: empty"
    }

    set plots {}
    set offset 0
    while {$offset < [string length $data]} {
        lassign [ParsePlot $path $data $offset] plot offset
        lappend plots $plot
    }
    return $plots
}

# First plot of a file
proc rawfile::read {path} {
    return [lindex [plots $path] 0]
}

# One vector of a plot, by name; v(node) is found as node too
proc rawfile::vector {plot name} {
    set vectors [dict get $plot vectors]
    foreach candidate [list $name "v($name)"] {
        foreach key [dict keys $vectors] {
            if {[string equal -nocase $key $candidate]} {
                return [dict get $vectors $key]
            }
        }
    }
    error "raw file: no vector $name in plot '[dict get $plot plotname]'\
        (has [join [dict keys $vectors] {, }])"
}

# ----------------------------------------------------------------------------
# Header and data of one plot
# ----------------------------------------------------------------------------
proc rawfile::ParsePlot {path data offset} {
    set marker [string first "Binary:\n" $data $offset]
    if {$marker < 0} {
        if {[string first "Values:\n" $data $offset] >= 0} {
            error "raw file $path: ASCII data, binary expected"
        }
        error "raw file $path: no 'Binary:' line, header garbled or truncated"
    }
    set header [string range $data $offset [expr {$marker - 1}]]
    set start [expr {$marker + 8}]

    # header lines
    set fields [dict create]
    set names {}
    set inVariables 0
    foreach line [split $header \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$inVariables && [string match "\t*" $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 3 || ![string is integer -strict [lindex $words 0]]} {
                error "raw file $path: garbled variable line '[string trim $line]'"
            }
            if {[lindex $words 0] != [llength $names]} {
                error "raw file $path: variable [lindex $words 0] out of order"
            }
            lappend names [lindex $words 1]
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: garbled header line '[string range $line 0 59]'"
        }
        set value [string trim $value]
        switch -- $key {
            Title - Date - Command - Plotname - Option {
                dict set fields $key $value
            }
            Flags - "No. Variables" - "No. Points" {
                dict set fields $key $value
            }
            Variables {
                set inVariables 1
            }
            default {
                error "raw file $path: unknown header line '$key'"
            }
        }
    }

    # required fields
    foreach key {Plotname Flags "No. Variables" "No. Points"} {
        if {![dict exists $fields $key]} {
            error "raw file $path: header has no '$key' line"
        }
    }
    foreach flag [dict get $fields Flags] {
        if {$flag ni {real}} {
            error "raw file $path: flag '$flag' not supported, real data expected"
        }
    }
    set variables [dict get $fields "No. Variables"]
    set points [dict get $fields "No. Points"]
    if {![string is integer -strict $variables] || $variables < 1} {
        error "raw file $path: bad variable count '$variables'"
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "raw file $path: bad point count '$points'"
    }
    if {[llength $names] != $variables} {
        error "raw file $path: $variables variables declared, [llength $names] listed"
    }

    # data block
    set bytes [expr {$points * $variables * 8}]
    set available [expr {[string length $data] - $start}]
    if {$available < $bytes} {
        error "raw file $path: data truncated, $available of $bytes bytes"
    }
    binary scan $data @${start}q[expr {$points * $variables}] values
    set vectors [dict create]
    set index 0
    foreach name $names {
        set vector {}
        for {set point 0} {$point < $points} {incr point} {
            lappend vector [lindex $values [expr {$point * $variables + $index}]]
        }
        dict set vectors $name $vector
        incr index
    }

    set plot [dict create \
        title    [expr {[dict exists $fields Title] ? [dict get $fields Title] : ""}] \
        plotname [dict get $fields Plotname] \
        flags    [dict get $fields Flags] \
        points   $points \
        names    $names \
        vectors  $vectors]
    return [list $plot [expr {$start + $bytes}]]
}
