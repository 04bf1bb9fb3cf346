# ----------------------------------------------------------------------------
# plots.tcl   readers of sign-off results for the datasheet plots
# ----------------------------------------------------------------------------

namespace eval plots {
    namespace export values samples trimlog trimruns widthlog law \
        lawerrors wave table
    variable lsb    0.3125
    variable period 10.0
}

# ----------------------------------------------------------------------------
# File access
# ----------------------------------------------------------------------------
proc plots::Lines {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
    return [split [string trimright $text \n] \n]
}

proc plots::Numbers {path what words count} {
    if {[llength $words] != $count} {
        error "$path: $what has [llength $words] values, $count expected"
    }
    foreach word $words {
        if {![string is double -strict $word]} {
            error "$path: $what has '$word', not a number"
        }
    }
    return $words
}

# ----------------------------------------------------------------------------
# values.csv of a signoff run
# ----------------------------------------------------------------------------
# Rows as dicts: row where value unit netlist. Fields may be quoted, with ""
# for a quote inside.
proc plots::values {path} {
    set lines [Lines $path]
    set columns {row where value unit netlist}
    set header [CsvFields $path 1 [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: header '[lindex $lines 0]', expected '[join $columns ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [CsvFields $path $number $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $number has [llength $fields] fields, [llength $columns] expected"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        if {![string is double -strict [dict get $row value]]} {
            error "$path: line $number has value '[dict get $row value]', not a number"
        }
        lappend rows $row
    }
    return $rows
}

proc plots::CsvFields {path number line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $character
            }
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } elseif {$character eq "\"" && $field eq ""} {
            set quoted 1
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "$path: line $number has an unclosed quote"
    }
    lappend fields [string trimright $field \r]
    return $fields
}

# Values of one row over the samples of each corner, where "CORNER sample K".
# Returns a dict corner -> list of values in sample order. Every corner must
# have every sample exactly once.
proc plots::samples {rows name corners count} {
    set found [dict create]
    foreach row $rows {
        if {[dict get $row row] ne $name} {
            continue
        }
        if {![regexp {^(\S+) sample ([0-9]+)$} [dict get $row where] -> corner sample]} {
            continue
        }
        if {[dict exists $found $corner $sample]} {
            error "$name: $corner sample $sample appears twice"
        }
        dict set found $corner $sample [dict get $row value]
    }
    set result [dict create]
    foreach corner $corners {
        set list {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $found $corner $sample]} {
                error "$name: no value for $corner sample $sample"
            }
            lappend list [dict get $found $corner $sample]
        }
        dict set result $corner $list
    }
    return $result
}

# ----------------------------------------------------------------------------
# Trim bench log
# ----------------------------------------------------------------------------
# The trimmed delays of the 32 codes and the 31 steps' DNL, from the lines
# "delays at trim N, ns: t0 ... t31" and "dnl, LSB: d1 ... d31". Returns a
# dict: trim delays dnl.
proc plots::trimlog {path} {
    set result [dict create]
    foreach line [Lines $path] {
        if {[regexp {^delays at trim ([0-9]+), ns:(.*)$} $line -> trim rest]} {
            if {[dict exists $result delays]} {
                error "$path: two lines of delays"
            }
            dict set result trim $trim
            dict set result delays [Numbers $path "the delay line" [regexp -all -inline {\S+} $rest] 32]
        } elseif {[regexp {^dnl, LSB:(.*)$} $line -> rest]} {
            if {[dict exists $result dnl]} {
                error "$path: two lines of DNL"
            }
            set values [Numbers $path "the DNL line" [regexp -all -inline {\S+} $rest] 31]
            dict set result dnl [lmap value $values {expr {double($value)}}]
        }
    }
    foreach {key what} {delays "delays at trim" dnl "dnl, LSB"} {
        if {![dict exists $result $key]} {
            error "$path: no '$what' line"
        }
    }
    return $result
}

# Trim logs of every sample at each corner, from spec/trim/CORNER_sample_K.
# Returns a dict corner -> list of trimlog dicts in sample order.
proc plots::trimruns {spec corners count} {
    set result [dict create]
    foreach corner $corners {
        set list {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            set path [file join $spec trim ${corner}_sample_$sample trim trim.log]
            if {![file exists $path]} {
                error "no trim log for $corner sample $sample ($path)"
            }
            lappend list [trimlog $path]
        }
        dict set result $corner $list
    }
    return $result
}

# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------
# One-shot widths of width codes 0 to 7, from the line "width_ns: w0 ... w7"
proc plots::widthlog {path} {
    set widths {}
    foreach line [Lines $path] {
        if {[regexp {^width_ns:(.*)$} $line -> rest]} {
            if {[llength $widths]} {
                error "$path: two width lines"
            }
            set widths [Numbers $path "the width line" [regexp -all -inline {\S+} $rest] 8]
        }
    }
    if {![llength $widths]} {
        error "$path: no 'width_ns:' line"
    }
    foreach width $widths {
        if {$width <= 0} {
            error "$path: width $width ns is not positive"
        }
    }
    return $widths
}

# Firing law, lines "count code t_ns", as a list of {count code t_ns}.
# Counts are 0 to 255 and codes 0 to 31, each pair at most once, and the
# pair (0, 0) must be there.
proc plots::law {path} {
    set law {}
    set seen [dict create]
    set number 0
    foreach line [Lines $path] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words count code time
        if {[llength $words] != 3 || ![regexp {^[0-9]+$} $count] ||
                ![regexp {^[0-9]+$} $code] || ![string is double -strict $time]} {
            error "$path: line $number '$line' is not 'count code t_ns'"
        }
        scan $count %d count
        scan $code %d code
        if {$count > 255 || $code > 31} {
            error "$path: line $number has count $count code $code, out of range"
        }
        if {[dict exists $seen $count,$code]} {
            error "$path: count $count code $code appears twice"
        }
        dict set seen $count,$code 1
        lappend law [list $count $code $time]
    }
    if {![dict exists $seen 0,0]} {
        error "$path: no firing at count 0 code 0, so the law has no T0"
    }
    return $law
}

# Error of each firing against T0 + N x 10 ns + code x LSB, in LSB, with T0
# the law's own count-0 code-0 time. Returns {index error} pairs in index
# order, index = N x 32 + code.
proc plots::lawerrors {law} {
    variable lsb
    variable period
    set t0 {}
    foreach entry $law {
        lassign $entry count code time
        if {$count == 0 && $code == 0} {
            set t0 $time
        }
    }
    if {$t0 eq ""} {
        error "the law has no firing at count 0 code 0"
    }
    set errors {}
    foreach entry $law {
        lassign $entry count code time
        set expected [expr {$t0 + $count * $period + $code * $lsb}]
        lappend errors [list [expr {$count * 32 + $code}] [expr {($time - $expected) / $lsb}]]
    }
    return [lsort -integer -index 0 $errors]
}

# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------
# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames: a header line of names, then one row a time point. Returns a
# dict name -> list of values; the names asked for must all be there.
proc plots::wave {path names} {
    set lines [Lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {$name ni $header} {
            error "$path: no column '$name' (has [join $header {, }])"
        }
    }
    set columns [dict create]
    foreach name $header {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        Numbers $path "line $number" $words [llength $header]
        foreach name $header word $words {
            dict lappend columns $name $word
        }
    }
    if {[llength [dict get $columns [lindex $header 0]]] < 2} {
        error "$path: fewer than two points"
    }
    return [dict filter $columns script {name values} {expr {$name in $names}}]
}

# ----------------------------------------------------------------------------
# Data files for gnuplot
# ----------------------------------------------------------------------------
# Writes blocks of rows, each block a list of rows, with one blank line
# between blocks, so that gnuplot draws each block as a line of its own.
proc plots::table {path comment blocks} {
    set channel [open $path w]
    puts $channel "# $comment"
    set first 1
    foreach block $blocks {
        if {!$first} {
            puts $channel ""
        }
        set first 0
        foreach row $block {
            puts $channel [join $row " "]
        }
    }
    close $channel
    return $path
}
