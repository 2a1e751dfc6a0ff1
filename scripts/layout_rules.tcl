# ------------------------------------------------------------------------------
# layout_rules.tcl  --  latch-up tie distance and wide-line spacing of a GDS
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/layout_rules.tcl LAYOUT ...   (GDS, or CIF as the tests use)
# Exit 0 when every rule holds in every layout, 1 on a violation, 2 when a
# layout cannot be read.

namespace eval rules {
    variable here [file dirname [file normalize [info script]]]

    # LU.b: N+ area outside NWell to the nearest substrate tie, um
    variable tie_distance 20.0
    variable sample_step  0.25

    # Spacing rules as layer, line width, parallel run and space. The space
    # applies where a line is wider and the run longer than their figures.
    variable spacing {
        Metal1     0.30   1.0  0.22
        Metal1    10.0   10.0  0.60
        Metal2     0.39   1.0  0.24
        Metal2    10.0   10.0  0.60
        Metal3     0.39   1.0  0.24
        Metal3    10.0   10.0  0.60
        Metal4     0.39   1.0  0.24
        Metal4    10.0   10.0  0.60
        Metal5     0.39   1.0  0.24
        Metal5    10.0   10.0  0.60
        TopMetal2  5.0   50.0  5.00
    }
    variable layers {Activ Cont pSD NWell Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Bands of a dump written by layout_boxes.py: a dict of layer, slicing and
# polygon to a list of {x1 y1 x2 y2}. Every layer must be listed, and the
# closing count must match, so a cut or garbled dump fails.
proc rules::read_boxes {path} {
    variable layers
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set bands [dict create]
    array set found {}
    set listed {}
    set count 0
    set closed ""
    set number 0
    set real {[+-]?[0-9]+(?:\.[0-9]*)?}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$closed ne ""} {
            error "$path line $number: text after the closing count"
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            layer {
                if {[llength $fields] != 4} {
                    error "$path line $number: '$line' is not 'layer NAME NUMBER DATATYPE'"
                }
                lappend listed [lindex $fields 1]
            }
            band {
                if {[llength $fields] != 8
                    || [lindex $fields 2] ni {h v}
                    || ![string is digit -strict [lindex $fields 3]]} {
                    error "$path line $number: '$line' is not 'band LAYER h|v POLYGON x1 y1 x2 y2'"
                }
                lassign $fields - layer slicing polygon
                if {$layer ni $listed} {
                    error "$path line $number: layer $layer was not announced"
                }
                set box {}
                foreach value [lrange $fields 4 7] {
                    if {![regexp "^$real\$" $value]} {
                        error "$path line $number: '$value' is not a coordinate"
                    }
                    lappend box [expr {double($value)}]
                }
                lassign $box x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    error "$path line $number: empty band"
                }
                lappend found($layer,$slicing,$polygon) $box
                incr count
            }
            end {
                if {[llength $fields] != 2 || ![string is digit -strict [lindex $fields 1]]} {
                    error "$path line $number: '$line' is not 'end COUNT'"
                }
                set closed [lindex $fields 1]
            }
            default {
                error "$path line $number: cannot read '$line'"
            }
        }
    }
    if {$closed eq ""} {
        error "$path ends without its closing count"
    }
    if {$closed != $count} {
        error "$path announces $closed bands and holds $count"
    }
    foreach layer $layers {
        if {$layer ni $listed} {
            error "$path does not list layer $layer"
        }
    }
    foreach key [lsort -dictionary [array names found]] {
        lassign [split $key ,] layer slicing polygon
        dict set bands $layer $slicing $polygon $found($key)
    }
    return $bands
}

# All boxes of one layer and slicing, whatever their polygon
proc rules::boxes {bands layer {slicing h}} {
    set found {}
    if {[dict exists $bands $layer $slicing]} {
        foreach {polygon list} [dict get $bands $layer $slicing] {
            lappend found {*}$list
        }
    }
    return $found
}

proc rules::dump {layout} {
    variable here
    if {![file isfile $layout]} {
        error "$layout is missing"
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not installed"
    }
    set channel [file tempfile dump layout_rules.boxes]
    close $channel
    if {[catch {exec klayout -b -r [file join $here layout_boxes.py] \
            -rd path=$layout -rd out=$dump 2>@1} output]} {
        file delete $dump
        error "layout_boxes.py on $layout: [string trim $output]"
    }
    set bands [rules::read_boxes $dump]
    file delete $dump
    return $bands
}

# ------------------------------------------------------------------------------
# Box arithmetic
# ------------------------------------------------------------------------------
proc rules::inside {x y box} {
    lassign $box x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

proc rules::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    list $x1 $y1 $x2 $y2
}

# Parts of box a outside box b, as up to four boxes
proc rules::minus {a b} {
    set common [rules::overlap $a $b]
    if {$common eq ""} {
        return [list $a]
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $common cx1 cy1 cx2 cy2
    set parts {}
    if {$cy1 > $ay1} { lappend parts [list $ax1 $ay1 $ax2 $cy1] }
    if {$cy2 < $ay2} { lappend parts [list $ax1 $cy2 $ax2 $ay2] }
    if {$cx1 > $ax1} { lappend parts [list $ax1 $cy1 $cx1 $cy2] }
    if {$cx2 < $ax2} { lappend parts [list $cx2 $cy1 $ax2 $cy2] }
    return $parts
}

proc rules::subtract {boxes cutters} {
    foreach cutter $cutters {
        set kept {}
        foreach box $boxes {
            lappend kept {*}[rules::minus $box $cutter]
        }
        set boxes $kept
    }
    return $boxes
}

proc rules::distance {x y box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    expr {hypot($dx, $dy)}
}

# Sample points of a box: its corners, its edges and its inside at step
proc rules::samples {box step} {
    lassign $box x1 y1 x2 y2
    set xs [list $x1 $x2]
    for {set x [expr {$x1 + $step}]} {$x < $x2} {set x [expr {$x + $step}]} { lappend xs $x }
    set ys [list $y1 $y2]
    for {set y [expr {$y1 + $step}]} {$y < $y2} {set y [expr {$y + $step}]} { lappend ys $y }
    set points {}
    foreach x $xs {
        foreach y $ys {
            lappend points $x $y
        }
    }
    return $points
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# Substrate ties are contacted P+ diffusion (Activ under pSD) outside NWell.
# N+ area is Activ outside pSD and outside NWell. Every N+ box is sampled at
# sample_step, so the farthest point found is within half a step's diagonal
# of the true one. Result: dict of verdict, worst (um or "none"), x, y.
proc rules::latchup {bands} {
    variable tie_distance
    variable sample_step
    set active [rules::boxes $bands Activ]
    set implant [rules::boxes $bands pSD]
    set wells [rules::boxes $bands NWell]
    set contacts [rules::boxes $bands Cont]

    set ties {}
    foreach box $active {
        foreach cover $implant {
            set tie [rules::overlap $box $cover]
            if {$tie eq ""} continue
            foreach part [rules::subtract [list $tie] $wells] {
                foreach contact $contacts {
                    if {[rules::overlap $part $contact] ne ""} {
                        lappend ties $part
                        break
                    }
                }
            }
        }
    }
    set n_plus [rules::subtract [rules::subtract $active $implant] $wells]

    if {[llength $n_plus] == 0} {
        return [dict create verdict pass worst none x 0 y 0 ties [llength $ties]]
    }
    if {[llength $ties] == 0} {
        lassign [lindex $n_plus 0] x y
        return [dict create verdict fail worst Inf x $x y $y ties 0]
    }
    set worst -1.0
    foreach box $n_plus {
        foreach {x y} [rules::samples $box $sample_step] {
            set nearest Inf
            foreach tie $ties {
                set d [rules::distance $x $y $tie]
                if {$d < $nearest} {
                    set nearest $d
                    if {$d <= $worst} break
                }
            }
            if {$nearest > $worst} {
                set worst $nearest
                set worst_x $x
                set worst_y $y
            }
        }
    }
    dict create verdict [expr {$worst > $tie_distance ? "fail" : "pass"}] \
        worst $worst x $worst_x y $worst_y ties [llength $ties]
}

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

# Facing edges of one slicing. For h bands the edges are the bands' left (lo)
# and right (hi) sides at x, spanning y, and the band's x extent is the width
# of the line there; v bands give bottom and top sides likewise. Runs of one
# polygon's bands on the same coordinate and of the same class (wide or not)
# are joined. Each edge is {position from to polygon wide}.
proc rules::edges {polygons slicing width} {
    set lo {}
    set hi {}
    foreach {polygon list} $polygons {
        set pieces {}
        foreach box $list {
            lassign $box x1 y1 x2 y2
            if {$slicing eq "h"} {
                set wide [expr {$x2 - $x1 > $width}]
                lappend pieces [list lo $x1 $y1 $y2 $wide] [list hi $x2 $y1 $y2 $wide]
            } else {
                set wide [expr {$y2 - $y1 > $width}]
                lappend pieces [list lo $y1 $x1 $x2 $wide] [list hi $y2 $x1 $x2 $wide]
            }
        }
        # lsort is a merge sort, so sorting by the least key first orders by
        # side, position, class and start
        set pieces [lsort -real -index 2 $pieces]
        set pieces [lsort -integer -index 4 $pieces]
        set pieces [lsort -real -index 1 $pieces]
        set pieces [lsort -index 0 $pieces]
        set joined {}
        foreach piece $pieces {
            lassign $piece side position from to wide
            set last [lindex $joined end]
            if {$last ne "" && [lindex $last 0] eq $side && [lindex $last 1] == $position
                    && [lindex $last 4] == $wide && $from <= [lindex $last 3] + 1e-9} {
                lset joined end 3 [expr {max([lindex $last 3], $to)}]
                continue
            }
            lappend joined $piece
        }
        foreach piece $joined {
            lassign $piece side position from to wide
            lappend $side [list $position $from $to $polygon $wide]
        }
    }
    list [lsort -real -index 0 $lo] [lsort -real -index 0 $hi]
}

# Least space between a hi edge and a lo edge of another polygon beyond it,
# where either edge is wide along a common run above run. Pairs up to reach
# um apart are looked at. Result: {gap x y} or {} when no pair applies.
proc rules::least_space {polygons slicing width run reach} {
    lassign [rules::edges $polygons $slicing $width] lo hi
    set best {}
    set count [llength $lo]
    set start 0
    foreach edge $hi {
        lassign $edge position from to polygon wide
        while {$start < $count && [lindex $lo $start 0] <= $position} {
            incr start
        }
        for {set k $start} {$k < $count} {incr k} {
            lassign [lindex $lo $k] other other_from other_to other_polygon other_wide
            set gap [expr {$other - $position}]
            if {$gap > $reach} break
            if {$other_polygon == $polygon || !($wide || $other_wide)} continue
            set common [expr {min($to, $other_to) - max($from, $other_from)}]
            if {$common <= $run} continue
            if {$best eq "" || $gap < [lindex $best 0]} {
                set middle [expr {(max($from, $other_from) + min($to, $other_to)) / 2.0}]
                set across [expr {($position + $other) / 2.0}]
                set best [expr {$slicing eq "h" ? [list $gap $across $middle] : [list $gap $middle $across]}]
            }
        }
    }
    return $best
}

# One spacing rule on one layer, both directions. Result: dict of verdict,
# worst (um or "none"), needed, x, y.
proc rules::reach {space} {
    expr {max(4.0 * $space, 2.0)}
}

proc rules::wide_space {bands layer width run space} {
    set reach [rules::reach $space]
    set worst {}
    foreach slicing {h v} {
        set polygons {}
        if {[dict exists $bands $layer $slicing]} {
            set polygons [dict get $bands $layer $slicing]
        }
        set found [rules::least_space $polygons $slicing $width $run $reach]
        if {$found ne "" && ($worst eq "" || [lindex $found 0] < [lindex $worst 0])} {
            set worst $found
        }
    }
    if {$worst eq ""} {
        return [dict create verdict pass worst none needed $space x 0 y 0]
    }
    lassign $worst gap x y
    dict create verdict [expr {$gap < $space - 1e-6 ? "fail" : "pass"}] \
        worst $gap needed $space x $x y $y
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Lines of the report and the number of failed rules of one layout
proc rules::check {bands} {
    variable spacing
    variable tie_distance
    set lines {}
    set failed 0

    set lu [rules::latchup $bands]
    dict with lu {
        if {$worst eq "none"} {
            lappend lines [format "  %-24s %s  no N+ area outside NWell" LU.b $verdict]
        } elseif {$worst eq "Inf"} {
            lappend lines [format "  %-24s %s  N+ area at (%.2f, %.2f) and no substrate tie" LU.b $verdict $x $y]
        } else {
            lappend lines [format "  %-24s %s  N+ point (%.2f, %.2f) is %.2f um from the nearest of %d ties, limit %.0f um" \
                LU.b $verdict $x $y $worst $ties $tie_distance]
        }
    }
    if {[dict get $lu verdict] ne "pass"} { incr failed }

    foreach {layer width run space} $spacing {
        set name [format "%s w>%g run>%g" $layer $width $run]
        set result [rules::wide_space $bands $layer $width $run $space]
        dict with result {
            if {$worst eq "none"} {
                lappend lines [format "  %-24s %s  no such pair within %.1f um, %.2f um needed" $name $verdict [rules::reach $needed] $needed]
            } else {
                lappend lines [format "  %-24s %s  least space %.3f um at (%.2f, %.2f), %.2f um needed" \
                    $name $verdict $worst $x $y $needed]
            }
        }
        if {[dict get $result verdict] ne "pass"} { incr failed }
    }
    list $lines $failed
}

proc rules::main {arguments} {
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh layout_rules.tcl LAYOUT ..."
        return 2
    }
    set status 0
    foreach layout $arguments {
        if {[catch {rules::dump $layout} bands]} {
            puts "$layout: cannot read: $bands"
            set status 2
            continue
        }
        lassign [rules::check $bands] lines failed
        puts "$layout: [expr {$failed ? "$failed rules violated" : "every rule holds"}]"
        puts [join $lines \n]
        if {$failed && $status == 0} {
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
