#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# rtl.tcl    logic testbench around the model, reset test, Icarus
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build rtl]
}
file mkdir $work
set image [file join $work wtv_logic_tb.vvp]

# Compile and run on the committed tt parameters
if {[catch {
    exec iverilog -g2012 -o $image \
        -I [file join $root model] {-DWTV_PARAMS="wtv_params_tt.svh"} \
        [file join $root rtl wtv_logic.sv] \
        [file join $root model wtv_channel_model.sv] \
        [file join $root bench wtv_logic_tb.sv] 2>@ stderr
} message]} {
    puts stderr "rtl: compile failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@ stderr} transcript]} {
    puts stderr "rtl: simulation failed: $transcript"
    exit 1
}

# Figures
# Both lines must be there exactly once; a testbench that stops early
# must never read as zero failures.
set figures {}
foreach line [split $transcript \n] {
    if {[regexp {^(failures|reset_x) = (\d+)$} $line -> name value]} {
        dict lappend figures $name $value
    } elseif {[string match FAIL* $line]} {
        puts stderr $line
    }
}
foreach name {failures reset_x} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1} {
        puts stderr "rtl: no single '$name' line in the transcript"
        exit 1
    }
}
foreach name {failures reset_x} {
    puts "$name = [dict get $figures $name]"
}
