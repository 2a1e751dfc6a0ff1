# ------------------------------------------------------------------------------
# noise_params.test  --  tests of the noise parameter fit
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases]
source [file join $scripts noise_params.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc within_percent {value expected} {
    expr {abs($value - $expected) <= 0.01 * abs($expected)}
}

# Runs the script; the output, or the word refused after a message on stderr
proc run {arguments} {
    set status [catch {
        exec [info nameofexecutable] [file join $::scripts noise_params.tcl] {*}$arguments
    } output options]
    if {!$status} {
        return $output
    }
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return "no exit status: $output"
    }
    if {[regexp -line {^\w+ = } $output] || ![regexp {^noise_params: \S} $output]} {
        return "failed without its message: $output"
    }
    return refused
}

proc figures {dir} {
    set result [dict create]
    foreach line [split [run [list $dir]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "noise_params.tcl printed '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# F at each source of the bench for known parameters at 5.825 GHz
set known {fmin 1.55 rn 13.0 gopt 0.017 bopt -0.005}
set sources {
    {50 0 0} {25 0 0} {100 0 0} {50 1.37e-9 0} {25 0.683e-9 0} {50 0 0.546e-12} {100 0 0.273e-12}
}
proc points {parameters sources} {
    lmap source $sources {
        set admittance [noise::source_admittance {*}$source 5.825e9]
        list {*}$admittance [noise::factor $parameters $admittance]
    }
}

# ------------------------------------------------------------------------------
# Source and optimum
# ------------------------------------------------------------------------------
test admittance-1 {series inductor and shunt capacitor worked by hand at 1e9 rad/s} -body {
    set f [expr {1e9 / (2.0 * $noise::pi)}]
    lassign [noise::source_admittance 50 50e-9 0 $f] g1 b1
    lassign [noise::source_admittance 50 0 20e-12 $f] g2 b2
    list [near $g1 0.01 1e-12] [near $b1 -0.01 1e-12] [near $g2 0.02 1e-12] [near $b2 0.02 1e-12]
} -result {1 1 1 1}

test gamma-1 {Gamma_opt of 100 ohm and of 25+j25 ohm} -body {
    lassign [noise::gamma_opt {gopt 0.01 bopt 0.0}] r1 i1
    lassign [noise::gamma_opt {gopt 0.02 bopt -0.02}] r2 i2
    list [near $r1 [expr {1.0 / 3.0}] 1e-12] [near $i1 0.0 1e-12] [near $r2 -0.2 1e-12] [near $i2 0.4 1e-12]
} -result {1 1 1 1}

test factor-1 {F is Fmin at the optimum and grows with Rn away from it} -body {
    list [near [noise::factor $known {0.017 -0.005}] 1.55 1e-12] \
        [near [noise::factor $known {0.02 0.0}] [expr {1.55 + 13.0 / 0.02 * (0.003 ** 2 + 0.005 ** 2)}] 1e-12]
} -result {1 1}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
test fit-1 {known parameters come back within 1 %} -body {
    set fit [noise::fit [points $known $sources]]
    lmap name {fmin rn gopt bopt} { within_percent [dict get $fit $name] [dict get $known $name] }
} -result {1 1 1 1}

test fit-2 {four sources are enough, and their order does not matter} -body {
    set four [lrange $sources 2 5]
    set forward [noise::fit [points $known $four]]
    set backward [noise::fit [points $known [lreverse $four]]]
    concat [lmap name {fmin rn gopt bopt} { within_percent [dict get $forward $name] [dict get $known $name] }] \
        [lmap name {fmin rn gopt bopt} { within_percent [dict get $backward $name] [dict get $known $name] }]
} -result {1 1 1 1 1 1 1 1}

test fit-3 {an optimum of opposite susceptance is told apart} -body {
    set mirrored {fmin 1.55 rn 13.0 gopt 0.017 bopt 0.005}
    near [dict get [noise::fit [points $mirrored $sources]] bopt] 0.005 5e-5
} -result 1

test fit-4 {three sources are refused} -body {
    noise::fit [points $known [lrange $sources 0 2]]
} -returnCodes error -match glob -result {3 source impedances*at least 4}

test fit-5 {real sources only leave Bopt unset} -body {
    noise::fit [points $known {{50 0 0} {25 0 0} {100 0 0} {200 0 0}}]
} -returnCodes error -match glob -result {singular fit*}

test fit-6 {one impedance four times is singular} -body {
    noise::fit [points $known [lrepeat 4 {50 1.37e-9 0}]]
} -returnCodes error -match glob -result {singular fit*}

# ------------------------------------------------------------------------------
# Script on run folders
# ------------------------------------------------------------------------------
test script-1 {post figures of known parameters at every frequency} -body {
    set got [figures [file join $cases noise_known]]
    set gamma [noise::gamma_opt $known]
    list [near [dict get $got nfmin_5g825_db] [expr {10.0 * log10(1.55)}] 1e-4] \
        [near [dict get $got rn_5g825_ohm] 13.0 1e-3] \
        [near [dict get $got gamma_opt_5g825] [expr {hypot([lindex $gamma 0], [lindex $gamma 1])}] 1e-4] \
        [near [dict get $got nfmin_5g725_db] [expr {10.0 * log10(1.50)}] 1e-4] \
        [near [dict get $got rn_5g925_ohm] 14.0 1e-3] \
        [expr {[dict get $got misfit_5g825_db] < 1e-6}]
} -result {1 1 1 1 1 1}

test script-2 {table against an rf bench that agrees} -body {
    set dir [file join $cases noise_known]
    set rows [measure::lines [makeFile [run [list -table $dir $dir tt]] noise_known.txt]]
    lassign [regexp -all -inline {\S+} [lindex $rows 2]] f nfmin rn magnitude angle
    list [llength $rows] $f [near $nfmin [expr {10.0 * log10(1.55)}] 1e-4] [near $rn 13.0 1e-3]
} -result {4 5.825 1 1}

test script-3 {an rf bench 0.05 dB apart is refused} -body {
    set dir [file join $cases noise_apart]
    run [list -table $dir $dir tt]
} -result refused

test script-4 {unusable run folders are refused} -body {
    lmap name {noise_three noise_real noise_garbled no_such_case} {
        run [list [file join $cases $name]]
    }
} -result {refused refused refused refused}

test touchstone-1 {noise block in Hz, dB, magnitude, degrees and Rn over 50 ohm} -body {
    set dir [file join $cases noise_known]
    set table [makeFile [run [list -table $dir $dir tt]] noise_table.txt]
    set lines [split [run [list -touchstone $table]] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 2]]
    set gamma [noise::gamma_opt $known]
    list [llength $lines] [string index [lindex $lines 0] 0] [lindex $fields 0] \
        [near [lindex $fields 1] [expr {10.0 * log10(1.55)}] 1e-4] \
        [near [lindex $fields 2] [expr {hypot([lindex $gamma 0], [lindex $gamma 1])}] 1e-4] \
        [near [lindex $fields 3] [expr {atan2([lindex $gamma 1], [lindex $gamma 0]) * 180.0 / $noise::pi}] 0.01] \
        [near [lindex $fields 4] [expr {13.0 / 50.0}] 1e-4]
} -result {4 ! 5.825000e+09 1 1 1 1}

cleanupTests
