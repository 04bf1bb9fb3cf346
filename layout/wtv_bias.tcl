# ----------------------------------------------------------------------------
# wtv_bias.tcl   layout of the cascoded trim mirror
# ----------------------------------------------------------------------------

load wtv_bias
units microns
drc off

proc rect {layer x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box {*}[lmap value $corners {format %.3fum $value}]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Port on the last pinDepth of a vertical strap that ends on the top edge
proc topPin {name layer x1 x2} {
    pin $name $layer $x1 [expr {$::height - $::pinDepth}] $x2 $::height
}

# Via of 0.2 um square centred on (x, y)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via stack, with a 0.3 x 0.5 um landing on Metal2 and Metal3 for the
# minimum area rule
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
    }
    for {set level [expr {max($from, 2)}]} {$level <= min($to, 3)} {incr level} {
        rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc device {generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator proto {*}$args
    set cell [instance list celldef proto]
    select cell proto
    delete
    return $cell
}

proc place {cell x y args} {
    set point [list [format %.3fum $x] [format %.3fum $y]]
    box {*}$point {*}$point
    getcell $cell {*}$args child 0 0 parent {*}$point
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
set plain {nf 1 viasrc 0 viadrn 0 viagate 0}
set mirror   [device sg13_lv_nmos w 0.5 l 6   {*}$plain]
set cascode  [device sg13_lv_nmos w 0.5 l 0.5 {*}$plain]
set switch   [device sg13_lv_nmos w 0.3 l 0.13 {*}$plain topc 1 botc 0]
set resistor [device rppd w 0.5 l 28.8 bar 0 guard 0]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Mirror array: 9 columns of 7.0 um (7 in use, dummy at each end) by 21 rows
# of 1.6 um (19 in use, dummy row below and above), vss straps on ptap at
# the bottom and top. Bus stack of Metal3 above it, then the cascode array
# (left) and the switches and rbias (right). Every port reaches the cell
# edge, vss and vdda on full-width straps and the others on short straps.
set width      63.3
set height     55.6
set pinDepth   0.5
set columnX0   3.82
set columnStep 7.0
set rowY0      1.45
set rowStep    1.6
set busY0      35.45
set busStep    0.6
set buses      {vbn nleg0 nleg1 nleg2 nleg3 nleg4 nos nref nout}

proc columnX {j} { expr {$::columnX0 + $::columnStep * $j} }
proc rowY {i}    { expr {$::rowY0 + $::rowStep * $i} }
proc busY {net}  { expr {$::busY0 + $::busStep * [lsearch $::buses $net]} }

# ----------------------------------------------------------------------------
# Mirror array
# ----------------------------------------------------------------------------
# Columns bottom to top. R reference, B base, E/D/C/b/a trim legs 16/8/4/2/1,
# O one-shot leg, X spare dummy. Column 6 - c is column c reversed and the
# centre column is a palindrome, so every unit has a partner mirrored
# through the array centre and leg a sits on it. Residual centroid offset of
# every group (R B E D C b a O) is 0 um in x and y. The 10 spare units fill
# the first and last rows except columns 2 and 4, which keeps the 123 units
# in use in one compact block.
set columns {
    XREBBBRBDBREBRBBERX
    XBRBEBRBDBRBBEBRBEX
    BRBEBDRBBBRBDBEBRBR
    XOCBORbCOaOCbROBCOX
}
foreach c {2 1 0} {
    lappend columns [string reverse [lindex $columns $c]]
}
set groupNet    {R nref B nout E nleg4 D nleg3 C nleg2 b nleg1 a nleg0 O nos}
set trackOrder  {R B E D O C b a}

# vss lines right of every column, and left of the first
for {set j 0} {$j <= 8} {incr j} {
    set x [columnX $j]
    rect metal1 [expr {$x + 3.18}] 0 [expr {$x + 3.48}] 34.9
}
rect metal1 0 0 0.3 34.9

# ptap straps below and above the array
foreach y {0 34.4} {
    rect metal1 0 $y $width [expr {$y + 0.5}]
    rect psd 0.23 [expr {$y + 0.1}] [expr {$width - 0.23}] [expr {$y + 0.4}]
    rect psc 0.3 [expr {$y + 0.17}] [expr {$width - 0.3}] [expr {$y + 0.33}]
}
pin vss metal1 0 0 $width 0.5

# Dummy unit: drain to the vss line on the left, gate to the one on the right
proc mirrorDummy {x y} {
    place $::mirror $x $y
    rect metal1 [expr {$x - 3.52}] [expr {$y - 0.15}] [expr {$x - 3.06}] [expr {$y + 0.15}]
    foreach s {1 -1} {
        rect metal1 [expr {$x + 2.9}] [expr {$y + $s * 0.39}] [expr {$x + 3.2}] [expr {$y + $s * 0.55}]
    }
}

for {set j 0} {$j <= 8} {incr j} {
    set x [columnX $j]
    if {$j == 0 || $j == 8} {
        for {set i 0} {$i <= 20} {incr i} { mirrorDummy $x [rowY $i] }
        continue
    }
    mirrorDummy $x [rowY 0]
    mirrorDummy $x [rowY 20]
    set sequence [lindex $columns [expr {$j - 1}]]

    # drain tracks over the left half, one per group in the column
    set tracks {}
    foreach group $trackOrder {
        if {[string first $group $sequence] >= 0} { lappend tracks $group }
    }
    set low {}
    set high {}
    for {set r 0} {$r < 19} {incr r} {
        set group [string index $sequence $r]
        set y [rowY [expr {$r + 1}]]
        if {$group eq "X"} {
            mirrorDummy $x $y
            continue
        }
        if {$low eq ""} { set low $y }
        set high $y
        place $mirror $x $y
        set track [expr {$x - 2.9 + 0.42 * [lsearch $tracks $group]}]
        rect metal1 [expr {$x - 3.32}] [expr {$y - 0.15}] [expr {$track + 0.15}] [expr {$y + 0.15}]
        cut via1 $track $y
        if {![info exists bottom($group)]} { set bottom($group) $y }
    }
    foreach group $tracks {
        set track [expr {$x - 2.9 + 0.42 * [lsearch $tracks $group]}]
        set top [busY [dict get $groupNet $group]]
        rect metal2 [expr {$track - 0.1}] [expr {$bottom($group) - 0.15}] \
            [expr {$track + 0.1}] [expr {$top + 0.15}]
        cut via2 $track $top
    }
    array unset bottom

    # vbn gate strap down the column centre, lifted to Metal3 above the top unit
    rect metal1 [expr {$x - 0.15}] [expr {$low - 0.55}] [expr {$x + 0.15}] [expr {$high + 0.85}]
    stack $x [expr {$high + 0.7}] 1 3
    rect metal3 [expr {$x - 0.1}] [expr {$high + 0.55}] [expr {$x + 0.1}] [expr {[busY vbn] + 0.15}]
}

# ----------------------------------------------------------------------------
# Bus stack
# ----------------------------------------------------------------------------
foreach net $buses {
    set y [busY $net]
    rect metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Cascode array
# ----------------------------------------------------------------------------
# 19 columns of 1.4 um by 6 rows of 1.6 um, one group a column, mirrored
# about the one-shot column 9: 30 reference (R), 72 output (O) and 6
# one-shot (Q). The end columns hold three reference units each, column 0 in
# the upper rows and column 18 in the lower rows, so every group is centred
# exactly. Their other three places are dummies. Dummy column at each end,
# dummy row below and above. The gates are joined by Metal1 bands between
# the rows and a spine right of the last column.
set cascodeColumns ROOOROOORQROOOROOOR
set cascodeY0      41.85
set turnY          41.0
set istvY          54.05
set spineX         28.6

proc cascodeX {a} { expr {2.6 + 1.4 * $a} }
proc cascodeY {i} { expr {$::cascodeY0 + 1.6 * $i} }

proc cascodeRows {a} {
    switch $a {
        0       { return {4 5 6} }
        18      { return {1 2 3} }
        default { return {1 2 3 4 5 6} }
    }
}

# Dummy unit: one Metal1 block over drain, source and gates, out to the side
# vss line at edge
proc cascodeDummy {x y edge} {
    place $::cascode $x $y
    rect metal1 [expr {min($x - 0.57, $edge)}] [expr {$y - 0.55}] \
        [expr {max($x + 0.57, $edge)}] [expr {$y + 0.55}]
}

# side vss lines, down to the mirror's top strap
rect metal1 0.2 34.4 0.5 [expr {[cascodeY 7] + 0.6}]
rect metal1 30.2 34.4 30.5 [expr {[cascodeY 7] + 0.6}]
for {set i 0} {$i <= 7} {incr i} {
    cascodeDummy 1.2 [cascodeY $i] 0.5
    cascodeDummy 29.7 [cascodeY $i] 30.2
}

for {set a 0} {$a < 19} {incr a} {
    set x [cascodeX $a]
    set kind [string index $cascodeColumns $a]
    set rows [cascodeRows $a]
    set low [cascodeY [lindex $rows 0]]
    set high [cascodeY [lindex $rows end]]
    place $cascode $x [cascodeY 0]
    place $cascode $x [cascodeY 7]
    for {set i 1} {$i <= 6} {incr i} {
        if {$i ni $rows} {
            cascodeDummy $x [cascodeY $i] $x
            continue
        }
        place $cascode $x [cascodeY $i]
        cut via1 [expr {$x - 0.44}] [cascodeY $i]
        cut via1 [expr {$x + 0.44}] [cascodeY $i]
    }
    set drain [expr {$x - 0.44}]
    set source [expr {$x + 0.44}]
    set sourceNet [dict get {R nref O nout Q nos} $kind]

    # sources down to their bus
    rect metal2 [expr {$source - 0.1}] [expr {$turnY - 0.15}] [expr {$source + 0.1}] [expr {$high + 0.15}]
    stack $source $turnY 2 4
    rect metal4 [expr {$source - 0.1}] [expr {[busY $sourceNet] - 0.15}] [expr {$source + 0.1}] [expr {$turnY + 0.15}]
    cut via3 $source [busY $sourceNet]

    # drains: reference down to vbn, output up to istv, one-shot up to ios
    switch $kind {
        R {
            rect metal2 [expr {$drain - 0.1}] [expr {$turnY - 0.15}] [expr {$drain + 0.1}] [expr {$high + 0.15}]
            stack $drain $turnY 2 4
            rect metal4 [expr {$drain - 0.1}] [expr {[busY vbn] - 0.15}] [expr {$drain + 0.1}] [expr {$turnY + 0.15}]
            cut via3 $drain [busY vbn]
        }
        O {
            rect metal2 [expr {$drain - 0.1}] [expr {$low - 0.15}] [expr {$drain + 0.1}] [expr {$istvY + 0.15}]
            cut via2 $drain $istvY
        }
        Q {
            rect metal2 [expr {$drain - 0.1}] [expr {$low - 0.15}] [expr {$drain + 0.1}] $height
            topPin ios metal2 [expr {$drain - 0.1}] [expr {$drain + 0.1}]
        }
    }
}

# dummy rows under one Metal1 block each, joined by the half-column dummies
foreach i {0 7} {
    set y [cascodeY $i]
    rect metal1 0.5 [expr {$y - 0.55}] 30.2 [expr {$y + 0.55}]
}
rect metal1 [expr {[cascodeX 0] - 0.57}] [cascodeY 0] [expr {[cascodeX 0] + 0.57}] [cascodeY 3]
rect metal1 [expr {[cascodeX 18] - 0.57}] [cascodeY 4] [expr {[cascodeX 18] + 0.57}] [cascodeY 7]

# gate bands and spine
# A band stops short of the half-column dummies, so bands 3 to 6 reach the
# spine through the unit gates. The two gate contacts left without a band
# get a pad for the Metal1 minimum area.
for {set i 0} {$i <= 6} {incr i} {
    set left [cascodeX [expr {$i >= 4 ? 0 : 1}]]
    set right [expr {$i <= 2 ? $spineX + 0.3 : [cascodeX 17] + 0.23}]
    set bottom [expr {$i == 0 ? [cascodeY 1] - 0.6 : [cascodeY $i] + 0.44}]
    set top [expr {$i == 6 ? [cascodeY 6] + 0.6 : [cascodeY [expr {$i + 1}]] - 0.44}]
    rect metal1 [expr {$left - 0.23}] $bottom $right $top
}
rect metal1 [expr {[cascodeX 18] - 0.23}] [expr {[cascodeY 3] + 0.44}] [expr {[cascodeX 18] + 0.23}] [expr {[cascodeY 3] + 0.7}]
rect metal1 [expr {[cascodeX 0] - 0.23}] [expr {[cascodeY 4] - 0.7}] [expr {[cascodeX 0] + 0.23}] [expr {[cascodeY 4] - 0.44}]
rect metal1 $spineX [expr {[cascodeY 1] - 0.6}] [expr {$spineX + 0.3}] [expr {[cascodeY 6] + 0.6}]

# iref up to the top edge on Metal2 over the dummy row, istv out to the left
# edge over the vss dummies
set irefY [expr {[cascodeY 6] + 0.35}]
cut via1 [expr {$spineX + 0.15}] $irefY
rect metal2 $spineX [expr {$irefY - 0.25}] [expr {$spineX + 0.3}] $height
topPin iref metal2 $spineX [expr {$spineX + 0.3}]

rect metal3 0 [expr {$istvY - 0.15}] 27.9 [expr {$istvY + 0.15}]
pin istv metal3 0 [expr {$istvY - 0.15}] $pinDepth [expr {$istvY + 0.15}]

# ----------------------------------------------------------------------------
# rbias
# ----------------------------------------------------------------------------
# Laid along x just above the switches, so that no wire crosses its body and
# the vbn end stays close to its bus. The iref end goes to the spine on
# Metal2, the vbn end down to its bus on Metal4.
set resistorX 47.6
set resistorY 45.7
place $resistor $resistorX $resistorY 90
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {$resistorX - 15.01}] \
    [expr {$resistorY - 0.43}] [expr {$resistorX + 15.01}] [expr {$resistorY + 0.43}]]

cut via1 [expr {$spineX + 0.15}] $resistorY
rect metal2 $spineX [expr {$resistorY - 0.15}] [expr {$resistorX - 14.455}] [expr {$resistorY + 0.15}]
set vbnX [expr {$resistorX + 14.64}]
stack $vbnX $resistorY 2 4
rect metal4 [expr {$vbnX - 0.1}] [expr {[busY vbn] - 0.15}] [expr {$vbnX + 0.1}] [expr {$resistorY + 0.15}]
cut via3 $vbnX [busY vbn]

# ----------------------------------------------------------------------------
# Trim switches
# ----------------------------------------------------------------------------
# Two rows of 1.05 um units below rbias, leg 4 and legs 3 to 0. Drains
# go down to a Metal1 nout line, sources through Via1 to a Metal2 line per
# leg, gates to a Metal1 line per leg, which is kept in gateLine.
proc switchRow {y first groups dropX noutX} {
    set x $first
    foreach {bit count} $groups {
        set left $x
        for {set k 0} {$k < $count} {incr k} {
            place $::switch $x $y
            rect metal1 [expr {$x - 0.385}] [expr {$y - 0.55}] [expr {$x - 0.125}] [expr {$y - 0.015}]
            rect metal1 [expr {$x + 0.1}] [expr {$y - 0.325}] [expr {$x + 0.41}] [expr {$y - 0.015}]
            cut via1 [expr {$x + 0.255}] [expr {$y - 0.175}]
            set x [expr {$x + 1.05}]
        }
        set right [expr {$x - 1.05}]
        set ::gateLine($bit) [list [expr {$left - 0.35}] [expr {$y + 0.195}] [expr {$right + 0.35}] [expr {$y + 0.355}]]
        rect metal1 {*}$::gateLine($bit)
        set drop [dict get $dropX $bit]
        rect metal2 [expr {$left + 0.105}] [expr {$y - 0.28}] [expr {max($right + 0.405, $drop)}] [expr {$y - 0.07}]
        stack $drop [expr {$y - 0.175}] 2 4
        rect metal4 [expr {$drop - 0.1}] [expr {[busY nleg$bit] - 0.15}] [expr {$drop + 0.1}] [expr {$y - 0.025}]
        cut via3 $drop [busY nleg$bit]
    }
    rect metal1 [expr {min($first - 0.4, $noutX - 0.15)}] [expr {$y - 0.85}] \
        [expr {max($x - 0.65, $noutX + 0.15)}] [expr {$y - 0.55}]
    stack $noutX [expr {$y - 0.7}] 1 4
    rect metal4 [expr {$noutX - 0.1}] [expr {[busY nout] - 0.15}] [expr {$noutX + 0.1}] [expr {$y - 0.55}]
    cut via3 $noutX [busY nout]
}

switchRow 41.8 33.0 {4 16} {4 49.4} 50.4
switchRow 44.2 33.0 {3 8 2 4 1 2 0 1} {3 36.675 2 42.975 1 46.125 0 48.4} 32.2

# ----------------------------------------------------------------------------
# Trim pins
# ----------------------------------------------------------------------------
# The rbias body closes the switches in from above and the vbn riser from
# the right, so the trim lines leave through the gap between the cascode
# array and the rbias head, up to the top edge. trim4 and trim3 run left and
# up on Metal1. trim0 to trim2 rise from a pad on their gate line to Metal3,
# drop through the upper row into the gap between the rows, and turn up in
# the same gap. The rightmost pad takes the lowest track and the leftmost
# riser, so no two cross. Each changes to Metal2 below the vdda strap. The
# Metal1 risers keep 0.25 um from the vss line and from each other, since
# M1.e asks 0.22 um beside long lines wider than 0.15 um.
foreach {bit riseX} {4 30.85 3 31.3} {
    lassign $gateLine($bit) left bottom right top
    rect metal1 [expr {$riseX - 0.1}] $bottom $left $top
    rect metal1 [expr {$riseX - 0.1}] $bottom [expr {$riseX + 0.1}] $height
    topPin trim$bit metal1 [expr {$riseX - 0.1}] [expr {$riseX + 0.1}]
}

set padY    [expr {[lindex $gateLine(0) 3] + 0.195}]
set changeY [expr {$height - 0.75}]
foreach {bit padX trackY riseX} {
    0 47.6 42.0  30.6
    1 45.6 42.45 31.05
    2 41.9 42.9  31.5
} {
    rect metal1 [expr {$padX - 0.15}] [lindex $gateLine($bit) 1] [expr {$padX + 0.15}] [expr {$padY + 0.2}]
    cut via1 $padX $padY
    cut via2 $padX $padY
    foreach layer {metal2 metal3} {
        rect $layer [expr {$padX - 0.25}] [expr {$padY - 0.15}] [expr {$padX + 0.25}] [expr {$padY + 0.15}]
    }
    rect metal3 [expr {$padX - 0.1}] [expr {$trackY - 0.1}] [expr {$padX + 0.1}] $padY
    rect metal3 [expr {$riseX - 0.1}] [expr {$trackY - 0.1}] [expr {$padX + 0.1}] [expr {$trackY + 0.1}]
    rect metal3 [expr {$riseX - 0.1}] [expr {$trackY - 0.1}] [expr {$riseX + 0.1}] [expr {$changeY + 0.15}]
    cut via2 $riseX $changeY
    rect metal2 [expr {$riseX - 0.1}] [expr {$changeY - 0.15}] [expr {$riseX + 0.1}] $height
    topPin trim$bit metal2 [expr {$riseX - 0.1}] [expr {$riseX + 0.1}]
}

# ----------------------------------------------------------------------------
# vdda strap
# ----------------------------------------------------------------------------
# No device of the cell sits on vdda. The strap carries its pin so that the
# cell has every port of the channel's bias.
pin vdda metal3 0 [expr {$height - 0.3}] $width $height

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write ../wtv_bias.gds
quit -noprompt
