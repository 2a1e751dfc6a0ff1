# ------------------------------------------------------------------------------
# plots.test  --  tests of the stability and wake-up plot tables
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts stability_curve.tcl]
source [file join $scripts wake_envelope.tcl]

set pi [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A wrdata table of S-parameters, one row of four complex values per frequency
proc sp_file {name rows} {
    set lines [list "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"]
    foreach row $rows {
        lappend lines [join [concat {*}$row]]
    }
    makeFile [join $lines \n] $name
}

# Unevenly spaced samples, dc plus a carrier of envelope amplitude(t)
proc carrier {start stop step dc amplitude} {
    set times {}
    set values {}
    set t $start
    set k 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [expr {$dc + [apply $amplitude $t] * sin(2.0 * $::pi * 5.825e9 * $t + 0.7)}]
        set t [expr {$t + $step * (0.6 + 0.8 * (($k * 7) % 5) / 4.0)}]
        incr k
    }
    list $times $values
}

# Run folder of the wake_plot deck: EN edge at t_en, supply current and output
# envelope rising with time constant tau after it, 10 ps samples
proc wake_folder {name t_en t_stop tau} {
    set dir [makeDirectory $name]
    set channel [open [file join $dir wake_plot_info.txt] w]
    puts $channel "1.2 -30 [expr {$t_en * 1e9}] [expr {$t_stop * 1e9}]"
    close $channel

    set channel [open [file join $dir wake_plot.dat] w]
    puts $channel "time v(en) i_supply v(rfout)"
    for {set k 0} {$k * 10e-12 <= $t_stop} {incr k} {
        set t [expr {$k * 10e-12}]
        set en [expr {1.2 * min(1.0, max(0.0, ($t - $t_en) / 1e-9))}]
        set rise [expr {$t > $t_en ? 1.0 - exp(-($t - $t_en) / $tau) : 0.0}]
        set output [expr {0.05 * $rise * sin(2.0 * $::pi * 5.825e9 * $t)}]
        puts $channel [format "%.6e %.6e %.6e %.6e" $t $en [expr {7.5e-3 * $rise}] $output]
    }
    close $channel
    return $dir
}

# Figures of wake_envelope.tcl on a folder, or the word refused
proc envelope_figures {dir} {
    set status [catch {
        exec [info nameofexecutable] [file join $::scripts wake_envelope.tcl] $dir
    } output]
    if {$status} {
        if {[regexp -line {^\w+ = } $output] || ![regexp {^wake_envelope: \S} $output]} {
            return "failed without its message: $output"
        }
        return refused
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    return $result
}

set soft {{0.5 0} {2.5 0} {0 0.1} {0 0.4}}
set wide {{0.8 0} {1 0} {0.01 0} {0.8 0}}
set loose {{0.5 0} {2.5 0} {0 0.4} {0 0.4}}

# ------------------------------------------------------------------------------
# Stability curve
# ------------------------------------------------------------------------------
test curve-known {K, |delta|, mu and mu' of two matrices worked by hand, least K found} -body {
    set path [sp_file sp_known.dat [list [list 1e9 {*}$wide] [list 5e9 {*}$soft]]]
    set rows [stability::curve $path]
    lassign [lindex $rows 0] f1 k1 d1 mu1 mus1
    lassign [lindex $rows 1] f2 k2 d2 mu2 mus2
    list [near $k1 5.845 1e-9] [near $d1 0.63 1e-9] [near $k2 1.185 1e-9] [near $d2 0.05 1e-9] \
        [near $mu1 [expr {0.36 / 0.306}] 1e-9] [near $mus1 [expr {0.36 / 0.306}] 1e-9] \
        [near $mu2 [expr {0.75 / 0.675}] 1e-9] [near $mus2 [expr {0.84 / 0.77}] 1e-9] \
        [lindex [stability::least $rows] 0]
} -result {1 1 1 1 1 1 1 1 5e9}

test curve-least {least of each column in either order} -body {
    set rows {{1e9 2.0 0.1 1.5 1.2} {2e9 1.5 0.2 1.8 1.1} {3e9 1.8 0.3 1.2 1.3}}
    list [lindex [stability::least $rows 1] 0] [lindex [stability::least $rows 3] 0] \
        [lindex [stability::least $rows 4] 0] [lindex [stability::least [lreverse $rows] 3] 0]
} -result {2e9 3e9 2e9 3e9}

test curve-table {the table holds the least K and mu, overall and up to 20 GHz} -body {
    set path [sp_file sp_table.dat [list [list 1e9 {*}$wide] [list 5e9 {*}$soft] \
        [list 40e9 {*}$loose]]]
    set target [makeFile {} stability_table.dat]
    set summaries [stability::write [stability::curve $path] $path $target]
    set data [measure::lines $target]
    list {*}$summaries [llength $data] [lindex $data 1]
} -result [list \
    {# least K 0.615 at 40 GHz, least mu 0.4167 at 40 GHz, least mu' 0.4615 at 40 GHz, largest |delta| 0.8} \
    {# up to 20 GHz: least K 1.185 at 5 GHz, least mu 1.111 at 5 GHz, least mu' 1.091 at 5 GHz} \
    3 {5              1.185        0.05         1.11111      1.09091}]

test curve-missing {a missing S-parameter table fails} -body {
    stability::curve [file join [temporaryDirectory] no_such_sp.dat]
} -returnCodes error -match glob -result {*is missing}

test curve-garbled {a garbled S-parameter value fails} -body {
    set path [sp_file sp_garbled.dat [list [list 1e9 {*}$wide] [list 5e9 0.5 0 2.5 0 0 x1 0 0.4]]]
    stability::curve $path
} -returnCodes error -match glob -result {*is not a number*}

test curve-script-missing {the script exits non-zero on a missing run folder} -body {
    set target [file join [temporaryDirectory] stability_none.dat]
    list [catch {exec [info nameofexecutable] [file join $scripts stability_curve.tcl] \
        [file join [temporaryDirectory] no_such_run] $target} message] [file exists $target]
} -result {1 0}

# ------------------------------------------------------------------------------
# Envelope per carrier period
# ------------------------------------------------------------------------------
test periods-steady {mean and peak amplitude of a steady carrier on uneven steps} -body {
    lassign [carrier 0.0 20e-9 3e-12 0.2 {t { expr {0.05} }}] times values
    set rows [wake::periods $times $values 5.825e9]
    set worst 0.0
    foreach row $rows {
        lassign $row centre mean amplitude
        set worst [expr {max($worst, abs($mean - 0.2), abs($amplitude - 0.05))}]
    }
    list [llength $rows] [expr {$worst < 1e-4}]
} -result {116 1}

test periods-centres {period centres fall half a period after each edge} -body {
    lassign [carrier 0.0 2e-9 3e-12 0.0 {t { expr {0.05} }}] times values
    set rows [wake::periods $times $values 5.825e9]
    list [near [lindex $rows 0 0] [expr {0.5 / 5.825e9}] 1e-15] \
        [near [lindex $rows 10 0] [expr {10.5 / 5.825e9}] 1e-15]
} -result {1 1}

test periods-rise {an envelope rising through half its value at 15 ns} -body {
    lassign [carrier 0.0 40e-9 3e-12 0.0 {t { expr {0.1 * min(1.0, max(0.0, ($t - 10e-9) / 10e-9))} }}] times values
    set rows [wake::periods $times $values 5.825e9]
    set final [wake::final $rows 2 10e-9 envelope]
    list [near $final 0.1 1e-4] \
        [near [wake::reaches $rows 2 $final 0.5 5e-9] 10e-9 0.1e-9] \
        [near [wake::reaches $rows 2 $final 0.9 5e-9] 14e-9 0.1e-9]
} -result {1 1 1}

test periods-unsettled {an envelope still rising at the end fails} -body {
    lassign [carrier 0.0 40e-9 3e-12 0.0 {t { expr {0.1 * $t / 40e-9} }}] times values
    wake::final [wake::periods $times $values 5.825e9] 2 10e-9 envelope
} -returnCodes error -match glob -result {envelope is not settled*}

test periods-short {a waveform shorter than one period fails} -body {
    wake::periods {0 1e-11 2e-11} {0 1 0} 5.825e9
} -returnCodes error -match glob -result {*shorter than one period}

test periods-lengths {times and values of different lengths fail} -body {
    wake::periods {0 1e-9 2e-9} {0 1} 5.825e9
} -returnCodes error -match glob -result {*as many values as times*}

# ------------------------------------------------------------------------------
# wake_envelope.tcl on a run folder
# ------------------------------------------------------------------------------
test envelope-known {start-up times, gain and current of a known run} -body {
    set figures [envelope_figures [wake_folder wake_known 20e-9 240e-9 15e-9]]
    set tau 15.0
    list [near [dict get $figures t_en_ns] 20.5 0.01] \
        [near [dict get $figures t_half_ns] [expr {$tau * log(2.0) - 0.5}] 0.2] \
        [near [dict get $figures t_90_ns] [expr {$tau * log(10.0) - 0.5}] 0.2] \
        [near [dict get $figures t_settle_ns] [expr {$tau * log(20.0) - 0.5}] 0.2] \
        [near [dict get $figures envelope_mv] 50.0 0.1] \
        [near [dict get $figures gain_db] 13.98 0.02] \
        [near [dict get $figures i_final_ma] 7.5 0.01] \
        [file exists [file join [temporaryDirectory] wake_known wake_envelope.dat]]
} -cleanup {
    removeDirectory wake_known
} -result {1 1 1 1 1 1 1 1}

test envelope-garbled {a garbled waveform value fails without figures} -body {
    set dir [wake_folder wake_garbled 20e-9 240e-9 15e-9]
    set path [file join $dir wake_plot.dat]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    lset lines 500 [string map {e- x-} [lindex $lines 500]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    envelope_figures $dir
} -cleanup {
    removeDirectory wake_garbled
} -result refused

test envelope-no-info {a run folder without its info file fails} -body {
    set dir [wake_folder wake_no_info 20e-9 240e-9 15e-9]
    file delete [file join $dir wake_plot_info.txt]
    envelope_figures $dir
} -cleanup {
    removeDirectory wake_no_info
} -result refused

test envelope-short-run {a run too short for the final window fails} -body {
    envelope_figures [wake_folder wake_short 20e-9 150e-9 15e-9]
} -cleanup {
    removeDirectory wake_short
} -result refused

cleanupTests
