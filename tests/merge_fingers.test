# ------------------------------------------------------------------------------
# merge_fingers.test  --  tests of the finger merge of the extraction
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts merge_fingers.tcl]
set cases  [file join $here cases]
source $script

set schematic [file join $cases merge_schematic.spice]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc merged {case} {
    merge_fingers::merge [file join $::cases $case] $::schematic
}

# The merged line of one instance as a dict of its key=value words
proc instance {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            set result [dict create nodes [lrange $words 1 4] model [lindex $words 5]]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set result $key $value
            }
            return $result
        }
    }
    error "no $name in the merged netlist"
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

proc count_lines {text pattern} {
    llength [lsearch -all -regexp [split $text \n] $pattern]
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

test number-suffixes {SPICE scale suffixes} -body {
    set result {}
    foreach {text value} {0.38p 3.8e-13 2.38u 2.38e-6 1e15 1e15 4.928e-17 4.928e-17 2meg 2e6 3m 3e-3} {
        lappend result [near [merge_fingers::number $text t] $value]
    }
    set result
} -result {1 1 1 1 1 1}

test number-garbled {a number with two points is refused} -body {
    merge_fingers::number 0..68p here
} -returnCodes error -match glob -result {here: '0..68p' is not a number}

test number-suffix-unknown {an unknown suffix is refused} -body {
    merge_fingers::number 2x here
} -returnCodes error -match glob -result {*unknown suffix*}

# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

test merge-m1-size {six fingers of 2 um make two w=6u ng=3 instances} -body {
    set text [merged merge_fingers.spice]
    set device [instance $text XM1\[0\]]
    list [dict get $device nodes] [dict get $device w] [dict get $device ng] \
        [dict get $device rfmode] [dict get $device pre_layout] \
        [count_lines $text {^XM1\[}]
} -result {{x G S VSS} 6e-06 3 1 0 2}

test merge-m1-areas {areas summed per net and shared: X 3.00p, S 2.88p over two} -body {
    set device [instance [merged merge_fingers.spice] XM1\[1\]]
    list [near [dict get $device ad] 1.5e-12] [near [dict get $device as] 1.44e-12] \
        [near [dict get $device pd] 9.44e-06] [near [dict get $device ps] 9.44e-06]
} -result {1 1 1 1}

test merge-m2 {two fingers make the ng=2 instance, drain D as in the schematic} -body {
    set device [instance [merged merge_fingers.spice] XM2]
    list [dict get $device nodes] [dict get $device w] [dict get $device ng] \
        [near [dict get $device ad] 1.36e-12] [near [dict get $device as] 7.6e-13]
} -result {{D G2 x VSS} 4e-06 2 1 1}

test merge-kept {wiring capacitors, passives and the shorted dummy pass unchanged} -body {
    set text [merged merge_fingers.spice]
    list [count_lines $text {^Cw[0-9]+ }] [count_lines $text {^X9 G2 VSS cap_cmim}] \
        [count_lines $text {^X8 VSS VSS VSS VSS}] [count_lines $text {^Rfloat0 }] \
        [count_lines $text {^X[0-7] }] [count_lines $text {^\.ends$}]
} -result {3 1 1 1 0 1}

test merge-orders {fingers in reverse order and turned round give the same devices} -body {
    set forward  [lsearch -all -inline -regexp [split [merged merge_fingers.spice] \n] {^XM}]
    set backward [lsearch -all -inline -regexp [split [merged merge_fingers_reordered.spice] \n] {^XM}]
    expr {$forward eq $backward && [llength $forward] == 3}
} -result 1

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test refused-missing-file {a missing extraction fails} -body {
    merged no_such_netlist.spice
} -returnCodes error -match glob -result {*no_such_netlist.spice is missing}

test refused-finger-short {a finger fewer than the schematic fails} -body {
    merged merge_finger_missing.spice
} -returnCodes error -match glob -result {5 fingers on *, the schematic has 2 x ng=3}

test refused-garbled {a garbled junction area fails with its line} -body {
    merged merge_garbled.spice
} -returnCodes error -match glob -result {*line 5 (X3 ad): '0..68p' is not a number}

test refused-merged-input {an already merged netlist fails} -body {
    set path [makeFile [merged merge_fingers.spice] merged_once.spice]
    merge_fingers::merge $path $::schematic
} -returnCodes error -match glob -result {*is not a single finger}

test refused-command-line {the command line exits 1 on a refused input} -body {
    set status [catch {
        exec [info nameofexecutable] $::script [file join $::cases merge_garbled.spice] \
            $::schematic [file join [temporaryDirectory] never_written.spice]
    } output]
    list $status [file exists [file join [temporaryDirectory] never_written.spice]]
} -result {1 0}

cleanupTests
