# ----------------------------------------------------------------------------
# rawfile.test   ngspice raw-file reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rawfile.tcl]
set cases [file join $root tests cases]
file mkdir $cases

# Binary raw writer
# Writes the header as ngspice does, then point-major doubles. Options
# override header lines or cut the data short.
proc writeRaw {path names vectors args} {
    set options [dict merge [list -flags real -points [llength [lindex $vectors 0]] \
        -drop 0 -header {}] $args]
    set text "Title: * synthetic\nDate: none\nPlotname: Transient Analysis\n"
    append text "Flags: [dict get $options -flags]\n"
    append text "No. Variables: [llength $names]\n"
    append text "No. Points: [dict get $options -points]\n"
    append text [dict get $options -header]
    append text "Variables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\t[expr {$index ? {voltage} : {time}}]\n"
        incr index
    }
    append text "Binary:\n"
    set values {}
    for {set point 0} {$point < [llength [lindex $vectors 0]]} {incr point} {
        foreach vector $vectors {
            lappend values [lindex $vector $point]
        }
    }
    set data [binary format q* $values]
    set data [string range $data 0 end-[dict get $options -drop]]
    set channel [open $path wb]
    puts -nonewline $channel $text$data
    close $channel
    return $path
}

set times  {0.0 1e-9 2e-9 3e-9}
set launch {0.0 0.0 1.2 1.2}
set out    {0.0 0.5 1.0 3.3}

# ----------------------------------------------------------------------------
# Whole files
# ----------------------------------------------------------------------------
test rawfile-1.1 {vectors read back by name, exact} -body {
    set plot [rawfile::read [writeRaw $cases/good.raw {time v(launch) v(out)} \
        [list $times $launch $out]]]
    list [dict get $plot points] [rawfile::vector $plot time] \
        [rawfile::vector $plot launch] [rawfile::vector $plot v(out)]
} -result [list 4 $times $launch $out]

test rawfile-1.2 {variable order kept, columns not swapped} -body {
    set plot [rawfile::read [writeRaw $cases/order.raw {time v(out) v(launch)} \
        [list $times $out $launch]]]
    list [rawfile::vector $plot launch] [dict get $plot names]
} -result [list $launch {time v(out) v(launch)}]

test rawfile-1.3 {two plots in one file} -body {
    set first  [file join $cases first.raw]
    set second [file join $cases second.raw]
    writeRaw $first {time v(out)} [list $times $out]
    writeRaw $second {time v(out)} [list $times $launch]
    set channel [open $cases/two.raw wb]
    foreach path [list $first $second] {
        set input [open $path rb]
        puts -nonewline $channel [read $input]
        close $input
    }
    close $channel
    set plots [rawfile::plots $cases/two.raw]
    list [llength $plots] [rawfile::vector [lindex $plots 1] out]
} -result [list 2 $launch]

test rawfile-1.4 {raw file written by ngspice} -body {
    file delete $cases/rc.raw
    exec ngspice -b -r $cases/rc.raw $cases/rc.sp > $cases/rc.log 2>@1
    set plot [rawfile::read $cases/rc.raw]
    set time [rawfile::vector $plot time]
    set node [rawfile::vector $plot b]
    # Step of 1 V at 1 ns into 1 kOhm and 1 pF: v(b) = 1 - exp(-(t - 1n) / 1n).
    set worst 0.0
    foreach t $time v $node {
        if {$t > 1e-9} {
            set expected [expr {1.0 - exp(-($t - 1e-9) / 1e-9)}]
            set worst [expr {max($worst, abs($v - $expected))}]
        }
    }
    list [dict get $plot plotname] [expr {$worst < 5e-3}] [expr {[lindex $time end] >= 5e-9}]
} -result {{Transient Analysis} 1 1}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
test rawfile-2.1 {missing file fails} -body {
    file delete $cases/missing.raw
    rawfile::read $cases/missing.raw
} -returnCodes error -match glob -result {*missing.raw: no such file}

test rawfile-2.2 {truncated data block fails} -body {
    rawfile::read [writeRaw $cases/truncated.raw {time v(launch) v(out)} \
        [list $times $launch $out] -drop 8]
} -returnCodes error -match glob -result {*data truncated, 88 of 96 bytes}

test rawfile-2.3 {point count beyond the data fails} -body {
    rawfile::read [writeRaw $cases/short.raw {time v(out)} [list $times $out] -points 5]
} -returnCodes error -match glob -result {*data truncated, 64 of 80 bytes}

test rawfile-2.4 {garbled header fails} -body {
    set channel [open $cases/garbled.raw wb]
    puts -nonewline $channel "Title: * x\n\x00\x13garbage\x7f\nBinary:\n[binary format q4 {0 0 0 0}]"
    close $channel
    rawfile::read $cases/garbled.raw
} -returnCodes error -match glob -result {*garbled header line*}

test rawfile-2.5 {complex data fails} -body {
    rawfile::read [writeRaw $cases/complex.raw {time v(out)} [list $times $out] -flags complex]
} -returnCodes error -match glob -result {*flag 'complex' not supported*}

test rawfile-2.6 {header with no Binary line fails} -body {
    set channel [open $cases/nobinary.raw wb]
    puts -nonewline $channel "Title: * x\nPlotname: Transient Analysis\nFlags: real\n"
    close $channel
    rawfile::read $cases/nobinary.raw
} -returnCodes error -match glob -result {*no 'Binary:' line*}

test rawfile-2.7 {variable list shorter than its count fails} -body {
    set path [writeRaw $cases/count.raw {time v(out)} [list $times $out]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string map {"No. Variables: 2" "No. Variables: 3"} $data]
    close $channel
    rawfile::read $path
} -returnCodes error -match glob -result {*3 variables declared, 2 listed}

test rawfile-2.8 {empty file fails} -body {
    close [open $cases/empty.raw w]
    rawfile::read $cases/empty.raw
} -returnCodes error -match glob -result {*empty}

test rawfile-2.9 {unknown vector fails} -body {
    rawfile::vector [rawfile::read $cases/good.raw] dout
} -returnCodes error -match glob -result {*no vector dout*}

test rawfile-2.10 {unknown header key fails} -body {
    rawfile::read [writeRaw $cases/key.raw {time v(out)} [list $times $out] \
        -header "Dimensions: 4\n"]
} -returnCodes error -match glob -result {*unknown header line 'Dimensions'}

cleanupTests
