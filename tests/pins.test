# ----------------------------------------------------------------------------
# pins.test   ports of a drawn cell at its edge
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pins.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    file join $cases $name
}

# 10 x 20 um cell with its origin off zero
set bbox {-1.0 -0.03 9.0 19.97}

# ----------------------------------------------------------------------------
# Edge check
# ----------------------------------------------------------------------------
test pins-1.1 {port on the left edge passes} -body {
    pins::inside $bbox {{a metal1 {-1.0 5.0 -0.5 5.2}}}
} -result {}

test pins-1.2 {port on the bottom edge passes} -body {
    pins::inside $bbox {{a metal2 {3.0 -0.03 3.2 0.47}}}
} -result {}

test pins-1.3 {port on the right edge passes} -body {
    pins::inside $bbox {{a metal3 {8.5 5.0 9.0 5.2}}}
} -result {}

test pins-1.4 {port on the top edge passes} -body {
    pins::inside $bbox {{a metal2 {3.0 19.47 3.2 19.97}}}
} -result {}

test pins-1.5 {port 0.1 um inside each edge fails} -body {
    set ports {
        {left   metal1 {-0.9  5.0   -0.4  5.2}}
        {bottom metal2 {3.0   0.07  3.2   0.57}}
        {right  metal3 {8.4   5.0   8.9   5.2}}
        {top    metal2 {3.0   19.37 3.2   19.87}}
    }
    lmap port [pins::inside $bbox $ports] {lindex $port 0}
} -result {left bottom right top}

test pins-1.6 {one good and one bad port, good first} -body {
    pins::inside $bbox {{good metal1 {-1.0 5.0 -0.5 5.2}} {bad metal1 {2.0 5.0 2.5 5.2}}}
} -result {{bad metal1 {2.0 5.0 2.5 5.2}}}

test pins-1.7 {one good and one bad port, bad first} -body {
    pins::inside $bbox {{bad metal1 {2.0 5.0 2.5 5.2}} {good metal1 {-1.0 5.0 -0.5 5.2}}}
} -result {{bad metal1 {2.0 5.0 2.5 5.2}}}

test pins-1.8 {strap across the whole cell touches the edge} -body {
    pins::inside $bbox {{vss metal1 {-1.0 -0.03 9.0 0.47}}}
} -result {}

test pins-1.9 {port reaching outside the bounding box is refused} -body {
    pins::inside $bbox {{a metal1 {-1.2 5.0 -0.5 5.2}}}
} -returnCodes error -match glob -result {port a: box * reaches outside bbox *}

test pins-1.10 {box given upper right first is refused} -body {
    pins::inside $bbox {{a metal1 {-0.5 5.2 -1.0 5.0}}}
} -returnCodes error -match glob -result {*is not lower left, upper right}

test pins-1.11 {coordinate that is no number is refused} -body {
    pins::inside $bbox {{a metal1 {nan 5.0 -0.5 5.2}}}
} -returnCodes error -match glob -result {port a: 'nan' is not a coordinate}

# ----------------------------------------------------------------------------
# Port file
# ----------------------------------------------------------------------------
test pins-2.1 {file of a cell with every port on the edge} -body {
    set result [pins::report [case pins_edge.txt]]
    list [dict get $result cell] [dict get $result bbox] [llength [dict get $result ports]] \
        [pins::inside [dict get $result bbox] [dict get $result ports]]
} -result {wtv_bias {0.000 -0.030 63.300 55.600} 5 {}}

test pins-2.2 {file with two ports inside, blank line skipped} -body {
    set result [pins::report [case pins_inside.txt]]
    set ports [dict get $result ports]
    pins::line wtv_bias $ports [pins::inside [dict get $result bbox] $ports]
} -result {wtv_bias: 2 ports on the edge, 2 inside (istv, trim0)}

test pins-2.3 {missing file is refused} -body {
    pins::report [case pins_none.txt]
} -returnCodes error -match glob -result {*pins_none.txt: missing}

test pins-2.4 {garbled line is refused} -body {
    pins::report [case pins_garbled.txt]
} -returnCodes error -match glob -result {*pins_garbled.txt: line 4, 'port istv metal3 0.000 53.900 0.500' cannot be read}

test pins-2.5 {empty file is refused} -body {
    pins::report [case pins_empty.txt]
} -returnCodes error -match glob -result {*pins_empty.txt: no ports}

test pins-2.6 {file with no port is refused} -body {
    pins::report [case pins_noports.txt]
} -returnCodes error -match glob -result {*pins_noports.txt: no ports}

test pins-2.7 {line for a cell with every port on the edge} -body {
    pins::line wtv_bias {{a metal1 {0 0 1 1}} {b metal2 {0 0 1 1}}} {}
} -result {wtv_bias: 2 ports on the edge, 0 inside}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# The case files are copied under the cell's name into a folder of their own.
proc run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tcl pins.tcl] {*}$args} output]
    list $status $output
}

test pins-3.1 {command passes a cell with every port on the edge} -setup {
    set folder [makeDirectory pins_run]
    file copy -force [case pins_edge.txt] [file join $folder wtv_bias.txt]
} -body {
    run $folder wtv_bias
} -cleanup {
    removeDirectory pins_run
} -result {0 {wtv_bias: 5 ports on the edge, 0 inside}}

test pins-3.2 {command fails on a port inside and on a missing file} -setup {
    set folder [makeDirectory pins_run]
    file copy -force [case pins_edge.txt] [file join $folder wtv_bias.txt]
} -body {
    lassign [run $folder wtv_bias wtv_vdelay] status output
    list $status [split $output \n]
} -cleanup {
    removeDirectory pins_run
} -match glob -result {1 {{wtv_bias: 5 ports on the edge, 0 inside} {wtv_vdelay: cannot be checked, *wtv_vdelay.txt: missing}*}}

test pins-3.3 {command fails on a cell with ports inside} -setup {
    set folder [makeDirectory pins_run]
    file copy -force [case pins_inside.txt] [file join $folder wtv_bias.txt]
} -body {
    lassign [run $folder wtv_bias] status output
    list $status [lindex [split $output \n] 0]
} -cleanup {
    removeDirectory pins_run
} -result {1 {wtv_bias: 2 ports on the edge, 2 inside (istv, trim0)}}

test pins-3.4 {command refuses the file of another cell} -setup {
    set folder [makeDirectory pins_run]
    file copy -force [case pins_edge.txt] [file join $folder wtv_vdelay.txt]
} -body {
    lassign [run $folder wtv_vdelay] status output
    list $status [lindex [split $output \n] 0]
} -cleanup {
    removeDirectory pins_run
} -result {1 {wtv_vdelay: cannot be checked, file of wtv_bias, not of wtv_vdelay}}

cleanupTests
