#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl   stock flow of wtv_logic, markers and slack
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow.tcl]

# Watchdogs, seconds
set flowLimit   1200
set timingLimit 60
set cores       2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# CPU time of every finished child, from /proc
proc childSeconds {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ) $stat]+2 end]]]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / [exec getconf CLK_TCK]}]
}

# Runs a command with a watchdog, output to a log
proc run {limit log what args} {
    if {[catch {exec timeout -k 10 $limit {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "$what stopped after $limit s, see $log"
        }
        fail "$what failed ($message), see $log"
    }
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
# The flow runs under build/flow. With --routed it is not run again, and
# the routed design there is read and timed, as the flow bench does after
# make flow.
set routed [expr {[lindex $argv 0] eq "--routed"}]
if {[llength $argv] > $routed} {
    fail "usage: tclsh flow/run.tcl ?--routed?"
}
set build [file join $root build flow]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out $build
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
}
set work [file join $build orfs]
file mkdir $out
set start [clock milliseconds]

set make [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=$cores]

# ----------------------------------------------------------------------------
# Stock flow to the routed design
# ----------------------------------------------------------------------------
if {!$routed} {
    file delete -force $work
    file mkdir $work
    run $flowLimit [file join $build flow.log] "stock flow" {*}$make finish
}

set base [list ihp-sg13g2 wtv_logic base]
set results [file join $work results {*}$base]
set reports [file join $work reports {*}$base]
set logs    [file join $work logs {*}$base]
if {![file isfile [file join $results 6_final.odb]]} {
    fail "no routed design under $work (make flow)"
}

if {[catch {
    flow::violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json]
} violations]} {
    fail $violations
}

# ----------------------------------------------------------------------------
# Slack at slow and fast
# ----------------------------------------------------------------------------
# Each corner is timed in its own session on 6_final.odb and the flow's
# SPEF, with the Liberty that the flow repaired against.
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES} printed]} {
    fail "the flow's Liberty files could not be read ($printed)"
}
set env(WTV_ODB)      [file join $results 6_final.odb]
set env(WTV_SPEF)     [file join $results 6_final.spef]
set env(WTV_SDC_FILE) [file join $root flow constraint.sdc]

set corners {}
foreach corner {slow fast} {
    if {[catch {flow::variable $printed [string toupper $corner]_LIB_FILES} env(WTV_LIBERTY)]} {
        fail $env(WTV_LIBERTY)
    }
    set log [file join $out timing_$corner.log]
    run $timingLimit $log "timing at $corner" \
        openroad -no_init -threads 1 -exit [file join $root flow sta.tcl]
    if {[catch {flow::slacks $log} slacks]} {
        fail $slacks
    }
    lappend corners $slacks
}

# ----------------------------------------------------------------------------
# Figures and run time
# ----------------------------------------------------------------------------
puts "violations = $violations"
puts "setup_slack_ns = [flow::worst $corners max]"
puts "hold_slack_ns = [flow::worst $corners min]"

set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set channel [open [file join $out time.txt] w]
puts $channel [format "wall %.0f s, CPU %.0f s, %d cores" $wall [childSeconds] $cores]
close $channel
