# ----------------------------------------------------------------------------
# pins_magic.tcl   bounding box and port shapes of a GDS cell
# ----------------------------------------------------------------------------
# Run by make pins in magic -dnull -noconsole, with PINS_GDS, PINS_CELL,
# PINS_SCHEMATIC and PINS_OUT in the environment. Any failure exits with
# status 1, because Magic stays at its prompt after a script error and then
# exits 0.

# Pins of the cell's .subckt line. Magic reads every label of the GDS back
# as a port, net labels included, so the schematic names the pins.
proc pinsOfSchematic {path cell} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> pins]} {
        error "$path: no .subckt $cell"
    }
    set names [regexp -all -inline {\S+} $pins]
    if {[llength $names] == 0} {
        error "$path: .subckt $cell has no pins"
    }
    return $names
}

proc pinsGather {gds cell schematic out} {
    if {![file isfile $gds]} {
        error "$gds: missing"
    }
    set pins [pinsOfSchematic $schematic $cell]
    units microns
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        error "$gds: no cell $cell"
    }
    load $cell
    select top cell
    set bbox [box values]

    # port names, by index
    set names {}
    set index [port first]
    while {$index >= 0} {
        lappend names [port $index name]
        set next [port $index next]
        if {$next >= 0 && $next <= $index} {
            error "$cell: port index $next follows $index"
        }
        set index $next
    }
    if {[llength $names] == 0} {
        error "$cell: no ports"
    }
    foreach pin $pins {
        if {$pin ni $names} {
            error "$cell: pin $pin of the schematic is no port of the layout"
        }
    }
    set names $pins

    # labels of the top cell
    # Magic 8.3 gives the text and box of each selected label twice, and its
    # layer once. Both forms are accepted, and any other count fails.
    select clear
    select area labels
    set texts [setlabel text]
    set boxes [setlabel box]
    set layers [setlabel layer]
    set count [llength $layers]
    if {[llength $texts] == 2 * $count && [llength $boxes] == 2 * $count} {
        set pairs {}
        foreach {text repeat} $texts {box again} $boxes {
            if {$text ne $repeat || $box ne $again} {
                error "$cell: label lists cannot be paired"
            }
            lappend pairs $text $box
        }
    } elseif {[llength $texts] == $count && [llength $boxes] == $count} {
        set pairs {}
        foreach text $texts box $boxes {
            lappend pairs $text $box
        }
    } else {
        error "$cell: [llength $texts] label texts, [llength $boxes] boxes, $count layers"
    }

    # file text
    set lines [list "cell $cell" [format "bbox %.3f %.3f %.3f %.3f" {*}$bbox]]
    set found {}
    foreach {text box} $pairs layer $layers {
        if {$text ni $names} {
            continue
        }
        if {[llength $box] != 4} {
            error "$cell: label $text has box '$box'"
        }
        lappend lines [format "port %s %s %.3f %.3f %.3f %.3f" $text $layer {*}$box]
        lappend found $text
    }
    foreach name $names {
        if {$name ni $found} {
            error "$cell: port $name has no label in the top cell"
        }
    }

    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

if {[catch {pinsGather $env(PINS_GDS) $env(PINS_CELL) $env(PINS_SCHEMATIC) $env(PINS_OUT)} message]} {
    puts stderr "pins_magic.tcl: $message"
    exit 1
}
quit -noprompt
