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
set sweepStep    30
set longestStop  48.0
set sweepOption  auto
set checkOption  auto
set drawLimit    1e-4
set chainLimit   2e-3
set searchLimit  1e-3

# ----------------------------------------------------------------------------
# Run folder and inputs
# ----------------------------------------------------------------------------
proc fail {message} {
    puts stderr "trim.tcl: $message"
    exit 1
}

foreach {option value} $argv {
    switch -- $option {
        --max-step   { set maxStep $value }
        --sweep-step { set sweepStep $value }
        --sweep      { set sweepOption $value }
        --checks     { set checkOption $value }
        default      { fail "unknown option $option" }
    }
}
foreach {name value} [list "maximum step" $maxStep "sweep step" $sweepStep] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name '$value' is not a positive number of ps"
    }
}

# Sweep on a mismatch sample only
# A drift run (nominal die, empty seed) is judged on its span alone, so
# auto leaves out the 32 codes there.
if {"auto" in [list $sweepOption $checkOption] && ![info exists env(SIGNOFF_SEED)]} {
    fail "SIGNOFF_SEED is not set, so auto cannot tell a sample from a drift run"
}
switch -- $sweepOption {
    always  { set sweep 1 }
    auto    { set sweep [expr {$env(SIGNOFF_SEED) ne ""}] }
    default { fail "sweep '$sweepOption' is not auto or always" }
}

# Bench checks on one die a corner
# The half-step runs, the repeat in a new process, the agreement of the two
# decks and the chain line at code 16 check the bench, not the die, so auto
# runs them on the sweep of sample 1 alone, or on a sweep of the nominal die.
switch -- $checkOption {
    always  { set checks $sweep }
    auto    { set checks [expr {$sweep && $env(SIGNOFF_SEED) in {"" 1}}] }
    default { fail "checks '$checkOption' is not auto or always" }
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
log "maximum step $maxStep ps, $sweepStep ps in the sweep to dout"
log "runs named _dout end at dout in the deck without level shifter and driver;\
    a step in the name replaces the maximum step"
if {$sweep} {
    log "sweep: 32 codes (--sweep $sweepOption)"
} else {
    log "sweep: none, span at the own conditions only (--sweep $sweepOption, no mismatch seed)"
}
if {$checks} {
    log "checks: half-step edge runs, repeat in a new process, dout in both decks,\
        chain line at code 16 (--checks $checkOption)"
} else {
    log "checks: none on this die (--checks $checkOption)"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Decks differ only in their .temp and .param lines, so every ngspice process
# draws the same mismatch from the header's seed. Trim and code are altered
# between transients within a session. The dout deck ends at the one-shot,
# which stays as the load of dout. The level shifter and driver come last in
# the whole deck, so every device ahead of them draws the same mismatch in
# both decks.
proc deck {path condition node} {
    global header netlist conditions launchAt launchEdge launchWidth guesses
    lassign [dict get $conditions $condition] temp vdd vddh
    set highSide [expr {$node eq "out"}]
    set guess {}
    if {!$highSide && [dict exists $guesses [key $condition 0 0]]} {
        set guess [dict get $guesses [key $condition 0 0]]
    }
    set text "* wimtransmitvernier trim bench\n"
    append text [spice::conditions $header $temp $vdd $vddh] \n
    append text ".include \"$netlist\"\n"
    append text [format {
.param tlaunch=%gn tedge=%gp twidth=%gn
}   $launchAt [expr {$launchEdge * 1000}] $launchWidth]

    # operating point
    # From no guess, Newton fails on this circuit and gives up after 100
    # iterations, so gmin stepping starts at once. The dout deck takes the
    # whole deck's operating point at its condition as a guess, from which
    # Newton converges in a few dozen.
    if {$guess eq ""} {
        append text "\n* operating point\n.option noopiter\n"
    } else {
        append text "\n* operating point guess, from the whole deck\n$guess\n"
    }

    append text "\n* supplies\nvdda      vdda    0       {vdd}\n"
    if {$highSide} {
        append text "vddh      vddh    0       {vddh}\n"
    }
    append text {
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
xdelay    launch istv c0 c1 c2 c3 c4 0 dout vdda 0 wtv_vdelay
xshot     dout ios 0 0 0 pulse porb vdda 0 wtv_oneshot
}
    if {$highSide} {
        append text {xshift    pulse porb hvin vdda vddh 0 wtv_lshv
xdriver   hvin out vddh 0 wtv_driver
cload     out     0       2.5p
}
    }
    append text {
* latch as the power-on reset leaves it
* An operating point cannot settle the one-shot latch, because a set latch
* charges Ct until its own trip resets it. The powerup bench shows the
* reset itself, with the latch forced set.
.ic v(xshot.q)=0

.end
}
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set sessions [dict create]
set sessionCount 0
set guesses [dict create]

set simulatorSeconds 0.0

# Session closed, its CPU time counted
proc finish {session} {
    global simulatorSeconds
    catch {set simulatorSeconds [expr {$simulatorSeconds + [spice::cpu $session]}]}
    spice::close $session
}

# Session for a condition and deck (out or dout), opened on first use
proc session {condition node {fresh 0}} {
    global sessions sessionCount work conditions
    set name [list [dict get $conditions $condition] $node]
    if {!$fresh && [dict exists $sessions $name]} {
        return [dict get $sessions $name]
    }
    incr sessionCount
    set path [file join $work [format "session%d_%s_%s.sp" $sessionCount $condition $node]]
    deck $path $condition $node
    set session [spice::open $path $work]
    if {!$fresh} {
        dict set sessions $name $session
    }
    return $session
}

# ----------------------------------------------------------------------------
# One simulation
# ----------------------------------------------------------------------------
# Delays in ns from launch 50 % to dout 50 % of vdd and, for a run to out,
# to out 50 % of vddh, and the 10-90 % edge of dout. A dout run has no out
# vector.
proc measure {raw condition {node out}} {
    global conditions
    lassign [dict get $conditions $condition] temp vdd vddh
    set plot [rawfile::read $raw]
    set time   [rawfile::vector $plot time]
    set launch [list $time [rawfile::vector $plot launch] [expr {$vdd / 2.0}] rise]
    set dout   [rawfile::vector $plot dout]
    set idle   [list dout $dout $vdd]
    if {$node eq "out"} {
        set out [rawfile::vector $plot out]
        lappend idle out $out $vddh
    }

    # idle before launch
    # A chain that wakes up fired has no rising edge to measure; this is
    # named here instead of as a missing crossing.
    foreach {name vector level} $idle {
        if {[lindex $vector 0] > $level / 2.0} {
            error [format "%s is high before launch (%.3f V at the operating point)" \
                $name [lindex $vector 0]]
        }
    }
    set toDout [waveform::delay $launch [list $time $dout [expr {$vdd / 2.0}] rise]]
    set edge   [waveform::edge $time $dout 0.0 $vdd]
    set toOut  {}
    if {$node eq "out"} {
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

# Commands that set the trim and code pins
proc pins {trimCode code vdd} {
    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vtrim$bit dc=[expr {($trimCode >> $bit) & 1 ? $vdd : 0}]"
        lappend commands "alter vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return $commands
}

# One transient, cached by condition, trim, code, deck and step. A run to
# out takes the whole deck, a run to dout the dout deck, at the maximum step
# unless -step names another (in ps).
#
# Every run is set to the longest stop time and pauses at the first time
# point past its edge (out at half of vddh, or dout at 90 % of vdd for its
# 10-90 % edge). The time points up to there do not depend on the stop time.
# At the pause ngspice logs "condition met", then "Too many iterations
# without convergence" and "tran simulation interrupted", which here mean
# no failure. A run that fails ends without its edge and is caught as a
# missing crossing.
proc simulate {condition trimCode code args} {
    global results runs work longestStop conditions maxStep
    set options [dict merge [list -fresh 0 -node out -step $maxStep] $args]
    set fresh [dict get $options -fresh]
    set node  [dict get $options -node]
    set step  [dict get $options -step]
    set key [list {*}[key $condition $trimCode $code] $node [expr {double($step)}]]
    if {!$fresh && [dict exists $results $key]} {
        return [dict get $results $key]
    }

    lassign [dict get $conditions $condition] temp vdd vddh
    if {$node eq "out"} {
        set vectors {v(launch) v(dout) v(out)}
        set pause "stop when v(out) > [expr {$vddh / 2.0}]"
    } else {
        set vectors {v(launch) v(dout)}
        set pause "stop when v(dout) > [expr {0.9 * $vdd}]"
    }
    set commands [list "delete all" $pause {*}[pins $trimCode $code $vdd]]

    set session [session $condition $node $fresh]
    spice::command $session [join $commands \n]
    incr runs
    set name [format "run%03d_%s_t%02d_c%02d" $runs $condition $trimCode $code]
    if {$node eq "dout"} {
        append name _dout
    }
    if {$step != $maxStep} {
        append name [format _%gps $step]
    }
    set raw [file join $work $name.raw]
    set started [clock milliseconds]
    set cpuStart [spice::cpu $session]
    spice::transient $session [expr {$longestStop * 1e-9}] [expr {$step * 1e-12}] $raw $vectors
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set cpu [expr {[spice::cpu $session] - $cpuStart}]
    if {[catch {measure $raw $condition $node} result]} {
        error "$name: $result"
    }
    if {$fresh} {
        finish $session
    }

    set outText [expr {$node eq "dout" ? "not run" : [format %.4f [dict get $result out]]}]
    log [format "%s: out %s ns, dout %.4f ns, dout edge %.4f ns, end %.2f ns, %.1f s, CPU %.2f s" \
        $name $outText [dict get $result dout] [dict get $result edge] [dict get $result end] \
        $seconds $cpu]
    if {!$fresh} {
        dict set results $key $result
    }
    return $result
}

# Span from code 0 to code 31, launch to out in the whole deck or launch to
# dout in the dout deck
proc span {condition trimCode {node out}} {
    set first [dict get [simulate $condition $trimCode 0 -node $node] $node]
    set last  [dict get [simulate $condition $trimCode 31 -node $node] $node]
    return [expr {$last - $first}]
}

# Span of the trim search, launch to dout, from the dout deck, or at the
# middle trim from the whole deck's runs, which give the span before trim
proc searchSpan {trimCode} {
    global middleTrim
    set node out
    if {$trimCode != $middleTrim} {
        set node dout
        guess trim $middleTrim
    }
    set first [dict get [simulate trim $trimCode 0 -node $node] dout]
    set last  [dict get [simulate trim $trimCode 31 -node $node] dout]
    return [expr {$last - $first}]
}

# Operating point guess for a dout deck, from the whole deck at its condition
# The level shifter, driver and high supply are not in that deck.
proc guess {condition trimCode} {
    global guesses conditions
    if {[dict exists $guesses [key $condition 0 0]]} {
        return
    }
    lassign [dict get $conditions $condition] temp vdd vddh
    set listing [spice::command [session $condition out] \
        [join [list {*}[pins $trimCode 16 $vdd] op "print all" "destroy all"] \n]]
    dict set guesses [key $condition 0 0] \
        [trim::nodeset $listing {xshift.* xdriver.* hvin out vddh}]
    log "dout deck at the $condition conditions: operating point guess from the whole deck,\
        trim $trimCode code 16"
}

# ----------------------------------------------------------------------------
# Trim at 27 C, 1.2 V, 3.3 V
# ----------------------------------------------------------------------------
# The search runs on the dout span, from the dout deck, which gives the
# whole deck's dout at the same step. Nothing after dout moves before dout
# crosses, so the firing span is the dout span plus the chain delay of code
# 31 less that of code 0, a few tenths of a ps at every trim. The spans
# before and after trim come from the whole deck, and the chain difference
# found there at the middle and the chosen trim must stay within 1 ps. A
# die on which it does not is searched again on its firing span itself.
# The search starts from the code that the bias law predicts from the span
# at the middle trim (istv goes as 56 + trim units), and ends on the code
# that a binary search would find.
proc firingSpan {trimCode} {
    return [span trim $trimCode]
}

proc predicted {spanAtMiddle} {
    global middleTrim target
    return [expr {int(round((56.0 + $middleTrim) * $spanAtMiddle / $target - 56.0))}]
}

if {[catch {
    set start [predicted [searchSpan $middleTrim]]
    set search [trim::search searchSpan $target -start $start]
    set trimCode [dict get $search code]
    set search [trim::measured $search [span trim $middleTrim] [span trim $trimCode] $target]
    log [trim::logline $search $target $lsb]

    # chain difference before and after trim
    foreach {stage trial} [list before $middleTrim after $trimCode] {
        set firingSpan [span trim $trial]
        set difference [expr {$firingSpan - [searchSpan $trial]}]
        log [format "search: %s, trim %d, dout span %.4f ns, firing span %.4f ns,\
            chain delay of code 31 less code 0 %+.3f ps" \
            $stage $trial [searchSpan $trial] $firingSpan [expr {$difference * 1000}]]
        if {abs($difference) > $searchLimit} {
            log [format "search: the chain delay of code 31 less code 0 at trim %d is %+.3f ps,\
                so the search runs again on the firing span" $trial [expr {$difference * 1000}]]
            set search [trim::search firingSpan $target -start $start]
            set trimCode [dict get $search code]
            set search [trim::measured $search [span trim $middleTrim] [span trim $trimCode] $target]
            log [trim::logline $search $target $lsb]
            break
        }
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Vernier with the trim held, own conditions
# ----------------------------------------------------------------------------
if {[catch {
    set ownSpan  [span own $trimCode]
    set trimSpan [span trim $trimCode]
    set t0  [dict get [simulate own $trimCode 0] out]
    set t31 [dict get [simulate own $trimCode 31] out]

    if {$sweep} {
        # every code to dout at the sweep step
        guess own $trimCode
        set douts {}
        for {set code 0} {$code < 32} {incr code} {
            lappend douts [dict get [simulate own $trimCode $code -node dout -step $sweepStep] dout]
        }

        # Each code fires after its dout delay plus the chain delay, taken on
        # the line through codes 0 and 31. The line is drawn from the dout
        # delays at the sweep step, so it also carries the shift that this
        # step gives every code, and codes 0 and 31 enter the DNL on the same
        # step as the others.
        set delays [trim::firing $douts $t0 $t31]
        log [format "chain line at trim %d, out less dout at %g ps: %.4f ns at code 0,\
            %.4f ns at code 31" $trimCode $sweepStep \
            [expr {$t0 - [lindex $douts 0]}] [expr {$t31 - [lindex $douts 31]}]]
        set dnl [linearity::dnl $delays]
        log "delays at trim $trimCode, ns: [join [lmap delay $delays {format %.4f $delay}]]"
        log "dnl, LSB: [join [lmap value $dnl {format %+.4f $value}]]"
    }

    if {$checks} {
        # chain line at code 16
        # Codes 0, 16 and 31 to out in the whole deck. The chain delay of
        # code 16 must lie within 2 ps of the line through those of codes 0
        # and 31, about twice the scatter that the 20 ps step leaves on the
        # chain delay of a code.
        set chains [dict create]
        foreach code {0 16 31} {
            set result [simulate own $trimCode $code]
            dict set chains $code [list [dict get $result out] [dict get $result dout]]
        }
        set deviation [trim::chainoffset $chains 16 31]
        log [format "chain line at trim %d, whole deck: code 16 %+.3f ps off the line\
            through codes 0 and 31" $trimCode [expr {$deviation * 1000}]]
        if {abs($deviation) > $chainLimit} {
            error [format "chain delay at code 16 is %.3f ps off the line through codes 0 and 31" \
                [expr {$deviation * 1000}]]
        }

        # same dout in both decks
        # Code 0 is run in each dout deck at the whole deck's step. A
        # different dout means that the deck drew other mismatch, or that its
        # load or its operating point moved dout.
        set deckConditions trim
        if {[key own 0 0] ne [key trim 0 0]} {
            lappend deckConditions own
        }
        foreach condition $deckConditions {
            set whole [dict get [simulate $condition $trimCode 0] dout]
            set lean  [dict get [simulate $condition $trimCode 0 -node dout] dout]
            log [format "dout deck at the %s conditions: trim %d code 0 dout %.6f ns,\
                %.6f ns in the whole deck" $condition $trimCode $lean $whole]
            if {abs($lean - $whole) > $drawLimit} {
                error [format "dout differs by %.4f ps between the decks" \
                    [expr {abs($lean - $whole) * 1000}]]
            }
        }

        # dout edge and launch margin at half the step
        set fineStep [expr {$maxStep / 2.0}]
        set margin31 [dict get [simulate own $middleTrim 31 -node dout -step $fineStep] dout]
        set edge0    [dict get [simulate own $trimCode 0 -node dout -step $fineStep] edge]
        set edge31   [dict get [simulate own $trimCode 31 -node dout -step $fineStep] edge]

        # same mismatch draw
        # The shortest run to out at the trim conditions is repeated in a new
        # ngspice process; any difference means that the two processes drew
        # different mismatch.
        set shortest {}
        dict for {knownKey result} $results {
            lassign $knownKey values knownTrim knownCode knownNode
            if {$values ne [lindex [key trim 0 0] 0] || $knownNode ne "out"} continue
            if {$shortest eq "" || [dict get $result end] < [dict get $shortest end]} {
                set shortest $result
                set repeatTrim $knownTrim
                set repeatCode $knownCode
            }
        }
        set again [simulate trim $repeatTrim $repeatCode -fresh 1]
        set difference [expr {abs([dict get $again out] - [dict get $shortest out])}]
        log [format "repeat: trim %d code %d measured twice, %.6f and %.6f ns" \
            $repeatTrim $repeatCode [dict get $shortest out] [dict get $again out]]
        if {$difference > 1e-6} {
            error [format "a run repeated in a new process differs by %.3f ps, mismatch draw not held" \
                [expr {$difference * 1000}]]
        }
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
dict for {name session} $sessions {
    finish $session
}
set elapsed [expr {([clock milliseconds] - $benchStart) / 1000.0}]
log [format "%d transients in %d sessions, %.1f s elapsed, ngspice CPU %.1f s" \
    $runs $sessionCount $elapsed $simulatorSeconds]
close $logChannel

set figures [list \
    span_pre_err_lsb [expr {abs([dict get $search pre_span] - $target) / $lsb}] \
    span_err_lsb     [expr {abs([dict get $search error]) / $lsb}] \
    trim_code        $trimCode]
if {$sweep} {
    lappend figures \
        dnl_lsb          [expr {abs([linearity::worst $dnl])}] \
        monotonic        [linearity::monotonic $delays]
}
lappend figures \
    drift_pct        [expr {($ownSpan / $trimSpan - 1.0) * 100.0}] \
    wrap_lsb         [expr {($wrapPeriod - $ownSpan) / $lsb}] \
    t0_ns            $t0
if {$sweep} {
    lappend figures t16_ns [lindex $delays 16]
}
lappend figures t31_ns $t31
if {$checks} {
    lappend figures \
        edge0_ns         $edge0 \
        edge31_ns        $edge31 \
        launch_margin_ns [expr {$launchWidth - $margin31}]
}
foreach {name value} $figures {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.5f" $name $value]
    }
}
