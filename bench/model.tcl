#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl   channel model from block runs, against the whole channel
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {rawfile waveform spice model} {
    source [file join $root tcl $library.tcl]
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set lsb          0.3125
set middleTrim   16
set clockAt      2.0
set resetAt      0.5
set maxStep      20
set widthStep    100
set trimCases    {{0 0} {31 0} {0 31} {31 31}}
set firstCases   {{31 16} {1 16} {31 31}}
set lawCounts    256
set limits       [file join $root signoff channel.limits.toml]

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

# A halved step for the step check scales both steps. --params-only stops
# once the parameter include is written, and runs no whole channel.
set paramsOnly 0
if {[lindex $argv 0] eq "--params-only"} {
    set paramsOnly 1
    set argv [lrange $argv 1 end]
}
foreach {option value} $argv {
    switch -- $option {
        --max-step {
            if {![string is double -strict $value] || $value <= 0} {
                fail "maximum step '$value' is not a positive number of ps"
            }
            set widthStep [expr {$widthStep * $value / $maxStep}]
            set maxStep $value
        }
        default { fail "unknown option $option" }
    }
}

# ----------------------------------------------------------------------------
# Run folder and inputs
# ----------------------------------------------------------------------------
if {[catch {spice::bench SIGNOFF_CORNER} inputs]} {
    fail $inputs
}
set header  [dict get $inputs header]
set netlist [dict get $inputs netlist]
set corner  $env(SIGNOFF_CORNER)
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file readable $cells]} {
    fail "cannot read $cells"
}

# The first cases of the whole channel run before most block runs, on an
# include that holds only what they read. A case past the specification's
# limit fails the model row whatever the rest gives, so the bench stops
# there. Code 31 at trim 16 has every code line high and one trim line, so a
# trim bus out of order, open or tied moves it most. Code 1 shows the order
# of the code bus, and trim 31 every trim line.
if {!$paramsOnly && [catch {model::limit $limits model max} stopAbove]} {
    fail $stopAbove
}

if {[catch {cd $env(SIGNOFF_DIR)} message]} {
    fail $message
}
set work [file normalize model]
file mkdir $work
set logChannel [open [file join $work model.log] w]
proc log {line} {
    puts $::logChannel $line
    flush $::logChannel
}

if {[catch {
    set temp [spice::header_value $header temp]
    set vdd  [spice::header_value $header vdd]
    set vddh [spice::header_value $header vddh]
    spice::spiceinit $work
} message]} {
    fail $message
}
log "corner $corner: $temp C, vdd $vdd V, vddh $vddh V"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Every deck carries the top level's wire estimates on the nets it shares
# with the channel, so that each block sees the load it has there.
set sources [format {
.param tclock=%gn treset=%gn

* supplies, reference Norton from vdda
vdda      vdda    0       {vdd}
vddh      vddh    0       {vddh}
iiref     vdda    iref    10u
riref     vdda    iref    10meg

* one rising clock edge, reset released ahead of it, fire held high
vclk      clk_s   0       pwl(0 0 {tclock} 0 {tclock+50p} {vdd})
rclk      clk_s   clk     1k
vreset    rst_s   0       pwl(0 0 {treset} 0 {treset+50p} {vdd})
rreset    rst_s   rst_n   2k
vfire     fire_s  0       {vdd}
rfire     fire_s  fire    2k

* trim and width from the die registers, code from the logic
vtrim0    trim0_s 0       0
rtrim0    trim0_s trim0   1k
vtrim1    trim1_s 0       0
rtrim1    trim1_s trim1   1k
vtrim2    trim2_s 0       0
rtrim2    trim2_s trim2   1k
vtrim3    trim3_s 0       0
rtrim3    trim3_s trim3   1k
vtrim4    trim4_s 0       0
rtrim4    trim4_s trim4   1k
vwidth0   w0_s    0       0
rwidth0   w0_s    w0      1k
vwidth1   w1_s    0       0
rwidth1   w1_s    w1      1k
vwidth2   w2_s    0       0
rwidth2   w2_s    w2      1k
vcode0    c0_s    0       0
rcode0    c0_s    c0      2k
vcode1    c1_s    0       0
rcode1    c1_s    c1      2k
vcode2    c2_s    0       0
rcode2    c2_s    c2      2k
vcode3    c3_s    0       0
rcode3    c3_s    c3      2k
vcode4    c4_s    0       0
rcode4    c4_s    c4      2k
} $clockAt $resetAt]

set circuits [dict create]

# launch flop, bias and delay element, with the one-shot as the load of dout
dict set circuits core {
* istv flows from the delay element into the bias through vistv
xlaunch   launch  clk     fire    rst_n   vdda    0       sg13g2_dfrbpq_1
xbias     iref istv_b ios trim0 trim1 trim2 trim3 trim4 vdda 0 wtv_bias
vistv     istv    istv_b  0
xdelay    launch istv c0 c1 c2 c3 c4 0 dout vdda 0 wtv_vdelay
xshot     dout ios w0 w1 w2 pulse porb vdda 0 wtv_oneshot
cw_launch launch  0       3f
cw_istv   istv    0       4f
cw_ios    ios     0       8f
cw_dout   dout    0       3f
cw_pulse  pulse   0       5f
cw_porb   porb    0       5f
.ic v(xshot.q)=0
}

# one-shot, level shifter and driver from dout, the delay element idle
dict set circuits chain {
* dout as the last restoring stage gives it, a linear edge of the measured
* 10-90 % time through the stage's output resistance
.param tdout=4n tramp=100p
vdout     dout_s  0       pwl(0 0 {tdout} 0 {tdout+tramp} {vdd})
rdout     dout_s  dout    1k
xbias     iref istv ios trim0 trim1 trim2 trim3 trim4 vdda 0 wtv_bias
xdelay    0 istv c0 c1 c2 c3 c4 0 idle vdda 0 wtv_vdelay
xshot     dout ios w0 w1 w2 pulse porb vdda 0 wtv_oneshot
xlshv     pulse porb gate vdda vddh 0 wtv_lshv
xdriver   gate out vddh 0 wtv_driver
cgate     out     0       2.5p
cw_istv   istv    0       4f
cw_ios    ios     0       8f
cw_dout   dout    0       3f
cw_pulse  pulse   0       5f
cw_porb   porb    0       5f
cw_gate   gate    0       8f
.ic v(xshot.q)=0
}

# whole channel
dict set circuits channel [format {
.include "%s"
xchannel  clk rst_n fire c0 c1 c2 c3 c4 trim0 trim1 trim2 trim3 trim4 w0 w1 w2 iref out vdda vddh 0 wtv_channel
cgate     out     0       2.5p
.ic v(xchannel.xoneshot.q)=0
} [file join $root analog wtv_channel.sp]]

# A deck named circuit_N is a copy of the circuit for a session of its own.
proc deck {name} {
    global header netlist cells sources circuits work
    set path [file join $work $name.sp]
    set text "* wimtransmitvernier model bench, $name\n"
    append text $header \n
    append text ".include \"$netlist\"\n"
    append text ".include \"$cells\"\n"
    append text $sources
    append text [dict get $circuits [regsub {_\d+$} $name {}]]
    append text "\n.end\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set sessions [dict create]
set simulatorSeconds 0.0
set runs 0

proc session {name} {
    global sessions work
    if {![dict exists $sessions $name]} {
        dict set sessions $name [spice::open [deck $name] $work]
    }
    return [dict get $sessions $name]
}

# Static inputs of a session
proc inputs {session args} {
    global vdd
    set settings [dict merge {trim 16 code 0 width 0} $args]
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        foreach {name source} {trim vtrim code vcode} {
            set level [expr {([dict get $settings $name] >> $bit) & 1 ? $vdd : 0}]
            lappend lines "alter $source$bit dc=$level"
        }
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {([dict get $settings width] >> $bit) & 1 ? $vdd : 0}]
        lappend lines "alter vwidth$bit dc=$level"
    }
    spice::command $session [join $lines \n]
}

# Transients of a list of jobs, one session a deck, the sessions side by
# side. A job is a dict: tag, deck, settings (trim, code, width), stop in
# ns or a command that gives it when the job starts, step in ps, vectors
# and a measure, a lambda and its first arguments, to which the raw file is
# added. A run that ends before its edges is repeated with a later stop,
# twice at most. Returns tag -> measure.
proc run {jobs} {
    set queues [dict create]
    foreach job $jobs {
        dict lappend queues [dict get $job deck] [dict merge {attempt 0} $job]
    }
    set results [dict create]
    set flight [dict create]
    dict for {deck queue} $queues {
        dict set flight $deck [launch $deck [lindex $queue 0]]
    }

    # Each session takes its next job as soon as it is done, so a long run
    # in one never holds the others.
    while {[dict size $flight] > 0} {
        set done 0
        dict for {deck raw} $flight {
            set session [session $deck]
            if {![spice::ready $session]} {
                continue
            }
            incr done
            spice::finish $session $raw
            set queue [dict get $queues $deck]
            set job [lindex $queue 0]
            if {![catch {apply {*}[dict get $job measure] $raw} result]} {
                dict set results [dict get $job tag] $result
                set queue [lrange $queue 1 end]
            } elseif {([string match "crossing:*" $result] || [string match "edge:*" $result])
                    && [dict get $job attempt] < 2} {
                log [format "%s: no edge before %.2f ns, rerun" [file tail $raw] \
                    [dict get $job started]]
                dict incr job attempt
                dict set job stop [expr {1.5 * [dict get $job started] + 5.0}]
                lset queue 0 $job
            } else {
                error "[file tail $raw]: $result"
            }
            dict set queues $deck $queue
            if {[llength $queue] == 0} {
                dict unset flight $deck
            } else {
                dict set flight $deck [launch $deck [lindex $queue 0]]
            }
        }
        if {!$done} {
            after 20
        }
    }
    return $results
}

# A job's transient started in its deck's session; the stop it was given
# is kept in the queue for a rerun. Returns the raw file.
proc launch {deck job} {
    global runs work
    upvar 1 queues queues
    set session [session $deck]
    inputs $session {*}[dict get $job settings]
    set stop [dict get $job stop]
    if {![string is double -strict $stop]} {
        set stop [uplevel #0 $stop]
    }
    dict set job started $stop
    set queue [dict get $queues $deck]
    lset queue 0 $job
    dict set queues $deck $queue
    incr runs
    set raw [file join $work [format "%s_%03d.raw" $deck $runs]]
    spice::start $session [expr {$stop * 1e-9}] [expr {[dict get $job step] * 1e-12}] \
        $raw [dict get $job vectors]
    return $raw
}

# Crossing of a level by a vector, after a time, both in ns
proc at {plot name level edge {after -Inf}} {
    set time [rawfile::vector $plot time]
    set values [rawfile::vector $plot $name]
    return [expr {1e9 * [waveform::cross $time $values $level -edge $edge \
        -after [expr {$after * 1e-9}]]}]
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
# Delay element: clock to launch, launch to dout, dout edge
set coreMeasure {{raw} {
    global vdd
    set plot [rawfile::read $raw]
    set clock  [at $plot clk    [expr {$vdd / 2.0}] rise]
    set launch [at $plot launch [expr {$vdd / 2.0}] rise]
    set dout   [at $plot dout   [expr {$vdd / 2.0}] rise]
    set edge [expr {1e9 * [waveform::edge [rawfile::vector $plot time] \
        [rawfile::vector $plot dout] 0.0 $vdd]}]
    return [dict create cq [expr {$launch - $clock}] vd [expr {$dout - $launch}] \
        edge $edge]
}}

proc coreJob {code trim stop} {
    global maxStep coreMeasure
    return [dict create tag [list $code $trim] deck core \
        settings [list trim $trim code $code] stop $stop step $maxStep \
        vectors {v(clk) v(launch) v(dout)} measure [list $coreMeasure]]
}

# Delay element runs after the end codes at trim 16, stopped just past dout
proc coreAfter {code trim} {
    global clockAt cq first step
    return [coreJob $code $trim [expr {$clockAt + $cq + $first + $step * $code + 0.6}]]
}

# One-shot, level shifter and driver: dout to out, out edges, width
set chainMeasure {{raw} {
    global vdd vddh
    set plot [rawfile::read $raw]
    set time [rawfile::vector $plot time]
    set out  [rawfile::vector $plot out]
    set dout [at $plot dout [expr {$vdd / 2.0}] rise]
    set rise [at $plot out [expr {$vddh / 2.0}] rise]
    set fall [at $plot out [expr {$vddh / 2.0}] fall $rise]
    set up   [expr {1e9 * [waveform::edge $time $out 0.0 $vddh]}]
    set down [expr {1e9 * [waveform::edge $time $out 0.0 $vddh -edge fall \
        -after [expr {$rise * 1e-9}]]}]
    return [dict create chain [expr {$rise - $dout}] width [expr {$fall - $rise}] \
        rise $up fall $down]
}}

proc chainJob {width} {
    global doutAt maxStep widthStep chainMeasure
    set guess [expr {50.0 * 8.0 / (8 - $width)}]
    return [dict create tag [list width $width] deck chain \
        settings [list width $width] stop [expr {$doutAt + 4.0 + 1.3 * $guess}] \
        step [expr {$width == 0 ? $maxStep : $widthStep}] \
        vectors {v(dout) v(out)} measure [list $chainMeasure]]
}

# Bias current at each trim, launch low, as a dict trim -> uA
proc biasCurrents {trims} {
    set session [session core]
    set currents [dict create]
    foreach trim $trims {
        inputs $session trim $trim
        set output [spice::command $session "op\nprint i(vistv)"]
        if {![regexp -line {^\s*i\(vistv\)\s*=\s*(\S+)\s*$} $output -> current]
                || ![string is double -strict $current]} {
            error "no bias current at trim $trim"
        }
        dict set currents $trim [expr {1e6 * $current}]
    }
    return $currents
}

# Trim law and the tables of the include from the runs so far. tvd16,
# istv and widths are dicts by code, trim and width.
proc parameters {} {
    global core bias middleTrim tvd16 top topSpan gain31 offset a istv widths
    global cq chain riseTime fallTime
    set tvd16 [dict create]
    set widths [dict create]
    dict for {tag result} $core {
        if {[lindex $tag 0] eq "width"} {
            dict set widths [lindex $tag 1] [dict get $result width]
        } elseif {[lindex $tag 1] == $middleTrim} {
            dict set tvd16 [lindex $tag 0] [dict get $result vd]
        }
    }
    set tvd16  [lsort -integer -stride 2 $tvd16]
    set widths [lsort -integer -stride 2 $widths]
    set top [dict get $core {0 31}]
    set topSpan [expr {[dict get $core {31 31} vd] - [dict get $top vd]}]
    set calibration [model::calibrate $tvd16 [dict get $top vd] $topSpan $bias $middleTrim]
    set gain31 [dict get $calibration gain31]
    set offset [dict get $calibration offset]
    set a      [dict get $calibration a]
    set istv   [dict get $calibration istv]
    set chain    [dict get $core {width 0} chain]
    set riseTime [dict get $core {width 0} rise]
    set fallTime [dict get $core {width 0} fall]
}

# Parameter include, from the tables as they stand
proc include {name scope} {
    global work corner temp vdd vddh cq chain a riseTime fallTime tvd16 offset istv widths
    set text [format {// ---------------------------------------------------------------------------
// %s    channel model parameters, corner %s
// ---------------------------------------------------------------------------
// Generated by bench/model.tcl, the model bench of signoff/channel.toml, at
// corner %s (%s C, vdd %s V, vddh %s V), from its block runs on the netlists
// that signoff supplies: %s

// Supply, launch, chain and edges
localparam real WTV_VDDH_V     = %s;
localparam real WTV_T_CQ_NS    = %.4f;
localparam real WTV_T_CHAIN_NS = %.4f;
localparam real WTV_A_NS       = %.4f;
localparam real WTV_RISE_NS    = %.4f;
localparam real WTV_FALL_NS    = %.4f;

// Delay element at trim 16, launch 50 %% to dout 50 %%
%s

// Starving current, the bias current plus %.4f uA that no trim sets
%s

// One-shot width, out 50 %% to 50 %%
%s
} $name $corner $corner $temp $vdd $vddh $scope $vddh $cq $chain $a $riseTime $fallTime \
        [model::table wtv_tvd16_ns code $tvd16 %.4f] \
        $offset [model::table wtv_istv_ua trim $istv %.5f] \
        [model::table wtv_width_ns width $widths %.3f]]
    set channel [open [file join $work $name] w]
    puts -nonewline $channel $text
    close $channel
}

# The end codes at trim 16 go first, alone, for every other stop time and
# for the dout edge that drives the chain. Then the runs that the first
# cases of the whole channel need: their codes at trim 16, the end codes at
# trim 31, width 0 and the bias at their trims.
set firstCodes [lsort -integer -unique [lmap case $firstCases {lindex $case 0}]]
set firstTrims [lsort -integer -unique [list $middleTrim 31 {*}[lmap case $firstCases {lindex $case 1}]]]
if {[catch {
    set longest [expr {$clockAt + 30.0}]
    set core [run [list [coreJob 0 $middleTrim $longest] [coreJob 31 $middleTrim $longest]]]
    set first [dict get $core [list 0 $middleTrim] vd]
    set step [expr {([dict get $core [list 31 $middleTrim] vd] - $first) / 31.0}]
    set cq [dict get $core [list 0 $middleTrim] cq]

    set chainSession [session chain]
    set ramp [expr {[dict get $core [list 0 $middleTrim] edge] / 0.8}]
    spice::command $chainSession [format "alterparam tramp=%gp\nreset" [expr {1000 * $ramp}]]
    set doutAt [expr {4.0 + $ramp / 2.0}]

    set jobs {}
    foreach code $firstCodes {
        if {![dict exists $core [list $code $middleTrim]]} {
            lappend jobs [coreAfter $code $middleTrim]
        }
    }
    lappend jobs [coreAfter 0 31] [coreAfter 31 31] [chainJob 0]
    set core [dict merge $core [run $jobs]]
    set bias [biasCurrents $firstTrims]
    parameters
    include wtv_params_${corner}_first.svh [format {the delay element at codes %s at trim 16
// and codes 0 and 31 at trim 31, the bias current at trims %s, the
// one-shot, level shifter and driver at width 0, and the launch flop's
// clock to Q. It serves the first cases of the whole channel alone: every
// table entry not yet measured reads 0.} [join [dict keys $tvd16] ", "] \
        [join [dict keys $istv] ", "]]
} message]} {
    fail "block runs: $message"
}

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
# CPU seconds of the finished child processes, from /proc
proc childSeconds {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / 100.0}]
}

set icarusSeconds 0.0

proc icarus {image top include sources args} {
    global root work icarusSeconds
    set before [childSeconds]
    if {[catch {
        exec iverilog -g2012 -o $image -s $top -I $work \
            "-DWTV_PARAMS=\"$include\"" {*}$sources 2>@1
    } message]} {
        error "compile of $top failed: $message"
    }
    if {[catch {exec vvp -n $image {*}$args 2>@1} transcript]} {
        error "$top failed: $transcript"
    }
    set icarusSeconds [expr {$icarusSeconds + [childSeconds] - $before}]
    if {[regexp -line {^.*ERROR.*$} $transcript line]} {
        error "$top: $line"
    }
    return $transcript
}

set logic [file join $root rtl wtv_logic.sv]
set model [file join $root model wtv_channel_model.sv]

# Model latency of each case {code trim}, at width 0
proc modelled {cases include name} {
    global work logic model root
    set caseFile [file join $work ${name}_cases.txt]
    set channel [open $caseFile w]
    foreach case $cases {
        lassign $case code trim
        puts $channel "2 $code $trim 0"
    }
    close $channel
    set resultFile [file join $work ${name}_results.txt]
    icarus [file join $work $name.vvp] wtv_model_tb $include \
        [list $logic $model [file join $root bench wtv_model_tb.sv]] \
        +cases=$caseFile +results=$resultFile
    set results [model::results $resultFile]
    if {[dict size $results] != [llength $cases]} {
        error "[dict size $results] model results for [llength $cases] cases"
    }
    set latencies [dict create]
    foreach case $cases {
        lassign $case code trim
        dict set latencies $case [dict get $results [list 2 $code $trim 0]]
    }
    return $latencies
}

# ----------------------------------------------------------------------------
# Whole channel
# ----------------------------------------------------------------------------
# Expected latency from the block runs, to end each run just past out
proc expected {code trim} {
    global a tvd16 istv middleTrim cq chain
    set gain [expr {[dict get $istv $middleTrim] / [dict get $istv $trim]}]
    return [expr {$cq + $a + ([dict get $tvd16 $code] - $a) * $gain + $chain}]
}

set cases {}
for {set code 0} {$code < 32} {incr code} {
    lappend cases [list $code $middleTrim]
}
lappend cases {*}$trimCases
foreach case $firstCases {
    if {$case ni $cases} {
        fail "first case $case is not a case of the bench"
    }
}

# A channel that fires later than its blocks predict needs longer runs.
# After a rerun every later stop is stretched by the ratio seen, so that
# the cases after it are not run twice.
set stretch 1.0

proc stopFor {code trim} {
    global clockAt stretch
    return [expr {$clockAt + [expected $code $trim] * $stretch + 0.8}]
}

set channelMeasure {{code trim raw} {
    global vdd vddh stretch
    set plot [rawfile::read $raw]
    set latency [expr {[at $plot out [expr {$vddh / 2.0}] rise]
        - [at $plot clk [expr {$vdd / 2.0}] rise]}]
    set predicted [expected $code $trim]
    if {$latency > $predicted * $stretch + 0.8} {
        set stretch [expr {1.02 * $latency / $predicted}]
    }
    return $latency
}}

# Three sessions of the whole channel run side by side.
proc channelRuns {cases} {
    global maxStep channelMeasure
    set jobs {}
    set index 0
    foreach case $cases {
        lassign $case code trim
        lappend jobs [dict create tag $case deck channel_[expr {$index % 3 + 1}] \
            settings [list trim $trim code $code] stop [list stopFor $code $trim] \
            step $maxStep vectors {v(clk) v(out)} measure [list $channelMeasure $code $trim]]
        incr index
    }
    return [run $jobs]
}

# ngspice CPU by kind of session, all sessions closed
proc closeSessions {} {
    global sessions blockSeconds channelSeconds
    set blockSeconds 0.0
    set channelSeconds 0.0
    dict for {name session} $sessions {
        if {[catch {spice::cpu $session} seconds]} {
            set seconds 0.0
        }
        if {[string match channel_* $name]} {
            set channelSeconds [expr {$channelSeconds + $seconds}]
        } else {
            set blockSeconds [expr {$blockSeconds + $seconds}]
        }
        spice::close $session
    }
    set sessions [dict create]
}

proc figures {list} {
    foreach {name value} $list {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.5f" $name $value]
        }
    }
}

# Block parameters and CPU split, printed by a full run and a stopped one
proc parameterFigures {} {
    global cq chain a offset tvd16 widths
    return [list \
        t_cq_ns         $cq \
        t_chain_ns      $chain \
        a_ns            $a \
        istv_offset_ua  $offset \
        span16_ns       [expr {[dict get $tvd16 31] - [dict get $tvd16 0]}] \
        width0_ns       [dict get $widths 0]]
}
proc cpuFigures {} {
    global blockSeconds channelSeconds icarusSeconds
    return [list \
        block_cpu_s     $blockSeconds \
        channel_cpu_s   $channelSeconds \
        icarus_cpu_s    $icarusSeconds \
        spice_cpu_s     [expr {$blockSeconds + $channelSeconds}]]
}

proc agreementLog {cases measured cased} {
    global lsb
    foreach case $cases {
        lassign $case code trim
        set latency [dict get $measured $case]
        log [format "code %2d trim %2d: model %.4f ns, channel %.4f ns, %+.4f LSB" \
            $code $trim [dict get $cased $case] $latency \
            [expr {([dict get $cased $case] - $latency) / $lsb}]]
    }
}

# First cases against the first include
if {!$paramsOnly} {
    if {[catch {
        set measured [channelRuns $firstCases]
        set cased [modelled $firstCases wtv_params_${corner}_first.svh first]
        agreementLog $firstCases $measured $cased
        set agreement [model::worst $measured $cased $lsb]
    } message]} {
        fail "first cases: $message"
    }
    set worst [dict get $agreement error]
    if {[model::past $worst $stopAbove]} {
        closeSessions
        log [format "stopped after %d of %d cases: the model is %.4f LSB from the channel\
            at code %d trim %d, past the specification's limit of %g LSB; the other cases, the\
            delay law and the array were not run" [dict size $measured] [llength $cases] \
            $worst [dict get $agreement code] [dict get $agreement trim] $stopAbove]
        log [format "ngspice CPU %.1f s (block runs %.1f s, whole channel %.1f s), Icarus CPU %.1f s" \
            [expr {$blockSeconds + $channelSeconds}] $blockSeconds $channelSeconds $icarusSeconds]
        close $logChannel
        figures [list \
            err_max_lsb     $worst \
            err_code        [dict get $agreement code] \
            err_trim        [dict get $agreement trim] \
            channel_cases   [dict size $measured] \
            {*}[parameterFigures] {*}[cpuFigures]]
        exit 0
    }
    log [format "first %d cases: %.4f LSB at most, within %g LSB, so every case runs" \
        [dict size $measured] $worst $stopAbove]
}

# ----------------------------------------------------------------------------
# Rest of the block runs, parameters
# ----------------------------------------------------------------------------
# The other delay-element runs go beside the chain's other widths.
if {[catch {
    set jobs {}
    for {set code 1} {$code < 31} {incr code} {
        if {![dict exists $core [list $code $middleTrim]]} {
            lappend jobs [coreAfter $code $middleTrim]
        }
    }
    for {set width 1} {$width < 8} {incr width} {
        lappend jobs [chainJob $width]
    }
    set core [dict merge $core [run $jobs]]

    set cqAll {}
    for {set code 0} {$code < 32} {incr code} {
        lappend cqAll [dict get $core [list $code $middleTrim] cq]
    }
    set cqSpread [expr {[tcl::mathfunc::max {*}$cqAll] - [tcl::mathfunc::min {*}$cqAll]}]
    if {$cqSpread > 0.002} {
        error [format "launch clock to Q moves %.1f ps with the code" [expr {1000 * $cqSpread}]]
    }
} message]} {
    fail "block runs: $message"
}

# Bias: istv at each trim, launch low
if {[catch {
    set others {}
    for {set trim 0} {$trim < 32} {incr trim} {
        if {![dict exists $bias $trim]} {
            lappend others $trim
        }
    }
    set bias [lsort -integer -stride 2 [dict merge $bias [biasCurrents $others]]]
    if {[tcl::mathfunc::min {*}[dict values $bias]] <= 0.0} {
        error "bias current not positive: [dict values $bias]"
    }
} message]} {
    fail "bias: $message"
}

# The timing node discharges at the bias current plus a part that no trim
# sets (about 0.6 uA at tt), which the span at trims 16 and 31 gives. The
# model's starving current is the bias current plus that offset, so that
# g(trim) is the ratio that the delay element itself shows. a is the part
# of the delay that the starving current does not set, solved from code 0
# at trims 16 and 31.
if {[catch {
    parameters
    foreach {table size} [list $tvd16 32 $istv 32 $widths 8] {
        if {[dict size $table] != $size} {
            error "[dict size $table] table entries, $size expected"
        }
    }
} message]} {
    fail "parameters: $message"
}
log "delay element at trim 16, ns: [join [lmap value [dict values $tvd16] {format %.4f $value}]]"
log [format "delay element at trim 31: code 0 %.4f ns, span %.4f ns" [dict get $top vd] $topSpan]
log [format "clock to launch: %.4f ns; dout edge %.4f ns at code 0, %.4f ns at code 31" \
    $cq [dict get $core [list 0 $middleTrim] edge] [dict get $core [list 31 $middleTrim] edge]]
log [format "dout to out: %.4f ns; out rise %.4f ns, fall %.4f ns" $chain $riseTime $fallTime]
log "width_ns: [join [lmap value [dict values $widths] {format %.3f $value}]]"
log "bias current, uA: [join [lmap value [dict values $bias] {format %.5f $value}]]"
log [format "g(31) = %.5f, starving current offset %.4f uA, a = %.4f ns" $gain31 $offset $a]

set paramsName "wtv_params_$corner.svh"
include $paramsName {the delay element at 32 codes at trim 16 and codes 0
// and 31 at trim 31, the bias current at 32 trims, the one-shot, level
// shifter and driver at 8 widths, and the launch flop's clock to Q. Not
// edited by hand. `make params` runs the bench at tt and copies its file to
// model/wtv_params_tt.svh.}

if {$paramsOnly} {
    closeSessions
    log [format "%d transients, ngspice CPU %.1f s" $runs $blockSeconds]
    close $logChannel
    figures [list t_cq_ns $cq t_chain_ns $chain a_ns $a istv_offset_ua $offset \
        width0_ns [dict get $widths 0]]
    exit 0
}

# ----------------------------------------------------------------------------
# Rest of the whole channel, agreement
# ----------------------------------------------------------------------------
if {[catch {
    set rest {}
    foreach case $cases {
        if {$case ni $firstCases} {
            lappend rest $case
        }
    }
    set measured [dict merge $measured [channelRuns $rest]]
    foreach case $cases {
        lassign $case code trim
        log [format "channel code %2d trim %2d: %.4f ns" $code $trim [dict get $measured $case]]
    }
} message]} {
    fail "channel: $message"
}
closeSessions

if {[catch {
    set cased [modelled $cases $paramsName model]
    agreementLog $cases $measured $cased
    set agreement [model::worst $measured $cased $lsb]
    set worst     [dict get $agreement error]
    set worstCode [dict get $agreement code]
    set worstTrim [dict get $agreement trim]
} message]} {
    fail "model: $message"
}

# Delay law over every count and code, at the trim whose model span is
# closest to 31 LSB at this corner
if {[catch {
    set lawTrim {}
    for {set trim 0} {$trim < 32} {incr trim} {
        set span [expr {[expected 31 $trim] - [expected 0 $trim]}]
        set miss [expr {abs($span - 31 * $lsb)}]
        if {$lawTrim eq "" || $miss < $lawMiss} {
            set lawTrim $trim
            set lawMiss $miss
        }
    }
    set caseFile [file join $work law_cases.txt]
    set channel [open $caseFile w]
    for {set count 0} {$count < $lawCounts} {incr count} {
        for {set code 0} {$code < 32} {incr code} {
            puts $channel "$count $code $lawTrim 0"
        }
    }
    close $channel
    set resultFile [file join $work law_results.txt]
    icarus [file join $work model.vvp] wtv_model_tb $paramsName \
        [list $logic $model [file join $root bench wtv_model_tb.sv]] \
        +cases=$caseFile +results=$resultFile
    set law [model::results $resultFile]
    if {[dict size $law] != $lawCounts * 32} {
        error "[dict size $law] law results for [expr {$lawCounts * 32}] firings"
    }
    set channel [open [file join $work law.txt] w]
    set times [dict create]
    dict for {key latency} $law {
        lassign $key count code
        set time [expr {10.0 * $count + $latency}]
        puts $channel [format "%d %d %.4f" $count $code $time]
        dict set times [list $count $code] $time
    }
    close $channel
    set wraps [model::wraps $times $lsb]
    set wrapLow  [tcl::mathfunc::min {*}$wraps]
    set wrapHigh [tcl::mathfunc::max {*}$wraps]
    log [format "law at trim %d: %d firings, wrap step %.3f to %.3f LSB" \
        $lawTrim [dict size $law] $wrapLow $wrapHigh]
} message]} {
    fail "law: $message"
}

# 256 channels on one counter, firing a focal law
if {[catch {
    set before $icarusSeconds
    set transcript [icarus [file join $work array.vvp] wtv_array_tb $paramsName \
        [list $logic $model [file join $root bench wtv_array_tb.sv]]]
    set arraySeconds [expr {$icarusSeconds - $before}]
    set found [regexp -all -inline -line {^array_failures = (\d+)$} $transcript]
    if {[llength $found] != 2} {
        error "no single array_failures line"
    }
    set arrayFailures [lindex $found 1]
    if {![regexp -line {^array_err_max_ps = (\S+)$} $transcript -> arrayErrorPs]
            || ![string is double -strict $arrayErrorPs]} {
        error "no array_err_max_ps line"
    }
    log "array: $arrayFailures failures, [format %.1f $arraySeconds] s of CPU"
} message]} {
    fail "array: $message"
}

log [format "%d transients, ngspice CPU %.1f s (block runs %.1f s, whole channel %.1f s),\
    Icarus CPU %.1f s" $runs [expr {$blockSeconds + $channelSeconds}] $blockSeconds \
    $channelSeconds $icarusSeconds]
close $logChannel

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
figures [list \
    err_max_lsb     $worst \
    err_code        $worstCode \
    err_trim        $worstTrim \
    channel_cases   [dict size $measured] \
    {*}[parameterFigures] \
    law_trim        $lawTrim \
    wrap_min_lsb    $wrapLow \
    wrap_max_lsb    $wrapHigh \
    array_failures  $arrayFailures \
    array_err_max_ps $arrayErrorPs \
    array_cpu_s     $arraySeconds \
    {*}[cpuFigures]]
