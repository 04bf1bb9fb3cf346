#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# channel.tcl   misfires and latency from a whole-channel run
# ----------------------------------------------------------------------------
# Usage: tclsh bench/channel.tcl misfires|latency|latency31 [raw file]
# The loads below are those of bench/wtv_channel_stim.sv, in its order.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {rawfile waveform misfire} {
    source [file join $root tcl $part.tcl]
}

set loads(misfires)  {{2 0} {2 31} {3 0} {3 10} {4 21}}
set loads(latency)   {{2 0}}
set loads(latency31) {{2 0} {2 31}}

# one-shot width at width code 0
set width 50e-9

lassign $argv mode path
if {![info exists loads($mode)]} {
    puts stderr "channel: mode must be misfires, latency or latency31"
    exit 1
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "channel: no raw file and no SIGNOFF_DIR"
        exit 1
    }
    set path [file join $env(SIGNOFF_DIR) channel.raw]
}

if {[catch {
    set plot   [rawfile::read $path]
    set times  [rawfile::vector $plot time]
    set out    [rawfile::vector $plot out]
    set clock  [rawfile::vector $plot clk]
    set mark   [rawfile::vector $plot mark_v]
    set swing  [lindex [rawfile::vector $plot vddh] end]

    # sampling edges: the clock edge under each rising mark
    set clockHalf [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
    set samples {}
    set after -Inf
    while {![catch {waveform::cross $times $mark $clockHalf -edge rise -after $after} markTime]} {
        set edge -Inf
        set nth 1
        while {![catch {waveform::cross $times $clock $clockHalf -edge rise -nth $nth} time]} {
            if {$time > $markTime} {
                break
            }
            set edge $time
            incr nth
        }
        if {$markTime - $edge > 1e-9} {
            error "no clock edge under the mark at [expr {$markTime * 1e9}] ns"
        }
        lappend samples $edge
        set after $markTime
    }

    set pulses [misfire::pulses $times $out [expr {$swing / 2.0}]]
    if {$mode eq "misfires"} {
        set result [misfire::judge $loads($mode) $samples $pulses $swing $width]
    } else {
        # The latency run ends once the output is up, so only the rising
        # edges and the level each reaches are judged here.
        set count [llength $loads($mode)]
        if {[llength $samples] != $count || [llength $pulses] != $count} {
            error "$mode: [llength $samples] sampling edges and [llength $pulses] pulses, $count each expected"
        }
        set latencies {}
        foreach pulse $pulses edge $samples next [lrange $samples 1 end] load $loads($mode) {
            lassign $pulse rise fall peak
            if {$rise <= $edge || ($next ne "" && $rise >= $next)} {
                error [format "$mode: the pulse of load %s rises at %.4f ns, outside its own period" \
                    [join $load ,] [expr {$rise * 1e9}]]
            }
            if {$peak < 0.9 * $swing} {
                error [format "$mode: the output reached only %.3f V" $peak]
            }
            lappend latencies [lindex $load 1] [expr {$rise - $edge}]
        }
    }
} message]} {
    puts stderr "channel: $message"
    exit 1
}

# figures
if {$mode ne "misfires"} {
    foreach {code latency} $latencies {
        puts [format "t%d_ns = %.4f" $code [expr {$latency * 1e9}]]
    }
    exit 0
}
foreach line [dict get $result strays] {
    puts "channel: $line"
}
foreach entry [dict get $result report] at [dict get $result positions] {
    lassign $entry count code problems
    set where [expr {$at eq "" ? "none" : [format "%.4f ns" [expr {$at * 1e9}]]}]
    puts [format "channel: count %d code %2d fires at %s on the count scale%s" \
        $count $code $where [expr {[llength $problems] ? ": [join $problems {, }]" : ""}]]
}
puts "misfires = [dict get $result misfires]"
