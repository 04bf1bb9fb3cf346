# ----------------------------------------------------------------------------
# wtv_vdelay.tcl   layout of the vernier delay element
# ----------------------------------------------------------------------------
# Run by Magic in build/layout/wtv_vdelay; writes ../wtv_vdelay.gds.
# Units are um. Columns are 4.5 um wide: column 0 and 32 are dummies, 1 to
# 31 hold one MIM unit each, with its switch and keeper underneath.

drc off
cellname rename (UNNAMED) wtv_vdelay
set cells [dict create]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# one cut a layer centred on (x, y); pads of 0.145 um2 where a metal is
# only there for the stack
proc via {layers x y {w 0.29} {h 0.29}} {
    foreach layer $layers {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# kit generator, one cell per parameter set, placed by its origin
proc place {device x y args} {
    global cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device probe {*}$args
        select cell probe
        dict set cells $key [lindex [instance list celldef probe] 0]
        delete
    }
    getcell [dict get $cells $key] child 0 0 parent [um $x] [um $y]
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
set columns  33
set centre   16
set ymid     8.65
set ntop     8.2
set pbottom  9.1
set xbus     {6.15 6.35}
set vssrail  {4.7 5.2}
set vddrail  {11.7 12.2}
set gate0    -2.5
set xleft    -1.2
set xend     [expr {$pitch * $columns}]
set xs       [expr {$xend + 3.5}]
set xright   [expr {$xs + 29.25}]

# Active row centred on the switch row. The bottom dummy row is kept
# 2.24 um below it and the top dummy row above the links, which trims the
# islands' edge capacitance.
set yrow     $ymid
set half     1.63
set ystack   [expr {$yrow + $half - 0.3}]
set ylow     [expr {$yrow - $pitch - 1.0}]
set yhigh    19.8
set ybottom  [expr {$ylow - $half - 0.62}]
set ytop     [expr {$yhigh + $half + 2.0}]
set gapbot   [expr {$ylow + $half}]
set gaptop   [expr {$yhigh - $half}]

set mos {nf 1 viasrc 0 viadrn 0 viagate 0 botc 0}

proc bit_of {column} {
    global centre
    set d [expr {abs($column - $centre)}]
    if {$d == 0} { return 0 }
    return [expr {int(floor(log($d) / log(2))) + 1}]
}
proc column_x {column} {
    global pitch
    return [expr {$pitch * ($column + 0.5)}]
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
# Rails, wells and taps
# ----------------------------------------------------------------------------
lassign $vssrail vss1 vss2
rect m1 $xleft $vss1 $xright $vss2
rect psd $xleft [expr {$vss1 + 0.1}] $xright [expr {$vss2 - 0.1}]
rect psc [expr {$xleft + 0.1}] [expr {$vss1 + 0.17}] [expr {$xright - 0.1}] [expr {$vss2 - 0.17}]
rect nwell 0 8.55 $xright 12.6
rect m1 0 [lindex $vddrail 0] $xright [lindex $vddrail 1]
rect nsd 0.5 11.8 [expr {$xright - 0.5}] 12.1
rect nsc 0.6 11.87 [expr {$xright - 0.6}] 12.03

# code lines c0..c4 then c0b..c4b, kept 3 um below the x bus
for {set i 0} {$i < 10} {incr i} {
    rect m3 4.0 [expr {$gate0 + 0.5 * $i}] $xright [expr {$gate0 + 0.5 * $i + 0.26}]
}
proc gate_line {i} {
    global gate0
    return [expr {$gate0 + 0.5 * $i + 0.13}]
}

# timing node bus
rect m3 5.0 {*}[lindex $xbus 0] [expr {$xs + 0.5}] [lindex $xbus 1]

# ----------------------------------------------------------------------------
# Switch row: switch and keeper of every unit, under its own island
# ----------------------------------------------------------------------------
# The plate leaves each unit by one stack, Metal1 to Metal5, in the top
# ring of its own island; only the gate-line taps differ between units.
for {set c 1} {$c < $columns - 1} {incr c} {
    set x0 [expr {$pitch * $c + ($pitch - 4.0) / 2.0}]
    set k  [bit_of $c]
    set xn [expr {$x0 + 1.745}]
    set xt [expr {$x0 + 2.845}]

    pair $xn 1.3 0.3
    place sg13_lv_pmos $xt [expr {$pbottom + 0.245}] w 0.3 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0 topc 1

    # x from the NMOS and the PMOS gate
    left_down $xn 1.3 6.105
    via {via1 via2} [expr {$xn - 0.255}] 6.25 0.29 0.5
    rect m1 [expr {$xt + 0.125}] 6.105 [expr {$xt + 0.385}] 9.33
    via {via1 via2} [expr {$xt + 0.255}] 6.25 0.29 0.5

    # keeper source
    left_up $xn 0.3 [lindex $vddrail 0]

    # plate: NMOS, keeper and PMOS gate, then the stack to the island
    right_strip $xn 6.97 [expr {$ystack + 0.25}]
    rect m1 [expr {$xn + 0.125}] 9.17 [expr {$xt - 0.125}] 9.33
    via {via1 via2 via3 via4} [column_x $c] $ystack 0.29 0.5

    # c_k to the NMOS and keeper gate
    set yk [gate_line $k]
    rect m2 [expr {$x0 + 0.65}] [expr {$yk - 0.145}] [expr {$x0 + 0.85}] [expr {$ymid + 0.145}]
    via via1 [expr {$x0 + 0.75}] $ymid
    via via2 [expr {$x0 + 0.75}] $yk

    # c_kb to the PMOS gate
    set ykb [gate_line [expr {$k + 5}]]
    rect m1 [expr {$xt - 0.13}] 9.54 [expr {$xt + 0.13}] 10.1
    via via1 $xt 9.955
    rect m2 $xt 9.81 [expr {$x0 + 4.1}] 10.1
    rect m2 [expr {$x0 + 3.9}] [expr {$ykb - 0.145}] [expr {$x0 + 4.1}] 10.1
    via via2 [expr {$x0 + 4.0}] $ykb
}

# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------
# Switched node on the bottom plate: one Metal5 island a unit. All top
# plates sit on vss through one TopMetal1 strip a column, joined above the
# top dummy row, so that no TopMetal1 lies over the islands' rims. The
# dummy rows and end columns are joined into one vss Metal5 frame.
foreach y [list $ylow $yrow $yhigh] {
    for {set c 0} {$c < $columns} {incr c} {
        place cap_cmim [column_x $c] $y w 2.06 l 2.06
    }
}
set xframe [expr {$xend + 1.2}]
rect m5 $xleft $ybottom $xframe $gapbot
rect m5 $xleft $gaptop $xframe $ytop
rect m5 $xleft $ybottom [expr {$pitch + 0.1}] $ytop
rect m5 [expr {$xend - $pitch - 0.1}] $ybottom $xframe $ytop
for {set c 0} {$c < $columns} {incr c} {
    set x [column_x $c]
    rect m6 [expr {$x - 1.03}] $ybottom [expr {$x + 1.03}] $ytop
}
rect m6 0 [expr {$ytop - 1.8}] $xend $ytop
for {set c 0} {$c < $columns} {incr c} {
    set x [column_x $c]
    rect via5 [expr {$x - 0.31}] [expr {$ytop - 1.31}] [expr {$x + 0.31}] [expr {$ytop - 0.69}]
}

# Between two bits a vss line runs midway in the gap. Between two units
# of one bit a bridge joins the islands, and the vss line stops short of
# it on both sides, so that every island sees the same edges.
set bridge   0.4
set notch    0.3
for {set c 2} {$c < $columns - 1} {incr c} {
    set x [expr {$pitch * $c}]
    if {[bit_of $c] == [bit_of [expr {$c - 1}]]} {
        set y1 [expr {$yrow - $bridge / 2.0}]
        set y2 [expr {$yrow + $bridge / 2.0}]
        rect m5 [expr {$x - 0.7}] $y1 [expr {$x + 0.7}] $y2
        rect m5 [expr {$x - 0.1}] $gapbot [expr {$x + 0.1}] [expr {$y1 - $notch}]
        rect m5 [expr {$x - 0.1}] [expr {$y2 + $notch}] [expr {$x + 0.1}] $gaptop
    } else {
        rect m5 [expr {$x - 0.1}] $gapbot [expr {$x + 0.1}] $gaptop
    }
}

# frame to the vss rail at both ends
foreach x [list -0.6 [expr {$xend + 0.6}]] {
    via {via1 via2 via3 via4} $x [expr {($vss1 + $vss2) / 2.0}] 0.5 0.29
}

# ----------------------------------------------------------------------------
# Links between the halves of each bit
# ----------------------------------------------------------------------------
# Each bit's halves sit either side of the lower bits, so a Metal2 link
# runs between the active row and the top dummy row, with a vss line
# between links. A Metal3 riser climbs from the stack of the innermost
# unit of each half. Links are lengthened so that every bit carries the
# same link and riser a unit; bit 0 gets a bare riser of that length.
set slot0    10.7
set slotstep 2.0
proc slot_y {k} {
    global slot0 slotstep
    return [expr {$slot0 + $slotstep * ($k - 1)}]
}

# one pitch plus the longest riser for its weight, a unit
set reach 0.0
for {set k 1} {$k <= 4} {incr k} {
    set reach [expr {max($reach, 2.0 * ([slot_y $k] - $ystack) / (1 << $k))}]
}
set extend [dict create]
for {set k 1} {$k <= 4} {incr k} {
    dict set extend $k [expr {(1 << $k) * $reach - 2.0 * ([slot_y $k] - $ystack)}]
}
set riser0 [expr {$pitch + $reach}]

# Trims from the extraction: a riser costs more than a link of the same
# length where it crosses the vdda rail.
set trim [dict create 0 1.4 1 0.3 2 1.0 3 5.8 4 12.0]
for {set k 1} {$k <= 4} {incr k} {
    dict set extend $k [expr {[dict get $extend $k] + [dict get $trim $k]}]
}
set riser0 [expr {$riser0 + [dict get $trim 0]}]

for {set k 1} {$k <= 4} {incr k} {
    set y [slot_y $k]
    set left  [expr {$centre - (1 << ($k - 1))}]
    set right [expr {$centre + (1 << ($k - 1))}]
    set e [expr {[dict get $extend $k] / 2.0}]
    rect m2 [expr {[column_x $left] - $e - 0.1}] [expr {$y - 0.1}] [expr {[column_x $right] + $e + 0.1}] [expr {$y + 0.1}]
    foreach c [list $left $right] {
        set x [column_x $c]
        rect m3 [expr {$x - 0.1}] $ystack [expr {$x + 0.1}] $y
        via via2 $x $y
    }
    set yv [expr {$y + $slotstep / 2.0}]
    rect m2 -0.745 [expr {$yv - 0.1}] [expr {$xend + 0.5}] [expr {$yv + 0.1}]
}
set x [column_x $centre]
rect m3 [expr {$x - 0.1}] $ystack [expr {$x + 0.1}] [expr {$ystack + $riser0}]

# vss spine of the link shields
rect m2 -0.745 [expr {($vss1 + $vss2) / 2.0}] -0.455 [expr {[slot_y 4] + $slotstep / 2.0 + 0.1}]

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
for {set k 0} {$k < 5} {incr k} {
    set xc [expr {$xd + 2.3 + 2.0 * $k}]
    pair $xc 0.3 0.3
    left_down $xc 0.3 [lindex $vssrail 1]
    left_up $xc 0.3 [lindex $vddrail 0]
    right_strip $xc 7.97 9.33
    set yk [gate_line $k]
    rect m2 [expr {$xc - 1.095}] [expr {$yk - 0.145}] [expr {$xc - 0.895}] [expr {$ymid + 0.145}]
    via via1 [expr {$xc - 0.995}] $ymid
    via via2 [expr {$xc - 0.995}] $yk
    set ykb [gate_line [expr {$k + 5}]]
    via via1 [expr {$xc + 0.255}] 8.05
    rect m2 [expr {$xc + 0.155}] [expr {$ykb - 0.145}] [expr {$xc + 0.355}] 8.195
    via via2 [expr {$xc + 0.255}] $ykb
}

# ----------------------------------------------------------------------------
# Fill block
# ----------------------------------------------------------------------------
# The kit's NoMetFiller (160/0) keeps metal fill of every level off the MIM
# array, its links and the x bus, so that no floating tile sits under a
# unit. The per-layer nofill types (obsm1 to obsm7) are not used, because
# Magic reads them back as shields and drops half of the wire capacitance.
rect fillblock $xleft $ybottom [expr {$xs + 0.5}] $ytop

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
port_label launch metal3 [expr {$xs + 1.0}] [expr {$ymid - 0.1}] [expr {$xs + 1.2}] [expr {$ymid + 0.1}]
port_label istv   metal2 [expr {$xs + 1.0}] 5.45 [expr {$xs + 1.2}] 5.65
for {set k 0} {$k < 5} {incr k} {
    set y [gate_line $k]
    port_label c$k metal3 [expr {$xright - 0.4}] [expr {$y - 0.1}] [expr {$xright - 0.2}] [expr {$y + 0.1}]
}
port_label dout   metal1 [expr {$xdout + 0.155}] [expr {$ymid + 0.3}] [expr {$xdout + 0.355}] [expr {$ymid + 0.5}]
port_label vdda   metal1 1.0 11.8 1.2 12.1
port_label vss    metal1 -1.0 [expr {$vss1 + 0.1}] -0.8 [expr {$vss2 - 0.1}]

select top cell
gds write ../wtv_vdelay.gds
quit -noprompt
