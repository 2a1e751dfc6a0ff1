# ------------------------------------------------------------------------------
# device_group.test  --  tests of the device group subcircuit writer
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts device_group.tcl]
set cases  [file join $here cases]
source $script

set fingers [file join $cases merge_fingers.spice]

proc body_lines {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test group-m1 {the six M1 fingers, nets renamed in both orientations} -body {
    set text [device_group::subcircuit $fingers m1 X G S VSS]
    list [lindex [split $text \n] 0] [llength [body_lines $text {^X}]] \
        [lrange [lindex [body_lines $text {^X1 }] 0] 0 4] \
        [lrange [lindex [body_lines $text {^X0 }] 0] 0 4]
} -result {{.subckt m1 d g s b} 6 {X1 s g d b} {X0 d g s b}}

test group-m2 {the M2 group holds only its two fingers} -body {
    llength [body_lines [device_group::subcircuit $fingers m2 D G2 X VSS] {^X}]
} -result 2

test group-wiring {capacitors on G go to the pins, other nets to the bulk} -body {
    body_lines [device_group::subcircuit $fingers m1 X G S VSS -wiring] {^C}
} -result {{Cw0 g s 2.5e-14} {Cw1 g b 6e-14}}

test group-pre-layout {pre_layout is replaced, not repeated} -body {
    set line [lindex [body_lines [device_group::subcircuit $fingers m1 X G S VSS -pre_layout 1] {^X0 }] 0]
    list [llength [regexp -all -inline {pre_layout=} $line]] [string match *pre_layout=1* $line]
} -result {1 1}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test refused-no-group {a gate with no device fails} -body {
    device_group::subcircuit $fingers m1 X G9 S VSS
} -returnCodes error -match glob -result {*no MOS device with gate G9*}

test refused-missing {a missing netlist fails} -body {
    device_group::subcircuit [file join $cases no_such.spice] m1 X G S VSS
} -returnCodes error -match glob -result {*no_such.spice is missing}

test refused-garbled {a garbled number fails} -body {
    device_group::subcircuit [file join $cases merge_garbled.spice] m1 X G S VSS
} -returnCodes error -match glob -result {*'0..68p' is not a number}

test refused-option {an unknown option fails} -body {
    device_group::subcircuit $fingers m1 X G S VSS -wired
} -returnCodes error -result {unknown option '-wired'}

cleanupTests
