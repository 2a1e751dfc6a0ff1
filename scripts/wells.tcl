# ------------------------------------------------------------------------------
# wells.tcl  --  drawn n-wells against their nets and carried diodes
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval wells {
    variable here      [file dirname [file normalize [info script]]]
    variable supply    VDD
    variable ground    VSS
    variable diode     ddnwpsub
    variable tolerance 0.05
    variable usage     "usage: tclsh wells.tcl -netlists DIR -above SPICE ... LAYOUT ..."
}

# ------------------------------------------------------------------------------
# Wells of a layout
# ------------------------------------------------------------------------------

# The dump of well_nets.py: for each layout its top cell, one line a well and
# the count of wells
proc wells::read_dump {path} {
    set results {}
    set cell ""
    set number 0
    foreach line [measure::lines $path] {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            cell {
                if {[llength $fields] != 2 || $cell ne ""} {
                    error "$where: '$line' is not 'cell NAME' after a closing count"
                }
                set cell [lindex $fields 1]
                set wells {}
            }
            well {
                if {[llength $fields] != 10 || $cell eq ""} {
                    error "$where: '$line' is not 'well INDEX AREA PERIMETER TAPS X1 Y1 X2 Y2 NETS' in a cell"
                }
                lassign $fields - index area perimeter taps x1 y1 x2 y2 nets
                if {![string is digit -strict $index] || ![string is digit -strict $taps]} {
                    error "$where: '$line' has no whole index and tap count"
                }
                set values {}
                foreach value [list $area $perimeter $x1 $y1 $x2 $y2] {
                    lappend values [measure::number $value $where]
                }
                lassign $values area perimeter x1 y1 x2 y2
                if {$area <= 0.0 || $perimeter <= 0.0} {
                    error "$where: empty well"
                }
                set names [expr {$nets eq "-" ? {} : [split $nets ,]}]
                lappend wells [dict create index $index area $area perimeter $perimeter \
                    taps $taps box [list $x1 $y1 $x2 $y2] nets $names]
            }
            end {
                if {[llength $fields] != 2 || ![string is digit -strict [lindex $fields 1]] || $cell eq ""} {
                    error "$where: '$line' is not 'end COUNT' in a cell"
                }
                if {[lindex $fields 1] != [llength $wells]} {
                    error "$path: $cell announces [lindex $fields 1] wells and holds [llength $wells]"
                }
                lappend results [dict create cell $cell wells $wells]
                set cell ""
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }
    if {$cell ne ""} {
        error "$path ends without the closing count of $cell"
    }
    if {[llength $results] == 0} {
        error "$path names no cell"
    }
    return $results
}

# One KLayout run for every layout, because its start takes most of the time
proc wells::measure {layouts} {
    variable here
    foreach layout $layouts {
        if {![file isfile $layout]} {
            error "$layout is missing"
        }
        if {[regexp {\s} $layout]} {
            error "'$layout': a path with a space cannot be passed to well_nets.py"
        }
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not installed"
    }
    set channel [file tempfile dump wells.dump]
    close $channel
    if {[catch {exec klayout -b -r [file join $here well_nets.py] \
            -rd paths=[join $layouts " "] -rd out=$dump 2>@1} output]} {
        file delete $dump
        error "well_nets.py: [string trim $output]"
    }
    set status [catch {wells::read_dump $dump} results]
    file delete $dump
    if {$status} {
        error $results
    }
    if {[llength $results] != [llength $layouts]} {
        error "well_nets.py gave [llength $results] cells for [llength $layouts] layouts"
    }
    foreach layout $layouts result $results {
        set cell [file rootname [file tail $layout]]
        if {[dict get $result cell] ne $cell} {
            error "$layout holds top cell [dict get $result cell], not $cell"
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

# SPICE value in SI units, with an optional scale suffix
proc wells::value {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $lower -> mantissa suffix]} {
        error "$where: '$text' is not a number"
    }
    set value [measure::number $mantissa $where]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Ports of a leaf from the .subckt line of its netlist
proc wells::leaf_ports {path cell} {
    foreach line [measure::netlist_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [string tolower [lindex $words 1]] eq [string tolower $cell]} {
            return [lmap port [lrange $words 2 end] {string toupper $port}]
        }
    }
    error "$path has no .subckt $cell"
}

# Subcircuits of a hand-written level as a dict of name to ports and
# instances. Nets are compared in upper case, models in lower case.
proc wells::read_level {path} {
    set level [dict create]
    set current ""
    foreach line [measure::netlist_lines $path] {
        set where "$path: '$line'"
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        switch -glob -- $card {
            .subckt {
                if {$current ne "" || [llength $words] < 2} {
                    error "$where: .subckt inside a .subckt or without a name"
                }
                set current [string tolower [lindex $words 1]]
                dict set level $current ports [lmap port [lrange $words 2 end] {string toupper $port}]
                dict set level $current instances {}
            }
            .ends {
                if {$current eq ""} {
                    error "$where: .ends without .subckt"
                }
                set current ""
            }
            x* {
                if {$current eq ""} {
                    error "$where: instance outside a .subckt"
                }
                dict with level $current {
                    lappend instances [wells::instance $words $where]
                }
            }
            c* - r* - l* {
                if {$current eq "" || [llength $words] < 4} {
                    error "$where: cannot read"
                }
            }
            default {
                error "$where: cannot read"
            }
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    if {[dict size $level] == 0} {
        error "$path holds no .subckt"
    }
    return $level
}

proc wells::instance {words where} {
    set parameters [dict create]
    set rest [lrange $words 1 end]
    while {[llength $rest] && [string first = [lindex $rest end]] >= 0} {
        set word [lindex $rest end]
        set rest [lrange $rest 0 end-1]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "$where: cannot read parameter '$word'"
        }
        dict set parameters [string tolower $key] $value
    }
    if {[llength $rest] < 2} {
        error "$where: instance without nodes and model"
    }
    foreach word $rest {
        if {[string first = $word] >= 0} {
            error "$where: a node after a parameter"
        }
    }
    dict create name [lindex $words 0] \
        nodes [lmap node [lrange $rest 0 end-1] {string toupper $node}] \
        model [string tolower [lindex $rest end]] parameters $parameters
}

# Area (um2) and perimeter (um) that one diode instance carries
proc wells::diode_size {instance where} {
    set parameters [dict get $instance parameters]
    dict for {key value} $parameters {
        if {$key ni {w l ab pb mf xd}} {
            error "$where: [dict get $instance name] has a parameter $key"
        }
    }
    set multiplier 1.0
    if {[dict exists $parameters mf]} {
        set multiplier [wells::value [dict get $parameters mf] $where]
    }
    foreach key {w l} {
        if {[dict exists $parameters $key]} {
            set size($key) [expr {[wells::value [dict get $parameters $key] $where] * 1e6}]
        }
    }
    if {[dict exists $parameters ab]} {
        set area [expr {[wells::value [dict get $parameters ab] $where] * 1e12}]
    } elseif {[info exists size(w)] && [info exists size(l)]} {
        set area [expr {$size(w) * $size(l)}]
    } else {
        error "$where: [dict get $instance name] gives neither ab nor w and l"
    }
    if {[dict exists $parameters pb]} {
        set perimeter [expr {[wells::value [dict get $parameters pb] $where] * 1e6}]
    } elseif {[info exists size(w)] && [info exists size(l)]} {
        set perimeter [expr {2.0 * ($size(w) + $size(l))}]
    } else {
        error "$where: [dict get $instance name] gives neither pb nor w and l"
    }
    if {$area <= 0.0 || $perimeter <= 0.0 || $multiplier <= 0.0} {
        error "$where: [dict get $instance name] is empty"
    }
    list [expr {$area * $multiplier}] [expr {$perimeter * $multiplier}]
}

# Every well diode of the levels above, and every placement of each leaf
proc wells::levels {paths cells} {
    variable diode
    set diodes {}
    set placements [dict create]
    foreach cell $cells {
        dict set placements $cell {}
    }
    foreach path $paths {
        dict for {subckt body} [wells::read_level $path] {
            foreach instance [dict get $body instances] {
                set model [dict get $instance model]
                set where "$path, $subckt"
                if {$model eq $diode} {
                    if {[llength [dict get $instance nodes]] != 2} {
                        error "$where: [dict get $instance name] is not a two-node $diode"
                    }
                    lassign [dict get $instance nodes] net to
                    lassign [wells::diode_size $instance $where] area perimeter
                    lappend diodes [dict create file $path subckt $subckt name [dict get $instance name] \
                        net $net to $to area $area perimeter $perimeter]
                } elseif {[dict exists $placements $model]} {
                    dict lappend placements $model [dict create file $path subckt $subckt \
                        name [dict get $instance name] nodes [dict get $instance nodes]]
                }
            }
        }
    }
    list $diodes $placements
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

proc wells::deviation {carried drawn} {
    expr {($carried - $drawn) / $drawn}
}

proc wells::fits {diode well} {
    variable tolerance
    set area [wells::deviation [dict get $diode area] [dict get $well area]]
    set perimeter [wells::deviation [dict get $diode perimeter] [dict get $well perimeter]]
    expr {abs($area) <= $tolerance && abs($perimeter) <= $tolerance}
}

proc wells::misfit {diode well} {
    expr {max(abs([wells::deviation [dict get $diode area] [dict get $well area]]),
              abs([wells::deviation [dict get $diode perimeter] [dict get $well perimeter]]))}
}

# One diode for each well where possible. Augmenting paths find it even where
# the closest diode of one well is the only one that fits another.
proc wells::assign {candidates} {
    set owner [dict create]
    for {set request 0} {$request < [llength $candidates]} {incr request} {
        set visited {}
        wells::augment $candidates $request owner visited
    }
    set result [lrepeat [llength $candidates] ""]
    dict for {diode request} $owner {
        lset result $request $diode
    }
    return $result
}

proc wells::augment {candidates request owner_name visited_name} {
    upvar 1 $owner_name owner $visited_name visited
    foreach diode [lindex $candidates $request] {
        if {$diode in $visited} continue
        lappend visited $diode
        if {![dict exists $owner $diode]
                || [wells::augment $candidates [dict get $owner $diode] owner visited]} {
            dict set owner $diode $request
            return 1
        }
    }
    return 0
}

proc wells::mismatch {diode well} {
    format "%s differs by %+.1f %% in area and %+.1f %% in perimeter" [dict get $diode name] \
        [expr {100.0 * [wells::deviation [dict get $diode area] [dict get $well area]]}] \
        [expr {100.0 * [wells::deviation [dict get $diode perimeter] [dict get $well perimeter]]}]
}

# cells is a list of layout results (wells::measure), ports a dict of cell to
# port list. Returns the rows of the table, each with a verdict and a note.
proc wells::check {cells ports diodes placements} {
    variable supply
    variable ground
    variable diode
    variable tolerance
    set rows {}
    set requests {}

    # wells of each leaf
    foreach result $cells {
        set cell [dict get $result cell]
        set cell_ports [dict get $ports $cell]
        if {[llength [dict get $result wells]] == 0} {
            lappend rows [dict create cell $cell net - area "" perimeter "" carrier - \
                verdict "no well" fail 0 note ""]
            continue
        }
        foreach placement [dict get $placements $cell] {
            if {[llength [dict get $placement nodes]] != [llength $cell_ports]} {
                error "[dict get $placement file]: [dict get $placement name] has\
                    [llength [dict get $placement nodes]] nodes, $cell has [llength $cell_ports] ports"
            }
        }
        foreach well [dict get $result wells] {
            set row [dict create cell $cell net [join [dict get $well nets] ,] \
                area [dict get $well area] perimeter [dict get $well perimeter] carrier - fail 1]
            set nets [dict get $well nets]
            set net [string toupper [lindex $nets 0]]
            lassign [dict get $well box] x1 y1 x2 y2
            set place [format "well at (%.2f, %.2f)" $x1 $y1]
            if {[dict get $well taps] == 0} {
                dict set row verdict floating
                dict set row note "$cell: $place has no n-tap"
                dict set row net -
            } elseif {[llength $nets] == 0} {
                dict set row verdict unnamed
                dict set row note "$cell: the tap of the $place reaches no port label"
                dict set row net -
            } elseif {[llength $nets] > 1} {
                dict set row verdict short
                dict set row note "$cell: the tap of the $place joins [join $nets { and }]"
            } elseif {$net ni $cell_ports} {
                dict set row verdict unnamed
                dict set row note "$cell: the $place is on $nets, which is no port of $cell"
            } elseif {[llength [dict get $placements $cell]] == 0} {
                dict set row verdict unplaced
                dict set row note "$cell is placed in none of the levels above"
            } elseif {$net eq $supply} {
                dict set row verdict $supply
                dict set row fail 0
                dict set row note ""
                set index [lsearch -exact $cell_ports $supply]
                foreach placement [dict get $placements $cell] {
                    set above [lindex [dict get $placement nodes] $index]
                    if {$above ne $supply} {
                        dict set row verdict "not $supply"
                        dict set row fail 1
                        dict set row note "[dict get $placement file]: $supply of\
                            [dict get $placement name] is $above"
                    }
                }
            } else {
                # one request for each placement, answered below
                set index [lsearch -exact $cell_ports $net]
                dict set row verdict carried
                dict set row fail 0
                dict set row note ""
                dict set row carrier {}
                set row_index [llength $rows]
                foreach placement [dict get $placements $cell] {
                    lappend requests [dict create row $row_index well $well \
                        file [dict get $placement file] subckt [dict get $placement subckt] \
                        placement [dict get $placement name] \
                        net [lindex [dict get $placement nodes] $index]]
                }
            }
            lappend rows $row
        }
    }

    # fitting diodes of each request, closest first
    set candidates {}
    set nearest {}
    foreach request $requests {
        set well [dict get $request well]
        set fitting {}
        set closest ""
        for {set k 0} {$k < [llength $diodes]} {incr k} {
            set candidate [lindex $diodes $k]
            if {[dict get $candidate file] ne [dict get $request file]
                    || [dict get $candidate subckt] ne [dict get $request subckt]
                    || [dict get $candidate net] ne [dict get $request net]
                    || [dict get $candidate to] ne $ground} {
                continue
            }
            set misfit [wells::misfit $candidate $well]
            if {$closest eq "" || $misfit < [wells::misfit $closest $well]} {
                set closest $candidate
            }
            if {[wells::fits $candidate $well]} {
                lappend fitting [list $k $misfit]
            }
        }
        lappend candidates [lmap pair [lsort -real -index 1 $fitting] {lindex $pair 0}]
        lappend nearest $closest
    }

    set assigned [wells::assign $candidates]
    set used {}
    foreach request $requests diode_index $assigned closest $nearest {
        set row_index [dict get $request row]
        set row [lindex $rows $row_index]
        set where [dict get $request subckt]
        if {$diode_index ne ""} {
            lappend used $diode_index
            dict lappend row carrier "$where [dict get [lindex $diodes $diode_index] name]"
        } else {
            dict set row verdict "not carried"
            dict set row fail 1
            set text "[dict get $row cell]: no $diode from [dict get $request net] to $ground\
                in $where ([dict get $request placement]) within [expr {round(100 * $tolerance)}] %"
            if {$closest ne ""} {
                append text ", [wells::mismatch $closest [dict get $request well]]"
            }
            dict set row note $text
        }
        lset rows $row_index $row
    }

    # carried wells that are drawn nowhere
    for {set k 0} {$k < [llength $diodes]} {incr k} {
        if {$k in $used} continue
        set candidate [lindex $diodes $k]
        set where [dict get $candidate subckt]
        if {[dict get $candidate to] ne $ground} {
            set note "$where: [dict get $candidate name] returns to [dict get $candidate to], not $ground"
        } else {
            set note "$where: [dict get $candidate name] on [dict get $candidate net] carries no drawn well"
        }
        lappend rows [dict create cell - net [dict get $candidate net] area [dict get $candidate area] \
            perimeter [dict get $candidate perimeter] carrier [list "$where [dict get $candidate name]"] \
            verdict "no drawn well" fail 1 note $note]
    }

    # a carried row lists every placement's diode
    set rows [lmap row $rows {
        if {[dict get $row carrier] eq ""} {
            dict set row carrier -
        } else {
            dict set row carrier [join [dict get $row carrier] ", "]
        }
        set row
    }]
    return $rows
}

proc wells::table {rows} {
    set lines [list [format "%-12s %-6s %11s %15s  %-16s %s" \
        cell net "area (um2)" "perimeter (um)" "carried by" verdict]]
    foreach row $rows {
        dict with row {
            set figures {}
            foreach value [list $area $perimeter] {
                lappend figures [if {$value eq ""} {list -} {format %.3f $value}]
            }
            lappend lines [format "%-12s %-6s %11s %15s  %-16s %s" \
                $cell $net {*}$figures $carrier $verdict]
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc wells::arguments {arguments} {
    variable usage
    set netlists ""
    set above {}
    set layouts {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -netlists {
                if {![llength $arguments]} { error $usage }
                set arguments [lassign $arguments netlists]
            }
            -above {
                if {![llength $arguments]} { error $usage }
                set arguments [lassign $arguments path]
                lappend above $path
            }
            default {
                if {[string index $word 0] eq "-"} { error "unknown option $word; $usage" }
                lappend layouts $word
            }
        }
    }
    if {$netlists eq "" || ![llength $above] || ![llength $layouts]} {
        error $usage
    }
    list $netlists $above $layouts
}

proc wells::run {arguments} {
    lassign [wells::arguments $arguments] netlists above layouts
    set cells [wells::measure $layouts]
    set ports [dict create]
    foreach result $cells {
        set cell [dict get $result cell]
        dict set ports $cell [wells::leaf_ports [file join $netlists $cell.spice] $cell]
    }
    lassign [wells::levels $above [dict keys $ports]] diodes placements
    wells::check $cells $ports $diodes $placements
}

# 0 when every well is on VDD or carried, 1 on a failing well, 2 when an
# input cannot be read
proc wells::main {arguments} {
    variable supply
    if {[catch {wells::run $arguments} rows]} {
        puts "wells: cannot check: $rows"
        return 2
    }
    puts [join [wells::table $rows] \n]
    set failed 0
    foreach row $rows {
        if {[dict get $row fail]} {
            puts [dict get $row note]
            incr failed
        }
    }
    if {$failed} {
        puts "wells: $failed of [llength $rows] rows fail, so not every well is on $supply or carried"
        return 1
    }
    puts "wells: every well is on $supply or carried"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [wells::main $argv]
}
