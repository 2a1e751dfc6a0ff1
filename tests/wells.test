# ------------------------------------------------------------------------------
# wells.test  --  tests of the n-well and carried diode check
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set scripts [file join $root scripts]
set cases   [file join $here cases wells]
source [file join $scripts wells.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    file join $::cases $name
}

proc well {area perimeter nets {taps 1}} {
    dict create index 0 area $area perimeter $perimeter taps $taps box {0 0 10 4} nets $nets
}

# Rows of the check for the leaf's wells against one level file
proc rows {level args} {
    set result [dict create cell leaf wells $args]
    lassign [wells::levels [list [case $level.spice]] leaf] diodes placements
    wells::check [list $result] [dict create leaf {D VDD VSS}] $diodes $placements
}

proc verdicts {rows} {
    lmap row $rows {list [dict get $row cell] [dict get $row net] [dict get $row verdict]}
}

proc run_main {args} {
    set status [catch {exec [info nameofexecutable] [file join $::scripts wells.tcl] {*}$args} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list [lindex [dict get $options -errorcode] 2] $output
}

set exact  [well 40.0 28.0 D]
set small  [well 12.0 14.0 D]

# ------------------------------------------------------------------------------
# Wells read from a layout
# ------------------------------------------------------------------------------
# One KLayout run for all the small layouts, as make wells does for the leaves
set layouts [lmap name {leaf well_l well_floating well_unlabelled well_short well_two} {case $name.cif}]
set measured [dict create]
foreach result [wells::measure $layouts] {
    dict set measured [dict get $result cell] [dict get $result wells]
}

proc first_well {cell} {
    lindex [dict get $::measured $cell] 0
}

test layout-known {a 10 x 4 um well tapped to D through Via1, P+ in pSD is no tap} -body {
    set well [first_well leaf]
    list [llength [dict get $measured leaf]] [near [dict get $well area] 40.0 1e-6] \
        [near [dict get $well perimeter] 28.0 1e-6] [dict get $well taps] [dict get $well nets]
} -result {1 1 1 1 D}

test layout-l-shape {an L of 10 x 4 and 4 x 4 um is 56 um2 and 36 um} -body {
    set well [first_well well_l]
    list [near [dict get $well area] 56.0 1e-6] [near [dict get $well perimeter] 36.0 1e-6] [dict get $well nets]
} -result {1 1 VDD}

test layout-floating {a well holding only P+ has no tap and no net} -body {
    set well [first_well well_floating]
    list [dict get $well taps] [dict get $well nets]
} -result {0 {}}

test layout-unlabelled {a tapped well whose metal has no label has no net} -body {
    set well [first_well well_unlabelled]
    list [dict get $well taps] [dict get $well nets]
} -result {1 {}}

test layout-short {two labels on the tap's metal are both reported} -body {
    dict get [first_well well_short] nets
} -result {D VDD}

test layout-two {two wells keep their own sizes and nets} -body {
    lmap well [dict get $measured well_two] {
        list [format %.1f [dict get $well area]] [format %.1f [dict get $well perimeter]] [dict get $well nets]
    }
} -result {{40.0 28.0 VDD} {12.0 14.0 D}}

test layout-garbled {an unreadable layout fails} -body {
    wells::measure [list [case leaf.cif] [case garbled.cif]]
} -returnCodes error -match glob -result {well_nets.py: *cannot read*garbled.cif*}

test layout-missing {a missing layout fails} -body {
    wells::measure [list [case nothing.gds]]
} -returnCodes error -match glob -result {*nothing.gds is missing}

test layout-wrong-cell {a layout whose top cell is not its file name fails} -setup {
    file copy -force [case leaf.cif] [case renamed.cif]
} -body {
    wells::measure [list [case renamed.cif]]
} -cleanup {
    file delete [case renamed.cif]
} -returnCodes error -result "[case renamed.cif] holds top cell leaf, not renamed"

test dump-garbled {a dump with a word for an area fails} -body {
    wells::read_dump [case garbled.wells]
} -returnCodes error -match glob -result {*'forty' is not a number}

test dump-cut {a dump without its closing count fails} -body {
    wells::read_dump [case cut.wells]
} -returnCodes error -match glob -result {*ends without the closing count of leaf}

test dump-miscounted {a dump holding fewer wells than announced fails} -body {
    wells::read_dump [case miscounted.wells]
} -returnCodes error -match glob -result {*leaf announces 2 wells and holds 1}

# ------------------------------------------------------------------------------
# SPICE of the levels above
# ------------------------------------------------------------------------------
test value-suffixes {SPICE scale suffixes, meg before m} -body {
    lmap text {10.4u 4U 40p 2meg 3m 1e-6} {format %.6g [wells::value $text test]}
} -result {1.04e-05 4e-06 4e-11 2e+06 0.003 1e-06}

test value-expression {a braced expression is no number} -body {
    wells::value {{w_clamp}} test
} -returnCodes error -result {test: '{w_clamp}' is not a number}

test diode-size {w and l in metres give um2 and um, ab and pb as well} -body {
    lassign [wells::levels [list [case tank_exact.spice] [case tank_perimeter.spice]] leaf] diodes
    lmap diode $diodes {list [format %.3f [dict get $diode area]] [format %.3f [dict get $diode perimeter]]}
} -result {{40.000 28.000} {40.000 29.460}}

test leaf-ports {ports come from the leaf's .subckt line} -body {
    wells::leaf_ports [case leaf.spice] leaf
} -result {D VDD VSS}

test leaf-missing {a netlist without the leaf fails} -body {
    wells::leaf_ports [case leaf.spice] lna_output
} -returnCodes error -match glob -result {*has no .subckt lna_output}

test level-garbled {a diode size that is no number fails} -body {
    wells::levels [list [case tank_garbled.spice]] leaf
} -returnCodes error -match glob -result {*'ten' is not a number}

test level-unknown {an element the reader does not know fails} -body {
    wells::levels [list [case tank_unknown.spice]] leaf
} -returnCodes error -match glob -result {*Q1  OUT  VDD  VSS  npn13G2': cannot read}

test level-open {a .subckt without .ends fails} -body {
    wells::levels [list [case tank_open.spice]] leaf
} -returnCodes error -match glob -result {*.subckt tank has no .ends}

test level-missing {a missing level fails} -body {
    wells::levels [list [case tank_nothing.spice]] leaf
} -returnCodes error -match glob -result {*tank_nothing.spice is missing}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
test carried-exact {a well on D carried as OUT in the level above} -body {
    set rows [rows tank_exact $exact]
    list [verdicts $rows] [dict get [lindex $rows 0] carrier]
} -result {{{leaf D carried}} {tank Xwell}}

test carried-continued {a diode card continued on a + line} -body {
    verdicts [rows tank_split $exact]
} -result {{leaf D carried}}

test not-carried {a well on a signal net with no diode fails} -body {
    set rows [rows tank_none $exact]
    list [verdicts $rows] [dict get [lindex $rows 0] fail]
} -result {{{leaf D {not carried}}} 1}

test on-vdd {a well on VDD needs no diode} -body {
    set rows [rows tank_none [well 40.0 28.0 VDD]]
    list [verdicts $rows] [dict get [lindex $rows 0] fail]
} -result {{{leaf VDD VDD}} 0}

test vdd-swapped {a leaf whose VDD is a signal net above fails} -body {
    set rows [rows tank_swapped [well 40.0 28.0 VDD]]
    lmap row $rows {dict get $row verdict}
} -result {{not VDD} {no drawn well}}

test inside-tolerance {4 % more area and 2.9 % more perimeter is carried} -body {
    verdicts [rows tank_inside $exact]
} -result {{leaf D carried}}

test over-tolerance {5.2 % more area fails} -body {
    set rows [rows tank_over $exact]
    list [verdicts $rows] [string match {*+5.2 % in area and +3.7 % in perimeter} [dict get [lindex $rows 0] note]]
} -result {{{leaf D {not carried}} {- OUT {no drawn well}}} 1}

test under-tolerance {5.2 % less area fails} -body {
    set rows [rows tank_under $exact]
    list [verdicts $rows] [string match {*-5.2 % in area and -3.7 % in perimeter} [dict get [lindex $rows 0] note]]
} -result {{{leaf D {not carried}} {- OUT {no drawn well}}} 1}

test perimeter-tolerance {the right area with 5.2 % more perimeter fails} -body {
    verdicts [rows tank_perimeter $exact]
} -result {{leaf D {not carried}} {- OUT {no drawn well}}}

test wrong-return {a diode to VSSO carries nothing} -body {
    set rows [rows tank_vsso $exact]
    list [verdicts $rows] [string match {*returns to VSSO, not VSS} [dict get [lindex $rows 1] note]]
} -result {{{leaf D {not carried}} {- OUT {no drawn well}}} 1}

test spare-diode {a diode with no drawn well fails} -body {
    verdicts [rows tank_spare $exact]
} -result {{leaf D carried} {- OUT {no drawn well}}}

test floating {a well without a tap fails} -body {
    verdicts [rows tank_none [well 40.0 28.0 {} 0]]
} -result {{leaf - floating}}

test unnamed {a tapped well whose net has no label fails} -body {
    verdicts [rows tank_none [well 40.0 28.0 {}]]
} -result {{leaf - unnamed}}

test not-a-port {a well on a label that is no port fails} -body {
    verdicts [rows tank_none [well 40.0 28.0 X]]
} -result {{leaf X unnamed}}

test short {a well whose tap joins two labels fails} -body {
    verdicts [rows tank_none [well 40.0 28.0 {D VDD}]]
} -result {{leaf D,VDD short}}

# Both orders of wells and diodes, so that neither wins by its place in the file
test two-wells {two wells on one net each take their own diode} -body {
    set result {}
    foreach level {tank_two_big_first tank_two_small_first} {
        foreach order [list [list $exact $small] [list $small $exact]] {
            lappend result [lsort [lmap row [rows $level {*}$order] {
                list [format %.0f [dict get $row area]] [dict get $row carrier] [dict get $row verdict]
            }]]
        }
    }
    lsort -unique $result
} -result {{{12 {tank Xsmall} carried} {40 {tank Xbig} carried}}}

test crowded-wells {the larger well leaves its closest diode to the one it alone fits} -body {
    set wide [well 42.0 29.0 D]
    set narrow [well 40.4 28.2 D]
    set result {}
    foreach level {tank_crowded_near_first tank_crowded_far_first} {
        foreach order [list [list $wide $narrow] [list $narrow $wide]] {
            lappend result [lsort [lmap row [rows $level {*}$order] {
                list [format %.1f [dict get $row area]] [dict get $row carrier] [dict get $row verdict]
            }]]
        }
    }
    lsort -unique $result
} -result {{{40.4 {tank Xnear} carried} {42.0 {tank Xfar} carried}}}

test two-wells-one-diode {the second well on a net needs its own diode} -body {
    verdicts [rows tank_exact $exact $small]
} -result {{leaf D carried} {leaf D {not carried}}}

# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------
test main-pass {exit 0 and the closing line when every well is carried} -body {
    lassign [run_main -netlists $cases -above [case tank_exact.spice] [case leaf.cif]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {wells: every well is on VDD or carried}}

test main-fail {exit 1 with the row and its reason when a well is not carried} -body {
    lassign [run_main -netlists $cases -above [case tank_none.spice] [case leaf.cif]] status output
    list $status [regexp -line {^leaf\s+D\s+40\.000\s+28\.000\s+-\s+not carried$} $output] \
        [lindex [split $output \n] end]
} -result {1 1 {wells: 1 of 1 rows fail, so not every well is on VDD or carried}}

test main-unreadable {exit 2 when a level cannot be read} -body {
    lassign [run_main -netlists $cases -above [case tank_garbled.spice] [case leaf.cif]] status output
    list $status [string match {wells: cannot check:*} $output]
} -result {2 1}

test main-usage {exit 2 without layouts} -body {
    lindex [run_main -netlists $cases -above [case tank_exact.spice]] 0
} -result 2

# ------------------------------------------------------------------------------
# Planted fault on a copy of the project
# ------------------------------------------------------------------------------
# The copy builds its own netlists and layouts, so that the test needs no
# earlier make and never touches the build folder of the worktree.
proc make_wells {copy} {
    set status [catch {exec make -s -C $copy wells 2>@1} output]
    list $status $output
}

proc table_row {output cell} {
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $cell} {
            return $fields
        }
    }
    return {}
}

test copy-clamp-wider {a wider clamp well fails on D of lna_output, the drawn one passes} -setup {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set copy [file join $temporary wells_copy_[pid]]
    file delete -force $copy
    file mkdir $copy
    foreach item {Makefile circuit layout scripts} {
        file copy [file join $root $item] $copy
    }
} -body {
    lassign [make_wells $copy] drawn_status drawn_output
    set drawn [table_row $drawn_output lna_output]

    exec patch -s -p1 -d $copy -i [file join $here faults clamp_well_wider.patch]
    file delete [file join $copy build layout lna_output.gds]
    lassign [make_wells $copy] planted_status planted_output
    set planted [table_row $planted_output lna_output]

    list $drawn_status [lindex $drawn 1] [lrange $drawn 4 end] \
        [expr {$planted_status != 0}] [lindex $planted 1] [lrange $planted 4 end] \
        [expr {[lindex $planted 2] > 1.05 * [lindex $drawn 2]}] \
        [regexp -line {^lna_output: no ddnwpsub from D to VSS in lna_tank} $planted_output] \
        [string match {*cannot check*} $planted_output]
} -cleanup {
    file delete -force $copy
} -result {0 D {lna_tank Xwell carried} 1 D {- not carried} 1 1 0}

cleanupTests
