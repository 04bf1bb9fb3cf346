# ----------------------------------------------------------------------------
# klayout.tcl   antenna and density results of the kit's deck
# ----------------------------------------------------------------------------

namespace eval klayout {
    namespace export report antenna antennaLine densities density densityTable

    # layers of the density table, with their global minimum and maximum rules
    variable metals {
        Metal1    M1.j  M1.k
        Metal2    M2.j  M2.k
        Metal3    M3.j  M3.k
        Metal4    M4.j  M4.k
        Metal5    M5.j  M5.k
        TopMetal1 TM1.c TM1.d
        TopMetal2 TM2.c TM2.d
    }
}

proc klayout::Read {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
    return $text
}

# Decimal numbers only, so that nan or inf never pass as a figure
proc klayout::Number {text path} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$path: '$text' is not a number"
    }
    return $text
}

proc klayout::Unescape {text} {
    string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text
}

# Category of an item as written, with KLayout's quotes taken off
proc klayout::Category {text} {
    set text [Unescape [string trim $text]]
    if {[regexp {^'(.*)'$} $text -> inner]} {
        return $inner
    }
    return $text
}

# ----------------------------------------------------------------------------
# Report database
# ----------------------------------------------------------------------------
# A .lyrdb as a dict: top (cell), cells, categories (in their order) and
# items (category, cell and values each). Every item must name a declared
# category and cell, and every <item> must be read, so that a changed or
# cut format never reads as fewer markers.
proc klayout::report {path} {
    set text [Read $path]
    if {![regexp {^\s*(<\?xml[^>]*\?>\s*)?<report-database>(.*)</report-database>\s*$} $text -> - body]} {
        error "$path: not a KLayout report database"
    }

    set tops [regexp -all -inline {<top-cell>([^<]*)</top-cell>} $body]
    if {[llength $tops] != 2 || [string trim [lindex $tops 1]] eq ""} {
        error "$path: no single top cell"
    }
    set top [Unescape [string trim [lindex $tops 1]]]

    if {![regexp {<categories>(.*)</categories>\s*<cells>(.*)</cells>\s*<items>(.*)</items>} \
            $body -> categoryText cellText itemText]
        && ![regexp {<categories>(.*)</categories>\s*<cells>(.*)</cells>\s*<items/>} \
            $body -> categoryText cellText]} {
        error "$path: categories, cells or items missing"
    }
    if {![info exists itemText]} {
        set itemText ""
    }

    set categories {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $categoryText] {
        lappend categories [Unescape [string trim $name]]
    }
    if {[llength $categories] == 0} {
        error "$path: no rule category"
    }
    set cells {}
    foreach {- name} [regexp -all -inline {<cell>\s*<name>([^<]*)</name>} $cellText] {
        lappend cells [Unescape [string trim $name]]
    }
    if {$top ni $cells} {
        error "$path: top cell $top is not among its cells"
    }

    set items {}
    set number 0
    foreach {- inner} [regexp -all -inline {<item>(.*?)</item>} $itemText] {
        incr number
        if {![regexp {<category>([^<]*)</category>} $inner -> category]
                || ![regexp {<cell>([^<]*)</cell>} $inner -> cell]} {
            error "$path: item $number without a category or cell"
        }
        set category [Category $category]
        set cell [Unescape [string trim $cell]]
        if {$category ni $categories} {
            error "$path: item $number in undeclared category '$category'"
        }
        if {$cell ni $cells} {
            error "$path: item $number in undeclared cell '$cell'"
        }
        set values {}
        foreach {- value} [regexp -all -inline {<value>([^<]*)</value>} $inner] {
            lappend values [Unescape $value]
        }
        lappend items [dict create category $category cell $cell values $values]
    }
    if {[regexp -all {<item>} $itemText] != $number || [regexp -all {</item>} $itemText] != $number} {
        error "$path: items that cannot be read"
    }
    return [dict create top $top cells $cells categories $categories items $items]
}

proc klayout::Named {report path cell} {
    if {[dict get $report top] ne $cell} {
        error "$path: report of [dict get $report top], not of $cell"
    }
}

# ----------------------------------------------------------------------------
# Antenna
# ----------------------------------------------------------------------------
# Violations of one cell: count (markers), gates (distinct marker shapes,
# since a gate over the limit at one metal is marked again at every metal
# above) and rules (name and count, in the deck's order).
proc klayout::antenna {path cell} {
    set report [report $path]
    Named $report $path $cell
    foreach rule {Ant.a Ant.b_Metal1 Ant.d_Via1} {
        if {$rule ni [dict get $report categories]} {
            error "$path: no rule $rule, not an antenna report"
        }
    }

    set counts [dict create]
    set shapes [dict create]
    foreach item [dict get $report items] {
        dict incr counts [dict get $item category]
        foreach value [dict get $item values] {
            if {[regexp {^(polygon|box): } $value]} {
                dict set shapes $value 1
            }
        }
    }
    set rules {}
    foreach category [dict get $report categories] {
        if {[dict exists $counts $category]} {
            lappend rules $category [dict get $counts $category]
        }
    }
    return [dict create count [llength [dict get $report items]] gates [dict size $shapes] rules $rules]
}

proc klayout::antennaLine {cell result} {
    set count [dict get $result count]
    if {$count == 0} {
        return "$cell: 0 antenna violations"
    }
    set rules {}
    foreach {rule number} [dict get $result rules] {
        lappend rules "$rule $number"
    }
    return "$cell: $count antenna violations on [dict get $result gates] gates ([join $rules {, }])"
}

# ----------------------------------------------------------------------------
# Density
# ----------------------------------------------------------------------------
# The deck's density table from its log: total (um2) and, for each layer,
# area (um2), percent and its min and max limits in percent (empty if none)
proc klayout::densities {path} {
    set text [Read $path]
    set totals [regexp -all -inline -line {Total Area\s*=\s*(\S+) um\^2} $text]
    if {[llength $totals] != 2} {
        error "$path: no single total area"
    }
    set total [Number [lindex $totals 1] $path]
    if {$total <= 0} {
        error "$path: total area $total"
    }

    set layers [dict create]
    foreach line [split $text \n] {
        if {[regexp {Total Area\s*=} $line]} {
            continue
        }
        if {[regexp {: (\S+)\s+Area\s+=\s*(\S+) \S+$} $line -> layer area]} {
            if {[dict exists $layers $layer area]} {
                error "$path: area of $layer given twice"
            }
            dict set layers $layer area [Number $area $path]
        } elseif {[regexp {: (\S+)\s+Density % =\s*(\S+)%\s*(.*)$} $line -> layer percent limits]} {
            if {[dict exists $layers $layer percent]} {
                error "$path: density of $layer given twice"
            }
            dict set layers $layer percent [Number $percent $path]
            set min ""
            set max ""
            if {[regexp {Min = ([0-9.]+)%} $limits -> value]} {
                set min $value
            }
            if {[regexp {Max = ([0-9.]+)%} $limits -> value]} {
                set max $value
            }
            dict set layers $layer min $min
            dict set layers $layer max $max
        } elseif {[regexp {(Area|Density %)\s+=} $line]} {
            error "$path: unparsed line '$line'"
        }
    }

    variable metals
    foreach {layer minRule maxRule} $metals {
        if {![dict exists $layers $layer area] || ![dict exists $layers $layer percent]} {
            error "$path: no density of $layer"
        }
        set area [dict get $layers $layer area]
        set percent [dict get $layers $layer percent]
        if {abs(100.0 * $area / $total - $percent) > 0.01} {
            error "$path: $layer at $percent % disagrees with $area of $total um2"
        }
    }
    return [dict create total $total layers $layers]
}

# Global marker of a layer (ratio in percent), empty if the report has none
proc klayout::Marker {report path rule} {
    set found ""
    foreach item [dict get $report items] {
        if {[dict get $item category] ne $rule} {
            continue
        }
        if {$found ne ""} {
            error "$path: rule $rule marked twice"
        }
        foreach value [dict get $item values] {
            if {[regexp {^text: '(.*)'$} $value -> inner]
                    && [regexp {^ratio_percent\s*:\s*(\S+)$} $inner -> ratio]} {
                set found [Number $ratio $path]
            }
        }
        if {$found eq ""} {
            error "$path: marker of $rule without its ratio"
        }
    }
    return $found
}

# Metal densities of one cell in percent of its extent, from the log's
# table, each checked against the report: a layer below its minimum (or
# above its maximum) must carry a marker with the same ratio, and no other.
proc klayout::density {logPath reportPath cell} {
    set table [densities $logPath]
    set report [report $reportPath]
    Named $report $reportPath $cell

    variable metals
    set result [dict create total [dict get $table total]]
    foreach {layer minRule maxRule} $metals {
        set row [dict get $table layers $layer]
        set percent [dict get $row percent]
        foreach {rule limit side} [list $minRule [dict get $row min] below $maxRule [dict get $row max] above] {
            set marker [Marker $report $reportPath $rule]
            if {$limit eq ""} {
                if {$marker ne ""} {
                    error "$reportPath: $rule marked, but the log gives $layer no limit"
                }
                continue
            }
            set outside [expr {$side eq "below" ? $percent < $limit : $percent > $limit}]
            if {$marker ne ""} {
                if {abs($marker - $percent) > 0.006} {
                    error "$reportPath: $rule at $marker %, the log gives $layer $percent %"
                }
            } elseif {$outside} {
                error "$reportPath: $layer at $percent % is $side $limit %, but $rule is not marked"
            }
        }
        dict set result $layer $percent
    }
    return $result
}

# Table of metal densities, one row a cell
proc klayout::densityTable {results} {
    variable metals
    set header [format "%-12s %10s" cell extent_um2]
    foreach {layer minRule maxRule} $metals {
        append header [format " %9s" $layer]
    }
    set lines [list $header]
    foreach {cell result} $results {
        set line [format "%-12s %10.2f" $cell [dict get $result total]]
        foreach {layer minRule maxRule} $metals {
            append line [format " %9.2f" [dict get $result $layer]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# One file of a cell's run folder, by its ending
proc klayout::Find {directory cell ending} {
    set folder [file join $directory $cell]
    set found [glob -nocomplain -directory $folder -types f *$ending]
    if {[llength $found] != 1} {
        error "$folder: [llength $found] files *$ending, one expected"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    set directory [lindex $argv 1]
    set cells [lrange $argv 2 end]
    if {$command ni {antenna density} || [llength $cells] == 0} {
        puts stderr "usage: tclsh klayout.tcl antenna|density DIRECTORY CELL ..."
        exit 2
    }

    set status 0
    set results {}
    foreach cell $cells {
        if {[catch {
            if {$command eq "antenna"} {
                set result [klayout::antenna [klayout::Find $directory $cell _antenna.lyrdb] $cell]
                puts [klayout::antennaLine $cell $result]
                if {[dict get $result count] > 0} {
                    set status 1
                }
            } else {
                lappend results $cell [klayout::density \
                    [klayout::Find $directory $cell _density.log] \
                    [klayout::Find $directory $cell _density.lyrdb] $cell]
            }
        } message]} {
            puts "$cell: cannot be checked, $message"
            set status 1
        }
    }
    if {$command eq "density" && [llength $results] > 0} {
        puts "metal density, % of the cell's extent"
        puts [klayout::densityTable $results]
    }
    exit $status
}
