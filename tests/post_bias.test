# ------------------------------------------------------------------------------
# post_bias.test  --  tests of the bias bench post script
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Figures as a dict, or the error text of a failed post script
proc post {name} {
    set script [file join $::scripts post_bias.tcl]
    if {[catch {exec [info nameofexecutable] $script [file join $::cases $name] 2>@1} output]} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test bias-working {first-order rise settles 80 ns * ln 20 after EN} -body {
    set figures [post bias_working]
    list [near [dict get $figures t_on_ns] 239.66 0.5] \
        [near [dict get $figures rb_kohm] 25.0 0.001] \
        [near [dict get $figures i_sense_ma] 0.45 0.001] \
        [near [dict get $figures i_vb_ma] 0.27 0.001] \
        [near [dict get $figures idle_ua] 0.05 1e-6]
} -result {1 1 1 1 1}

test bias-dead {a final current under half the design value gives the run length} -body {
    dict get [post bias_dead] t_on_ns
} -result 2100.00

# ------------------------------------------------------------------------------
# Failing inputs
# ------------------------------------------------------------------------------
test bias-rb-swapped {RB's current against its voltage fails} -body {
    post bias_rb_swapped
} -returnCodes error -match glob -result {*both must be positive*}

test bias-nan {a nan in the waveform fails} -body {
    post bias_nan
} -returnCodes error -match glob -result {*'nan' is not a number*}

test bias-no-rb {a missing DC result fails} -body {
    post bias_no_rb
} -returnCodes error -match glob -result {*bias_rb.txt is missing*}

test bias-no-idle {a run without the idle window fails} -body {
    post bias_no_idle
} -returnCodes error -match glob -result {*bias_idle.txt is missing*}

cleanupTests
