# ----------------------------------------------------------------------------
# matching.test   mismatch budget: switch, samples, statistics, table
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
# Samples and statistics
# ----------------------------------------------------------------------------
test matching-3.1 {samples come in seed order, other rows and quoted fields skipped} -body {
    matching::samples [readFile [file join $cases matching_values.csv]] latency 5
} -result {5.60 5.70 5.65 5.55 5.76}

test matching-3.2 {mean, sigma (n - 1), worst and 3 sigma bounds} -body {
    set values [matching::samples [readFile [file join $cases matching_values.csv]] latency 5]
    set result [matching::statistics $values]
    list [near [dict get $result mean] 5.652 1e-12] \
        [near [dict get $result sigma] [expr {sqrt(0.02708 / 4)}] 1e-12] \
        [dict get $result worst] [dict get $result worst_value] \
        [near [dict get $result low] [expr {5.652 - 3 * sqrt(0.02708 / 4)}] 1e-12] \
        [near [dict get $result high] [expr {5.652 + 3 * sqrt(0.02708 / 4)}] 1e-12]
} -result {1 1 5 5.76 1 1}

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
    matching::samples [readFile [file join $cases matching_values_garbled.csv]] latency 5
} -returnCodes error -match glob -result {*'5.5S' is not a number*}

test matching-3.7 {a missing sample fails} -body {
    matching::samples [readFile [file join $cases matching_values.csv]] latency 6
} -returnCodes error -result {values: row latency has no value for sample 6}

test matching-3.8 {a sample listed twice fails} -body {
    set text [readFile [file join $cases matching_values.csv]]
    matching::samples "${text}latency,tt sample 2,5.70,ns,schematic\n" latency 5
} -returnCodes error -match glob -result {*sample 2 is listed twice*}

test matching-3.9 {a file that is not signoff's values table fails} -body {
    matching::samples "t0_ns = 5.6\n" latency 1
} -returnCodes error -match glob -result {*not the header*}

test matching-3.10 {an empty values table fails} -body {
    matching::samples "row,where,value,unit,netlist\n" latency 20
} -returnCodes error -result {values: row latency has no value for sample 1}

test matching-3.11 {one value gives no sigma} -body {
    matching::statistics {5.6}
} -returnCodes error -result {statistics: 1 values, 2 or more needed}

test matching-3.12 {a value that is not a number gives no statistics} -body {
    matching::statistics {5.6 nan5}
} -returnCodes error -result {statistics: 'nan5' is not a number}

test matching-3.13 {root-sum-square of sigmas} -body {
    list [near [matching::rss {0.03 0.04}] 0.05 1e-15] [near [matching::rss {0.012}] 0.012 1e-15]
} -result {1 1}

test matching-3.14 {a negative or missing sigma fails} -body {
    list [catch {matching::rss {0.03 -0.04}}] [catch {matching::rss {}}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
test matching-4.1 {a block run switches every other block off} -body {
    matching::defines bias_unmerged
} -result {-D flop=off -D bias=on -D vdelay=off -D oneshot=off -D lshv=off -D driver=off -D view=unmerged}

test matching-4.2 {every configuration but the two whole runs has exactly one block on} -body {
    set counts {}
    foreach {name on view label} $matching::configurations {
        lappend counts [llength [lsearch -all [matching::defines $name] *=on]]
    }
    set counts
} -result {6 6 1 1 1 1 1 1 1}

test matching-4.3 {an unknown configuration fails} -body {
    matching::defines all
} -returnCodes error -result {no configuration all}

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
# Two samples a run at 5 ns plus and minus sigma / sqrt(2), so that each run
# has exactly the sigma given here (ns)
set sigmas {
    all_merged 0.06 all_unmerged 0.05 flop 0.01 bias_merged 0.02 bias_unmerged 0.01
    vdelay 0.04 oneshot 0.02 lshv 0.01 driver 0.01
}

proc scratchRun {out {skip ""}} {
    file delete -force $out
    set cpu {}
    dict for {name sigma} $::sigmas {
        lappend cpu "$name 100 [expr {10 + [string length $name]}] 1"
        if {$name eq $skip} {
            continue
        }
        set offset [expr {$sigma / sqrt(2.0)}]
        writeFile [file join $out runs $name spec values.csv] [format \
            "row,where,value,unit,netlist\nlatency,tt sample 1,%.15f,ns,schematic\nlatency,tt sample 2,%.15f,ns,schematic\n" \
            [expr {5.0 - $offset}] [expr {5.0 + $offset}]]
    }
    writeFile [file join $out cpu.txt] "[join $cpu \n]\n"
    writeFile [file join $out run.txt] "commit  1234abc, clean working tree\nstarted 2026-01-01 00:00 UTC\n"
    writeFile [file join $out source.md5] "0123456789abcdef0123456789abcdef  merged/wtv_vdelay.spice\n"
}

test matching-5.1 {root-sum-square lines against every block on} -body {
    scratchRun [file join $scratch table]
    set text [lindex [matching::table [file join $scratch table] 2] 0]
    lsearch -all -inline -regexp [split $text \n] {^(merged|unmerged) }
} -result {{merged         52.0      60.0      0.87} {unmerged       49.0      50.0      0.98}}

test matching-5.2 {a block's share is its variance over the whole run's} -body {
    set csv [lindex [matching::table [file join $scratch table] 2] 1]
    set line [lsearch -inline -regexp [split $csv \n] {^vdelay,}]
    lindex [split $line ,] 10
} -result 0.4444

test matching-5.3 {CSV rows of every run and both sums, with the commit} -body {
    set lines [split [string trimright [lindex [matching::table [file join $scratch table] 2] 1] \n] \n]
    list [llength $lines] [lindex [split [lindex $lines 1] ,] 0] [lindex [split [lindex $lines end] ,] 0] \
        [string match {*"1234abc, clean working tree",2026-01-01 00:00 UTC} [lindex $lines 1]]
} -result {12 all_merged rss_unmerged 1}

test matching-5.4 {a run with no values fails the table} -body {
    scratchRun [file join $scratch missing] lshv
    matching::table [file join $scratch missing] 2
} -returnCodes error -match glob -result {run lshv left no *values.csv}

test matching-5.5 {a run with fewer samples than asked fails the table} -body {
    matching::table [file join $scratch table] 3
} -returnCodes error -result {run all_merged: values: row latency has no value for sample 3}

cleanupTests
