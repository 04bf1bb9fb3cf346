# ----------------------------------------------------------------------------
# matching.tcl   code-0 latency spread by block, mismatch budget
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/matching.tcl prepare OUT STDCELL
#        tclsh tcl/matching.tcl configurations
#        tclsh tcl/matching.tcl defines CONFIGURATION
#        tclsh tcl/matching.tcl table OUT SAMPLES

source [file join [file dirname [file normalize [info script]]] plots.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval matching {
    namespace export switched subcircuit samples statistics worst rss cpu \
        configuration defines prepare table

    # kit devices that draw mismatch, each switched off by mm_ok=0
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos cap_cmim rppd rhigh rsil}

    variable blocks {flop bias vdelay oneshot lshv driver}

    # variant file, its copy under OUT/source and its subcircuit
    variable files {
        sg13g2_dfrbpq_1.spice   kit/sg13g2_dfrbpq_1.spice  sg13g2_dfrbpq_1
        wtv_bias_merged.spice   merged/wtv_bias.spice      wtv_bias
        wtv_bias_unmerged.spice extracted/wtv_bias.spice   wtv_bias
        wtv_vdelay.spice        merged/wtv_vdelay.spice    wtv_vdelay
        wtv_oneshot.sp          analog/wtv_oneshot.sp      wtv_oneshot
        wtv_lshv.sp             analog/wtv_lshv.sp         wtv_lshv
        wtv_driver.sp           analog/wtv_driver.sp       wtv_driver
    }

    # name, blocks with mismatch on, view of wtv_bias, label
    variable configurations {
        all_merged    {flop bias vdelay oneshot lshv driver} merged   "every block"
        all_unmerged  {flop bias vdelay oneshot lshv driver} unmerged "every block"
        flop          {flop}                                 merged   "launch flop"
        bias_merged   {bias}                                 merged   "wtv_bias"
        bias_unmerged {bias}                                 unmerged "wtv_bias"
        vdelay        {vdelay}                               merged   "wtv_vdelay"
        oneshot       {oneshot}                              merged   "wtv_oneshot"
        lshv          {lshv}                                 merged   "wtv_lshv"
        driver        {driver}                               merged   "wtv_driver"
    }

    # root-sum-square of the block runs against the run with every block on
    variable sums {
        merged   {all_merged   {flop bias_merged vdelay oneshot lshv driver}}
        unmerged {all_unmerged {flop bias_unmerged vdelay oneshot lshv driver}}
    }
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Text of a netlist with mm_ok=0 on every kit device, and the count of such
# devices. Continuation lines are joined. Anything that could carry mismatch
# past the switch (a raw device, an include, an unknown subcircuit) fails.
proc matching::switched {text} {
    variable devices

    set lines [lmap entry [spice::lines $text] {
        lassign $entry number line
        set trimmed [string trim $line]
        list $number $line [expr {$trimmed eq "" || [string index $trimmed 0] eq "*"}]
    }]

    set defined {}
    foreach entry $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} [lindex $entry 1] -> name]} {
            lappend defined [string tolower $name]
        }
    }

    set output {}
    set count 0
    foreach entry $lines {
        lassign $entry number line plain
        set words [regexp -all -inline {\S+} $line]
        if {$plain} {
            lappend output $line
            continue
        }
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt - .ends - .param {
                lappend output $line
                continue
            }
            .* {
                error "line $number, '$line': card [lindex $words 0] is not allowed in a block netlist"
            }
            c* - r* {
                lappend output $line
                continue
            }
            x* {}
            default {
                error "line $number, '$line': element [lindex $words 0] is not a subcircuit, resistor or capacitor"
            }
        }

        set split [lsearch -regexp $words =]
        if {$split < 0} {
            set split [llength $words]
        }
        set positional [lrange $words 0 [expr {$split - 1}]]
        set values [lrange $words $split end]
        if {[llength $positional] < 3} {
            error "line $number, '$line': a subcircuit instance needs nodes and a name"
        }
        set model [string tolower [lindex $positional end]]
        if {$model in $defined} {
            lappend output [join $words]
            continue
        }
        if {$model ni $devices} {
            error "line $number, '$line': subcircuit [lindex $positional end] is neither a kit device nor defined here"
        }
        set kept {}
        foreach word $values {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key]} {
                error "line $number, '$line': '$word' is not key=value"
            }
            if {[string tolower $key] ne "mm_ok"} {
                lappend kept $word
            }
        }
        lappend output [join [list {*}$positional {*}$kept mm_ok=0]]
        incr count
    }
    if {$count == 0} {
        error "no kit device in the netlist"
    }
    return [list [join $output \n] $count]
}

# One subcircuit of a library, from its .subckt line to its .ends
proc matching::subcircuit {text name} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            if {$inside} {
                error "subcircuit $name: a .subckt line inside its own definition"
            }
            set inside 1
            lappend found {}
        }
        if {$inside} {
            lset found end [concat [lindex $found end] [list $line]]
            if {$card eq ".ends"} {
                set inside 0
            }
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    if {[llength $found] != 1} {
        error "subcircuit $name is defined [llength $found] times, exactly once expected"
    }
    return "[join [lindex $found 0] \n]\n"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Values of a row over samples 1 to count, from signoff's spec/values.csv
proc matching::samples {text row count} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values: the first line is not the header of signoff's values.csv"
    }
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [plots::CsvFields values $number $line]
        if {[llength $fields] != 5} {
            error "values line $number, '$line': [llength $fields] fields, 5 expected"
        }
        lassign $fields name where value unit
        if {$name ne $row} {
            continue
        }
        if {![regexp {^tt sample ([0-9]+)$} $where -> sample]} {
            error "values line $number, '$line': '$where' is not a sample at tt"
        }
        scan $sample %d sample
        if {![string is double -strict $value]} {
            error "values line $number, '$line': '$value' is not a number"
        }
        if {$unit ne "ns"} {
            error "values line $number, '$line': unit '$unit', ns expected"
        }
        if {$sample < 1 || $sample > $count} {
            error "values line $number: sample $sample is outside 1 to $count"
        }
        if {[dict exists $found $sample]} {
            error "values line $number: sample $sample is listed twice"
        }
        dict set found $sample $value
    }
    set result {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $found $sample]} {
            error "values: row $row has no value for sample $sample"
        }
        lappend result [dict get $found $sample]
    }
    return $result
}

# Sample (from 1) whose value lies farthest from the mean; on a tie, the
# earlier sample
proc matching::worst {values mean} {
    set worst 0
    set distance -1.0
    set sample 0
    foreach value $values {
        incr sample
        set here [expr {abs($value - $mean)}]
        if {$here > $distance} {
            set worst $sample
            set distance $here
        }
    }
    return $worst
}

# Mean, sample standard deviation (n - 1, as signoff's statistic "sigma"),
# the worst sample and mean -+ 3 sigma
proc matching::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics: $count values, 2 or more needed"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "statistics: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set worst [worst $values $mean]
    return [dict create count $count mean $mean sigma $sigma worst $worst \
        worst_value [lindex $values [expr {$worst - 1}]] \
        low [expr {$mean - 3.0 * $sigma}] high [expr {$mean + 3.0 * $sigma}]]
}

proc matching::rss {sigmas} {
    if {[llength $sigmas] == 0} {
        error "rss: no sigma given"
    }
    set sum 0.0
    foreach sigma $sigmas {
        if {![string is double -strict $sigma] || $sigma < 0} {
            error "rss: '$sigma' is not a sigma"
        }
        set sum [expr {$sum + $sigma ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# CPU and wall time of each run from GNU time's lines "NAME WALL USER SYSTEM";
# a run that exited non-zero fails
proc matching::cpu {text} {
    set result [dict create]
    set status ""
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[regexp {^Command exited with non-zero status ([0-9]+)$} $line -> status]} {
            continue
        }
        if {![regexp {^(\S+) ([0-9.]+) ([0-9.]+) ([0-9.]+)$} $line -> name wall user system]} {
            error "cpu line $number, '$line': not NAME WALL USER SYSTEM"
        }
        if {$status ne ""} {
            error "run $name: signoff sim exited with status $status"
        }
        if {[dict exists $result $name]} {
            error "cpu line $number: run $name is listed twice"
        }
        dict set result $name [dict create wall $wall cpu [expr {double($user) + $system}]]
    }
    if {$status ne ""} {
        error "cpu: a run exited with status $status and left no times"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc matching::configuration {name} {
    variable configurations
    foreach {key on view label} $configurations {
        if {$key eq $name} {
            return [dict create on $on view $view label $label]
        }
    }
    error "no configuration $name"
}

# -D settings of signoff sim for one configuration
proc matching::defines {name} {
    variable blocks
    set configuration [configuration $name]
    set words {}
    foreach block $blocks {
        set state [expr {$block in [dict get $configuration on] ? "on" : "off"}]
        lappend words -D $block=$state
    }
    lappend words -D view=[dict get $configuration view]
    return $words
}

proc matching::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc matching::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Flop subcircuit from the kit's library, then each netlist as copied
# (on) and with mismatch off (off), the commit and the start
proc matching::prepare {out stdcell} {
    variable files

    set source [file join $out source]
    file mkdir [file join $source kit]
    Write [file join $source kit sg13g2_dfrbpq_1.spice] \
        [subcircuit [Read $stdcell] sg13g2_dfrbpq_1]

    set report {}
    foreach state {on off} {
        file mkdir [file join $out $state]
    }
    foreach {file copy cell} $files {
        set text [Read [file join $source $copy]]
        if {[llength [regexp -all -inline -nocase -line "^\\.subckt\\s+$cell\\s" $text]] != 1} {
            error "$copy does not define subcircuit $cell exactly once"
        }
        if {[catch {switched $text} result]} {
            error "$copy: $result"
        }
        lassign $result off count
        Write [file join $out on $file] $text
        Write [file join $out off $file] "* $file with mismatch off, mm_ok=0 on $count devices\n$off\n"
        lappend report "$file: $count devices"
    }

    set commit [exec git rev-parse --short HEAD]
    set changed [exec git status --porcelain --untracked-files=no]
    set state [expr {$changed eq "" ? "clean working tree" : "working tree changed"}]
    Write [file join $out run.txt] \
        "commit  $commit, $state\nstarted [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]\n"
    return $report
}

proc matching::RunValue {text key} {
    if {![regexp -line "^$key\\s+(.+)$" $text -> value]} {
        error "run.txt has no line $key"
    }
    return $value
}

# Results of every configuration: statistics, CPU and wall time
proc matching::Results {out samples} {
    variable configurations
    set times [cpu [Read [file join $out cpu.txt]]]
    set results [dict create]
    foreach {name on view label} $configurations {
        set path [file join $out runs $name spec values.csv]
        if {![file exists $path]} {
            error "run $name left no $path"
        }
        if {[catch {samples [Read $path] latency $samples} values]} {
            error "run $name: $values"
        }
        if {![dict exists $times $name]} {
            error "run $name has no CPU time in cpu.txt"
        }
        dict set results $name [dict merge [statistics $values] [dict get $times $name]]
    }
    return $results
}

# Text table and CSV of one run
proc matching::table {out samples} {
    variable configurations
    variable sums

    set results [Results $out $samples]
    set run [Read [file join $out run.txt]]
    set commit [RunValue $run commit]
    set started [RunValue $run started]
    set sources [string trimright [Read [file join $out source.md5]] \n]

    set cpu 0.0
    set wall 0.0
    dict for {name result} $results {
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set wall [expr {$wall + [dict get $result wall]}]
    }

    set text {}
    lappend text "Code-0 latency by block: latency bench at tt, $samples mismatch samples (seeds 1 to $samples)"
    lappend text ""
    lappend text "commit    $commit"
    lappend text "started   $started"
    lappend text [format "cpu       %.0f s in %d runs of signoff sim, %.0f s of wall time" \
        $cpu [llength [dict keys $results]] $wall]
    lappend text "netlists  wtv_bias and wtv_vdelay extracted (merged by tcl/merge.tcl, or Magic's"
    lappend text "          own for wtv_bias unmerged), the other blocks schematic, flop from the kit"
    lappend text ""
    lappend text [format "%-13s %-9s %9s %9s  %-24s %11s %11s %8s %7s" \
        "mismatch on" "wtv_bias" "mean ns" "sigma ps" "worst sample" \
        "-3 sigma ns" "+3 sigma ns" "share %" "cpu s"]
    set csv {configuration,mismatch_on,bias_view,samples,mean_ns,sigma_ns,worst_sample,worst_ns,minus_3sigma_ns,plus_3sigma_ns,variance_share,cpu_s,wall_s,commit,started}

    foreach {name on view label} $configurations {
        set result [dict get $results $name]
        set all [dict get $results [lindex [dict get $sums $view] 0]]
        if {[llength $on] > 1} {
            set share ""
            set shareText "-"
        } else {
            set share [expr {[dict get $result sigma] ** 2 / [dict get $all sigma] ** 2}]
            set shareText [format %.1f [expr {100.0 * $share}]]
        }
        set offset [expr {1e3 * ([dict get $result worst_value] - [dict get $result mean])}]
        lappend text [format "%-13s %-9s %9.4f %9.1f  %3d %8.4f %+8.1f ps %11.4f %11.4f %8s %7.0f" \
            $label $view [dict get $result mean] [expr {1e3 * [dict get $result sigma]}] \
            [dict get $result worst] [dict get $result worst_value] $offset \
            [dict get $result low] [dict get $result high] $shareText [dict get $result cpu]]
        lappend csv [join [list $name $on $view [dict get $result count] \
            [format %.6f [dict get $result mean]] [format %.6f [dict get $result sigma]] \
            [dict get $result worst] [dict get $result worst_value] \
            [format %.6f [dict get $result low]] [format %.6f [dict get $result high]] \
            [expr {$share eq "" ? "" : [format %.4f $share]}] \
            [format %.1f [dict get $result cpu]] [format %.1f [dict get $result wall]] \
            "\"$commit\"" $started] ,]
    }

    lappend text ""
    lappend text "Root-sum-square of the six block sigmas against every block on"
    lappend text ""
    lappend text [format "%-9s %9s %9s %9s" "wtv_bias" "rss ps" "all ps" "rss/all"]
    dict for {view entry} $sums {
        lassign $entry all blocks
        set sigmas {}
        foreach name $blocks {
            lappend sigmas [dict get $results $name sigma]
        }
        set root [rss $sigmas]
        set whole [dict get $results $all sigma]
        lappend text [format "%-9s %9.1f %9.1f %9.2f" $view [expr {1e3 * $root}] \
            [expr {1e3 * $whole}] [expr {$root / $whole}]]
        lappend csv [join [list rss_$view [join $blocks] $view $samples "" \
            [format %.6f $root] "" "" "" "" "" "" "" "\"$commit\"" $started] ,]
    }

    lappend text ""
    lappend text "Sigma is the sample standard deviation (n - 1). With $samples samples its"
    lappend text [format "relative standard error is about %.0f %%, 1 / sqrt(2 (n - 1)). A block run" \
        [expr {100.0 / sqrt(2.0 * ($samples - 1))}]]
    lappend text "switches mismatch off with mm_ok=0, which draws no random number, so its"
    lappend text "samples are not those of the run with every block on."
    lappend text ""
    lappend text "Netlist copies (md5)"
    lappend text ""
    lappend text $sources
    return [list "[join $text \n]\n" "[join $csv \n]\n"]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {[catch {
        switch -- $command {
            prepare {
                if {[llength $arguments] != 2} {
                    error "usage: tclsh matching.tcl prepare OUT STDCELL"
                }
                foreach line [matching::prepare {*}$arguments] {
                    puts "matching.tcl: $line"
                }
            }
            configurations {
                set names {}
                foreach {name on view label} $matching::configurations {
                    lappend names $name
                }
                puts $names
            }
            defines {
                if {[llength $arguments] != 1} {
                    error "usage: tclsh matching.tcl defines CONFIGURATION"
                }
                puts [matching::defines [lindex $arguments 0]]
            }
            table {
                if {[llength $arguments] != 2 || ![string is integer -strict [lindex $arguments 1]]} {
                    error "usage: tclsh matching.tcl table OUT SAMPLES"
                }
                lassign $arguments out samples
                lassign [matching::table $out $samples] text csv
                matching::Write [file join $out table.txt] $text
                matching::Write [file join $out table.csv] $csv
                puts -nonewline $text
            }
            default {
                error "usage: tclsh matching.tcl prepare|configurations|defines|table ..."
            }
        }
    } message]} {
        puts stderr "matching.tcl: $message"
        exit 1
    }
}
