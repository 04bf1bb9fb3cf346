#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim.tcl   span trim, DNL and drift bench on the transistors
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {rawfile waveform linearity trim spice} {
    source [file join $root tcl $library.tcl]
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set lsb          0.3125
set target       9.6875
set wrapPeriod   10.0
set launchWidth  30.0
set launchAt     0.2
set launchEdge   0.075
set middleTrim   16
set trimTemp     27
set trimVdd      1.2
set trimVddh     3.3
set maxStep      20
set longestStop  48.0

# ----------------------------------------------------------------------------
# Run folder and inputs
# ----------------------------------------------------------------------------
proc fail {message} {
    puts stderr "trim.tcl: $message"
    exit 1
}

foreach {option value} $argv {
    switch -- $option {
        --max-step { set maxStep $value }
        default    { fail "unknown option $option" }
    }
}
if {![string is double -strict $maxStep] || $maxStep <= 0} {
    fail "maximum step '$maxStep' is not a positive number of ps"
}

if {[catch {spice::bench {}} inputs]} {
    fail $inputs
}
set header  [dict get $inputs header]
set netlist [dict get $inputs netlist]

if {[catch {cd $env(SIGNOFF_DIR)} message]} {
    fail $message
}
set work [file normalize trim]
file mkdir $work
set logPath [file join $work trim.log]
set logChannel [open $logPath w]
proc log {line} {
    puts $::logChannel $line
    flush $::logChannel
}

if {[catch {
    set ownTemp [spice::header_value $header temp]
    set ownVdd  [spice::header_value $header vdd]
    set ownVddh [spice::header_value $header vddh]
    spice::spiceinit $work
} message]} {
    fail $message
}
set conditions [dict create \
    trim [list $trimTemp $trimVdd $trimVddh] \
    own  [list $ownTemp $ownVdd $ownVddh]]
log "conditions: trim at $trimTemp C, $trimVdd V, $trimVddh V; own $ownTemp C, $ownVdd V, $ownVddh V"
log "maximum step $maxStep ps"

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Decks differ only in their .temp and .param lines, so every ngspice process
# draws the same mismatch from the header's seed. Trim and code are altered
# between transients within a session.
proc deck {path condition} {
    global header netlist conditions launchAt launchEdge launchWidth
    lassign [dict get $conditions $condition] temp vdd vddh
    set text "* wimtransmitvernier trim bench\n"
    append text [spice::conditions $header $temp $vdd $vddh] \n
    append text ".include \"$netlist\"\n"
    append text [format {
.param tlaunch=%gn tedge=%gp twidth=%gn

* supplies
vdda      vdda    0       {vdd}
vddh      vddh    0       {vddh}

* reference, Norton from vdda
iref      vdda    iref    10u
rref      vdda    iref    10meg

* trim and code, static, through the output resistance of the driving cells
* (1 kOhm for the trim register, 2 kOhm for the logic, as in the channel deck)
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

* launch through the flop's output resistance
vlaunch   lsource 0       pwl(0 0 {tlaunch} 0 {tlaunch+tedge} {vdd} {tlaunch+twidth} {vdd} {tlaunch+twidth+tedge} 0)
rlaunch   lsource launch  2k

* channel, width 0
xbias     iref istv ios trim0 trim1 trim2 trim3 trim4 vdda 0 wtv_bias
xdelay    launch istv c0 c1 c2 c3 c4 dout vdda 0 wtv_vdelay
xshot     dout ios 0 0 0 pulse porb vdda 0 wtv_oneshot
xshift    pulse porb hvin vdda vddh 0 wtv_lshv
xdriver   hvin out vddh 0 wtv_driver
cload     out     0       2.5p

* latch as the power-on reset leaves it
* An operating point cannot settle the one-shot latch, because a set latch
* charges Ct until its own trip resets it. The powerup bench shows the
* reset itself, with the latch forced set.
.ic v(xshot.q)=0

.end
} $launchAt [expr {$launchEdge * 1000}] $launchWidth]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set sessions [dict create]
set sessionCount 0

set simulatorSeconds 0.0

# Session closed, its CPU time counted
proc finish {session} {
    global simulatorSeconds
    catch {set simulatorSeconds [expr {$simulatorSeconds + [spice::cpu $session]}]}
    spice::close $session
}

# Session for a condition, opened on first use
proc session {condition {fresh 0}} {
    global sessions sessionCount work conditions
    set values [dict get $conditions $condition]
    if {!$fresh && [dict exists $sessions $values]} {
        return [dict get $sessions $values]
    }
    incr sessionCount
    set path [file join $work [format "session%d_%s.sp" $sessionCount $condition]]
    deck $path $condition
    set session [spice::open $path $work]
    if {!$fresh} {
        dict set sessions $values $session
    }
    return $session
}

# ----------------------------------------------------------------------------
# One simulation
# ----------------------------------------------------------------------------
# Delays in ns from launch 50 % to dout 50 % of vdd and to out 50 % of vddh,
# and the 10-90 % edge of dout.
proc measure {raw condition {target out}} {
    global conditions
    lassign [dict get $conditions $condition] temp vdd vddh
    set plot [rawfile::read $raw]
    set time   [rawfile::vector $plot time]
    set launch [list $time [rawfile::vector $plot launch] [expr {$vdd / 2.0}] rise]
    set dout   [rawfile::vector $plot dout]
    set out    [rawfile::vector $plot out]

    # idle before launch
    # A chain that wakes up fired has no rising edge to measure; this is
    # named here instead of as a missing crossing.
    foreach {name vector level} [list dout $dout $vdd out $out $vddh] {
        if {[lindex $vector 0] > $level / 2.0} {
            error [format "%s is high before launch (%.3f V at the operating point)" \
                $name [lindex $vector 0]]
        }
    }
    set toDout [waveform::delay $launch [list $time $dout [expr {$vdd / 2.0}] rise]]
    set edge   [waveform::edge $time $dout 0.0 $vdd]
    set toOut  {}
    if {$target eq "out"} {
        set toOut [expr {1e9 * [waveform::delay $launch [list $time $out [expr {$vddh / 2.0}] rise]]}]
    }
    return [dict create out $toOut dout [expr {$toDout * 1e9}] \
        edge [expr {$edge * 1e9}] end [expr {[lindex $time end] * 1e9}]]
}

set results [dict create]
set runs 0
set benchStart [clock milliseconds]

# Cache key: the condition by its values, so that own conditions equal to the
# trim conditions share their runs
proc key {condition trimCode code} {
    global conditions
    set values [lmap value [dict get $conditions $condition] {expr {double($value)}}]
    return [list $values $trimCode $code]
}

# Expected out delay from launch and the margin past it, in ns, from the
# runs already made, to end the transient just past the edge
proc predict {condition trimCode code} {
    global results
    set here [lindex [key $condition $trimCode $code] 0]
    set same [dict create]
    set other [dict create]
    dict for {knownKey result} $results {
        lassign $knownKey values knownTrim knownCode
        if {[dict get $result out] eq ""} continue
        if {$values eq $here} {
            dict set same $knownTrim $knownCode [dict get $result out]
        } else {
            dict set other $knownTrim $knownCode [dict get $result out]
        }
    }

    # Code 0 of the nearest trim for the start and the nearest full span for
    # the step, this condition first; guesses from another condition are
    # stretched by 20 % and generous guesses stand where nothing is known.
    lassign [nearest $same $trimCode 0] base baseTrim
    set baseFactor 1.0
    if {$base eq ""} {
        lassign [nearest $other $trimCode 0] base baseTrim
        set baseFactor 1.2
    }
    lassign [nearest $same $trimCode 31] step stepTrim
    set stepFactor 1.0
    if {$step eq ""} {
        lassign [nearest $other $trimCode 31] step stepTrim
        set stepFactor 1.2
    }
    if {$base eq ""} {
        set base 9.0
        set baseTrim none
    }
    if {$step eq ""} {
        set step 0.45
        set stepTrim none
    }
    set exact [expr {$baseTrim eq $trimCode && $stepTrim eq $trimCode
        && $baseFactor == 1.0 && $stepFactor == 1.0}]
    set delay [expr {$baseFactor * $base + $stepFactor * $step * $code}]
    return [list $delay [expr {$exact ? 0.6 : 1.5}]]
}

# From a table trim -> code -> delay, the code-0 delay (code 0) or the step
# scaled to the trim (code 31) of the nearest trim that has it, and that trim
proc nearest {table trimCode code} {
    set best {}
    set bestTrim {}
    dict for {knownTrim codes} $table {
        if {![dict exists $codes 0] || ($code == 31 && ![dict exists $codes 31])} continue
        if {$bestTrim ne "" && abs($knownTrim - $trimCode) >= abs($bestTrim - $trimCode)} continue
        set bestTrim $knownTrim
        if {$code == 0} {
            set best [dict get $codes 0]
        } else {
            set best [expr {([dict get $codes 31] - [dict get $codes 0]) / 31.0
                * (56.0 + $knownTrim) / (56.0 + $trimCode)}]
        }
    }
    return [list $best $bestTrim]
}

# Shortest dout-to-out delay seen at a condition, 0 when none is known
proc chainDelay {condition} {
    global results
    set here [lindex [key $condition 0 0] 0]
    set shortest {}
    dict for {knownKey result} $results {
        if {[lindex $knownKey 0] ne $here || [dict get $result out] eq ""} continue
        set chain [expr {[dict get $result out] - [dict get $result dout]}]
        if {$shortest eq "" || $chain < $shortest} {
            set shortest $chain
        }
    }
    return [expr {$shortest eq "" ? 0.0 : $shortest}]
}

# One transient, cached by condition, trim and code. Runs for the dout edge
# take half the maximum step, because dout switches in about 60 ps, and end
# just past dout.
proc simulate {condition trimCode code args} {
    global results runs work launchAt longestStop conditions maxStep
    set options [dict merge {-stop {} -fresh 0 -fine 0} $args]
    set fresh [dict get $options -fresh]
    set fine  [dict get $options -fine]
    set stop  [dict get $options -stop]
    set step  [expr {$fine ? $maxStep / 2.0 : $maxStep}]
    set key [list {*}[key $condition $trimCode $code] $fine]
    if {!$fresh && [dict exists $results $key]} {
        return [dict get $results $key]
    }
    if {$stop eq ""} {
        lassign [predict $condition $trimCode $code] delay margin
        if {$fine} {
            set delay [expr {$delay - [chainDelay $condition]}]
            set margin 0.5
        }
        set stop [expr {min($longestStop, $launchAt + $delay + $margin)}]
    }

    set session [session $condition $fresh]
    set vdd [lindex [dict get $conditions $condition] 1]
    set alters {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend alters "alter vtrim$bit dc=[expr {($trimCode >> $bit) & 1 ? $vdd : 0}]"
        lappend alters "alter vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }

    # A run that ends before the edge is repeated with the stop time doubled,
    # up to the longest stop time.
    while {1} {
        spice::command $session [join $alters \n]
        incr runs
        set name [format "run%03d_%s_t%02d_c%02d%s" $runs $condition $trimCode $code \
            [expr {$fine ? "_fine" : ""}]]
        set raw [file join $work $name.raw]
        set started [clock milliseconds]
        spice::transient $session [expr {$stop * 1e-9}] [expr {$step * 1e-12}] $raw \
            {v(launch) v(dout) v(out)}
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        if {[catch {measure $raw $condition [expr {$fine ? "dout" : "out"}]} result]} {
            if {[string match "crossing:*" $result] && $stop < $longestStop} {
                set longer [expr {min($longestStop, 2.0 * $stop)}]
                log [format "%s: no edge before %.2f ns, rerun to %.2f ns" $name $stop $longer]
                set stop $longer
                continue
            }
            error "$name: $result"
        }
        break
    }
    if {$fresh} {
        finish $session
    }
    if {[dict get $result end] < $stop - 0.001} {
        error [format "%s: transient ended at %.3f of %.3f ns" $name [dict get $result end] $stop]
    }
    dict set result stop $stop
    set outText [expr {$fine ? "not run" : [format %.4f [dict get $result out]]}]
    log [format "%s: out %s ns, dout %.4f ns, dout edge %.4f ns, stop %.2f ns, %.1f s" \
        $name $outText [dict get $result dout] [dict get $result edge] $stop $seconds]
    if {!$fresh} {
        dict set results $key $result
    }
    return $result
}

proc span {condition trimCode} {
    set first [dict get [simulate $condition $trimCode 0] out]
    set last  [dict get [simulate $condition $trimCode 31] out]
    return [expr {$last - $first}]
}

# ----------------------------------------------------------------------------
# Trim at 27 C, 1.2 V, 3.3 V
# ----------------------------------------------------------------------------
if {[catch {
    set search [trim::search {span trim} $target]
    log [trim::logline $search $target $lsb]
    set trimCode [dict get $search code]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Vernier with the trim held, own conditions
# ----------------------------------------------------------------------------
if {[catch {
    # The end codes go first, so that every other stop time is interpolated.
    set order {0 31}
    for {set code 1} {$code < 31} {incr code} {
        lappend order $code
    }
    set delays [lrepeat 32 {}]
    foreach code $order {
        lset delays $code [dict get [simulate own $trimCode $code] out]
    }
    set dnl [linearity::dnl $delays]
    log "delays at trim $trimCode, ns: [join [lmap delay $delays {format %.4f $delay}]]"
    log "dnl, LSB: [join [lmap value $dnl {format %+.4f $value}]]"
    set ownSpan  [linearity::span $delays]
    set trimSpan [span trim $trimCode]
    set margin31 [dict get [simulate own $middleTrim 31 -fine 1] dout]
    set edge0    [dict get [simulate own $trimCode 0 -fine 1] edge]
    set edge31   [dict get [simulate own $trimCode 31 -fine 1] edge]

    # same mismatch draw
    # The shortest run at the trim conditions is repeated in a new ngspice
    # process with the same stop time; any difference means that the two
    # processes drew different mismatch.
    set shortest {}
    dict for {knownKey result} $results {
        lassign $knownKey values knownTrim knownCode fine
        if {$values ne [lindex [key trim 0 0] 0] || $fine} continue
        if {$shortest eq "" || [dict get $result stop] < [dict get $shortest stop]} {
            set shortest $result
            set repeatTrim $knownTrim
            set repeatCode $knownCode
        }
    }
    set again [simulate trim $repeatTrim $repeatCode -stop [dict get $shortest stop] -fresh 1]
    set difference [expr {abs([dict get $again out] - [dict get $shortest out])}]
    log [format "repeat: trim %d code %d measured twice, %.6f and %.6f ns" \
        $repeatTrim $repeatCode [dict get $shortest out] [dict get $again out]]
    if {$difference > 1e-6} {
        error [format "a run repeated in a new process differs by %.3f ps, mismatch draw not held" \
            [expr {$difference * 1000}]]
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
dict for {values session} $sessions {
    finish $session
}
set elapsed [expr {([clock milliseconds] - $benchStart) / 1000.0}]
log [format "%d transients in %d sessions, %.1f s elapsed, ngspice CPU %.1f s" \
    $runs $sessionCount $elapsed $simulatorSeconds]
close $logChannel

set figures [list \
    span_pre_err_lsb [expr {abs([dict get $search pre_span] - $target) / $lsb}] \
    span_err_lsb     [expr {abs([dict get $search error]) / $lsb}] \
    trim_code        $trimCode \
    dnl_lsb          [expr {abs([linearity::worst $dnl])}] \
    monotonic        [linearity::monotonic $delays] \
    drift_pct        [expr {($ownSpan / $trimSpan - 1.0) * 100.0}] \
    wrap_lsb         [expr {($wrapPeriod - $ownSpan) / $lsb}] \
    t0_ns            [lindex $delays 0] \
    edge0_ns         $edge0 \
    edge31_ns        $edge31 \
    launch_margin_ns [expr {$launchWidth - $margin31}]]
foreach {name value} $figures {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.5f" $name $value]
    }
}
