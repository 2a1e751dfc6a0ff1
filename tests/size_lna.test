# ------------------------------------------------------------------------------
# size_lna.test  --  tests of the LNA sizing script
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts size_lna.tcl]
set typed  [file join $here cases size_ft_typed.txt]
source $script

set pi     [expr {acos(-1.0)}]
set omega0 [expr {2.0 * $pi * 5.825e9}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cinv {a} {
    lassign $a re im
    set magnitude [expr {$re ** 2 + $im ** 2}]
    list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]
}

proc parallel {a b} { cinv [cadd [cinv $a] [cinv $b]] }

proc capacitor {omega capacitance} { list 0.0 [expr {-1.0 / ($omega * $capacitance)}] }

proc inductor {omega inductance q} {
    list [expr {$omega * $inductance / $q}] [expr {$omega * $inductance}]
}

proc sizes_of {params} {
    set result [dict create]
    foreach {name value} [size_lna::size_all $params] { dict set result $name $value }
    return $result
}

proc typed_params {args} {
    dict merge $size_lna::defaults [dict create ft_log $::typed] [dict create {*}$args]
}

# impedances of the tank at f0: at the drain with the load, and at RFOUT
proc tank_impedances {omega ld q cdrain c1 c2 rload} {
    set coil      [inductor $omega $ld $q]
    set drain     [parallel $coil [capacitor $omega $cdrain]]
    set load_side [parallel [list $rload 0.0] [capacitor $omega $c2]]
    set at_drain  [parallel $drain [cadd [capacitor $omega $c1] $load_side]]
    set at_output [parallel [cadd $drain [capacitor $omega $c1]] [capacitor $omega $c2]]
    set unloaded  [expr {1.0 / [lindex [cinv $coil] 0]}]
    list $at_drain $at_output $unloaded
}

proc run_sizing {args} {
    set errors [makeFile {} size_stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    removeFile size_stderr.txt
    list $code $message
}

proc typed_log_with {old new} {
    set channel [open $::typed r]
    set text [read $channel]
    close $channel
    makeFile [string map [list $old $new] $text] size_garbled.txt
}

# ------------------------------------------------------------------------------
# Published hand values
# ------------------------------------------------------------------------------

set paper [size_lna::published]

test published-ls {Ls is 1 nH at omega_T of 50 Grad/s} {
    near [dict get $paper ls] 1e-9 0.03
} 1

test published-ql {optimal QL is 2.67} {
    near [dict get $paper ql] 2.67 0.03
} 1

test published-lg {Lg is 2.6 nH} {
    near [dict get $paper lg] 2.6e-9 0.03
} 1

test published-cgs {Cgs is 0.205 pF} {
    near [dict get $paper cgs] 0.205e-12 0.03
} 1

# ------------------------------------------------------------------------------
# SG13G2 chain on the typed log
# ------------------------------------------------------------------------------

set sizes [sizes_of [typed_params]]

test chain-count {M1 count, current and gate resistance from the typed log} {
    list [dict get $sizes n_m1] \
        [near [dict get $sizes id_ma] 6.75 0.001] \
        [near [dict get $sizes rg_ohm] [expr {60.0 / 18}] 0.001] \
        [near [dict get $sizes cgs_pf] 0.20404 0.002]
} {18 1 1 1}

test chain-ft {omega_T of the array counts the extra gate capacitance} {
    near [dict get $sizes ft_eff_ghz] [expr {18 * 2.5e-3 / (18 * 9e-15 + 40e-15) / (2 * $pi) * 1e-9}] 0.01
} 1

test chain-real {Re Zin is omega_T Ls plus the series losses, 50 ohm} {
    set omega_t [expr {2 * $pi * [dict get $sizes ft_eff_ghz] * 1e9}]
    set ls [expr {[dict get $sizes ls_nh] * 1e-9}]
    set lg [expr {[dict get $sizes lg_nh] * 1e-9}]
    set losses [expr {$omega0 * ($lg + $ls) / 10.0 + [dict get $sizes rg_ohm]}]
    near [expr {$omega_t * $ls + $losses}] 50.0 0.01
} 1

test chain-resonance {Lg and Ls resonate the array and Cin at f0} {
    set ltotal [expr {([dict get $sizes lg_nh] + [dict get $sizes ls_nh]) * 1e-9}]
    set ctotal [expr {18 * 9e-15 + 40e-15}]
    set reactance [expr {$omega0 * $ltotal - 1.0 / ($omega0 * $ctotal) - 1.0 / ($omega0 * 2.5e-12)}]
    expr {abs($reactance) < 0.01 * $omega0 * $ltotal}
} 1

test chain-count-given {a given count replaces the rounded one} {
    set given [sizes_of [typed_params n_m1 20]]
    list [dict get $given n_m1] [near [dict get $given id_ma] 7.5 0.001] \
        [near [dict get $given rezin_ohm] 50.0 0.001]
} {20 1 1}

# ------------------------------------------------------------------------------
# Tank and tapped output
# ------------------------------------------------------------------------------

test tank-default {the tap loads the drain with the tank loss and matches RFOUT} {
    set cdrain [expr {18 * 5.5e-15 + 30e-15}]
    lassign [tank_impedances $omega0 1e-9 10.0 $cdrain \
                 [expr {[dict get $sizes c1_pf] * 1e-12}] [expr {[dict get $sizes c2_pf] * 1e-12}] 50.0] \
        at_drain at_output unloaded
    list [near [lindex $at_drain 0] [expr {$unloaded / 2}] 0.01] \
        [expr {abs([lindex $at_drain 1]) < 0.01 * $unloaded / 2}] \
        [near [lindex $at_output 0] 50.0 0.01] \
        [expr {abs([lindex $at_output 1]) < 0.5}] \
        [near [dict get $sizes cdrain_pf] [expr {$cdrain * 1e12}] 0.001]
} {1 1 1 1 1}

test tank-other {the tap solve holds for a larger Ld and another load} {
    set params [dict merge $size_lna::defaults {ld_nh 1.5 rload_ohm 75.0}]
    set tank [size_lna::size_tank $params $omega0 16 5e-15]
    set cdrain [expr {16 * 5e-15 + 30e-15}]
    lassign [tank_impedances $omega0 1.5e-9 10.0 $cdrain [dict get $tank c1] [dict get $tank c2] 75.0] \
        at_drain at_output unloaded
    list [near [lindex $at_drain 0] [expr {$unloaded / 2}] 0.01] \
        [near [lindex $at_output 0] 75.0 0.01] \
        [expr {abs([lindex $at_output 1]) < 0.75}]
} {1 1 1}

test tank-full {a drain capacitance larger than the tank is refused} -body {
    size_lna::size_tank [dict merge $size_lna::defaults {cwire_ff 800}] $omega0 18 5.5e-15
} -returnCodes error -match glob -result {the drain capacitance*fills the whole tank*}

# ------------------------------------------------------------------------------
# Script as a command
# ------------------------------------------------------------------------------

test run-typed {the script prints every size for the schematics} {
    set output [exec [info nameofexecutable] $script -ft_log $typed]
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+= (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        }
    }
    set missing {}
    foreach name {ls_nh lg_nh cin_pf n_m1 cgs_pf id_ma rg_ohm ld_nh c1_pf c2_pf} {
        if {$name ni $names} { lappend missing $name }
    }
    set missing
} {}

test bad-missing-log {a missing log stops the script} {
    run_sizing -ft_log [file join $here cases no_such_log.txt]
} [list 1 "size_lna: ft log not found: [file join $here cases no_such_log.txt]"]

test bad-no-log-option {the log must be given} -body {
    run_sizing -ld_nh 1.0
} -match glob -result {1 {size_lna: no ft log given*}}

test bad-no-ft {a log without ft_ghz stops the script} -body {
    run_sizing -ft_log [typed_log_with "ft_ghz = 44.2097" ""]
} -cleanup {
    removeFile size_garbled.txt
} -match glob -result {1 {size_lna: ft_ghz is missing from *}}

test bad-text-figure {a non-numeric figure stops the script} -body {
    run_sizing -ft_log [typed_log_with "cgg_ff = 9.0" "cgg_ff = nine"]
} -cleanup {
    removeFile size_garbled.txt
} -match glob -result {1 {size_lna: cgg_ff in * is not a number: "nine"}}

test bad-empty-figure {an empty figure from a failed measure stops the script} -body {
    run_sizing -ft_log [typed_log_with "vgs_v = 0.74" "vgs_v = "]
} -cleanup {
    removeFile size_garbled.txt
} -match glob -result {1 {size_lna: vgs_v in * is not a number: ""}}

test bad-negative-figure {a negative figure stops the script} -body {
    run_sizing -ft_log [typed_log_with "rg_ohm = 60.0" "rg_ohm = -60.0"]
} -cleanup {
    removeFile size_garbled.txt
} -match glob -result {1 {size_lna: rg_ohm in * must be positive: -60.0}}

test bad-stale-ft {an fT that disagrees with gm and Cgg stops the script} -body {
    run_sizing -ft_log [typed_log_with "ft_ghz = 44.2097" "ft_ghz = 88.42"]
} -cleanup {
    removeFile size_garbled.txt
} -match glob -result {1 {size_lna: ft_ghz = 88.42 in * disagrees with gm / (2 pi cgg)*}}

test bad-twice {a figure printed twice stops the script} -body {
    run_sizing -ft_log [typed_log_with "gm_ms = 2.5" "gm_ms = 2.5\ngm_ms = 2.6"]
} -cleanup {
    removeFile size_garbled.txt
} -match glob -result {1 {size_lna: gm_ms appears twice in *}}

test bad-unknown-option {an unknown option stops the script} -body {
    run_sizing -ft_log $typed -lg_nh 2.0
} -match glob -result {1 {size_lna: unknown option -lg_nh *}}

test bad-text-option {a non-numeric option stops the script} {
    run_sizing -ft_log $typed -ld_nh one
} {1 {size_lna: ld_nh is not a number: "one"}}

test bad-negative-option {a negative option stops the script} {
    run_sizing -ft_log $typed -cin_pf -2.5
} {1 {size_lna: cin_pf must be positive: -2.5}}

test bad-option-value {an option without a value stops the script} {
    run_sizing -ft_log $typed -cwire_ff
} {1 {size_lna: option -cwire_ff has no value}}

test pad-c2 {the RFOUT pad is taken out of C2} -body {
    set omega0 [expr {2.0 * acos(-1.0) * 5.825e9}]
    set bare [size_lna::size_tank $size_lna::defaults $omega0 18 5.5e-15]
    set padded [size_lna::size_tank [dict merge $size_lna::defaults {cpad_ff 60}] $omega0 18 5.5e-15]
    list [expr {abs([dict get $bare c2cmim] - [dict get $bare c2]) < 1e-20}] \
        [expr {abs([dict get $padded c2] - [dict get $padded c2cmim] - 60e-15) < 1e-19}]
} -result {1 1}

test bad-pad {a pad larger than C2 stops the script} -body {
    run_sizing -ft_log $typed -cpad_ff 5000
} -match glob -result {1 {size_lna: the RFOUT pad (5000 fF) is larger than C2 *}}

test bad-count {a count that is not whole stops the script} {
    run_sizing -ft_log $typed -n_m1 18.5
} {1 {size_lna: n_m1 must be a positive whole count: "18.5"}}

cleanupTests
