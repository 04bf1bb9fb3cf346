# ----------------------------------------------------------------------------
# klayout.test   antenna and density results of the kit's deck
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl klayout.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    file join $cases $name
}

# ----------------------------------------------------------------------------
# Report database
# ----------------------------------------------------------------------------
test klayout-1.1 {clean report names its cell and has no item} -body {
    set report [klayout::report [case klayout_antenna_clean_lyrdb.xml]]
    list [dict get $report top] [dict get $report cells] [llength [dict get $report categories]] \
        [llength [dict get $report items]]
} -result {wtv_vdelay wtv_vdelay 5 0}

test klayout-1.2 {items keep their category without quotes, and their values} -body {
    set report [klayout::report [case klayout_antenna_three_lyrdb.xml]]
    set first [lindex [dict get $report items] 0]
    list [dict get $first category] [dict get $first cell] [lindex [dict get $first values] 0]
} -result {Ant.b_Metal3 wtv_vdelay {polygon: (40.435,0;40.435,0.3;40.565,0.3;40.565,0)}}

test klayout-1.3 {missing report is refused} -body {
    klayout::report [case klayout_none_lyrdb.xml]
} -returnCodes error -match glob -result {*klayout_none_lyrdb.xml: missing}

test klayout-1.4 {empty report is refused} -body {
    klayout::report [case klayout_empty_lyrdb.xml]
} -returnCodes error -match glob -result {*klayout_empty_lyrdb.xml: empty}

test klayout-1.5 {report cut short is refused} -body {
    klayout::report [case klayout_antenna_cut_lyrdb.xml]
} -returnCodes error -match glob -result {*not a KLayout report database}

test klayout-1.6 {item without its closing tag is refused} -body {
    klayout::report [case klayout_antenna_garbled_lyrdb.xml]
} -returnCodes error -match glob -result {*items that cannot be read}

test klayout-1.7 {a log is no report} -body {
    klayout::report [case klayout_density_log.txt]
} -returnCodes error -match glob -result {*not a KLayout report database}

# ----------------------------------------------------------------------------
# Antenna
# ----------------------------------------------------------------------------
test klayout-2.1 {clean cell has no violation} -body {
    set result [klayout::antenna [case klayout_antenna_clean_lyrdb.xml] wtv_vdelay]
    list [dict get $result count] [dict get $result rules] [klayout::antennaLine wtv_vdelay $result]
} -result {0 {} {wtv_vdelay: 0 antenna violations}}

test klayout-2.2 {three markers on two gates, rules in the deck's order} -body {
    set result [klayout::antenna [case klayout_antenna_three_lyrdb.xml] wtv_vdelay]
    list [dict get $result count] [dict get $result gates] [dict get $result rules]
} -result {3 2 {Ant.b_Metal2 1 Ant.b_Metal3 2}}

test klayout-2.3 {line of a cell with violations} -body {
    klayout::antennaLine wtv_vdelay [klayout::antenna [case klayout_antenna_three_lyrdb.xml] wtv_vdelay]
} -result {wtv_vdelay: 3 antenna violations on 2 gates (Ant.b_Metal2 1, Ant.b_Metal3 2)}

test klayout-2.4 {report of another cell is refused} -body {
    klayout::antenna [case klayout_antenna_clean_lyrdb.xml] wtv_bias
} -returnCodes error -match glob -result {*report of wtv_vdelay, not of wtv_bias}

test klayout-2.5 {density report is no antenna report} -body {
    klayout::antenna [case klayout_density_lyrdb.xml] wtv_vdelay
} -returnCodes error -match glob -result {*no rule Ant.a, not an antenna report}

# ----------------------------------------------------------------------------
# Density
# ----------------------------------------------------------------------------
test klayout-3.1 {density table read from the log} -body {
    set table [klayout::densities [case klayout_density_log.txt]]
    list [dict get $table total] [dict get $table layers Metal1 percent] \
        [dict get $table layers Metal3 area] [dict get $table layers Metal1 min] \
        [dict get $table layers Metal1 max] [dict get $table layers TopMetal1 min]
} -result {1000.00 30.00 650.00 35.00 60.00 25.00}

test klayout-3.2 {metal densities checked against the markers} -body {
    set result [klayout::density [case klayout_density_log.txt] [case klayout_density_lyrdb.xml] wtv_vdelay]
    set row {}
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
        lappend row [dict get $result $layer]
    }
    list [dict get $result total] $row
} -result {1000.00 {30.00 40.00 65.00 10.00 0.00 25.00 0.00}}

test klayout-3.3 {layer below its minimum without a marker is refused} -body {
    klayout::density [case klayout_density_log.txt] [case klayout_density_unmarked_lyrdb.xml] wtv_vdelay
} -returnCodes error -match glob -result {*Metal1 at 30.00 % is below 35.00 %, but M1.j is not marked}

test klayout-3.4 {marker at half the log's density is refused} -body {
    klayout::density [case klayout_density_log.txt] [case klayout_density_half_lyrdb.xml] wtv_vdelay
} -returnCodes error -match glob -result {*M1.j at 15.000 %, the log gives Metal1 30.00 %}

test klayout-3.5 {density that is no number is refused} -body {
    klayout::densities [case klayout_density_garbled_log.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test klayout-3.6 {missing log is refused} -body {
    klayout::densities [case klayout_density_none_log.txt]
} -returnCodes error -match glob -result {*klayout_density_none_log.txt: missing}

test klayout-3.7 {file without a density table is refused} -body {
    klayout::densities [case klayout_antenna_clean_lyrdb.xml]
} -returnCodes error -match glob -result {*no single total area}

test klayout-3.8 {density report of another cell is refused} -body {
    klayout::density [case klayout_density_log.txt] [case klayout_density_lyrdb.xml] wtv_bias
} -returnCodes error -match glob -result {*report of wtv_vdelay, not of wtv_bias}

test klayout-3.9 {table aligned in columns, one row a cell} -body {
    set result [klayout::density [case klayout_density_log.txt] [case klayout_density_lyrdb.xml] wtv_vdelay]
    split [klayout::densityTable [list wtv_vdelay $result]] \n
} -result [list \
    "cell         extent_um2    Metal1    Metal2    Metal3    Metal4    Metal5 TopMetal1 TopMetal2" \
    "wtv_vdelay      1000.00     30.00     40.00     65.00     10.00      0.00     25.00      0.00"]

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
test klayout-4.1 {one file of the given ending is found} -body {
    file tail [klayout::Find [file dirname $cases] cases _antenna_three_lyrdb.xml]
} -result klayout_antenna_three_lyrdb.xml

test klayout-4.2 {no file or several are refused} -body {
    list [catch {klayout::Find [file dirname $cases] cases _none.lyrdb} first] $first \
        [catch {klayout::Find [file dirname $cases] cases _lyrdb.xml} second] $second
} -match glob -result {1 {*0 files *_none.lyrdb, one expected} 1 {*8 files *_lyrdb.xml, one expected}}

cleanupTests
