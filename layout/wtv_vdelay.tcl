# ----------------------------------------------------------------------------
# wtv_vdelay.tcl   layout of the vernier delay element
# ----------------------------------------------------------------------------
# Run by Magic in build/layout/wtv_vdelay; writes ../wtv_vdelay.gds.
# Units are um. Two rows of 16 units, 4.5 um columns with a dummy column at
# each end, share the code lines between them. The lower row is the upper
# one mirrored about the middle of the code lines.

drc off
cellname rename (UNNAMED) wtv_vdelay
set cells [dict create]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# Everything of a row is drawn in the upper row's coordinates. With mirror
# set, y is reflected about yaxis and kit cells are placed flipped.
set mirror 0
set yaxis  -0.62

proc um {value} { return [format %.3fum $value] }

proc Y {y} {
    global mirror yaxis
    if {$mirror} { return [expr {2.0 * $yaxis - $y}] }
    return $y
}

proc rect {layer x1 y1 x2 y2} {
    set a [Y $y1]
    set b [Y $y2]
    box values [um $x1] [um [expr {min($a, $b)}]] [um $x2] [um [expr {max($a, $b)}]]
    paint $layer
}

# one cut a layer centred on (x, y)
proc via {layers x y {w 0.29} {h 0.29}} {
    foreach layer $layers {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# kit generator, one cell per parameter set, placed by its origin
proc place {device x y args} {
    global cells mirror
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device probe {*}$args
        select cell probe
        dict set cells $key [lindex [instance list celldef probe] 0]
        delete
    }
    if {$mirror} {
        getcell [dict get $cells $key] v child 0 0 parent [um $x] [um [Y $y]]
    } else {
        getcell [dict get $cells $key] child 0 0 parent [um $x] [um $y]
    }
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
set pitch    4.5
set columns  18
set ymid     8.65
set ntop     8.2
set pbottom  9.1
set xbus     {6.15 6.35}
set vssrail  {4.7 5.2}
set vddrail  {11.7 12.2}
set gate0    -3.5
set xleft    -1.2
set xend     [expr {$pitch * $columns}]
set xlink    [expr {$xend + 1.9}]
set xs       [expr {$xend + 5.0}]
set xright   [expr {$xs + 31.25}]

# Dummy rows 5.5 um above and below the active row, so that every island
# sees vss Metal5 2.11 um away above and below.
set yrow     $ymid
set half     1.695
set ystack   [expr {$yrow + $half - 0.3}]
set ylow     [expr {$yrow - 5.5}]
set yhigh    [expr {$yrow + 5.5}]
set ytop     [expr {$yhigh + $half + 2.0}]
set gapbot   [expr {$ylow + $half}]
set gaptop   [expr {$yhigh - $half}]
set ybottom  [expr {2.0 * $yaxis - $ytop}]

set mos {nf 1 viasrc 0 viadrn 0 viagate 0 botc 0}

# Bits by column, 1 to 16. The lower row holds the upper row's partner
# rotated about the array centre, so every bit of two or more units has
# its centroid on the centre. Bit 0 and the spare unit (5, pin c5) share
# the middle pair.
set bits(upper) {4 4 4 4 3 3 2 0 1 2 3 3 4 4 4 4}
set bits(lower) {4 4 4 4 3 3 2 1 5 2 3 3 4 4 4 4}

proc column_x {column} {
    global pitch
    return [expr {$pitch * ($column + 0.5)}]
}

# Code lines c0 to c5, then c0b to c5b, 0.5 um apart, symmetric about yaxis
proc gate_line {i} {
    global gate0
    return [expr {$gate0 + 0.5 * $i + 0.13}]
}

# N below and P above with one gate of length l, contacted on the left at ymid
# A shorter P gate (lp) keeps the right edge of the N gate, so both drains
# sit on one strip. The wide poly stops one end cap short of the P active.
proc pair {xn nw pw {l 0.13} {lp {}}} {
    global mos ymid ntop pbottom
    if {$lp eq ""} { set lp $l }
    set e  [expr {$l / 2.0}]
    set yn [expr {$ntop - $nw / 2.0}]
    place sg13_lv_nmos $xn $yn w $nw l $l {*}$mos topc 0
    if {$pw > 0} {
        set yp [expr {$pbottom + $pw / 2.0}]
        place sg13_lv_pmos [expr {$xn + $e - $lp / 2.0}] $yp w $pw l $lp {*}$mos topc 0
        rect poly [expr {$xn - $e}] $ntop [expr {$xn + $e}] [expr {$pbottom - 0.18}]
        rect poly [expr {$xn + $e - $lp}] $ntop [expr {$xn + $e}] $pbottom
    } else {
        rect poly [expr {$xn - $e}] $ntop [expr {$xn + $e}] [expr {$ymid + 0.15}]
    }
    rect poly [expr {$xn - $e - 0.68}] [expr {$ymid - 0.15}] [expr {$xn + $e}] [expr {$ymid + 0.15}]
    rect m1 [expr {$xn - $e - 0.93}] [expr {$ymid - 0.13}] [expr {$xn - $e - 0.38}] [expr {$ymid + 0.13}]
    rect pc [expr {$xn - $e - 0.61}] [expr {$ymid - 0.08}] [expr {$xn - $e - 0.45}] [expr {$ymid + 0.08}]
}

proc left_down {xn nw ybottom {l 0.13}} {
    global ntop
    set e [expr {$l / 2.0}]
    rect m1 [expr {$xn - $e - 0.32}] $ybottom [expr {$xn - $e - 0.06}] [expr {$ntop - $nw / 2.0}]
}
proc left_up {xn pw ytop {l 0.13}} {
    global pbottom
    set e [expr {$l / 2.0}]
    rect m1 [expr {$xn - $e - 0.32}] [expr {$pbottom + $pw / 2.0}] [expr {$xn - $e - 0.06}] $ytop
}
proc right_strip {xn y1 y2 {l 0.13}} {
    set e [expr {$l / 2.0}]
    rect m1 [expr {$xn + $e + 0.06}] $y1 [expr {$xn + $e + 0.32}] $y2
}

# ----------------------------------------------------------------------------
# Unit: switch, keeper and MIM of one column, under its own island
# ----------------------------------------------------------------------------
# The plate leaves the switch row by one stack, Metal1 to Metal5, in the
# top rim of its own island. Only the gate-line taps differ between units.
# The lower row's taps sit about 0.55 um left of the upper row's, because both
# cross the shared code lines in the same column.
proc unit {c k row} {
    global pitch ymid vddrail ystack
    set x0 [expr {$pitch * $c + ($pitch - 4.0) / 2.0}]
    set xn [expr {$x0 + 1.745}]
    set xt [expr {$x0 + 2.845}]

    pair $xn 1.3 0.3
    place sg13_lv_pmos $xt [expr {9.1 + 0.245}] w 0.3 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0 topc 1

    # x from the NMOS and the PMOS
    left_down $xn 1.3 6.105
    via {via1 via2} [expr {$xn - 0.255}] 6.25 0.29 0.5
    rect m1 [expr {$xt + 0.125}] 6.105 [expr {$xt + 0.385}] 9.33
    via {via1 via2} [expr {$xt + 0.255}] 6.25 0.29 0.5

    # keeper source
    left_up $xn 0.3 [lindex $vddrail 0]

    # plate: NMOS, keeper and PMOS, then the stack to the island
    right_strip $xn 6.97 [expr {$ystack + 0.25}]
    rect m1 [expr {$xn + 0.125}] 9.17 [expr {$xt - 0.125}] 9.33
    via {via1 via2 via3 via4} [column_x $c] $ystack 0.29 0.5
    set x [column_x $c]
    set y [Y $ymid]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label [format plate%d%s%02d $k [string index $row 0] $c] c metal5

    # frame tie, Metal5 down to the vss rail
    rect m1 [expr {$x0 + 2.155}] 4.2 [expr {$x0 + 2.445}] 4.75
    via {via1 via2 via3 via4} [expr {$x0 + 2.3}] 4.45 0.29 0.5

    if {$row eq "upper"} {
        set xc  [expr {$x0 + 0.75}]
        set xcb [expr {$x0 + 4.15}]
        set yk  [gate_line $k]
        set ykb [gate_line [expr {$k + 6}]]
    } else {
        set xc  [expr {$x0 + 0.22}]
        set xcb [expr {$x0 + 3.57}]
        set yk  [gate_line [expr {11 - $k}]]
        set ykb [gate_line [expr {5 - $k}]]
        rect m1 [expr {$xc - 0.145}] [expr {$ymid - 0.13}] [expr {$x0 + 0.9}] [expr {$ymid + 0.13}]
    }

    # c_k to the NMOS and keeper gate
    rect m2 [expr {$xc - 0.1}] [expr {$yk - 0.145}] [expr {$xc + 0.1}] [expr {$ymid + 0.145}]
    via via1 $xc $ymid
    via via2 $xc $yk

    # c_kb to the PMOS gate
    rect m1 [expr {$xt - 0.13}] 9.54 [expr {$xt + 0.13}] 10.1
    via via1 $xt 9.955
    rect m2 $xt 9.81 [expr {$xcb + 0.1}] 10.1
    rect m2 [expr {$xcb - 0.1}] [expr {$ykb - 0.145}] [expr {$xcb + 0.1}] 10.1
    via via2 $xcb $ykb
}

# ----------------------------------------------------------------------------
# Row: rails, x bus, units, MIM rows and the vss frame
# ----------------------------------------------------------------------------
# Every top plate sits on vss through one TopMetal1 strip a column, so no
# switched wire runs on TopMetal1. Islands are parted by vss Metal5 lines,
# and the dummy rows and end columns are one vss Metal5 frame.
proc row {name} {
    global bits columns pitch xleft xright xend xlink xs vssrail vddrail xbus
    global ylow yrow yhigh yaxis gapbot gaptop ytop half
    lassign $vssrail vss1 vss2

    # rails, wells and taps
    rect m1 $xleft $vss1 $xright $vss2
    rect psd [expr {$xleft + 0.2}] [expr {$vss1 + 0.1}] [expr {$xright - 0.2}] [expr {$vss2 - 0.1}]
    rect psc [expr {$xleft + 0.3}] [expr {$vss1 + 0.17}] [expr {$xright - 0.3}] [expr {$vss2 - 0.17}]
    rect nwell 0 8.55 $xright 12.6
    rect m1 0 [lindex $vddrail 0] $xright [lindex $vddrail 1]
    rect nsd 0.5 11.8 [expr {$xright - 0.5}] 12.1
    rect nsc 0.6 11.87 [expr {$xright - 0.6}] 12.03

    # timing node bus, out to the steering pair or to the link
    if {$name eq "upper"} {
        rect m3 5.0 {*}[lindex $xbus 0] [expr {$xs + 0.5}] [lindex $xbus 1]
    } else {
        rect m3 5.0 {*}[lindex $xbus 0] [expr {$xlink + 0.3}] [lindex $xbus 1]
    }

    set c 1
    foreach k $bits($name) {
        unit $c $k $name
        incr c
    }

    # frame ties of the end columns
    foreach c [list 0 [expr {$columns - 1}]] {
        set x [expr {$pitch * $c + 2.55}]
        rect m1 [expr {$x - 0.145}] 4.2 [expr {$x + 0.145}] 4.75
        via {via1 via2 via3 via4} $x 4.45 0.29 0.5
    }

    # MIM rows
    foreach y [list $ylow $yrow $yhigh] {
        for {set c 0} {$c < $columns} {incr c} {
            place cap_cmim [column_x $c] $y w 2.19 l 2.19
        }
    }

    # vss frame, joined to the other row's across the code lines
    set xframe [expr {$xend + 1.2}]
    rect m5 $xleft $yaxis $xframe $gapbot
    rect m5 $xleft $gaptop $xframe $ytop
    rect m5 $xleft $yaxis [expr {$pitch + 0.1}] $ytop
    rect m5 [expr {$xend - $pitch - 0.1}] $yaxis $xframe $ytop
    for {set c 2} {$c < $columns - 1} {incr c} {
        set x [expr {$pitch * $c}]
        rect m5 [expr {$x - 0.1}] $gapbot [expr {$x + 0.1}] $gaptop
    }

    # top plates
    for {set c 0} {$c < $columns} {incr c} {
        set x [column_x $c]
        rect m6 [expr {$x - 1.095}] $yaxis [expr {$x + 1.095}] $ytop
        rect via5 [expr {$x - 0.31}] [expr {$ytop - 1.31}] [expr {$x + 0.31}] [expr {$ytop - 0.69}]
    }
    rect m6 0 [expr {$ytop - 1.8}] $xend $ytop
}

row upper
set mirror 1
row lower
set mirror 0

# code lines across the array and the logic to the right edge
for {set i 0} {$i < 12} {incr i} {
    rect m3 0.0 [expr {$gate0 + 0.5 * $i}] $xright [expr {$gate0 + 0.5 * $i + 0.26}]
}

# x of the lower row up to the upper row's bus
set ylower [expr {2.0 * $yaxis - 6.25}]
rect m4 [expr {$xlink - 0.15}] [expr {$ylower - 0.145}] [expr {$xlink + 0.15}] 6.395
via via3 $xlink 6.25
via via3 $xlink $ylower

# supplies of the two rows joined at both ends
set yvss  [expr {([lindex $vssrail 0] + [lindex $vssrail 1]) / 2.0}]
set yvdd  [expr {([lindex $vddrail 0] + [lindex $vddrail 1]) / 2.0}]
set xsupply [expr {$xright - 0.6}]
rect m2 [expr {$xsupply - 0.15}] [expr {2.0 * $yaxis - $yvdd - 0.145}] [expr {$xsupply + 0.15}] [expr {$yvdd + 0.145}]
via via1 $xsupply $yvdd
via via1 $xsupply [expr {2.0 * $yaxis - $yvdd}]
rect m2 -0.745 [expr {2.0 * $yaxis - $yvss - 0.145}] -0.455 [expr {$yvss + 0.145}]
via via1 -0.6 $yvss
via via1 -0.6 [expr {2.0 * $yaxis - $yvss}]

# ----------------------------------------------------------------------------
# Timing node, launch and restoring stages
# ----------------------------------------------------------------------------
# steering pair and precharge: nstop below, vdda above, x between
pair $xs 2.0 0.8 0.4 0.13
set xpre [expr {$xs + 0.2 - 0.065}]
left_up $xpre 0.8 [lindex $vddrail 0]
right_strip $xs 6.105 [expr {$pbottom + 0.4}] 0.4
via {via1 via2} [expr {$xs + 0.39}] 6.25 0.29 0.5

# stop switch on y4: istv on the left, nstop to the steering source
set xst [expr {$xs - 1.4}]
pair $xst 2.4 0
left_down $xst 2.4 5.98
via via1 [expr {$xst - 0.255}] 6.125
rect m2 [expr {$xst - 0.355}] 5.4 [expr {$xst - 0.155}] 6.27
rect m1 [expr {$xst + 0.385}] 7.3 [expr {$xs - 0.39}] 7.6

# pull-down on x: xmpd1 drain on the x strip, xmpd2 source on vss
# The x link to stage 1 crosses both gates at ymid, so they are contacted
# below the N row, y3 through Metal2 and launch in poly from the steering
# gate.
set ypd [expr {$ntop - 0.15}]
set xp1 [expr {$xs + 1.16}]
set xp2 [expr {$xp1 + 1.05}]
place sg13_lv_nmos $xp1 $ypd w 0.3 l 0.13 {*}$mos topc 0
place sg13_lv_nmos $xp2 $ypd w 0.3 l 0.13 {*}$mos topc 0
rect m1 [expr {$xs + 0.52}] [expr {$ntop - 0.23}] [expr {$xp1 - 0.385}] [expr {$ntop - 0.07}]
rect m1 [expr {$xp1 + 0.385}] [expr {$ntop - 0.23}] [expr {$xp2 - 0.385}] [expr {$ntop - 0.07}]
right_strip $xp2 [lindex $vssrail 1] $ypd

rect poly [expr {$xp1 - 0.065}] 7.35 [expr {$xp1 + 0.065}] [expr {$ntop - 0.3}]
rect poly [expr {$xp1 - 0.15}] 7.35 [expr {$xp1 + 0.15}] 7.65
rect pc [expr {$xp1 - 0.08}] 7.42 [expr {$xp1 + 0.08}] 7.58
rect m1 [expr {$xp1 - 0.145}] 6.85 [expr {$xp1 + 0.145}] 7.63
via via1 $xp1 7.1 0.29 0.5

rect poly [expr {$xs - 0.2}] 5.75 [expr {$xs + 0.2}] 6.2
rect poly [expr {$xs + 0.2}] 5.75 [expr {$xp2 + 0.065}] 5.95
rect poly [expr {$xp2 - 0.065}] 5.75 [expr {$xp2 + 0.065}] [expr {$ntop - 0.3}]

# restoring stages: x, y1, y2, y3, y4, dout
# The first stage has 0.5 um gates for its trip matching.
set stages {{0.7 1.8 0.5} {0.5 1.0 0.13} {0.5 1.0 0.13} {0.5 1.0 0.13} {1.0 2.0 0.13}}
set xstage {}
set xprev $xs
set eprev 0.2
set xr [expr {$xs + 3.45}]
foreach size $stages {
    lassign $size nw pw l
    set e [expr {$l / 2.0}]
    pair $xr $nw $pw $l
    left_down $xr $nw [lindex $vssrail 1] $l
    left_up $xr $pw [lindex $vddrail 0] $l
    right_strip $xr [expr {$ntop - $nw / 2.0}] [expr {$pbottom + $pw / 2.0}] $l
    rect m1 [expr {$xprev + $eprev + 0.32}] [expr {$ymid - 0.13}] [expr {$xr - $e - 0.93}] [expr {$ymid + 0.13}]
    lappend xstage $xr
    set xprev $xr
    set eprev $e
    set xr [expr {$xr + 2.0}]
}
set xdout $xprev

# y3 back to xmpd1 under the N row
set x3 [lindex $xstage 2]
rect m1 [expr {$x3 + 0.125}] 6.85 [expr {$x3 + 0.385}] [expr {$ntop - 0.25}]
via via1 [expr {$x3 + 0.255}] 7.1 0.29 0.5
rect m2 $xp1 7.0 [expr {$x3 + 0.255}] 7.2

# dummy gate, nand of y2 and launch: series N, parallel P
set xb $xr
set xa [expr {$xb + 2.0}]
pair $xb 0.5 1.2
pair $xa 0.5 0.6
left_down $xb 0.5 [lindex $vssrail 1]
left_up $xb 1.2 [lindex $vddrail 0]
left_up $xa 0.6 [lindex $vddrail 0]
right_strip $xa [expr {$ntop - 0.25}] [expr {$pbottom + 0.3}]
rect m1 [expr {$xb + 0.385}] 7.8 [expr {$xa - 0.385}] 8.1
via via1 [expr {$xb + 0.255}] 9.4 0.29 0.5
via via1 [expr {$xa + 0.255}] 9.4 0.29 0.5
rect m2 [expr {$xb + 0.255}] 9.3 [expr {$xa + 0.255}] 9.5

# dummy branch on gdummy
set xd [expr {$xa + 2.0}]
pair $xd 2.0 0 0.4
rect m1 [expr {$xa + 0.385}] [expr {$ymid - 0.13}] [expr {$xd - 1.13}] [expr {$ymid + 0.13}]
left_down $xd 2.0 5.98 0.4
via via1 [expr {$xd - 0.39}] 6.125
rect m2 [expr {$xd - 0.49}] 5.4 [expr {$xd - 0.29}] 6.27
right_strip $xd [expr {$ntop - 0.6}] [lindex $vddrail 0] 0.4

# y2 over the P row to the nand
set x2 [lindex $xstage 1]
rect m1 [expr {$x2 + 0.125}] [expr {$pbottom + 0.5}] [expr {$x2 + 0.385}] 11.0
via via1 [expr {$x2 + 0.255}] 10.75 0.29 0.5
rect m2 [expr {$x2 + 0.11}] 10.65 [expr {$xb - 0.895}] 10.85
via via1 [expr {$xb - 0.995}] $ymid 0.29 0.5
rect m2 [expr {$xb - 1.095}] $ymid [expr {$xb - 0.895}] 10.85

# y4 over the P row, below the y2 track, to the stop switch
set x4 [lindex $xstage 3]
rect m1 [expr {$x4 + 0.125}] [expr {$pbottom + 0.5}] [expr {$x4 + 0.385}] 10.25
via via1 [expr {$x4 + 0.255}] 10.0 0.29 0.5
rect m2 [expr {$xst - 1.095}] 9.9 [expr {$x4 + 0.4}] 10.1
via via1 [expr {$xst - 0.995}] $ymid 0.29 0.5
rect m2 [expr {$xst - 1.095}] $ymid [expr {$xst - 0.895}] 10.1

# istv and launch lines
rect m2 [expr {$xst - 0.355}] 5.4 [expr {$xd - 0.29}] 5.7
via {via1 via2} [expr {$xs - 0.995}] $ymid 0.29 0.5
via {via1 via2} [expr {$xa - 0.995}] $ymid 0.29 0.5
rect m3 [expr {$xs - 1.14}] [expr {$ymid - 0.145}] [expr {$xa - 0.85}] [expr {$ymid + 0.145}]

# code complements
for {set k 0} {$k < 6} {incr k} {
    set xc [expr {$xd + 2.3 + 2.0 * $k}]
    pair $xc 0.3 0.3
    left_down $xc 0.3 [lindex $vssrail 1]
    left_up $xc 0.3 [lindex $vddrail 0]
    right_strip $xc 7.97 9.33
    set yk [gate_line $k]
    rect m2 [expr {$xc - 1.095}] [expr {$yk - 0.145}] [expr {$xc - 0.895}] [expr {$ymid + 0.145}]
    via via1 [expr {$xc - 0.995}] $ymid
    via via2 [expr {$xc - 0.995}] $yk
    set ykb [gate_line [expr {$k + 6}]]
    via via1 [expr {$xc + 0.255}] 8.05
    rect m2 [expr {$xc + 0.155}] [expr {$ykb - 0.145}] [expr {$xc + 0.355}] 8.195
    via via2 [expr {$xc + 0.255}] $ykb
}

# ----------------------------------------------------------------------------
# Antenna diodes and pins
# ----------------------------------------------------------------------------
# Each code line ends on the drain of an NMOS held off (gate and source on
# vss) where it enters, in the lower row's N row under the logic. The
# drain's junction discharges the line's Metal3, about a hundred times the
# gate area of c0, while it is etched. The kit's antenna diodes upset
# ngspice on any node that moves (failure note 34). launch, istv and dout
# leave on Metal4 at the top edge, the code lines on Metal3 at the right
# edge.
set xlaunch [expr {$xa - 0.95}]
set xistv   [expr {$xa + 0.7}]
set xout    [expr {$xdout + 0.255}]
set mirror 1
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$xs + 1.0 + 2.0 * $k}]
    set yline [gate_line [expr {11 - $k}]]
    pair $x 0.6 0
    left_down $x 0.6 [lindex $vssrail 1]
    rect m1 [expr {$x - 0.995}] [lindex $vssrail 1] [expr {$x - 0.735}] [expr {$ymid + 0.13}]
    right_strip $x [expr {$ntop - 0.6}] $ntop
    via via1 [expr {$x + 0.255}] [expr {$ntop - 0.3}] 0.29 0.5
    rect m2 [expr {$x + 0.155}] [expr {$yline - 0.145}] [expr {$x + 0.355}] [expr {$ntop - 0.3}]
    via via2 [expr {$x + 0.255}] $yline
}
set mirror 0

via via3 $xlaunch $ymid 0.29 0.5
rect m4 [expr {$xlaunch - 0.15}] [expr {$ymid - 0.25}] [expr {$xlaunch + 0.15}] $ytop

via {via2 via3} $xistv 5.55 0.29 0.5
rect m4 [expr {$xistv - 0.15}] 5.3 [expr {$xistv + 0.15}] $ytop

via {via1 via2 via3} $xout 7.5 0.29 0.5
rect m4 [expr {$xout - 0.15}] 7.25 [expr {$xout + 0.15}] $ytop

# ----------------------------------------------------------------------------
# Fill block
# ----------------------------------------------------------------------------
# The kit's NoMetFiller (160/0) keeps metal fill of every level off the MIM
# array, the code lines and both x buses, so that no floating tile sits
# under a unit. The per-layer nofill types (obsm1 to obsm7) are not used,
# because Magic reads them back as shields and drops half of the wire
# capacitance.
rect fillblock $xleft $ybottom [expr {$xlink + 0.5}] $ytop

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
port_label launch metal4 [expr {$xlaunch - 0.15}] [expr {$ytop - 0.3}] [expr {$xlaunch + 0.15}] $ytop
port_label istv   metal4 [expr {$xistv - 0.15}] [expr {$ytop - 0.3}] [expr {$xistv + 0.15}] $ytop
port_label dout   metal4 [expr {$xout - 0.15}] [expr {$ytop - 0.3}] [expr {$xout + 0.15}] $ytop
for {set k 0} {$k < 6} {incr k} {
    set y [gate_line $k]
    port_label c$k metal3 [expr {$xright - 0.3}] [expr {$y - 0.13}] $xright [expr {$y + 0.13}]
}
port_label vdda   metal1 [expr {$xright - 0.3}] [lindex $vddrail 0] $xright [lindex $vddrail 1]
port_label vss    metal1 $xleft [lindex $vssrail 0] [expr {$xleft + 0.3}] [lindex $vssrail 1]

select top cell
gds write ../wtv_vdelay.gds
quit -noprompt
