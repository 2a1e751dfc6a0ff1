# ------------------------------------------------------------------------------
# layout_rules.test  --  tests of the LU.b and wide-space measurement
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases layout_rules]
source [file join $scripts layout_rules.tcl]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Bands of rectangles, one polygon each, the same in both slicings
proc rectangles {boxes} {
    set bands [dict create]
    set polygon 0
    foreach box $boxes {
        lassign $box layer x1 y1 x2 y2
        foreach slicing {h v} {
            dict set bands $layer $slicing $polygon [list [list $x1 $y1 $x2 $y2]]
        }
        incr polygon
    }
    return $bands
}

proc case {name} {
    rules::dump [file join $::cases $name.cif]
}

proc run_main {args} {
    set status [catch {exec [info nameofexecutable] [file join $::scripts layout_rules.tcl] {*}$args} output options]
    if {$status == 0} {
        return 0
    }
    lindex [dict get $options -errorcode] 2
}

set tie {{Activ 20 0 21 2} {pSD 19.9 -0.1 21.1 2.1} {Cont 20.42 0.92 20.58 1.08}}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
test latchup-clean {farthest N+ point 12 um from the tie} -body {
    set result [rules::latchup [case lu_clean]]
    list [dict get $result verdict] [near [dict get $result worst] 12.0 0.01]
} -result {pass 1}

test latchup-far {a tie 22 um away fails} -body {
    set result [rules::latchup [case lu_far]]
    list [dict get $result verdict] [near [dict get $result worst] 22.0 0.01]
} -result {fail 1}

test latchup-nwell {P+ diffusion in an NWell is no tie} -body {
    set result [rules::latchup [case lu_tie_in_nwell]]
    list [dict get $result verdict] [dict get $result worst]
} -result {fail Inf}

test latchup-worst-first {the farther of two N+ areas sets the result, listed first} -body {
    set result [rules::latchup [rectangles [list {Activ 45 0 47 2} {Activ 0 0 2 2} {*}$::tie]]]
    list [dict get $result verdict] [near [dict get $result worst] 26.0 0.01] [near [dict get $result x] 47.0 0.001]
} -result {fail 1 1}

test latchup-worst-last {the farther of two N+ areas sets the result, listed last} -body {
    set result [rules::latchup [rectangles [list {Activ 0 0 2 2} {Activ 45 0 47 2} {*}$::tie]]]
    list [dict get $result verdict] [near [dict get $result worst] 26.0 0.01] [near [dict get $result x] 47.0 0.001]
} -result {fail 1 1}

test latchup-uncontacted {P+ diffusion without a contact is no tie} -body {
    set result [rules::latchup [rectangles {{Activ 0 0 2 2} {Activ 5 0 6 2} {pSD 4.9 -0.1 6.1 2.1}}]]
    dict get $result worst
} -result Inf

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
test metal1-clean {0.25 um beside a wide line holds} -body {
    set result [rules::wide_space [case m1_clean] Metal1 0.3 1.0 0.22]
    list [dict get $result verdict] [near [dict get $result worst] 0.25 0.001]
} -result {pass 1}

test metal1-planted {0.20 um beside a wide line fails} -body {
    set result [rules::wide_space [case m1_wide_space] Metal1 0.3 1.0 0.22]
    list [dict get $result verdict] [near [dict get $result worst] 0.20 0.001]
} -result {fail 1}

test metal1-short-run {a run under 1 um leaves the narrow rule} -body {
    dict get [rules::wide_space [case m1_short_run] Metal1 0.3 1.0 0.22] worst
} -result none

test metal2-vertical {a vertical space is measured too} -body {
    set clean [rules::wide_space [case m2_clean] Metal2 0.39 1.0 0.24]
    set planted [rules::wide_space [case m2_wide_space] Metal2 0.39 1.0 0.24]
    list [dict get $clean verdict] [dict get $planted verdict] [near [dict get $planted worst] 0.22 0.001]
} -result {pass fail 1}

test metal4-plates {plates over 10 um need 0.6 um} -body {
    set clean [rules::wide_space [case m4_plates_clean] Metal4 10.0 10.0 0.6]
    set planted [rules::wide_space [case m4_plates_space] Metal4 10.0 10.0 0.6]
    set narrow [rules::wide_space [case m4_plates_space] Metal4 0.39 1.0 0.24]
    list [dict get $clean verdict] [dict get $planted verdict] [near [dict get $planted worst] 0.5 0.001] \
        [dict get $narrow verdict]
} -result {pass fail 1 pass}

test topmetal2 {TopMetal2 lines over 50 um need 5 um} -body {
    set clean [rules::wide_space [case tm2_clean] TopMetal2 5.0 50.0 5.0]
    set planted [rules::wide_space [case tm2_space] TopMetal2 5.0 50.0 5.0]
    list [dict get $clean verdict] [near [dict get $clean worst] 5.2 0.001] \
        [dict get $planted verdict] [near [dict get $planted worst] 4.0 0.001]
} -result {pass 1 fail 1}

test spacing-worst-first {the smaller of two spaces is reported, listed first} -body {
    set bands [rectangles {{Metal1 10 0 11 5} {Metal1 11.15 0 11.35 5} {Metal1 0 0 1 5} {Metal1 1.2 0 1.4 5}}]
    set result [rules::wide_space $bands Metal1 0.3 1.0 0.22]
    list [near [dict get $result worst] 0.15 0.001] [near [dict get $result x] 11.075 0.001]
} -result {1 1}

test spacing-worst-last {the smaller of two spaces is reported, listed last} -body {
    set bands [rectangles {{Metal1 0 0 1 5} {Metal1 1.2 0 1.4 5} {Metal1 10 0 11 5} {Metal1 11.15 0 11.35 5}}]
    set result [rules::wide_space $bands Metal1 0.3 1.0 0.22]
    list [near [dict get $result worst] 0.15 0.001] [near [dict get $result x] 11.075 0.001]
} -result {1 1}

test spacing-one-polygon {a notch inside one polygon is not a space between lines} -body {
    set bands [dict create]
    foreach slicing {h v} {
        dict set bands Metal1 $slicing 0 {{0 0 1 5} {1.1 0 2 5}}
    }
    dict get [rules::wide_space $bands Metal1 0.3 1.0 0.22] worst
} -result none

# ------------------------------------------------------------------------------
# Unreadable inputs
# ------------------------------------------------------------------------------
test read-missing {a missing layout fails} -body {
    rules::dump [file join $cases no_such_layout.gds]
} -returnCodes error -match glob -result {*is missing}

test read-garbled-layout {a garbled layout fails} -body {
    case garbled
} -returnCodes error -match glob -result {layout_boxes.py on *}

test read-garbled-dump {a garbled dump fails} -body {
    rules::read_boxes [file join $cases garbled.boxes]
} -returnCodes error -match glob -result {*'two' is not a coordinate}

test read-cut-dump {a dump without its closing count fails} -body {
    rules::read_boxes [file join $cases cut.boxes]
} -returnCodes error -match glob -result {*ends without its closing count}

# ------------------------------------------------------------------------------
# Exit status
# ------------------------------------------------------------------------------
test main-status {0 clean, 1 violated, 2 unreadable} -body {
    list [run_main [file join $cases m1_clean.cif]] \
        [run_main [file join $cases m1_wide_space.cif]] \
        [run_main [file join $cases no_such_layout.gds]] \
        [run_main [file join $cases garbled.cif]]
} -result {0 1 2 2}

cleanupTests
