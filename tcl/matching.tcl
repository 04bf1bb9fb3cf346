# ----------------------------------------------------------------------------
# matching.tcl   latency spread by block, mismatch budget
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/matching.tcl prepare OUT STDCELL
#        tclsh tcl/matching.tcl configurations
#        tclsh tcl/matching.tcl arguments CONFIGURATION SAMPLES LONG
#        tclsh tcl/matching.tcl table OUT SAMPLES LONG

source [file join [file dirname [file normalize [info script]]] plots.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval matching {
    namespace export switched subcircuit draws samples statistics worst rss \
        satterthwaite chiSquare interval span agreement cpu configuration \
        count defines arguments reference keys prepare table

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

    # legend key of each block (and view of wtv_bias), its variant file and
    # source
    variable legend {
        flop    -        k  sg13g2_dfrbpq_1.spice   "launch flop, kit cell"
        bias    merged   bm wtv_bias_merged.spice   "wtv_bias, extracted, parallel units merged"
        bias    unmerged bu wtv_bias_unmerged.spice "wtv_bias, extracted, every drawn unit kept"
        vdelay  -        v  wtv_vdelay.spice        "wtv_vdelay, extracted, parallel units merged"
        oneshot -        o  wtv_oneshot.sp          "wtv_oneshot, schematic"
        lshv    -        l  wtv_lshv.sp             "wtv_lshv, schematic"
        driver  -        d  wtv_driver.sp           "wtv_driver, schematic"
    }

    # name, blocks with mismatch on, view of wtv_bias, corner, bench, sample
    # count (samples, or long for the long run), label
    variable configurations {
        all_merged    {flop bias vdelay oneshot lshv driver} merged   tt   latency   samples "every block"
        all_unmerged  {flop bias vdelay oneshot lshv driver} unmerged tt   latency   long    "every block"
        flop          {flop}                                 merged   tt   latency   samples "launch flop"
        bias_merged   {bias}                                 merged   tt   latency   samples "wtv_bias"
        bias_unmerged {bias}                                 unmerged tt   latency   samples "wtv_bias"
        vdelay        {vdelay}                               merged   tt   latency   samples "wtv_vdelay"
        oneshot       {oneshot}                              merged   tt   latency   samples "wtv_oneshot"
        lshv          {lshv}                                 merged   tt   latency   samples "wtv_lshv"
        driver        {driver}                               merged   tt   latency   samples "wtv_driver"
        all31_tt      {flop bias vdelay oneshot lshv driver} unmerged tt   latency31 samples "every block"
        all31_slow    {flop bias vdelay oneshot lshv driver} unmerged slow latency31 samples "every block"
        vdelay31_slow {vdelay}                               unmerged slow latency31 samples "wtv_vdelay"
        all31_fast    {flop bias vdelay oneshot lshv driver} unmerged fast latency31 samples "every block"
    }

    # rows of each bench in spec/values.csv, with the code of each
    variable benches {
        latency   {latency 0}
        latency31 {latency31_t0 0 latency31_t31 31}
    }

    # root-sum-square of the block runs against the run with every block on
    variable sums {
        merged   {all_merged   {flop bias_merged vdelay oneshot lshv driver}}
        unmerged {all_unmerged {flop bias_unmerged vdelay oneshot lshv driver}}
    }

    # untrimmed span at trim 16 by corner, every block on, wtv_bias unmerged
    variable spans {tt all31_tt slow all31_slow fast all31_fast}

    # The code-0 firing of the code-31 deck repeats the latency deck on the
    # same draw, so a larger difference means the seeds gave other samples.
    variable repeats   {all31_tt all_unmerged}
    variable tolerance 1e-3

    variable confidence 0.95

    # Lanczos coefficients, g = 7
    variable lanczos {
        0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7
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

# Kit devices under one cell, with its own subcircuits expanded, by class
# (mos, cap_cmim, resistor): instances, units (the sum of m), the instances
# with m above 1 and the least and largest such m. The kit draws mismatch
# once an instance, so the m units of an instance share one draw.
proc matching::draws {text cell} {
    variable devices

    set inside ""
    set defined [dict create]
    foreach entry [spice::lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string tolower [lindex $words 1]]
            dict set defined $inside {}
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {[string index $first 0] ne "x" || $inside eq ""} {
            continue
        }
        set split [lsearch -regexp $words =]
        if {$split < 0} {
            set split [llength $words]
        }
        set model [string tolower [lindex $words [expr {$split - 1}]]]
        set m 1
        foreach word [lrange $words $split end] {
            if {[regexp -nocase {^m=(.*)$} $word -> m] && ![regexp {^[1-9][0-9]*$} $m]} {
                error "line $number, '$line': m='$m' is not a whole number"
            }
        }
        dict lappend defined $inside [list $model $m $number]
    }

    set cell [string tolower $cell]
    if {![dict exists $defined $cell]} {
        error "draws: subcircuit $cell is not defined"
    }
    set result [dict create]
    foreach class {mos cap_cmim resistor} {
        dict set result $class [dict create instances 0 units 0 groups 0 least {} largest {}]
    }
    # An m on an own subcircuit multiplies the m of every device inside
    set pending [list [list $cell 1 1 0]]
    while {[llength $pending] > 0} {
        set pending [lassign $pending item]
        lassign $item name copies scale depth
        if {$depth > 20} {
            error "draws: subcircuit $name is nested more than 20 deep"
        }
        foreach element [dict get $defined $name] {
            lassign $element model m number
            set m [expr {$scale * $m}]
            if {[dict exists $defined $model]} {
                lappend pending [list $model $copies $m [expr {$depth + 1}]]
                continue
            }
            if {$model ni $devices} {
                error "line $number: subcircuit $model is neither a kit device nor defined here"
            }
            set class [expr {[string match sg13_* $model] ? "mos" : ($model eq "cap_cmim" ? "cap_cmim" : "resistor")}]
            set entry [dict get $result $class]
            dict incr entry instances $copies
            dict incr entry units [expr {$copies * $m}]
            if {$m > 1} {
                dict incr entry groups $copies
                if {[dict get $entry least] eq "" || $m < [dict get $entry least]} {
                    dict set entry least $m
                }
                if {[dict get $entry largest] eq "" || $m > [dict get $entry largest]} {
                    dict set entry largest $m
                }
            }
            dict set result $class $entry
        }
    }
    return $result
}

# One line of the legend from the result of draws
proc matching::DrawText {draws} {
    set parts {}
    foreach class {mos cap_cmim resistor} {
        set entry [dict get $draws $class]
        set instances [dict get $entry instances]
        if {$instances == 0} {
            continue
        }
        set name [dict get {mos MOS cap_cmim cap_cmim resistor resistor} $class]
        if {$class eq "resistor" && $instances > 1} {
            set name resistors
        }
        set groups [dict get $entry groups]
        if {$groups == 0} {
            lappend parts "$instances $name, all m = 1"
        } elseif {[dict get $entry least] == [dict get $entry largest]} {
            lappend parts "$instances $name, $groups with m = [dict get $entry least]"
        } else {
            lappend parts "$instances $name, $groups with m = [dict get $entry least] to [dict get $entry largest]"
        }
    }
    if {[llength $parts] == 0} {
        error "draws: no kit device"
    }
    return [join $parts "; "]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Values of a row at one corner over samples 1 to count, from signoff's
# spec/values.csv
proc matching::samples {text row corner count} {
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
        if {![regexp {^(\S+) sample ([0-9]+)$} $where -> place sample]} {
            error "values line $number, '$line': '$where' is not a sample"
        }
        if {$place ne $corner} {
            error "values line $number, '$line': a sample at $place, $corner expected"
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

# Mean, sample standard deviation (n - 1, as signoff's statistic "sigma")
# with its confidence interval, the worst sample and mean -+ 3 sigma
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
    lassign [interval $sigma [expr {$count - 1}]] sigmaLow sigmaHigh
    return [dict create count $count mean $mean sigma $sigma worst $worst \
        worst_value [lindex $values [expr {$worst - 1}]] \
        low [expr {$mean - 3.0 * $sigma}] high [expr {$mean + 3.0 * $sigma}] \
        sigma_low $sigmaLow sigma_high $sigmaHigh]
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

# Root-sum-square of sigmas with its degrees of freedom (Welch and
# Satterthwaite), each sigma with its own
proc matching::satterthwaite {sigmas dofs} {
    if {[llength $sigmas] != [llength $dofs]} {
        error "satterthwaite: [llength $sigmas] sigmas against [llength $dofs] degrees of freedom"
    }
    set root [rss $sigmas]
    set sum 0.0
    foreach sigma $sigmas dof $dofs {
        if {![string is double -strict $dof] || $dof <= 0} {
            error "satterthwaite: '$dof' is not a number of degrees of freedom"
        }
        set sum [expr {$sum + $sigma ** 4 / $dof}]
    }
    if {$sum == 0.0} {
        error "satterthwaite: every sigma is zero"
    }
    return [list $root [expr {$root ** 4 / $sum}]]
}

# Natural logarithm of the gamma function, x > 0 (Lanczos)
proc matching::LogGamma {x} {
    variable lanczos
    set pi [expr {acos(-1.0)}]
    if {$x < 0.5} {
        return [expr {log($pi / sin($pi * $x)) - [LogGamma [expr {1.0 - $x}]]}]
    }
    set x [expr {$x - 1.0}]
    set sum [lindex $lanczos 0]
    for {set k 1} {$k < [llength $lanczos]} {incr k} {
        set sum [expr {$sum + [lindex $lanczos $k] / ($x + $k)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2.0 * $pi) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularized lower incomplete gamma function P(a, x): its series below
# x = a + 1, one minus its continued fraction (Lentz) above
proc matching::GammaP {a x} {
    if {$x <= 0.0} {
        return 0.0
    }
    set front [expr {exp($a * log($x) - $x - [LogGamma $a])}]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n <= 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                return [expr {$sum * $front}]
            }
        }
    } else {
        set tiny 1e-300
        set b [expr {$x + 1.0 - $a}]
        set c [expr {1.0 / $tiny}]
        set d [expr {1.0 / $b}]
        set h $d
        for {set n 1} {$n <= 1000} {incr n} {
            set an [expr {-$n * ($n - $a)}]
            set b [expr {$b + 2.0}]
            set d [expr {$an * $d + $b}]
            if {abs($d) < $tiny} {
                set d $tiny
            }
            set c [expr {$b + $an / $c}]
            if {abs($c) < $tiny} {
                set c $tiny
            }
            set d [expr {1.0 / $d}]
            set delta [expr {$d * $c}]
            set h [expr {$h * $delta}]
            if {abs($delta - 1.0) < 1e-16} {
                return [expr {1.0 - $front * $h}]
            }
        }
    }
    error "gamma: no convergence at a = $a, x = $x"
}

# Quantile of the chi-square distribution, by bisection on P(dof / 2, x / 2)
proc matching::chiSquare {probability dof} {
    if {![string is double -strict $probability] || $probability <= 0 || $probability >= 1} {
        error "chi-square: probability '$probability' is not between 0 and 1"
    }
    if {![string is double -strict $dof] || $dof <= 0} {
        error "chi-square: '$dof' is not a number of degrees of freedom"
    }
    set a [expr {$dof / 2.0}]
    set low 0.0
    set high [expr {$dof + 10.0}]
    for {set k 0} {[GammaP $a [expr {$high / 2.0}]] < $probability} {incr k} {
        if {$k >= 100} {
            error "chi-square: no upper bound for $probability at $dof degrees of freedom"
        }
        set low $high
        set high [expr {2.0 * $high}]
    }
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle <= $low || $middle >= $high} {
            break
        }
        if {[GammaP $a [expr {$middle / 2.0}]] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Confidence interval of a normal sigma with dof degrees of freedom, as
# {low high}
proc matching::interval {sigma dof} {
    variable confidence
    if {![string is double -strict $sigma] || $sigma < 0} {
        error "interval: '$sigma' is not a sigma"
    }
    set tail [expr {(1.0 - $confidence) / 2.0}]
    list [expr {$sigma * sqrt($dof / [chiSquare [expr {1.0 - $tail}] $dof])}] \
        [expr {$sigma * sqrt($dof / [chiSquare $tail $dof])}]
}

# Span (code 31 less code 0 of the same sample) over the samples: the
# statistics of the spans, and the sigma and its interval in % of the mean
proc matching::span {zeros fulls} {
    if {[llength $zeros] != [llength $fulls]} {
        error "span: [llength $zeros] code-0 samples against [llength $fulls] code-31 samples"
    }
    set spans {}
    set sample 0
    foreach zero $zeros full $fulls {
        incr sample
        foreach value [list $zero $full] {
            if {![string is double -strict $value]} {
                error "span: sample $sample, '$value' is not a number"
            }
        }
        if {$full <= $zero} {
            error "span: sample $sample fires at code 31 ($full ns) no later than at code 0 ($zero ns)"
        }
        lappend spans [expr {$full - $zero}]
    }
    set result [statistics $spans]
    set mean [dict get $result mean]
    foreach key {sigma sigma_low sigma_high} name {percent percent_low percent_high} {
        dict set result $name [expr {100.0 * [dict get $result $key] / $mean}]
    }
    return $result
}

# Largest difference between two runs over the samples they share, as
# {difference sample}
proc matching::agreement {first second} {
    set shared [expr {min([llength $first], [llength $second])}]
    if {$shared == 0} {
        error "agreement: no shared sample"
    }
    set largest -1.0
    set where 0
    for {set index 0} {$index < $shared} {incr index} {
        set difference [expr {abs([lindex $first $index] - [lindex $second $index])}]
        if {$difference > $largest} {
            set largest $difference
            set where [expr {$index + 1}]
        }
    }
    return [list $largest $where]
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
    foreach {key on view corner bench count label} $configurations {
        if {$key eq $name} {
            return [dict create on $on view $view corner $corner bench $bench \
                count $count label $label]
        }
    }
    error "no configuration $name"
}

# Sample count of a configuration: samples, or long for the long run
proc matching::count {name samples long} {
    foreach value [list $samples $long] {
        if {![string is integer -strict $value] || $value < 2} {
            error "sample count '$value' is not a whole number of 2 or more"
        }
    }
    expr {[dict get [configuration $name] count] eq "long" ? $long : $samples}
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

# Bench and options of signoff sim for one configuration
proc matching::arguments {name samples long} {
    set configuration [configuration $name]
    list [dict get $configuration bench] --corner [dict get $configuration corner] \
        --samples [count $name $samples $long] {*}[defines $name]
}

# Run with every block on at the same corner, bench and view, against which
# a block's variance share is taken; "" for such a run itself
proc matching::reference {name} {
    variable configurations
    variable blocks
    set configuration [configuration $name]
    if {[llength [dict get $configuration on]] == [llength $blocks]} {
        return ""
    }
    foreach {key on view corner bench count label} $configurations {
        if {[llength $on] == [llength $blocks] && $view eq [dict get $configuration view]
                && $corner eq [dict get $configuration corner]
                && $bench eq [dict get $configuration bench]} {
            return $key
        }
    }
    error "configuration $name has no run with every block on beside it"
}

# Legend keys of the netlists whose mismatch a configuration draws
proc matching::keys {name} {
    variable legend
    set configuration [configuration $name]
    set result {}
    foreach {block view key file description} $legend {
        if {$block in [dict get $configuration on]
                && ($block ne "bias" || $view eq [dict get $configuration view])} {
            lappend result $key
        }
    }
    return $result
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

# Results of every configuration: the statistics of each code, and CPU and
# wall time of each run
proc matching::Results {out samples long} {
    variable configurations
    variable benches
    set times [cpu [Read [file join $out cpu.txt]]]
    set figures [dict create]
    set runs [dict create]
    foreach {name on view corner bench count label} $configurations {
        set path [file join $out runs $name spec values.csv]
        if {![file exists $path]} {
            error "run $name left no $path"
        }
        set text [Read $path]
        set number [count $name $samples $long]
        foreach {row code} [dict get $benches $bench] {
            if {[catch {samples $text $row $corner $number} values]} {
                error "run $name: $values"
            }
            dict set figures $name $code [dict merge [statistics $values] [dict create values $values]]
        }
        if {![dict exists $times $name]} {
            error "run $name has no CPU time in cpu.txt"
        }
        dict set runs $name [dict get $times $name]
    }
    return [dict create figures $figures runs $runs]
}

# Variance share in a format and scale, or the text given for none
proc matching::ShareText {share layout scale {none ""}} {
    if {$share eq ""} {
        return $none
    }
    format $layout [expr {$scale * $share}]
}

proc matching::Interval {low high} {
    format "%.1f to %.1f" [expr {1e3 * $low}] [expr {1e3 * $high}]
}

# Text table and CSV of one run
proc matching::table {out samples long} {
    variable configurations
    variable benches
    variable sums
    variable spans
    variable repeats
    variable tolerance
    variable legend
    variable confidence

    set results [Results $out $samples $long]
    set figures [dict get $results figures]
    set runs [dict get $results runs]
    set run [Read [file join $out run.txt]]
    set commit [RunValue $run commit]
    set started [RunValue $run started]
    set sources [string trimright [Read [file join $out source.md5]] \n]
    set level [format %.0f [expr {100.0 * $confidence}]]

    set cpu 0.0
    set wall 0.0
    dict for {name time} $runs {
        set cpu [expr {$cpu + [dict get $time cpu]}]
        set wall [expr {$wall + [dict get $time wall]}]
    }

    set text {}
    lappend text "Latency by block: latency decks at trim 16, mismatch samples with seeds 1 to n"
    lappend text ""
    lappend text "commit    $commit"
    lappend text "started   $started"
    lappend text [format "cpu       %.0f s in %d runs of signoff sim, %.0f s of wall time" \
        $cpu [dict size $runs] $wall]
    lappend text "samples   $samples a run, $long in all_unmerged"
    lappend text "netlists  wtv_bias and wtv_vdelay extracted (merged by tcl/merge.tcl, or Magic's"
    lappend text "          own for wtv_bias unmerged), the other blocks schematic, flop from the kit"
    lappend text "decks     code 0: bench/latency.sp; codes 0 and 31: bench/latency31.sp"
    set csv {configuration,mismatch_on,bias_view,corner,code,samples,mean_ns,sigma_ns,sigma_low_ns,sigma_high_ns,sigma_pct,worst_sample,worst_ns,minus_3sigma_ns,plus_3sigma_ns,variance_share,draws,cpu_s,wall_s,commit,started}

    # firing time by run
    lappend text ""
    lappend text "1. Firing time by run"
    lappend text ""
    lappend text "The $level % interval of sigma is the chi-square interval of a normal sigma with"
    lappend text "n - 1 degrees of freedom. A block's share is its variance over that of the run"
    lappend text "with every block on at the same corner, code and view of wtv_bias."
    lappend text ""
    set layout "%-13s %-11s %-8s %-4s %4s %4s %8s %8s %-14s  %-22s %9s %9s %7s  %-13s %6s"
    lappend text [format $layout run "mismatch on" wtv_bias cnr code n "mean ns" "sigma ps" \
        "$level % ps" "worst sample ns" "-3 sigma" "+3 sigma" "share %" draws "cpu s"]
    foreach {name on view corner bench count label} $configurations {
        set reference [reference $name]
        set first 1
        foreach {row code} [dict get $benches $bench] {
            set result [dict get $figures $name $code]
            if {$reference eq ""} {
                set share ""
            } else {
                set share [expr {[dict get $result sigma] ** 2 / [dict get $figures $reference $code sigma] ** 2}]
            }
            set time [dict get $runs $name]
            set cpuText [expr {$first ? [format %.0f [dict get $time cpu]] : ""}]
            set offset [expr {1e3 * ([dict get $result worst_value] - [dict get $result mean])}]
            lappend text [format $layout $name $label $view $corner $code [dict get $result count] \
                [format %.4f [dict get $result mean]] [format %.1f [expr {1e3 * [dict get $result sigma]}]] \
                [Interval [dict get $result sigma_low] [dict get $result sigma_high]] \
                [format "%3d %8.4f %+7.1f ps" [dict get $result worst] [dict get $result worst_value] $offset] \
                [format %.4f [dict get $result low]] [format %.4f [dict get $result high]] \
                [ShareText $share %.1f 100.0 -] [join [keys $name]] $cpuText]
            lappend csv [join [list $name $on $view $corner $code [dict get $result count] \
                [format %.6f [dict get $result mean]] [format %.6f [dict get $result sigma]] \
                [format %.6f [dict get $result sigma_low]] [format %.6f [dict get $result sigma_high]] "" \
                [dict get $result worst] [format %.6f [dict get $result worst_value]] \
                [format %.6f [dict get $result low]] [format %.6f [dict get $result high]] \
                [ShareText $share %.4f 1.0] [join [keys $name]] \
                [expr {$first ? [format %.1f [dict get $time cpu]] : ""}] \
                [expr {$first ? [format %.1f [dict get $time wall]] : ""}] \
                "\"$commit\"" $started] ,]
            set first 0
        }
    }

    # sums of the block runs
    lappend text ""
    lappend text "2. Root-sum-square of the six block sigmas at tt, code 0, against every block on"
    lappend text ""
    lappend text "The interval of the root-sum-square takes the degrees of freedom of Welch and"
    lappend text "Satterthwaite from the six block runs."
    lappend text ""
    set layout "%-9s %-8s %8s %-14s %5s %4s %8s %-14s %8s"
    lappend text [format $layout wtv_bias n "rss ps" "$level % ps" dof n "all ps" "$level % ps" rss/all]
    dict for {view entry} $sums {
        lassign $entry all blocks
        set sigmas {}
        set dofs {}
        foreach name $blocks {
            lappend sigmas [dict get $figures $name 0 sigma]
            lappend dofs [expr {[dict get $figures $name 0 count] - 1}]
        }
        lassign [satterthwaite $sigmas $dofs] root dof
        lassign [interval $root $dof] rootLow rootHigh
        set every [dict get $figures $all 0]
        set counts [lmap name $blocks {dict get $figures $name 0 count}]
        set countText [expr {[llength [lsort -unique $counts]] == 1
            ? "[llength $counts] x [lindex $counts 0]" : [join $counts +]}]
        lappend text [format $layout $view $countText [format %.1f [expr {1e3 * $root}]] \
            [Interval $rootLow $rootHigh] [format %.1f $dof] [dict get $every count] \
            [format %.1f [expr {1e3 * [dict get $every sigma]}]] \
            [Interval [dict get $every sigma_low] [dict get $every sigma_high]] \
            [format %.2f [expr {$root / [dict get $every sigma]}]]]
        lappend csv [join [list rss_$view [join $blocks] $view tt 0 [join $counts +] \
            "" [format %.6f $root] [format %.6f $rootLow] [format %.6f $rootHigh] "" "" "" "" "" "" "" "" "" \
            "\"$commit\"" $started] ,]
    }

    # delay element against every block
    lappend text ""
    lappend text "3. wtv_vdelay alone against every block on"
    lappend text ""
    set layout "%-4s %4s %-8s %4s %8s %-14s %8s %-14s %7s"
    lappend text [format $layout cnr code wtv_bias n "vdelay ps" "$level % ps" "all ps" "$level % ps" "share %"]
    foreach {name on view corner bench count label} $configurations {
        if {$on ne "vdelay"} {
            continue
        }
        set reference [reference $name]
        foreach {row code} [dict get $benches $bench] {
            set block [dict get $figures $name $code]
            set all [dict get $figures $reference $code]
            lappend text [format $layout $corner $code $view [dict get $block count] \
                [format %.1f [expr {1e3 * [dict get $block sigma]}]] \
                [Interval [dict get $block sigma_low] [dict get $block sigma_high]] \
                [format %.1f [expr {1e3 * [dict get $all sigma]}]] \
                [Interval [dict get $all sigma_low] [dict get $all sigma_high]] \
                [format %.1f [expr {100.0 * [dict get $block sigma] ** 2 / [dict get $all sigma] ** 2}]]]
        }
    }
    lappend text "The share compares runs of other samples; its uncertainty is that of both sigmas."

    # untrimmed span
    lappend text ""
    lappend text "4. Untrimmed span at trim 16, every block on, wtv_bias unmerged"
    lappend text ""
    lappend text "The span of a sample is its code-31 firing less its code-0 firing, both from one"
    lappend text "run of bench/latency31.sp, so both see the same draw."
    lappend text ""
    set layout "%-4s %4s %9s %8s %-14s %8s %-15s %s"
    lappend text [format $layout cnr n "mean ns" "sigma ps" "$level % ps" "sigma %" "its $level %" "worst sample"]
    foreach {corner name} $spans {
        set result [span [dict get $figures $name 0 values] [dict get $figures $name 31 values]]
        set offset [expr {1e3 * ([dict get $result worst_value] - [dict get $result mean])}]
        lappend text [format $layout $corner [dict get $result count] [format %.4f [dict get $result mean]] \
            [format %.1f [expr {1e3 * [dict get $result sigma]}]] \
            [Interval [dict get $result sigma_low] [dict get $result sigma_high]] \
            [format %.3f [dict get $result percent]] \
            [format "%.3f to %.3f" [dict get $result percent_low] [dict get $result percent_high]] \
            [format "%3d %+7.1f ps" [dict get $result worst] $offset]]
        lappend csv [join [list span_$corner [dict get [configuration $name] on] unmerged $corner 31-0 \
            [dict get $result count] [format %.6f [dict get $result mean]] [format %.6f [dict get $result sigma]] \
            [format %.6f [dict get $result sigma_low]] [format %.6f [dict get $result sigma_high]] \
            [format %.4f [dict get $result percent]] [dict get $result worst] \
            [format %.6f [dict get $result worst_value]] [format %.6f [dict get $result low]] \
            [format %.6f [dict get $result high]] "" [join [keys $name]] "" "" "\"$commit\"" $started] ,]
    }
    lassign $repeats repeat original
    lassign [agreement [dict get $figures $repeat 0 values] [dict get $figures $original 0 values]] difference sample
    if {$difference > $tolerance} {
        error [format "code 0 of %s and %s differ by %.4f ns at sample %d, so their seeds drew other samples" \
            $repeat $original $difference $sample]
    }
    lappend text ""
    lappend text [format "Code 0 of %s against %s, same seeds: %.1f ps apart at most (sample %d)." \
        $repeat $original [expr {1e3 * $difference}] $sample]
    lappend text "The code-31 firing is the second load of the channel stimulus, 100 ns after the"
    lappend text "code-0 firing, and carries the firing memory that the history bench measures."

    # which instances share a draw
    lappend text ""
    lappend text "5. Mismatch draws"
    lappend text ""
    lappend text "The kit draws an instance's mismatch once, and its m units share that draw, so a"
    lappend text "merged group of an extraction or an m copy of a schematic carries one draw over"
    lappend text "its units. Every other instance draws its own. The column draws of each row"
    lappend text "names the netlists whose mismatch is on:"
    lappend text ""
    foreach {block view key file description} $legend {
        set path [file join $out on $file]
        if {![file exists $path]} {
            error "legend: no netlist $path"
        }
        set cell [expr {$block eq "flop" ? "sg13g2_dfrbpq_1" : "wtv_$block"}]
        if {[catch {DrawText [draws [Read $path] $cell]} line]} {
            error "legend, $file: $line"
        }
        lappend text [format "%-3s %s" $key $description]
        lappend text "    $line"
    }

    lappend text ""
    lappend text "Sigma is the sample standard deviation (n - 1). With 20 samples its relative"
    lappend text "standard error is about 16 %, 1 / sqrt(2 (n - 1)). A block run switches mismatch"
    lappend text "off with mm_ok=0, which draws no random number, so its samples are not those of"
    lappend text "the run with every block on."
    lappend text ""
    lappend text "Netlist copies (md5)"
    lappend text ""
    lappend text $sources
    set text [lmap line $text {string trimright $line}]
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
                foreach {name on view corner bench count label} $matching::configurations {
                    lappend names $name
                }
                puts $names
            }
            arguments {
                if {[llength $arguments] != 3} {
                    error "usage: tclsh matching.tcl arguments CONFIGURATION SAMPLES LONG"
                }
                puts [matching::arguments {*}$arguments]
            }
            table {
                if {[llength $arguments] != 3} {
                    error "usage: tclsh matching.tcl table OUT SAMPLES LONG"
                }
                lassign $arguments out samples long
                lassign [matching::table $out $samples $long] text csv
                matching::Write [file join $out table.txt] $text
                matching::Write [file join $out table.csv] $csv
                puts -nonewline $text
            }
            default {
                error "usage: tclsh matching.tcl prepare|configurations|arguments|table ..."
            }
        }
    } message]} {
        puts stderr "matching.tcl: $message"
        exit 1
    }
}
