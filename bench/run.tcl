#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl   whole channel fired at loads of the user's own
# ----------------------------------------------------------------------------
# Usage: tclsh bench/run.tcl ?-check? ?-loads "2,0 3,10"? ?-trim 16?
#        ?-width 0? ?-corner tt?
# With -check the arguments are checked and nothing is run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach part {rawfile waveform misfire firing} {
    source [file join $root tcl $part.tcl]
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set folder      [file join $root build run]
set signoffOut  [file join $folder signoff]
set config      bench/run.toml
set signoff     [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set corners     {tt slow fast}
set maxLoads    16
set period      10.0
set firstSample 85.0

proc fail {message} {
    puts stderr "run: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments, checked before anything is built or run
# ----------------------------------------------------------------------------
set options [dict create -loads "2,0 2,31 3,0 3,10 4,21" -trim 16 -width 0 \
    -corner tt -check 0]
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    if {$option eq "-check"} {
        dict set options -check 1
        continue
    }
    if {![dict exists $options $option] || [llength $arguments] == 0} {
        fail "unknown option or missing value '$option'; options are\
            -loads \"count,code ...\" -trim 0..31 -width 0..7 -corner tt|slow|fast -check"
    }
    set arguments [lassign $arguments value]
    dict set options $option $value
}

if {[catch {
    set loads [firing::loads [dict get $options -loads]]
    set trim  [firing::code trim [dict get $options -trim] 31]
    set width [firing::code width [dict get $options -width] 7]
} message]} {
    fail $message
}
set corner [dict get $options -corner]
if {$corner ni $corners} {
    fail "corner '$corner' is not one of [join $corners {, }]"
}
if {[llength $loads] > $maxLoads} {
    fail "[llength $loads] loads; at most $maxLoads a run, about 40 s of CPU each at width 0"
}
if {[dict get $options -check]} {
    exit 0
}

# ----------------------------------------------------------------------------
# Passes and their timing
# ----------------------------------------------------------------------------
# The run's T0 comes from its first code-0 load. Without one, a reference
# load at code 0 and the first load's count is fired ahead of the rest.
set passes $loads
set reference {}
if {[lsearch -index 1 -exact -integer $loads 0] < 0} {
    set reference [list [lindex $loads 0 0] 0]
    set passes [linsert $loads 0 $reference]
}

# The first sampling edge follows the stimulus's reset and first write. A
# pass is the write, two counts up to the target, the sampling edge and the
# idle periods. The next sampling edge waits until the pulse, 25 % longer
# than its nominal W = 400 ns / (8 - width), has ended and the one-shot has
# recovered; the run ends once the last pulse has fallen.
set pulseWidth [expr {400.0 / (8 - $width)}]
set passPeriods [expr {max(10, int(ceil((1.25 * $pulseWidth + 35.0) / $period)))}]
set idle [expr {$passPeriods - 5}]
set lastSample [expr {$firstSample + ([llength $passes] - 1) * $passPeriods * $period}]
set stop [expr {int(ceil($lastSample + 1.3 * $pulseWidth + 30.0))}]

# ----------------------------------------------------------------------------
# Stimulus image and deck
# ----------------------------------------------------------------------------
file mkdir $folder
set table {}
foreach pass [lreverse $passes] {
    lassign $pass count code
    lappend table "8'd$count, 5'd$code"
}
set channel [open [file join $folder run_loads.svh] w]
puts $channel "// run_loads.svh   loads of one run, written by bench/run.tcl"
puts $channel "localparam int LOADS = [llength $passes];"
puts $channel "localparam int IDLE  = $idle;"
puts $channel "localparam logic \[LOADS*13-1:0\] TABLE = {\n  [join $table ",\n  "]\n};"
close $channel

set image [file join $folder wtv_run.vvp]
if {[catch {
    exec iverilog -g2012 -s wtv_channel_cosim -I $folder -o $image \
        [file join $root rtl wtv_logic.sv] \
        [file join $root bench wtv_run_stim.sv] \
        [file join $root bench wtv_channel_cosim.sv] 2>@ stderr
} message]} {
    fail "iverilog: $message"
}

set loadText [join [lmap pass $passes {format "(%d, %d)" {*}$pass}] ", "]
set deck [string map [list @LOADS@ $loadText @TRIM@ $trim @WIDTH@ $width @STOP@ $stop] {* wtv run: whole channel fired at loads of the user's own

* ----------------------------------------------------------------------------
* run.sp   written by bench/run.tcl
* ----------------------------------------------------------------------------

.include $ROOT/analog/wtv_channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param trim_code=@TRIM@ width_code=@WIDTH@
.include $ROOT/bench/run_harness.inc

* loads @LOADS@
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/run/wtv_run.vvp"] delay=300p

.save v(out) v(clk) v(mark_v) v(vddh) v(xchannel.launch) v(xchannel.dout) v(xchannel.pulse)
.control
set num_threads=1
tran 10p @STOP@n 0 20p
set filetype=binary
write run.raw v(out) v(clk) v(mark_v) v(vddh) v(xchannel.launch) v(xchannel.dout) v(xchannel.pulse)
.endc
.end
}]
set channel [open [file join $folder run.sp] w]
puts -nonewline $channel $deck
close $channel

# ----------------------------------------------------------------------------
# Simulation through signoff
# ----------------------------------------------------------------------------
# tt on this machine: 190 s of CPU for 580 ns
puts [format "run: %d loads at %s, trim %d, width %d (one-shot %.1f ns), %d ns of transient, about %d s of CPU" \
    [llength $loads] $corner $trim $width $pulseWidth $stop [expr {int($stop * 0.33)}]]
if {$reference ne ""} {
    puts "run: no load at code 0, so ([lindex $reference 0], 0) is fired first for T0"
}
# The deck prints no figure of its own, so signoff's note that none was
# printed is dropped.
if {[catch {
    exec $signoff sim --out $signoffOut $config run --corner $corner 2>@1
} output]} {
    puts $output
    fail "signoff sim failed"
}
foreach line [split $output \n] {
    if {![string match "*no line 'name = number' was printed*" $line]} {
        puts $line
    }
}

# ----------------------------------------------------------------------------
# Firing times
# ----------------------------------------------------------------------------
set raw [file join $signoffOut spec run $corner run.raw]
if {[catch {
    set plot    [rawfile::read $raw]
    set times   [rawfile::vector $plot time]
    set out     [rawfile::vector $plot out]
    set clock   [rawfile::vector $plot clk]
    set mark    [rawfile::vector $plot mark_v]
    set swing   [lindex [rawfile::vector $plot vddh] end]
    set half    [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
    set samples [firing::samples $times $clock $mark $half]
    set pulses  [misfire::pulses $times $out [expr {$swing / 2.0}]]
    set result  [firing::measure $passes $samples $pulses $swing]
} message]} {
    fail $message
}

puts [format "run: T0 %.4f ns, from (%d, 0); latency is the sampling clock edge to out at vddh/2" \
    [expr {[dict get $result t0] * 1e9}] [lindex $passes [dict get $result reference] 0]]
puts [format "%6s %5s %12s %12s %13s %11s %10s" \
    count code "latency, ns" "time, ns" "expected, ns" "error, LSB" "width, ns"]
set bad 0
set index 0
foreach row [dict get $result rows] {
    dict with row {
        set fields [list $count $code]
        foreach value [list $latency $time $expected $error $width] \
                form {%.4f %.4f %.4f %+.3f %.2f} scale {1e9 1e9 1e9 1 1e9} {
            if {$value eq ""} {
                lappend fields none
            } else {
                lappend fields [format $form [expr {$value * $scale}]]
            }
        }
        set notes $problems
        if {[llength $problems]} {
            incr bad
        }
    }
    if {$index == [dict get $result reference] && $reference ne ""} {
        set notes [linsert $notes 0 reference]
    }
    puts [string trimright [format "%6s %5s %12s %12s %13s %11s %10s  %s" \
        {*}$fields [join $notes ", "]]]
    incr index
}
foreach pulse [dict get $result strays] {
    puts [format "run: stray pulse at %.3f ns, ahead of the first load" [expr {[lindex $pulse 0] * 1e9}]]
    incr bad
}
puts "run: time is latency + count x 10 ns, on the scale of the edge that samples count 0"
if {$bad} {
    puts stderr "run: $bad firings missing, doubled, low or stray"
    exit 1
}
