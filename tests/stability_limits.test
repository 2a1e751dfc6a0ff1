# ------------------------------------------------------------------------------
# stability_limits.test  --  tests of the ground-return limits
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases stability]
source [file join $scripts stability_limits.tcl]

proc case {name} { file join $::cases $name }

# ------------------------------------------------------------------------------
# limit of one sweep
# ------------------------------------------------------------------------------
test limit-rising {the last return before K falls to 1} -body {
    stability::limit {{0.1 1.5} {0.2 1.2} {0.3 0.98} {0.4 1.1}}
} -result {0.2 0.3}

test limit-order {the same points in reverse order} -body {
    stability::limit {{0.4 1.1} {0.3 0.98} {0.2 1.2} {0.1 1.5}}
} -result {0.2 0.3}

test limit-all-held {every point above 1} -body {
    stability::limit {{0.5 1.01} {0.1 1.5}}
} -result {0.5 none}

test limit-first-fails {K at or below 1 at the smallest return} -body {
    stability::limit {{0.1 1.0} {0.2 1.2}}
} -result {{} 0.1}

test limit-one-point {a sweep of one return fails} -body {
    stability::limit {{0.1 1.5}}
} -returnCodes error -match glob -result {*at least two*}

# ------------------------------------------------------------------------------
# sweep table
# ------------------------------------------------------------------------------
test table-known {each ground and both, bond rows left out} -body {
    set table [stability::read_table [case k_min_known.txt]]
    list [stability::limit [dict get $table {tt 10 vss}]] \
         [stability::limit [dict get $table {tt 10 vsso}]] \
         [stability::limit [dict get $table {tt 10 both}]]
} -result {{0.2 0.3} {0.3 none} {0.2 0.3}}

test table-garbled {a garbled K fails} -body {
    stability::read_table [case k_min_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test table-unit {a return without its nH suffix fails} -body {
    stability::read_table [case k_min_unit.txt]
} -returnCodes error -match glob -result {*not an inductance in nH}

test table-missing {a missing table fails} -body {
    stability::read_table [case no_such_file.txt]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
