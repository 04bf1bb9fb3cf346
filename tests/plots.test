# ----------------------------------------------------------------------------
# plots.test   readers of sign-off results for the datasheet plots
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl plots.tcl]
set cases [file join $root tests cases]

# Scratch trees of run folders, under build so nothing lands in the sources
set scratch [file join $root build tests plots]
file delete -force $scratch
file mkdir $scratch

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
test values-1 {rows read with their fields, a quoted comma kept} -body {
    set rows [plots::values [file join $cases plots_values.csv]]
    list [llength $rows] [lindex $rows 1] [dict get [lindex $rows end] where] \
        [dict get [lindex $rows end] value]
} -result {10 {row span_trimmed where {slow sample 2} value 0.0741 unit LSB netlist schematic} {tt, sigma of 20 samples} 0.06959625292393717}

test values-2 {a value that is not a number fails with its line} -body {
    plots::values [file join $cases plots_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3 has value '0.1O43', not a number}

test values-3 {a wrong header, a short line and an open quote fail} -body {
    set messages {}
    foreach {name text} {
        header.csv "row,where,value,unit\nfires,tt,0,firings\n"
        short.csv  "row,where,value,unit,netlist\nfires,tt,0,firings\n"
        quote.csv  "row,where,value,unit,netlist\nfires,\"tt,0,firings,schematic\n"
    } {
        catch {plots::values [writeFile [file join $scratch $name] $text]} message
        lappend messages [string range $message [string length $scratch/] end]
    }
    set messages
} -result {{header.csv: header 'row,where,value,unit', expected 'row,where,value,unit,netlist'} {short.csv: line 2 has 4 fields, 5 expected} {quote.csv: line 2 has an unclosed quote}}

test values-4 {a missing or empty file fails} -body {
    list [catch {plots::values [file join $scratch none.csv]} message] \
        [string match "*none.csv: no such file" $message] \
        [catch {plots::values [writeFile [file join $scratch empty.csv] "\n"]} message] \
        [string match "*empty.csv: empty" $message]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Samples of a row
# ----------------------------------------------------------------------------
set rows [plots::values [file join $cases plots_values.csv]]

test samples-1 {values in sample order, whatever the file's order} -body {
    plots::samples $rows span_trimmed {tt slow fast} 2
} -result {tt {0.13596 0.1043} slow {0.00032 0.0741} fast {0.04609 0.08}}

test samples-2 {a missing sample fails} -body {
    plots::samples $rows span_trimmed {tt slow fast} 3
} -returnCodes error -result {span_trimmed: no value for tt sample 3}

test samples-3 {a missing corner fails} -body {
    plots::samples $rows dnl {tt slow} 1
} -returnCodes error -result {dnl: no value for slow sample 1}

test samples-4 {a sample given twice fails} -body {
    plots::samples [concat $rows [list [lindex $rows 2]]] span_trimmed {tt} 2
} -returnCodes error -result {span_trimmed: tt sample 2 appears twice}

# ----------------------------------------------------------------------------
# Trim logs
# ----------------------------------------------------------------------------
set trimText [readFile [file join $cases plots_trim.txt]]

test trimlog-1 {trim code, 32 delays and 31 DNL steps, in order} -body {
    set log [plots::trimlog [file join $cases plots_trim.txt]]
    list [dict get $log trim] [llength [dict get $log delays]] \
        [lindex [dict get $log delays] 0] [lindex [dict get $log delays] end] \
        [llength [dict get $log dnl]] [lindex [dict get $log dnl] 7] \
        [lindex [dict get $log dnl] end]
} -result {14 32 5.5759 15.2209 31 0.0634 -0.0419}

test trimlog-2 {a short delay line fails} -body {
    regsub { 15\.2209} $trimText {} text
    plots::trimlog [writeFile [file join $scratch short.log] $text]
} -returnCodes error -match glob -result {*short.log: the delay line has 31 values, 32 expected}

test trimlog-3 {a garbled DNL value fails} -body {
    regsub {\+0\.0634} $trimText {+0.06x4} text
    plots::trimlog [writeFile [file join $scratch garbled.log] $text]
} -returnCodes error -match glob -result {*garbled.log: the DNL line has '+0.06x4', not a number}

test trimlog-4 {a log without its DNL line fails} -body {
    regsub -line {^dnl, LSB:.*$} $trimText {} text
    plots::trimlog [writeFile [file join $scratch nodnl.log] $text]
} -returnCodes error -match glob -result {*nodnl.log: no 'dnl, LSB' line}

test trimlog-5 {two delay lines fail} -body {
    regexp -line {^delays at trim.*$} $trimText line
    plots::trimlog [writeFile [file join $scratch twice.log] "$trimText$line\n"]
} -returnCodes error -match glob -result {*twice.log: two lines of delays}

test trimruns-1 {every sample of every corner, from the run folders} -body {
    set spec [file join $scratch spec]
    foreach corner {tt slow fast} {
        foreach sample {1 2} {
            regsub {delays at trim 14} $trimText "delays at trim [expr {$sample + 10}]" text
            writeFile [file join $spec trim ${corner}_sample_$sample trim trim.log] $text
        }
    }
    set runs [plots::trimruns $spec {tt slow fast} 2]
    list [dict keys $runs] [lmap run [dict get $runs slow] {dict get $run trim}]
} -result {{tt slow fast} {11 12}}

test trimruns-2 {a missing sample fails and names it} -body {
    file delete -force [file join $scratch spec trim fast_sample_2]
    plots::trimruns [file join $scratch spec] {tt slow fast} 2
} -returnCodes error -match glob -result {no trim log for fast sample 2 *}

test trimruns-3 {a missing corner fails} -body {
    plots::trimruns [file join $scratch spec] {tt typical} 1
} -returnCodes error -match glob -result {no trim log for typical sample 1 *}

# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------
test widthlog-1 {eight widths from the width line} -body {
    plots::widthlog [file join $cases plots_model.txt]
} -result {50.812 57.944 67.301 80.617 100.466 133.518 199.604 396.221}

test widthlog-2 {seven widths, no width line or a zero width fail} -body {
    set messages {}
    foreach {name text} {
        seven.log "width_ns: 50 57 67 80 100 133 200\n"
        none.log  "corner tt\n"
        zero.log  "width_ns: 0 57 67 80 100 133 200 400\n"
    } {
        catch {plots::widthlog [writeFile [file join $scratch $name] $text]} message
        lappend messages [string range $message [string length $scratch/] end]
    }
    set messages
} -result {{seven.log: the width line has 7 values, 8 expected} {none.log: no 'width_ns:' line} {zero.log: width 0 ns is not positive}}

test law-1 {errors against the ideal scale, by firing index} -body {
    set errors [plots::lawerrors [plots::law [file join $cases plots_law.txt]]]
    lmap entry $errors {
        list [lindex $entry 0] [format %+.3f [expr {round([lindex $entry 1] * 1000) / 1000.0}]]
    }
} -result {{0 +0.000} {1 +0.000} {31 +0.000} {32 +0.400} {34 +0.000} {95 +1.000}}

test law-2 {garbled, out-of-range, repeated and T0-less laws fail} -body {
    set messages {}
    foreach {name text} {
        fields.txt "0 0 5.674\n1 2\n"
        number.txt "0 0 5.674\n1 2 1x.5\n"
        range.txt  "0 0 5.674\n256 2 2565.0\n"
        code.txt   "0 0 5.674\n2 32 30.0\n"
        twice.txt  "0 0 5.674\n1 2 16.3\n1 2 16.3\n"
        nozero.txt "0 1 5.9865\n1 0 15.674\n"
    } {
        catch {plots::law [writeFile [file join $scratch $name] $text]} message
        lappend messages [string range $message [string length $scratch/] end]
    }
    join $messages \n
} -result {fields.txt: line 2 '1 2' is not 'count code t_ns'
number.txt: line 2 '1 2 1x.5' is not 'count code t_ns'
range.txt: line 2 has count 256 code 2, out of range
code.txt: line 2 has count 2 code 32, out of range
twice.txt: count 1 code 2 appears twice
nozero.txt: no firing at count 0 code 0, so the law has no T0}

test law-3 {a missing law file fails} -body {
    plots::law [file join $scratch model tt model law.txt]
} -returnCodes error -match glob -result {*law.txt: no such file}

# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------
test wave-1 {columns of a wrdata table by name} -body {
    set wave [plots::wave [file join $cases plots_edge.txt] {time v(out)}]
    list [dict keys $wave] [lindex [dict get $wave time] 2] [dict get $wave v(out)]
} -result {{time v(out)} 2.1000000000e-09 {7.7484569206e-10 0.0000000000e+00 0.0000000000e+00 3.3000000000e+00}}

test wave-2 {a missing column fails} -body {
    plots::wave [file join $cases plots_edge.txt] {time v(gate)}
} -returnCodes error -match glob -result {*plots_edge.txt: no column 'v(gate)' (has time, v(pulse), v(out))}

test wave-3 {a short row and a single point fail} -body {
    set text [readFile [file join $cases plots_edge.txt]]
    set messages {}
    catch {plots::wave [writeFile [file join $scratch short.txt] "$text 5e-9 1.2\n"] {time}} message
    lappend messages [string range $message [string length $scratch/] end]
    set lines [split $text \n]
    catch {plots::wave [writeFile [file join $scratch one.txt] [join [lrange $lines 0 1] \n]] {time}} message
    lappend messages [string range $message [string length $scratch/] end]
} -result {{short.txt: line 6 has 2 values, 3 expected} {one.txt: fewer than two points}}

# ----------------------------------------------------------------------------
# Data files for gnuplot
# ----------------------------------------------------------------------------
test table-1 {blocks apart by one blank line, under a comment} -body {
    readFile [plots::table [file join $scratch table.dat] "code delay_ns" \
        {{{0 5.5} {1 5.8}} {{0 6.5} {1 6.8}}}]
} -result "# code delay_ns\n0 5.5\n1 5.8\n\n0 6.5\n1 6.8\n"

cleanupTests
