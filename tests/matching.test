# ----------------------------------------------------------------------------
# matching.test   mismatch budget: switch, draws, statistics, runs, table
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl matching.tcl]
set cases [file join $root tests cases]

# Scratch run folders, under build so nothing lands in the sources
set scratch [file join $root build tests matching]
file delete -force $scratch
file mkdir $scratch

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc switchedLine {pattern} {
    set text [lindex [matching::switched [readFile [file join $::cases matching_block.sp]]] 0]
    lsearch -inline -regexp [split $text \n] $pattern
}

# ----------------------------------------------------------------------------
# Mismatch switch
# ----------------------------------------------------------------------------
test matching-1.1 {every kit device of the block and of its own subcircuit is switched} -body {
    lindex [matching::switched [readFile [file join $cases matching_block.sp]]] 1
} -result 6

test matching-1.2 {mm_ok=0 is added to a MOS and keeps its sizes} -body {
    switchedLine {^xm1 }
} -result {xm1 a b vss vss sg13_lv_nmos w=1u l=1u m=2 mm_ok=0}

test matching-1.3 {a continued device is joined and its own mm_ok=1 replaced} -body {
    switchedLine {^xm2 }
} -result {xm2 b b vdda vdda sg13_hv_pmos w=1u l=0.5u mm_ok=0}

test matching-1.4 {MIM and resistors are switched, wires and own subcircuits kept} -body {
    list [switchedLine {^xc1 }] [switchedLine {^xr1 }] [switchedLine {^xi1 }] \
        [switchedLine {^cw1 }] [switchedLine {^Rfloat0 }]
} -result {{xc1 a vss cap_cmim w=2u l=2u mm_ok=0} {xr1 a b vss rppd w=0.5u l=10u b=0 m=1 mm_ok=0} {xi1 a b matching_inner} {cw1   a  vss 1f} {Rfloat0 a 0 1e15}}

test matching-1.5 {a raw MOS is refused} -body {
    matching::switched ".subckt t a b\nm1 a b 0 0 nmos w=1u l=1u\n.ends t"
} -returnCodes error -match glob -result {*element m1 is not a subcircuit*}

test matching-1.6 {an include is refused} -body {
    matching::switched ".subckt t a b\n.include other.sp\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends t"
} -returnCodes error -match glob -result {*card .include is not allowed*}

test matching-1.7 {an unknown subcircuit is refused} -body {
    matching::switched ".subckt t a b\nxq1 a b 0 npn13g2\n.ends t"
} -returnCodes error -match glob -result {*npn13g2 is neither a kit device nor defined here*}

test matching-1.8 {a netlist with no kit device is refused} -body {
    matching::switched ".subckt t a b\ncw a b 1f\n.ends t"
} -returnCodes error -result {no kit device in the netlist}

test matching-1.9 {a parameter that is not key=value is refused} -body {
    matching::switched ".subckt t a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l = 1u\n.ends t"
} -returnCodes error -match glob -result {*is not key=value*}

# ----------------------------------------------------------------------------
# Subcircuit from a library
# ----------------------------------------------------------------------------
test matching-2.1 {one subcircuit is taken from .subckt to .ends} -body {
    matching::subcircuit [readFile [file join $cases matching_block.sp]] matching_inner
} -result ".subckt matching_inner p q\nxm3   p  q  0  0  sg13_lv_pmos w=1u l=1u\n.ends matching_inner\n"

test matching-2.2 {a subcircuit that is missing fails} -body {
    matching::subcircuit [readFile [file join $cases matching_block.sp]] sg13g2_dfrbpq_1
} -returnCodes error -result {subcircuit sg13g2_dfrbpq_1 is defined 0 times, exactly once expected}

test matching-2.3 {a subcircuit defined twice fails} -body {
    set text [readFile [file join $cases matching_block.sp]]
    matching::subcircuit "$text\n$text" matching_inner
} -returnCodes error -result {subcircuit matching_inner is defined 2 times, exactly once expected}

test matching-2.4 {a subcircuit with no .ends fails} -body {
    matching::subcircuit ".subckt cut a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u\n" cut
} -returnCodes error -result {subcircuit cut has no .ends}

test matching-2.5 {a kit library without the flop stops the preparation} -body {
    set out [file join $scratch prepare_kit]
    file delete -force $out
    matching::prepare $out [file join $cases matching_block.sp]
} -returnCodes error -result {subcircuit sg13g2_dfrbpq_1 is defined 0 times, exactly once expected}

test matching-2.6 {a netlist copy that is missing stops the preparation} -body {
    set out [file join $scratch prepare_copy]
    file delete -force $out
    set library [writeFile [file join $scratch prepare_library.spice] \
        ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\nXN0 Q D VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]
    matching::prepare $out $library
} -returnCodes error -match glob -result {couldn't open "*source/merged/wtv_bias.spice": no such file or directory}

# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------
test matching-6.1 {instances, units and merged groups of MOS, nested cell expanded} -body {
    dict get [matching::draws [readFile [file join $cases matching_draws.sp]] matching_draws] mos
} -result {instances 6 units 32 groups 4 least 2 largest 16}

test matching-6.2 {an m on a nested cell scales its devices and keeps one draw each} -body {
    list [dict get [matching::draws [readFile [file join $cases matching_draws.sp]] matching_draws] cap_cmim] \
        [dict get [matching::draws [readFile [file join $cases matching_draws.sp]] matching_pair] mos]
} -result {{instances 5 units 6 groups 1 least 2 largest 2} {instances 1 units 4 groups 1 least 4 largest 4}}

test matching-6.3 {legend line of a block} -body {
    matching::DrawText [matching::draws [readFile [file join $cases matching_draws.sp]] matching_draws]
} -result {6 MOS, 4 with m = 2 to 16; 5 cap_cmim, 1 with m = 2; 1 resistor, all m = 1}

test matching-6.4 {units of one m and of m = 1 alone} -body {
    matching::DrawText [matching::draws ".subckt t a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u m=8\nxm2 a b 0 0 sg13_lv_nmos w=1u l=1u m=8\nxc1 a b cap_cmim w=2u l=2u\nxc2 a b cap_cmim w=2u l=2u\n.ends t" t]
} -result {2 MOS, 2 with m = 8; 2 cap_cmim, all m = 1}

test matching-6.5 {an m that is not a whole number fails} -body {
    matching::draws ".subckt t a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u m=2.5\n.ends t" t
} -returnCodes error -match glob -result {*m='2.5' is not a whole number}

test matching-6.6 {a cell that is not defined fails} -body {
    matching::draws [readFile [file join $cases matching_draws.sp]] wtv_vdelay
} -returnCodes error -result {draws: subcircuit wtv_vdelay is not defined}

test matching-6.7 {an unknown subcircuit fails} -body {
    matching::draws ".subckt t a b\nxq1 a b 0 npn13g2\n.ends t" t
} -returnCodes error -result {line 2: subcircuit npn13g2 is neither a kit device nor defined here}

test matching-6.8 {a cell with no kit device gives no legend} -body {
    matching::DrawText [matching::draws ".subckt t a b\ncw a b 1f\n.ends t" t]
} -returnCodes error -result {draws: no kit device}

# ----------------------------------------------------------------------------
# Samples and statistics
# ----------------------------------------------------------------------------
test matching-3.1 {samples come in seed order, other rows and quoted fields skipped} -body {
    matching::samples [readFile [file join $cases matching_values.csv]] latency tt 5
} -result {5.60 5.70 5.65 5.55 5.76}

test matching-3.2 {mean, sigma (n - 1), worst and 3 sigma bounds} -body {
    set values [matching::samples [readFile [file join $cases matching_values.csv]] latency tt 5]
    set result [matching::statistics $values]
    list [near [dict get $result mean] 5.652 1e-12] \
        [near [dict get $result sigma] [expr {sqrt(0.02708 / 4)}] 1e-12] \
        [dict get $result worst] [dict get $result worst_value] \
        [near [dict get $result low] [expr {5.652 - 3 * sqrt(0.02708 / 4)}] 1e-12] \
        [near [dict get $result high] [expr {5.652 + 3 * sqrt(0.02708 / 4)}] 1e-12] \
        [near [dict get $result sigma_low] [expr {sqrt(0.02708 / 4) * sqrt(4 / 11.143)}] 1e-5] \
        [near [dict get $result sigma_high] [expr {sqrt(0.02708 / 4) * sqrt(4 / 0.4844)}] 1e-4]
} -result {1 1 5 5.76 1 1 1 1}

test matching-3.3 {the worst sample below the mean is found in both orders} -body {
    list [dict get [matching::statistics {1.0 2.0 2.2}] worst] \
        [dict get [matching::statistics {2.2 2.0 1.0}] worst]
} -result {1 3}

test matching-3.4 {the worst sample above the mean is found in both orders} -body {
    list [dict get [matching::statistics {1.0 1.2 2.0}] worst] \
        [dict get [matching::statistics {2.0 1.2 1.0}] worst]
} -result {3 1}

test matching-3.5 {of two samples equally far from the mean the earlier is the worst} -body {
    list [matching::worst {1.0 3.0} 2.0] [matching::worst {3.0 1.0} 2.0]
} -result {1 1}

test matching-3.6 {a garbled value fails} -body {
    matching::samples [readFile [file join $cases matching_values_garbled.csv]] latency tt 5
} -returnCodes error -match glob -result {*'5.5S' is not a number*}

test matching-3.7 {a missing sample fails} -body {
    matching::samples [readFile [file join $cases matching_values.csv]] latency tt 6
} -returnCodes error -result {values: row latency has no value for sample 6}

test matching-3.8 {a sample listed twice fails} -body {
    set text [readFile [file join $cases matching_values.csv]]
    matching::samples "${text}latency,tt sample 2,5.70,ns,schematic\n" latency tt 5
} -returnCodes error -match glob -result {*sample 2 is listed twice*}

test matching-3.9 {a file that is not signoff's values table fails} -body {
    matching::samples "t0_ns = 5.6\n" latency tt 1
} -returnCodes error -match glob -result {*not the header*}

test matching-3.10 {an empty values table fails} -body {
    matching::samples "row,where,value,unit,netlist\n" latency tt 20
} -returnCodes error -result {values: row latency has no value for sample 1}

test matching-3.11 {one value gives no sigma} -body {
    matching::statistics {5.6}
} -returnCodes error -result {statistics: 1 values, 2 or more needed}

test matching-3.12 {a value that is not a number gives no statistics} -body {
    matching::statistics {5.6 nan5}
} -returnCodes error -result {statistics: 'nan5' is not a number}

test matching-3.15 {a slow run: each row in seed order, other rows skipped} -body {
    set text [readFile [file join $cases matching_values_slow.csv]]
    list [matching::samples $text latency31_t0 slow 3] [matching::samples $text latency31_t31 slow 3]
} -result {{6.20 6.25 6.30} {15.70 15.80 15.72}}

test matching-3.16 {a sample of another corner fails} -body {
    matching::samples [readFile [file join $cases matching_values_slow.csv]] latency31_t0 tt 3
} -returnCodes error -match glob -result {*a sample at slow, tt expected}

test matching-3.13 {root-sum-square of sigmas} -body {
    list [near [matching::rss {0.03 0.04}] 0.05 1e-15] [near [matching::rss {0.012}] 0.012 1e-15]
} -result {1 1}

test matching-3.14 {a negative or missing sigma fails} -body {
    list [catch {matching::rss {0.03 -0.04}}] [catch {matching::rss {}}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Confidence intervals and span
# ----------------------------------------------------------------------------
# Chi-square quantiles typed in from a printed table
test matching-7.1 {chi-square quantiles at 19 and 99 degrees of freedom} -body {
    list [near [matching::chiSquare 0.025 19] 8.907 6e-4] [near [matching::chiSquare 0.975 19] 32.852 6e-4] \
        [near [matching::chiSquare 0.025 99] 73.361 6e-4] [near [matching::chiSquare 0.975 99] 128.422 6e-4]
} -result {1 1 1 1}

test matching-7.2 {chi-square at 2 degrees of freedom is -2 ln(1 - p)} -body {
    list [near [matching::chiSquare 0.5 2] [expr {2 * log(2)}] 1e-9] \
        [near [matching::chiSquare 0.975 2] [expr {-2 * log(0.025)}] 1e-9] \
        [near [matching::chiSquare 0.025 2] [expr {-2 * log(0.975)}] 1e-9]
} -result {1 1 1}

test matching-7.3 {chi-square at 1 degree of freedom and at 1000} -body {
    list [near [matching::chiSquare 0.975 1] 5.0239 1e-4] [near [matching::chiSquare 0.025 1] 9.821e-4 1e-7] \
        [near [matching::chiSquare 0.975 1000] 1089.531 1e-3]
} -result {1 1 1}

test matching-7.4 {log gamma and the incomplete gamma function at known points} -body {
    list [near [matching::LogGamma 0.5] [expr {0.5 * log(acos(-1.0))}] 1e-12] \
        [near [matching::LogGamma 10] [expr {log(362880.0)}] 1e-11] \
        [near [matching::GammaP 1 0.5] [expr {1 - exp(-0.5)}] 1e-14] \
        [near [matching::GammaP 1 7.0] [expr {1 - exp(-7.0)}] 1e-14] \
        [matching::GammaP 3 0]
} -result {1 1 1 1 0.0}

test matching-7.5 {a probability outside 0 to 1 or a garbled one fails} -body {
    list [catch {matching::chiSquare 0 19}] [catch {matching::chiSquare 1 19}] \
        [catch {matching::chiSquare 0.5x 19}] [catch {matching::chiSquare {} 19}]
} -result {1 1 1 1}

test matching-7.6 {degrees of freedom that are not positive fail} -body {
    matching::chiSquare 0.975 0
} -returnCodes error -result {chi-square: '0' is not a number of degrees of freedom}

test matching-7.7 {the 95 % interval of a sigma from 20 samples is 0.760 to 1.461 of it} -body {
    lassign [matching::interval 0.040 19] low high
    list [format %.5f $low] [format %.5f $high]
} -result {0.03042 0.05842}

test matching-7.8 {the interval narrows to 0.878 to 1.162 with 100 samples} -body {
    lassign [matching::interval 1.0 99] low high
    list [format %.4f $low] [format %.4f $high]
} -result {0.8780 1.1617}

test matching-7.9 {a negative or garbled sigma gives no interval} -body {
    list [catch {matching::interval -0.01 19}] [catch {matching::interval 0.0l 19}]
} -result {1 1}

test matching-7.10 {Welch-Satterthwaite degrees of freedom, in both orders} -body {
    set one [matching::satterthwaite {0.03 0.04} {19 19}]
    set two [matching::satterthwaite {0.04 0.03} {19 19}]
    list [near [lindex $one 0] 0.05 1e-15] [near [lindex $one 1] [expr {19 * 6.25 / 3.37}] 1e-9] \
        [near [lindex $two 1] [lindex $one 1] 1e-9]
} -result {1 1 1}

test matching-7.11 {equal sigmas add their degrees of freedom, a lone sigma keeps its own} -body {
    list [near [lindex [matching::satterthwaite {0.02 0.02 0.02} {19 19 19}] 1] 57 1e-9] \
        [near [lindex [matching::satterthwaite {0.02} {99}] 1] 99 1e-9]
} -result {1 1}

test matching-7.12 {unequal lists, no degrees of freedom or only zero sigmas fail} -body {
    list [catch {matching::satterthwaite {0.03 0.04} {19}}] [catch {matching::satterthwaite {0.03} {0}}] \
        [catch {matching::satterthwaite {0 0} {19 19}}]
} -result {1 1 1}

test matching-7.13 {span of each sample, its sigma in % of the mean span} -body {
    set text [readFile [file join $cases matching_values_slow.csv]]
    set result [matching::span [matching::samples $text latency31_t0 slow 3] \
        [matching::samples $text latency31_t31 slow 3]]
    list [near [dict get $result mean] 9.49 1e-12] [near [dict get $result sigma] [expr {sqrt(0.0043)}] 1e-12] \
        [near [dict get $result percent] [expr {100 * sqrt(0.0043) / 9.49}] 1e-10] \
        [dict get $result worst] \
        [expr {[dict get $result percent_low] < [dict get $result percent]
            && [dict get $result percent] < [dict get $result percent_high]}]
} -result {1 1 1 3 1}

test matching-7.14 {codes swapped fail} -body {
    matching::span {15.70 15.80} {6.20 6.25}
} -returnCodes error -result {span: sample 1 fires at code 31 (6.20 ns) no later than at code 0 (15.70 ns)}

test matching-7.15 {runs of other lengths or a garbled value fail} -body {
    list [catch {matching::span {6.2 6.3} {15.7 15.8 15.9}} one] $one \
        [catch {matching::span {6.2 6.3} {15.7 15.8x}} two] $two
} -result {1 {span: 2 code-0 samples against 3 code-31 samples} 1 {span: sample 2, '15.8x' is not a number}}

test matching-7.16 {largest difference over the shared samples, in both orders} -body {
    list [matching::agreement {1.0 2.0 3.0} {1.0 2.5 3.0 4.0}] [matching::agreement {1.0 2.5 3.0 4.0} {1.0 2.0 3.0}]
} -result {{0.5 2} {0.5 2}}

test matching-7.17 {no shared sample fails} -body {
    matching::agreement {} {1.0}
} -returnCodes error -result {agreement: no shared sample}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
test matching-4.1 {a block run switches every other block off} -body {
    matching::defines bias_unmerged
} -result {-D flop=off -D bias=on -D vdelay=off -D oneshot=off -D lshv=off -D driver=off -D view=unmerged}

test matching-4.2 {every configuration but the runs with every block on has exactly one block on} -body {
    set counts {}
    foreach {name on view corner bench count label} $matching::configurations {
        lappend counts [llength [lsearch -all [matching::defines $name] *=on]]
    }
    set counts
} -result {6 6 1 1 1 1 1 1 1 6 6 1 6}

test matching-4.3 {an unknown configuration fails} -body {
    matching::defines all
} -returnCodes error -result {no configuration all}

test matching-4.7 {the long run takes its own sample count} -body {
    list [matching::arguments all_unmerged 20 100] [matching::arguments all_merged 20 100]
} -result {{latency --corner tt --samples 100 -D flop=on -D bias=on -D vdelay=on -D oneshot=on -D lshv=on -D driver=on -D view=unmerged} {latency --corner tt --samples 20 -D flop=on -D bias=on -D vdelay=on -D oneshot=on -D lshv=on -D driver=on -D view=merged}}

test matching-4.8 {the delay element alone at slow runs the code-31 deck} -body {
    matching::arguments vdelay31_slow 20 100
} -result {latency31 --corner slow --samples 20 -D flop=off -D bias=off -D vdelay=on -D oneshot=off -D lshv=off -D driver=off -D view=unmerged}

test matching-4.9 {the span runs cover tt, slow and fast with every block on, wtv_bias unmerged} -body {
    lmap {corner name} $matching::spans {
        list $corner [lrange [matching::arguments $name 20 100] 0 4] [lsearch -all -inline [matching::defines $name] *=*]
    }
} -result {{tt {latency31 --corner tt --samples 20} {flop=on bias=on vdelay=on oneshot=on lshv=on driver=on view=unmerged}} {slow {latency31 --corner slow --samples 20} {flop=on bias=on vdelay=on oneshot=on lshv=on driver=on view=unmerged}} {fast {latency31 --corner fast --samples 20} {flop=on bias=on vdelay=on oneshot=on lshv=on driver=on view=unmerged}}}

test matching-4.10 {a sample count below 2 or garbled fails} -body {
    list [catch {matching::arguments flop 1 100} one] $one [catch {matching::count flop 20 1e2} two] $two
} -result {1 {sample count '1' is not a whole number of 2 or more} 1 {sample count '1e2' is not a whole number of 2 or more}}

test matching-4.11 {a block's share is taken against every block on at its corner, bench and view} -body {
    lmap name {vdelay bias_unmerged vdelay31_slow all31_fast} {matching::reference $name}
} -result {all_merged all_unmerged all31_slow {}}

test matching-4.12 {legend keys follow the blocks on and the view of wtv_bias} -body {
    lmap name {all_merged all31_slow bias_unmerged vdelay31_slow} {matching::keys $name}
} -result {{k bm v o l d} {k bu v o l d} bu v}

test matching-4.4 {CPU is user plus system time, wall kept} -body {
    set times [matching::cpu "all_merged 700.5 650.25 20.75\nflop 600 580 10\n"]
    list [dict get $times all_merged cpu] [dict get $times all_merged wall] [dict get $times flop cpu]
} -result {671.0 700.5 590.0}

test matching-4.5 {a run that exited non-zero fails} -body {
    matching::cpu "all_merged 700 650 20\nCommand exited with non-zero status 1\nflop 600 580 10\n"
} -returnCodes error -result {run flop: signoff sim exited with status 1}

test matching-4.6 {a garbled time line fails} -body {
    matching::cpu "all_merged 700 650 20\nflop 600s 580 10\n"
} -returnCodes error -match glob -result {*not NAME WALL USER SYSTEM*}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# Two samples a run at a level plus and minus sigma / sqrt(2), so that each
# run has exactly the sigma given here (ns). The long run has three samples
# at its level and plus and minus its sigma. A code-31 run fires at 9.6 ns
# plus its code-0 time, with the sigma of code 31 given here, so the span's
# sigma is the difference of the two.
set sigmas {
    all_merged 0.06 all_unmerged 0.05 flop 0.01 bias_merged 0.02 bias_unmerged 0.01
    vdelay 0.04 oneshot 0.02 lshv 0.01 driver 0.01
    all31_tt {0.05 0.08} all31_slow {0.06 0.10} vdelay31_slow {0.03 0.06} all31_fast {0.04 0.07}
}

proc scratchValues {row corner values} {
    set text {}
    set sample 0
    foreach value $values {
        incr sample
        append text [format "%s,%s sample %d,%.15f,ns,schematic\n" $row $corner $sample $value]
    }
    return $text
}

proc scratchRun {out args} {
    array set options {-skip "" -shift 0.0}
    array set options $args
    file delete -force $out
    set cpu {}
    dict for {name sigma} $::sigmas {
        lappend cpu "$name 100 [expr {10 + [string length $name]}] 1"
        if {$name eq $options(-skip)} {
            continue
        }
        set corner [dict get [matching::configuration $name] corner]
        lassign $sigma zero full
        set offset [expr {$zero / sqrt(2.0)}]
        set level [expr {$corner eq "slow" ? 6.0 : 5.0}]
        if {$name eq "all_unmerged"} {
            set zeros [list [expr {$level - $zero}] [expr {$level + $zero}] $level]
        } else {
            set zeros [list [expr {$level - $offset}] [expr {$level + $offset}]]
        }
        if {$name eq "all31_tt"} {
            set zeros [list [expr {$level - 0.05 + $options(-shift)}] [expr {$level + 0.05}]]
        }
        set text "row,where,value,unit,netlist\n"
        if {$full eq ""} {
            append text [scratchValues latency $corner $zeros]
        } else {
            set step [expr {$full / sqrt(2.0)}]
            set fulls [list [expr {$level + 9.6 - $step}] [expr {$level + 9.6 + $step}]]
            append text [scratchValues latency31_t0 $corner $zeros]
            append text [scratchValues latency31_t31 $corner $fulls]
        }
        writeFile [file join $out runs $name spec values.csv] $text
    }
    # each netlist with its own m, so that the legend shows which was read
    foreach {file cell m} {
        sg13g2_dfrbpq_1.spice sg13g2_dfrbpq_1 1 wtv_bias_merged.spice wtv_bias 3
        wtv_bias_unmerged.spice wtv_bias 1 wtv_vdelay.spice wtv_vdelay 5 wtv_oneshot.sp wtv_oneshot 6
        wtv_lshv.sp wtv_lshv 7 wtv_driver.sp wtv_driver 8
    } {
        writeFile [file join $out on $file] \
            ".subckt $cell a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u m=$m\nxm2 b a 0 0 sg13_lv_nmos w=1u l=1u\nxc1 a 0 cap_cmim w=2u l=2u\n.ends $cell\n"
    }
    writeFile [file join $out cpu.txt] "[join $cpu \n]\n"
    writeFile [file join $out run.txt] "commit  1234abc, clean working tree\nstarted 2026-01-01 00:00 UTC\n"
    writeFile [file join $out source.md5] "0123456789abcdef0123456789abcdef  merged/wtv_vdelay.spice\n"
}

proc tableLines {out pattern} {
    set text [lindex [matching::table $out 2 3] 0]
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# Expected lines worked by hand: rss of 10, 20, 40, 20, 10 and 10 ps is
# sqrt(27) x 10 ps with 729 / 291 degrees of freedom, of 10, 10, 40, 20, 10
# and 10 ps sqrt(24) x 10 ps with 576 / 276; a sigma from two samples has
# one degree of freedom (chi-square 5.0239 and 0.00098207), from three two
# (7.3778 and 0.050636).
test matching-5.1 {root-sum-square lines against every block on, with intervals} -body {
    scratchRun [file join $scratch table]
    tableLines [file join $scratch table] {^(merged|unmerged) +[0-9]}
} -result {{merged    6 x 2        52.0 28.4 to 237.9    2.5    2     60.0 26.8 to 1914.6     0.87} {unmerged  6 x 2        49.0 25.7 to 288.3    2.1    3     50.0 26.0 to 314.2      0.98}}

test matching-5.2 {a block's share is its variance over the run with every block on} -body {
    set csv [lindex [matching::table [file join $scratch table] 2 3] 1]
    lmap pattern {{^vdelay,} {^vdelay31_slow,.*,slow,0,} {^vdelay31_slow,.*,slow,31,} {^all31_slow,.*,slow,31,}} {
        lindex [split [lsearch -inline -regexp [split $csv \n] $pattern] ,] 15
    }
} -result {0.4444 0.2500 0.3600 {}}

test matching-5.3 {a row gives n, mean, sigma and its interval, worst, 3 sigma, share and draws} -body {
    tableLines [file join $scratch table] {^(all_unmerged|vdelay31_slow) }
} -result {{all_unmerged  every block unmerged tt      0    3   5.0000     50.0 26.0 to 314.2     1   4.9500   -50.0 ps    4.8500    5.1500       -  k bu v o l d      23} {vdelay31_slow wtv_vdelay  unmerged slow    0    2   6.0000     30.0 13.4 to 957.3     1   5.9788   -21.2 ps    5.9100    6.0900    25.0  v                 24} {vdelay31_slow wtv_vdelay  unmerged slow   31    2  15.6000     60.0 26.8 to 1914.6    1  15.5576   -42.4 ps   15.4200   15.7800    36.0  v}}

test matching-5.4 {span by corner in % of the mean span, with its interval} -body {
    tableLines [file join $scratch table] {^(tt|slow|fast) +2 }
} -result {{tt      2    9.6000      9.3 4.1 to 296.4      0.097 0.043 to 3.088    1    -6.6 ps} {slow    2    9.6000     40.0 17.8 to 1276.4    0.417 0.186 to 13.296   1   -28.3 ps} {fast    2    9.6000     30.0 13.4 to 957.3     0.312 0.139 to 9.972    1   -21.2 ps}}

test matching-5.5 {the legend names each netlist's draws} -body {
    set lines [split [lindex [matching::table [file join $scratch table] 2 3] 0] \n]
    set first [lsearch $lines {k   launch flop, kit cell}]
    lrange $lines $first [expr {$first + 13}]
} -result {{k   launch flop, kit cell} {    2 MOS, all m = 1; 1 cap_cmim, all m = 1} {bm  wtv_bias, extracted, parallel units merged} {    2 MOS, 1 with m = 3; 1 cap_cmim, all m = 1} {bu  wtv_bias, extracted, every drawn unit kept} {    2 MOS, all m = 1; 1 cap_cmim, all m = 1} {v   wtv_vdelay, extracted, parallel units merged} {    2 MOS, 1 with m = 5; 1 cap_cmim, all m = 1} {o   wtv_oneshot, schematic} {    2 MOS, 1 with m = 6; 1 cap_cmim, all m = 1} {l   wtv_lshv, schematic} {    2 MOS, 1 with m = 7; 1 cap_cmim, all m = 1} {d   wtv_driver, schematic} {    2 MOS, 1 with m = 8; 1 cap_cmim, all m = 1}}

test matching-5.6 {CSV rows of every run and code, both sums and three spans, with the commit} -body {
    set lines [split [string trimright [lindex [matching::table [file join $scratch table] 2 3] 1] \n] \n]
    list [llength $lines] [lindex [split [lindex $lines 1] ,] 0] [lindex [split [lindex $lines end] ,] 0] \
        [string match {*"1234abc, clean working tree",2026-01-01 00:00 UTC} [lindex $lines 1]]
} -result {23 all_merged span_fast 1}

test matching-5.7 {a run with no values fails the table} -body {
    scratchRun [file join $scratch missing] -skip lshv
    matching::table [file join $scratch missing] 2 3
} -returnCodes error -match glob -result {run lshv left no *values.csv}

test matching-5.8 {a run with fewer samples than asked fails the table} -body {
    matching::table [file join $scratch table] 3 3
} -returnCodes error -result {run all_merged: values: row latency has no value for sample 3}

test matching-5.9 {a long run with fewer samples than asked fails the table} -body {
    matching::table [file join $scratch table] 2 4
} -returnCodes error -result {run all_unmerged: values: row latency has no value for sample 4}

test matching-5.10 {a code-0 repeat off by 2 ps from the long run fails the table} -body {
    scratchRun [file join $scratch shifted] -shift 0.002
    matching::table [file join $scratch shifted] 2 3
} -returnCodes error -result {code 0 of all31_tt and all_unmerged differ by 0.0020 ns at sample 1, so their seeds drew other samples}

test matching-5.11 {a netlist copy missing from the legend fails the table} -body {
    scratchRun [file join $scratch legend]
    file delete [file join $scratch legend on wtv_lshv.sp]
    matching::table [file join $scratch legend] 2 3
} -returnCodes error -match glob -result {legend: no netlist *on/wtv_lshv.sp}

# ----------------------------------------------------------------------------
# Latency post-processing of the decks (bench/channel.tcl)
# ----------------------------------------------------------------------------
# Synthetic whole-channel runs on a 50 ps grid: clock edges 100 ps long from
# 5 ns every 10 ns (half way at 5.05 ns), marks over the edges at 85 and
# 185 ns, and output pulses of 3.3 V that cross half way 0.5 ns after they
# start.

proc pwl {points time} {
    set previous [lindex $points 0]
    if {$time <= [lindex $previous 0]} {
        return [lindex $previous 1]
    }
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

proc pulsePoints {starts level} {
    set points {{0 0}}
    foreach start $starts {
        lappend points [list $start 0] [list [expr {$start + 1.0}] $level] \
            [list [expr {$start + 50.0}] $level] [list [expr {$start + 51.0}] 0]
    }
    return $points
}

# Raw file of a run to stop (ns) with output pulses starting at starts (ns)
proc channelRaw {path stop starts {level 3.3}} {
    set clock {{0 0}}
    for {set edge 5.0} {$edge < $stop} {set edge [expr {$edge + 10.0}]} {
        lappend clock [list $edge 0] [list [expr {$edge + 0.1}] 1.2] \
            [list [expr {$edge + 5.0}] 1.2] [list [expr {$edge + 5.1}] 0]
    }
    set mark {{0 0} {85.3 0} {85.4 1.2} {95.3 1.2} {95.4 0} {185.3 0} {185.4 1.2} {195.3 1.2} {195.4 0}}
    set output [pulsePoints $starts $level]
    set vectors [lrepeat 5 {}]
    set steps [expr {int(round($stop / 0.05))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 0.05}]
        set values [list [expr {$time * 1e-9}] [pwl $output $time] [pwl $clock $time] [pwl $mark $time] 3.3]
        for {set index 0} {$index < 5} {incr index} {
            lset vectors $index end+1 [lindex $values $index]
        }
    }
    set text "Title: * synthetic\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: 5\nNo. Points: [expr {$steps + 1}]\nVariables:\n"
    set index 0
    foreach name {time v(out) v(clk) v(mark_v) v(vddh)} {
        append text "\t$index\t$name\t[expr {$index ? {voltage} : {time}}]\n"
        incr index
    }
    append text "Binary:\n"
    set values {}
    for {set point 0} {$point <= $steps} {incr point} {
        foreach vector $vectors {
            lappend values [lindex $vector $point]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text[binary format q* $values]
    close $channel
    return $path
}

# Exit code and output of the script
proc channelScript {mode path} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bench channel.tcl] $mode $path 2>@1} \
            output options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $error 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

set twoFirings [channelRaw [file join $scratch two.raw] 215 {90.0 200.0}]

test matching-8.1 {code-0 and code-31 latencies of the code-31 deck, each from its own edge} -body {
    channelScript latency31 $twoFirings
} -result [list 0 "t0_ns = 5.4500\nt31_ns = 15.4500"]

test matching-8.2 {the latency deck's one firing} -body {
    channelScript latency [channelRaw [file join $scratch one.raw] 110 {90.0}]
} -result {0 {t0_ns = 5.4500}}

test matching-8.3 {two firings fail the latency mode} -body {
    channelScript latency $twoFirings
} -result {1 {channel: latency: 2 sampling edges and 2 pulses, 1 each expected}}

test matching-8.4 {a code-31 firing that is missing fails} -body {
    channelScript latency31 [channelRaw [file join $scratch missing.raw] 215 {90.0}]
} -result {1 {channel: latency31: 2 sampling edges and 1 pulses, 2 each expected}}

test matching-8.5 {a pulse ahead of its own sampling edge fails} -body {
    channelScript latency31 [channelRaw [file join $scratch early.raw] 215 {90.0 180.0}]
} -result {1 {channel: latency31: the pulse of load 2,31 rises at 180.5000 ns, outside its own period}}

test matching-8.6 {an output that stops short of its swing fails} -body {
    channelScript latency31 [channelRaw [file join $scratch low.raw] 215 {90.0 200.0} 2.5]
} -result {1 {channel: latency31: the output reached only 2.500 V}}

cleanupTests
