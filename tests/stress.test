# ------------------------------------------------------------------------------
# stress.test  --  tests of the stress post script and its peak finder
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases]
set script  [file join $scripts post_stress.tcl]
source $script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The script writes its table into the run folder, so it runs on a copy
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress_test.[pid]]

proc copy_case {name} {
    set scratch [file join $::scratch_root $name]
    file mkdir $::scratch_root
    file delete -force $scratch
    if {[file isdirectory [file join $::cases $name]]} {
        file copy [file join $::cases $name] $scratch
    } else {
        file mkdir $scratch
    }
    return $scratch
}

proc run_post {name netlist} {
    set netlists [file join $::cases $netlist]
    set folder [copy_case $name]
    set failed [catch {
        exec [info nameofexecutable] $::script $folder $netlists [file join $netlists lna.spice]
    } output options]
    file delete -force $folder
    return -options $options $output
}

proc figures {name {netlist stress_netlist}} {
    if {[catch {run_post $name $netlist} output]} {
        error "post_stress.tcl failed on $name: $output"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "post_stress.tcl printed '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# A refused input exits non-zero with a message and prints no figure
proc refused {name {netlist stress_netlist}} {
    set status [catch {run_post $name $netlist} message options]
    if {!$status} {
        return "accepted: $message"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return "no exit status: $message"
    }
    if {[regexp -line {^\w+ = } $message]} {
        return "figure printed: $message"
    }
    if {![regexp {^post_stress: \S} $message]} {
        return "no message: $message"
    }
    return refused
}

# ------------------------------------------------------------------------------
# Peak finder
# ------------------------------------------------------------------------------
test peak-1 {largest magnitude of a difference, trough larger than crest} -body {
    set waves [dict create time {0 1 2 3 4} v(a) {1.0 1.5 1.0 0.2 1.0} v(b) {0.5 0.5 0.5 1.9 0.5}]
    list [stress::peak $waves v(a) v(b) 0 4 case] [stress::peak $waves v(b) v(a) 0 4 case] \
        [stress::peak $waves v(a) v(b) 0 2 case]
} -result {1.7 1.7 1.0}

test peak-2 {a window outside the run is refused} -body {
    set waves [dict create time {0 1 2} v(a) {0 1 0} v(b) {0 0 0}]
    stress::peak $waves v(a) v(b) 1 5 case
} -returnCodes error -match glob -result {*outside the run}

test peak-3 {safe level stops at the first level over a rating} -body {
    list [stress::safe_level {-30 -20 -10 0} {{a 1.2 2.0} {a 1.5 2.0} {a 1.7 2.0} {a 1.5 2.0}}] \
        [stress::safe_level {-30 -20} {{a 1.7 2.0} {a 1.2 2.0}}] \
        [stress::safe_level {-30 -20} {{a 1.2 2.0} {a 1.2 13.0}}]
} -result {-20 {} -30}

test peak-4 {worst rated pair and junction, devices in both orders} -body {
    set first [dict create m1 {gs 1.2 gd 1.5 db 3.0} m2 {gs 1.4 ds 1.1 sb 4.0}]
    set second [dict create m2 {gs 1.4 ds 1.1 sb 4.0} m1 {gs 1.2 gd 1.5 db 3.0}]
    set third [dict create m1 {gs 1.2 gd 1.3 db 5.0} m2 {gs 1.4 ds 1.1 sb 4.0}]
    list [stress::worst $first] [stress::worst $second] [stress::worst $third]
} -result {{{m1 gd} 1.5 4.0} {{m1 gd} 1.5 4.0} {{m2 gs} 1.4 5.0}}

test peak-5 {span of a window, ends on and between samples} -body {
    set times {0 1 2 3 4 5}
    list [stress::span $times 1 3] [stress::span $times 1.5 3.5] [stress::span $times 0 5]
} -result {{1 3} {2 3} {0 5}}

# ------------------------------------------------------------------------------
# Post script on waveforms of known peaks
# ------------------------------------------------------------------------------
test stress-1 {known peaks: |VGD| of M2 is 1.3 A, |VGD| of the clamp 2.6 V} -body {
    set got [figures stress_known]
    list [dict get $got pin_safe_dbm] \
        [near [dict get $got cascode_m2_vgd] 2.34 0.005] \
        [near [dict get $got cascode_m2_vds] 1.16 0.005] \
        [near [dict get $got step5_pair_v] 1.69 0.005] \
        [near [dict get $got step4_pair_v] 1.30 0.005] \
        [near [dict get $got en_low_max_v] 2.60 0.005] \
        [near [dict get $got bias_mc_vgd_low] 2.60 0.005] \
        [dict get $got hold_ns] [dict get $got low_ns] [dict get $got en_low_dbm]
} -result {-10 1 1 1 1 1 1 4.0 2.0 0}

test stress-5 {currents at rest and at the top level, and M1's gate drift} -body {
    set got [figures stress_known]
    list [near [dict get $got i_rest_ma] 5.0 0.02] [near [dict get $got i_top_ma] 9.0 0.005] \
        [near [dict get $got gate_drift_mv] 40.0 0.5]
} -result {1 1 1}

test stress-2 {drain and source given in the other order} -body {
    set normal [figures stress_known]
    set swapped [figures stress_known stress_netlist_swapped]
    list [dict get $swapped pin_safe_dbm] \
        [expr {[dict get $swapped cascode_m2_vgs] == [dict get $normal cascode_m2_vgd]}] \
        [expr {[dict get $swapped cascode_m2_vgd] == [dict get $normal cascode_m2_vgs]}] \
        [expr {[dict get $swapped cascode_m2_vds] == [dict get $normal cascode_m2_vds]}] \
        [expr {[dict get $swapped step7_pair_v] == [dict get $normal step7_pair_v]}]
} -result {-10 1 1 1 1}

test stress-4 {a leaf two levels down: the clamp in lna_output under lna_tank} -body {
    set got [figures stress_known]
    list [near [dict get $got output_mcl_vgs] 2.34 0.005] [dict get $got output_mcl_vgd] \
        [near [dict get $got output_mcl_vgs_low] 0.0 0.005]
} -result {1 0.000 1}

test stress-6 {one run made: only its own figures} -body {
    set high [figures stress_high_only]
    set low [figures stress_low_only]
    list [dict exists $high pin_safe_dbm] [dict exists $high en_low_max_v] \
        [llength [lsearch -all -regexp [dict keys $high] {_low$}]] \
        [dict exists $low pin_safe_dbm] [dict exists $low i_rest_ma] \
        [near [dict get $low en_low_max_v] 2.60 0.005] [dict get $low en_low_dbm] \
        [llength [lsearch -all -regexp [dict keys $low] {^step}]]
} -result {1 0 0 0 0 1 10 0}

test stress-3 {missing, garbled and inconsistent inputs are refused} -body {
    list [refused stress_no_low] [refused stress_no_high] [refused stress_stale_low] \
        [refused stress_no_run] [refused stress_bad_flag] [refused stress_garbled] \
        [refused stress_missing_net] [refused stress_flat_levels] [refused stress_no_times] \
        [refused stress_short_hold] [refused stress_short_low] [refused stress_bias_off] \
        [refused no_such_case] [refused stress_known no_such_netlist]
} -result {refused refused refused refused refused refused refused refused refused refused refused refused refused refused}

file delete -force $scratch_root
cleanupTests
