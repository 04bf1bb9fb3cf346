# ----------------------------------------------------------------------------
# spice.tcl   ngspice decks, start-up file and batch runs
# ----------------------------------------------------------------------------

namespace eval spice {
    variable buffered
    namespace export number lines conditions header_value bench spiceinit open command send receive ready transient start finish cpu close
}

# Lines of a netlist with continuation lines ("+ ...") joined to the line
# they continue, each as {number text} with the number of its first line.
# A continuation of nothing, or of a comment or blank line, is refused.
proc spice::lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\+(.*)$} $line -> rest]} {
            set last [string trim [lindex $lines end 1]]
            if {[llength $lines] == 0 || $last eq "" || [string index $last 0] eq "*"} {
                error "line $number continues no element"
            }
            lset lines end 1 "[lindex $lines end 1] $rest"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# SPICE number with an optional scale (f p n u m k meg g t) and an optional
# farad or ohm unit, as a double; "" when it is none
proc spice::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?(f|ohm)?$} \
            $text -> mantissa scale unit]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Value of .temp or of a .param in a header
proc spice::header_value {header name} {
    if {$name eq "temp"} {
        set pattern {^\s*\.temp\s+(\S+)\s*$}
    } else {
        set pattern "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$"
    }
    set found [regexp -all -inline -line -nocase $pattern $header]
    if {[llength $found] != 2} {
        error "spice header: [expr {[llength $found] / 2}] lines set $name, exactly 1 expected"
    }
    return [lindex $found 1]
}

# Header with .temp and the vdd and vddh params replaced; the process and
# mismatch lines are kept as they are
proc spice::conditions {header temp vdd vddh} {
    foreach name {temp vdd vddh} {
        header_value $header $name
    }
    set lines {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
        } elseif {[regexp -nocase {^\s*\.param\s+vddh\s*=} $line]} {
            set line ".param vddh=$vddh"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Inputs of a command bench from signoff's environment: the names that must
# be set, the header's text and the netlist's normalized path
proc spice::bench {names} {
    foreach name [lsort -unique [list {*}$names SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR]] {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set headerPath [file normalize $::env(SIGNOFF_HEADER)]
    foreach path [list $headerPath $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set channel [::open $headerPath r]
    set header [string trimright [read $channel]]
    ::close $channel
    return [dict create header $header netlist $netlist]
}

# Start-up file: one thread, the kit's compiled device models
proc spice::spiceinit {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set models [lsort [glob -nocomplain -directory \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $models] == 0} {
        error "spice: no compiled device models under $::env(PDK_ROOT)"
    }
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue"}
    foreach model $models {
        lappend lines "osdi '$model'"
    }
    file mkdir $folder
    set channel [::open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    ::close $channel
    return $folder
}

# ----------------------------------------------------------------------------
# Interactive session
# ----------------------------------------------------------------------------
# One ngspice process holds the circuit, so that many transients share one
# parse and one mismatch draw. Each command block ends with the value of a
# variable, never its name, because ngspice echoes the command lines too.
proc spice::open {deck folder args} {
    set options [dict merge {-program ngspice} $args]
    if {![file readable $deck]} {
        error "ngspice: cannot read deck $deck"
    }
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {::open "|[list [dict get $options -program] -p $deck] 2>@1" r+} channel]
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    if {$status} {
        error "ngspice: cannot start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    puts $channel "set endmark=@@end@@"
    set session [dict create channel $channel deck $deck log [file rootname $deck].log]
    set logChannel [::open [dict get $session log] w]
    ::close $logChannel
    if {[catch {command $session "set filetype=binary\noption noinit"} message]} {
        close $session
        error $message
    }
    return $session
}

# Runs lines of commands; output with an error line, or an ngspice that
# stopped, fails
proc spice::command {session text} {
    send $session $text
    return [receive $session]
}

# Lines of commands sent without waiting, so that several sessions can run
# side by side; receive collects the output of each send in turn
proc spice::send {session text} {
    set channel [dict get $session channel]
    if {[catch {
        puts $channel $text
        puts $channel {echo $endmark}
    } message]} {
        error "ngspice: session for [dict get $session deck] has stopped: $message"
    }
}

proc spice::receive {session} {
    variable buffered
    set channel [dict get $session channel]
    set output ""
    set ended 0
    if {[info exists buffered($channel)]
            && [regexp -line {^\s*@@end@@\s*$} $buffered($channel)]} {
        return [Checked $session "" 1]
    }
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq "@@end@@"} {
            set ended 1
            break
        }
        append output $line \n
    }
    return [Checked $session $output $ended]
}

# Whether the output of the last send has all arrived, read without
# waiting; receive then returns it at once
proc spice::ready {session} {
    variable buffered
    set channel [dict get $session channel]
    if {![info exists buffered($channel)]} {
        set buffered($channel) ""
    }
    fconfigure $channel -blocking 0
    set ended 0
    while {[gets $channel line] >= 0} {
        append buffered($channel) $line \n
        if {[string trim $line] eq "@@end@@"} {
            set ended 1
            break
        }
    }
    set stopped [eof $channel]
    fconfigure $channel -blocking 1
    return [expr {$ended || $stopped}]
}

# Output logged, then checked for an error line or a stopped ngspice
proc spice::Checked {session output ended} {
    variable buffered
    set channel [dict get $session channel]
    if {[info exists buffered($channel)]} {
        set output "$buffered($channel)$output"
        unset buffered($channel)
        if {[regexp -indices -line {^\s*@@end@@\s*$} $output where]} {
            set output [string range $output 0 [expr {[lindex $where 0] - 1}]]
            set ended 1
        }
    }
    set logChannel [::open [dict get $session log] a]
    puts -nonewline $logChannel $output
    ::close $logChannel
    if {!$ended} {
        error "ngspice: session for [dict get $session deck] ended\
            (log [dict get $session log])"
    }
    foreach pattern {
        {^(ngspice \d+ -> )?\s*Error\M.*$}
        {^.*[Tt]imestep too small.*$}
        {^.*simulation\(s\) aborted.*$}
        {^.*[Cc]annot find.*$}
        {^.*unknown subckt.*$}
        {^.*[Cc]ould not find .*$}
        {^.*[Nn]o such vector.*$}
    } {
        if {[regexp -line $pattern $output line]} {
            error "ngspice: [file tail [dict get $session deck]]: [string trim $line]\
                (log [dict get $session log])"
        }
    }
    return $output
}

# Transient to stop (s) at a maximum step (s), vectors written to a binary
# raw file; a run that ends short of stop fails
proc spice::transient {session stop maxStep raw vectors} {
    start $session $stop $maxStep $raw $vectors
    return [finish $session $raw]
}

# The same in two halves, for sessions run side by side
proc spice::start {session stop maxStep raw vectors} {
    file delete $raw

    # ngspice can end in "timestep too small" on the last step when the stop
    # time is a whole number of maximum steps, so a quarter step is added.
    set end [expr {$stop + 0.25 * $maxStep}]
    send $session [format "tran %.6g %.9g 0 %.6g\nwrite %s %s\ndestroy all" \
        [expr {$maxStep / 2.0}] $end $maxStep $raw [join $vectors]]
}

proc spice::finish {session raw} {
    receive $session
    if {![file exists $raw]} {
        error "ngspice: no raw file $raw (log [dict get $session log])"
    }
    return $raw
}

# CPU seconds of the session's process so far, from /proc
proc spice::cpu {session} {
    set seconds 0.0
    foreach id [pid [dict get $session channel]] {
        set channel [::open /proc/$id/stat r]
        set fields [split [lindex [split [read $channel] )] end]]
        ::close $channel
        set seconds [expr {$seconds + ([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
    }
    return $seconds
}

proc spice::close {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel "quit"
        flush $channel
    }
    catch {::close $channel}
}
