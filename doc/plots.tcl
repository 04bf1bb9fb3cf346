#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl   datasheet plots from a channel sign-off run
# ----------------------------------------------------------------------------
# Usage: tclsh doc/plots.tcl ?-spec DIR? ?-out DIR? ?PLOT ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl plots.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set corners  {tt slow fast}
set samples  20
set allPlots {delay_dnl span_samples output_pulse oneshot_widths delay_law}
set maxBytes 150000
set script   [file join $root doc plots.gp]
set data     [file join $root build plots data]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

set options [dict create -spec build/signoff/channel/spec -out doc]
set chosen {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    if {[dict exists $options $argument]} {
        if {![llength $arguments]} {
            fail "$argument needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $argument $value
    } elseif {$argument in $allPlots} {
        lappend chosen $argument
    } else {
        fail "unknown argument '$argument'; plots are [join $allPlots {, }]"
    }
}
if {![llength $chosen]} {
    set chosen $allPlots
}
set spec [file normalize [dict get $options -spec]]
set out  [file normalize [dict get $options -out]]
if {![file isdirectory $spec]} {
    fail "no sign-off results in $spec"
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not on PATH (Debian package gnuplot-nox)"
}
file mkdir $data $out

# ----------------------------------------------------------------------------
# Data files, one a plot and corner
# ----------------------------------------------------------------------------
# Delays of every trimmed sample, one block a sample, and the DNL of each step
# at the code that ends it
proc delay_dnl {} {
    global spec corners samples data
    set runs [plots::trimruns $spec $corners $samples]

    foreach corner $corners {
        set delays {}
        set dnl {}
        foreach run [dict get $runs $corner] {
            set code 0
            set block {}
            foreach delay [dict get $run delays] {
                lappend block [list $code $delay]
                incr code
            }
            lappend delays $block
            set code 1
            set block {}
            foreach step [dict get $run dnl] {
                lappend block [list $code $step]
                incr code
            }
            lappend dnl $block
        }
        plots::table [file join $data delay_$corner.dat] "code delay_ns, $corner, one block a sample" $delays
        plots::table [file join $data dnl_$corner.dat] "code dnl_lsb, $corner, one block a sample" $dnl
    }
}

proc span_samples {} {
    global spec corners samples data
    set values [plots::samples [plots::values [file join $spec values.csv]] \
        span_trimmed $corners $samples]
    foreach corner $corners {
        set rows {}
        set sample 1
        foreach value [dict get $values $corner] {
            lappend rows [list $sample $value]
            incr sample
        }
        plots::table [file join $data span_$corner.dat] "sample span_error_lsb, $corner" [list $rows]
    }
}

proc output_pulse {} {
    global spec corners data
    foreach corner $corners {
        set wave [plots::wave [file join $spec edge $corner edge_wave.txt] {time v(pulse) v(out)}]
        set rows {}
        foreach time [dict get $wave time] input [dict get $wave v(pulse)] output [dict get $wave v(out)] {
            lappend rows [list [format %.5f [expr {$time * 1e9}]] [format %.4f $input] [format %.4f $output]]
        }
        plots::table [file join $data pulse_$corner.dat] "time_ns input_v out_v, $corner" [list $rows]
    }
}

proc oneshot_widths {} {
    global spec corners data
    foreach corner $corners {
        set widths [plots::widthlog [file join $spec model $corner model model.log]]
        set rows {}
        set code 0
        foreach width $widths {
            lappend rows [list $code $width]
            incr code
        }
        plots::table [file join $data width_$corner.dat] "width_code width_ns, $corner" [list $rows]
    }
}

proc delay_law {} {
    global spec corners data
    foreach corner $corners {
        set errors [plots::lawerrors [plots::law [file join $spec model $corner model law.txt]]]
        set rows [lmap entry $errors {
            list [lindex $entry 0] [format %.4f [lindex $entry 1]]
        }]
        plots::table [file join $data law_$corner.dat] "index error_lsb, $corner; index = count x 32 + code" [list $rows]
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# Every data file is written before the first drawing, so that a missing
# input leaves no mixture of old and new plots.
foreach plot $chosen {
    if {[catch {$plot} message]} {
        fail "$plot: $message"
    }
}
foreach plot $chosen {
    set png [file join $out $plot.png]
    file delete $png
    if {[catch {
        exec gnuplot -e "plot='$plot'; data='$data'; png='$png'" $script 2>@1
    } message]} {
        fail "$plot: gnuplot: $message"
    }
    if {$message ne ""} {
        puts "plots: $plot: gnuplot: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "$plot: gnuplot wrote no $png"
    }
    if {[file size $png] > $maxBytes} {
        fail "$plot: $png is [file size $png] bytes, over $maxBytes"
    }
    puts [format "plots: %-30s %6.1f kB" $png [expr {[file size $png] / 1000.0}]]
}
