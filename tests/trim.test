# ----------------------------------------------------------------------------
# trim.test   trim search and firing times on synthetic tables
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

# Span tables
# Linear tables in ns, falling 0.1 ns a code, so every answer is known by
# hand. Each call is counted to show that no code is evaluated twice.
proc linearTable {start code} {
    global calls
    lappend calls $code
    return [expr {$start - 0.1 * $code}]
}

# Span against istv (56 + trim) units, as the bias mirror gives
proc mirrorTable {span16 code} {
    global calls
    lappend calls $code
    return [expr {$span16 * 72.0 / (56.0 + $code)}]
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run {command target} {
    global calls
    set calls {}
    trim::search $command $target
}

# ----------------------------------------------------------------------------
# Target inside the range
# ----------------------------------------------------------------------------
test trim-1.1 {lower bracketing code is closer} -body {
    # 12.0 - 0.1 c: code 23 gives 9.7 (+0.0125), code 24 gives 9.6 (-0.0875)
    set result [run {linearTable 12.0} 9.6875]
    list [dict get $result code] [near [dict get $result error] 0.0125] \
        [dict get $result clamp]
} -result {23 1 none}

test trim-1.2 {upper bracketing code is closer} -body {
    # code 23 gives 9.7 (+0.07), code 24 gives 9.6 (-0.03)
    set result [run {linearTable 12.0} 9.63]
    list [dict get $result code] [near [dict get $result error] -0.03]
} -result {24 1}

test trim-1.3 {span before trim is taken at code 16} -body {
    set result [run {linearTable 12.0} 9.6875]
    list [dict get $result pre_code] [near [dict get $result pre_span] 10.4]
} -result {16 1}

test trim-1.4 {no code evaluated twice, at most seven} -body {
    run {linearTable 12.0} 9.6875
    list [expr {[llength $calls] <= 7}] \
        [expr {[llength [lsort -unique $calls]] == [llength $calls]}] [lindex $calls 0]
} -result {1 1 16}

test trim-1.5 {mirror table, closest code found} -body {
    # 11.0 ns at 16: 72 * 11 / 9.6875 - 56 = 25.75, so 25 or 26
    set result [run {mirrorTable 11.0} 9.6875]
    set best {}
    for {set code 0} {$code < 32} {incr code} {
        set error [expr {abs(11.0 * 72.0 / (56.0 + $code) - 9.6875)}]
        if {$best eq "" || $error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    list [dict get $result code] $best
} -result {26 26}

test trim-1.6 {answer between codes 0 and 1} -body {
    # 9.74 - 0.1 c: code 0 gives 9.74 (+0.0525), code 1 gives 9.64 (-0.0475)
    set result [run {linearTable 9.74} 9.6875]
    list [dict get $result code] [near [dict get $result error] -0.0475] \
        [expr {0 in $calls}] [dict get $result clamp]
} -result {1 1 1 none}

test trim-1.7 {answer at code 0 inside the range} -body {
    # code 0 gives 9.72 (+0.0325), code 1 gives 9.62 (-0.0675)
    set result [run {linearTable 9.72} 9.6875]
    list [dict get $result code] [near [dict get $result error] 0.0325] \
        [dict get $result clamp]
} -result {0 1 none}

# ----------------------------------------------------------------------------
# Target outside the range
# ----------------------------------------------------------------------------
test trim-2.1 {target below the range clamps at code 31} -body {
    # 15.0 - 0.1 c: code 31 gives 11.9, still 2.2125 ns long
    set result [run {linearTable 15.0} 9.6875]
    list [dict get $result code] [near [dict get $result error] 2.2125] \
        [dict get $result clamp] [expr {31 in $calls}]
} -result {31 1 high 1}

test trim-2.2 {target above the range clamps at code 0} -body {
    # 9.0 - 0.1 c: code 0 gives 9.0, still 0.6875 ns short
    set result [run {linearTable 9.0} 9.6875]
    list [dict get $result code] [near [dict get $result error] -0.6875] \
        [dict get $result clamp] [expr {0 in $calls}]
} -result {0 1 low 1}

test trim-2.3 {clamp at code 31 with the mirror table} -body {
    set result [run {mirrorTable 14.0} 9.6875]
    list [dict get $result code] [near [dict get $result span] [expr {14.0 * 72 / 87.0}]] \
        [dict get $result clamp]
} -result {31 1 high}

# ----------------------------------------------------------------------------
# Search from a start code
# ----------------------------------------------------------------------------
proc walk {command target start} {
    global calls
    set calls {}
    trim::search $command $target -start $start
}

test trim-4.1 {from any start the code is the binary search's} -body {
    set wrong {}
    foreach table {{linearTable 12.0} {mirrorTable 11.0} {mirrorTable 9.3}} {
        foreach target {9.6875 9.63 9.9} {
            set binary [dict get [run $table $target] code]
            foreach start {0 5 17 22 31} {
                set walked [walk $table $target $start]
                if {[dict get $walked code] != $binary
                        || [dict get $walked clamp] ne [dict get [run $table $target] clamp]} {
                    lappend wrong [list $table $target $start]
                }
            }
        }
    }
    set wrong
} -result {}

test trim-4.2 {a start at the answer takes the middle code and two more} -body {
    # 72 * 11 / 9.6875 - 56 = 25.75, so the answer is 26
    set result [walk {mirrorTable 11.0} 9.6875 25]
    list [dict get $result code] $calls [dict get $result pre_code]
} -result {26 {16 25 26} 16}

test trim-4.3 {a start above the answer walks down} -body {
    # 12.0 - 0.1 c: 23 is the last code above 9.6875
    set result [walk {linearTable 12.0} 9.6875 26]
    list [dict get $result code] $calls
} -result {23 {16 26 25 24 23}}

test trim-4.4 {a start outside the codes is brought inside, clamps stay} -body {
    set high [walk {linearTable 15.0} 9.6875 40]
    set low [walk {linearTable 9.0} 9.6875 -3]
    list [dict get $high code] [dict get $high clamp] [dict get $low code] [dict get $low clamp]
} -result {31 high 0 low}

test trim-4.5 {a start that is no whole number fails} -body {
    walk {linearTable 12.0} 9.6875 17.5
} -returnCodes error -result {trim: start code '17.5' is not a whole number}

# ----------------------------------------------------------------------------
# Log line and failures
# ----------------------------------------------------------------------------
test trim-3.1 {log line gives the error before and after} -body {
    trim::logline [run {linearTable 12.0} 9.6875] 9.6875 0.3125
} -result {trim: before, code 16 span 10.4000 ns error +2.280 LSB; after, code 23 span 9.7000 ns error +0.040 LSB}

test trim-3.2 {log line names a clamp} -body {
    trim::logline [run {linearTable 9.0} 9.6875] 9.6875 0.3125
} -match glob -result {*after, code 0 span 9.0000 ns error -2.200 LSB; clamped at code 0*}

test trim-3.3 {a span that is not a number fails} -body {
    trim::search {string cat none} 9.6875
} -returnCodes error -result {trim: span of code 16 is 'none16', not a number}

test trim-3.4 {an error in the span command is passed on} -body {
    trim::search {error "simulation failed at"} 9.6875
} -returnCodes error -result {simulation failed at}

# ----------------------------------------------------------------------------
# Firing times from dout and the chain delay
# ----------------------------------------------------------------------------
# dout at 2 ns plus 312.5 ps a code; the chain delay grows from 2.35 ns at
# code 0 by 10 ps a code to 2.66 ns at code 31, so code 10 fires at
# 5.125 + 2.45 ns.
proc douts {} {
    set delays {}
    for {set code 0} {$code < 32} {incr code} {
        lappend delays [expr {2.0 + 0.3125 * $code}]
    }
    return $delays
}

set firstOut [expr {2.0 + 2.35}]
set lastOut  [expr {2.0 + 0.3125 * 31 + 2.66}]

test trim-4.1 {inner codes take the chain delay on the line} -body {
    set times [trim::firing [douts] $firstOut $lastOut]
    list [llength $times] [near [lindex $times 10] 7.575] [near [lindex $times 1] 4.6725] \
        [near [lindex $times 30] 14.025] [near [lindex $times 16] 9.51]
} -result {32 1 1 1 1}

test trim-4.2 {the ends keep their out delays} -body {
    set times [trim::firing [douts] $firstOut $lastOut]
    list [expr {[lindex $times 0] == $firstOut}] [expr {[lindex $times 31] == $lastOut}]
} -result {1 1}

test trim-4.3 {a chain delay falling with the code} -body {
    # 2.66 ns at code 0 down to 2.35 ns at code 31: code 10 at 5.125 + 2.56
    set times [trim::firing [douts] [expr {2.0 + 2.66}] [expr {2.0 + 0.3125 * 31 + 2.35}]]
    list [near [lindex $times 10] 7.685] [near [lindex $times 30] 13.735]
} -result {1 1}

test trim-4.4 {a step of dout passes unchanged into the firing times} -body {
    # code 5 of dout 50 ps late: its firing time too, and no other
    set values [douts]
    lset values 5 [expr {[lindex $values 5] + 0.05}]
    set moved [trim::firing $values $firstOut $lastOut]
    set plain [trim::firing [douts] $firstOut $lastOut]
    list [near [expr {[lindex $moved 5] - [lindex $plain 5]}] 0.05] \
        [near [lindex $moved 4] [lindex $plain 4]] [near [lindex $moved 6] [lindex $plain 6]]
} -result {1 1 1}

test trim-4.5 {a garbled dout delay fails} -body {
    set values [douts]
    lset values 12 6.0x
    trim::firing $values $firstOut $lastOut
} -returnCodes error -result {trim: dout delay '6.0x' is not a number}

test trim-4.6 {a missing out delay fails} -body {
    trim::firing [douts] $firstOut {}
} -returnCodes error -result {trim: out delay '' is not a number}

test trim-4.7 {a garbled out delay fails} -body {
    trim::firing [douts] none $lastOut
} -returnCodes error -result {trim: out delay 'none' is not a number}

test trim-4.8 {a single dout delay fails} -body {
    trim::firing {2.0} $firstOut $lastOut
} -returnCodes error -result {trim: 1 dout delays, at least 2 needed}

# ----------------------------------------------------------------------------
# Operating point guess
# ----------------------------------------------------------------------------
# Listing as ngspice prints it for "op" then "print all" in a session
set listing {ngspice 188 -> print all
Note: Starting dynamic gmin stepping
No. of Data Rows : 1
c0 = 2.080036e-08
dout = 8.736013e-08
hvin = 3.300000e+00
ios = 6.458221e-01
n.xbias.xmbase.nsg13_lv_nmos#gp = 3.599484e-01
vddh#branch = -1.49883e-06
xdelay.x = 1.200000e+00
xshift.na = 3.300000e+00
ngspice 189 -> echo $endmark}

test trim-5.1 {node voltages become nodeset lines, the rest is passed over} -body {
    trim::nodeset $listing {xshift.* hvin}
} -result {.nodeset v(c0)=2.080036e-08
.nodeset v(dout)=8.736013e-08
.nodeset v(ios)=6.458221e-01
.nodeset v(xdelay.x)=1.200000e+00}

test trim-5.2 {nothing skipped keeps the high side} -body {
    llength [split [trim::nodeset $listing {}] \n]
} -result 6

test trim-5.3 {a value that is not a number fails} -body {
    trim::nodeset "c0 = 2.08e-08\ndout = 8.7e-08x" {}
} -returnCodes error -result {trim: operating point of dout is '8.7e-08x', not a voltage}

test trim-5.4 {a NaN from a failed operating point fails} -body {
    trim::nodeset "c0 = nan" {}
} -returnCodes error -result {trim: operating point of c0 is 'nan', not a voltage}

test trim-5.5 {a listing without node voltages fails} -body {
    trim::nodeset "ngspice 12 -> print all\nError: no such vector" {}
} -returnCodes error -result {trim: no node voltage in the operating point listing}

# ----------------------------------------------------------------------------
# Chain line at one code
# ----------------------------------------------------------------------------
# Chain delays 2.35 ns at code 0 and 2.66 ns at code 31, so the line is at
# 2.51 ns at code 16.
proc chains {middle} {
    dict create 0 {4.35 2.0} 16 [list [expr {7.0 + $middle}] 7.0] 31 {14.3475 11.6875}
}

test trim-6.1 {offset of code 16 above the line} -body {
    near [trim::chainoffset [chains 2.5104] 16 31] 0.0004
} -result 1

test trim-6.2 {offset of code 16 below the line} -body {
    near [trim::chainoffset [chains 2.5096] 16 31] -0.0004
} -result 1

test trim-6.3 {a chain falling with the code} -body {
    # 2.66 ns at code 0 down to 2.35 ns at code 31: the line is at 2.50 ns
    set runs [dict create 0 {4.66 2.0} 16 {9.5104 7.0} 31 {14.0375 11.6875}]
    near [trim::chainoffset $runs 16 31] 0.0104
} -result 1

test trim-6.4 {an out and a dout swapped change the sign} -body {
    set runs [chains 2.5104]
    dict set runs 16 {7.0 9.5104}
    expr {[trim::chainoffset $runs 16 31] < -5.0}
} -result 1

test trim-6.5 {a code without a run fails} -body {
    trim::chainoffset [dict remove [chains 2.51] 31] 16 31
} -returnCodes error -result {trim: code 31 has no run to out}

test trim-6.6 {a garbled run fails} -body {
    set runs [chains 2.51]
    dict set runs 0 {4.35}
    trim::chainoffset $runs 16 31
} -returnCodes error -result {trim: code 0 has '4.35', not an out and a dout delay}

test trim-6.7 {an end code fails} -body {
    trim::chainoffset [chains 2.51] 31 31
} -returnCodes error -result {trim: code '31' is not between 0 and the last code '31'}

# ----------------------------------------------------------------------------
# Spans measured again after the search
# ----------------------------------------------------------------------------
# The linear table gives 10.4 ns at code 16 and chooses code 23 at 9.7 ns.
test trim-7.1 {spans and error replaced, code kept} -body {
    set result [trim::measured [run {linearTable 12.0} 9.6875] 10.401 9.6995 9.6875]
    list [dict get $result code] [near [dict get $result pre_span] 10.401] \
        [near [dict get $result span] 9.6995] [near [dict get $result error] 0.012] \
        [dict get $result pre_code] [dict get $result clamp]
} -result {23 1 1 1 16 none}

test trim-7.2 {error negative when the new span is short of the target} -body {
    set result [trim::measured [run {linearTable 12.0} 9.6875] 10.4 9.6808 9.6875]
    near [dict get $result error] -0.0067
} -result 1

test trim-7.3 {log line gives the new spans} -body {
    trim::logline [trim::measured [run {linearTable 12.0} 9.6875] 10.401 9.6995 9.6875] \
        9.6875 0.3125
} -result {trim: before, code 16 span 10.4010 ns error +2.283 LSB; after, code 23 span 9.6995 ns error +0.038 LSB}

test trim-7.4 {a garbled span fails} -body {
    trim::measured [run {linearTable 12.0} 9.6875] 10.4 9.7x 9.6875
} -returnCodes error -result {trim: span after trim is '9.7x', not a number}

test trim-7.5 {a missing span before trim fails} -body {
    trim::measured [run {linearTable 12.0} 9.6875] {} 9.7 9.6875
} -returnCodes error -result {trim: span before trim is '', not a number}

cleanupTests
