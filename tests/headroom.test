# ------------------------------------------------------------------------------
# headroom.test  --  tests of the headroom readers
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases headroom]
source [file join $scripts post_headroom.tcl]
source [file join $scripts headroom_table.tcl]

proc case {name} { file join $::cases $name }

# ------------------------------------------------------------------------------
# show output of the deck
# ------------------------------------------------------------------------------
test show-known {margins of a known show file, pMOS by magnitude} -body {
    set table [headroom_table [case show_known.txt] [case devices.txt]]
    set result {}
    foreach device {M1 M2 MB MBC MP3} {
        lassign [dict get $table $device] vds vdss
        lappend result [format %.1f [expr {1e3 * ($vds - $vdss)}]]
    }
    set result
} -result {162.9 470.0 140.0 30.0 226.0}

test show-garbled {a garbled value fails} -body {
    headroom_table [case show_garbled.txt] [case devices.txt]
} -returnCodes error -match glob -result {*is not a number}

test show-short {a device missing from the show output fails} -body {
    headroom_table [case show_short.txt] [case devices.txt]
} -returnCodes error -match glob -result {*4 devices shown for 5 labels}

test show-missing {a missing show file fails} -body {
    headroom_table [case no_such_file.txt] [case devices.txt]
} -returnCodes error -match glob -result {*is missing}

# ------------------------------------------------------------------------------
# corner table from signoff sim lines
# ------------------------------------------------------------------------------
test table-least {the least margin with its corner and device} -body {
    headroom::least [headroom::read_log [case log_known.txt]]
} -result {8.2 ss_cold_bcs m1}

test table-least-swapped {the same least with the corners in the other order} -body {
    headroom::least [headroom::read_log [case log_swapped.txt]]
} -result {8.2 ss_cold_bcs m1}

test table-no-device {a line without a device's margin fails} -body {
    headroom::read_log [case log_no_mbc.txt]
} -returnCodes error -match glob -result {*no mbc_margin_mv at tt}

test table-garbled {a garbled figure fails} -body {
    headroom::read_log [case log_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test table-missing {a missing log fails} -body {
    headroom::read_log [case no_such_log.txt]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
