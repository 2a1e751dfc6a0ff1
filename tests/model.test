# ------------------------------------------------------------------------------
# model.test  --  tests of the model bench's fits and readers
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set scripts [file join $root scripts]
source [file join $scripts model_bench.tcl]

set pi [expr {acos(-1.0)}]
set band {5.725e9 5.75e9 5.775e9 5.8e9 5.825e9 5.85e9 5.875e9 5.9e9 5.925e9}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# K / (1 + j 2 Q (f - f0) / f0), turned by a constant phase
proc resonance {f f0 q peak phase} {
    set x [expr {2.0 * $q * ($f - $f0) / $f0}]
    set re [expr {$peak / (1.0 + $x * $x)}]
    set im [expr {-$peak * $x / (1.0 + $x * $x)}]
    list [expr {$re * cos($phase) - $im * sin($phase)}] [expr {$re * sin($phase) + $im * cos($phase)}]
}

proc samples {f0 q peak phase} {
    lmap f $::band { resonance $f $f0 $q $peak $phase }
}

# A start-up current: zero until delay after EN, then 1 - exp(-t / tau)
proc start_up {delay tau final} {
    set times {}
    set enable {}
    set current {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend enable [expr {$t >= 200e-9 ? 1.2 : 0.0}]
        set after [expr {$t - 200e-9 - $delay}]
        lappend current [expr {$after > 0 ? $final * (1.0 - exp(-$after / $tau)) : 0.0}]
    }
    list $times $enable $current
}

proc testbench_text {args} {
    set lines {}
    foreach name {gain band en_low wake im3_slope iip3 p1db noise} {
        lappend lines [expr {$name in $args ? "FAIL $name: off" : "PASS $name: ok"}]
    }
    lappend lines "s21_5g9_db = 13.5" "gain_db = 13.6" "iip3_dbm = -6.1" \
        "p1db_dbm = -15.7" "nf_db = 1.8" "wake_50_ns = 143.0"
    join $lines \n
}

# ------------------------------------------------------------------------------
# Resonance fit
# ------------------------------------------------------------------------------
test resonance-tank "a tank resonance inside the band is recovered" -body {
    lassign [model::resonance $band [samples 5.80e9 3.7 61.4 0.7]] f0 q peak
    list [near $f0 5.80e9 1e3] [near $q 3.7 1e-6] [near $peak 61.4 1e-6]
} -result {1 1 1}

test resonance-below "a broad input resonance below the band is recovered" -body {
    lassign [model::resonance $band [samples 5.25e9 1.2 0.0814 -2.1]] f0 q peak
    list [near $f0 5.25e9 1e3] [near $q 1.2 1e-6] [near $peak 0.0814 1e-9]
} -result {1 1 1}

test resonance-above "a resonance above the band is recovered" -body {
    lassign [model::resonance $band [samples 6.3e9 2.5 2.0 0.0] ] f0 q peak
    list [near $f0 6.3e9 1e3] [near $q 2.5 1e-6] [near $peak 2.0 1e-9]
} -result {1 1 1}

test resonance-order "the fit does not depend on the order of the samples" -body {
    set forward [model::resonance $band [samples 5.9e9 4.0 50.0 0.3]]
    set backward [model::resonance [lreverse $band] [lreverse [samples 5.9e9 4.0 50.0 0.3]]]
    expr {abs([lindex $forward 0] - [lindex $backward 0]) < 1.0 &&
          abs([lindex $forward 1] - [lindex $backward 1]) < 1e-9}
} -result 1

test resonance-magnitude "the fitted magnitude is the resonance's own" -body {
    set fit [model::resonance $band [samples 5.8e9 3.0 60.0 0.0]]
    list [near [model::magnitude $fit 5.8e9] 60.0 1e-6] \
         [near [model::magnitude $fit 5.9e9] [expr {60.0 / hypot(1.0, 6.0 * 0.1 / 5.8)}] 1e-6]
} -result {1 1}

test resonance-few "two samples are refused" -body {
    model::resonance {5.8e9 5.9e9} {{1 0} {1 0}}
} -returnCodes error -match glob -result "*at least three*"

test resonance-zero "a zero response is refused" -body {
    model::resonance {5.7e9 5.8e9 5.9e9} {{1 0} {0 0} {1 0}}
} -returnCodes error -match glob -result "*zero response*"

test resonance-flat "a flat response has no resonance" -body {
    model::resonance {5.7e9 5.8e9 5.9e9} {{1 0} {1 0} {1 0}}
} -returnCodes error -match glob -result "*flat*"

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
test wake-known "delay and time constant of a known rise" -body {
    lassign [start_up 90e-9 75e-9 4.7e-4] times enable current
    lassign [model::wake $times $enable $current 1.2 1.9e-6 2.0e-6] delay tau
    list [near $delay 90.0 1.0] [near $tau 75.0 1.0]
} -result {1 1}

test wake-slower "a slower rise gives a longer time constant, not a longer delay" -body {
    lassign [start_up 40e-9 150e-9 4.7e-4] times enable current
    lassign [model::wake $times $enable $current 1.2 1.9e-6 2.0e-6] delay tau
    list [near $delay 40.0 2.0] [near $tau 150.0 2.0]
} -result {1 1}

test wake-dead "a bias that never starts is refused" -body {
    lassign [start_up 90e-9 75e-9 0.0] times enable current
    model::wake $times $enable $current 1.2 1.9e-6 2.0e-6
} -returnCodes error -match glob -result "*never rises*"

# ------------------------------------------------------------------------------
# Testbench output and parameter file
# ------------------------------------------------------------------------------
test testbench-pass "every check passed" -body {
    set result [model::testbench_results [testbench_text]]
    list [dict get $result failed] [dict get $result figures s21_5g9_db]
} -result {{} 13.5}

test testbench-fail "a failed check is counted" -body {
    dict get [model::testbench_results [testbench_text noise wake]] failed
} -result {wake noise}

test testbench-missing "a missing check counts as failed" -body {
    set text [join [lsearch -all -inline -not [split [testbench_text] \n] "PASS iip3:*"] \n]
    dict get [model::testbench_results $text] failed
} -result iip3

test testbench-twice "a check printed twice counts as failed" -body {
    dict get [model::testbench_results "[testbench_text]\nPASS gain: again"] failed
} -result gain

test testbench-no-figure "a missing figure is refused" -body {
    set text [join [lsearch -all -inline -not [split [testbench_text] \n] "s21_5g9_db*"] \n]
    model::testbench_results $text
} -returnCodes error -match glob -result "*no s21_5g9_db*"

test testbench-garbled "a garbled figure is refused" -body {
    model::testbench_results [string map {"= 13.5" "= 13.5x"} [testbench_text]]
} -returnCodes error -match glob -result "*not a number*"

test parameters-nan "a parameter that is not a number is refused" -setup {
    set path [file join [temporaryDirectory] lna_rnm_params.svh]
} -body {
    model::write_parameters $path tt {GAIN_DB 13.6 Q_IN NaN}
} -returnCodes error -match glob -result "*Q_IN*" -cleanup {
    file delete $path
}

test parameters-written "parameters are written as localparam lines" -setup {
    set path [file join [temporaryDirectory] lna_rnm_params.svh]
} -body {
    model::write_parameters $path tt {GAIN_DB 13.6 NF_DB 1.77}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -all {localparam real (GAIN_DB|NF_DB) += [-0-9.e]+;} $text
} -result 2 -cleanup {
    file delete $path
}

# ------------------------------------------------------------------------------
# The model's testbench refuses a bad parameter file
# ------------------------------------------------------------------------------
set good {
    GAIN_DB 13.68  F_IN_HZ 5.25e9  Q_IN 1.21  F_TANK_HZ 5.80e9  Q_TANK 3.74
    IIP3_DBM -6.08  NF_DB 1.74  DELAY_NS 91.6  TAU_NS 74.5
}

proc parameter_folder {text} {
    set dir [makeDirectory model_parameters]
    set channel [open [file join $dir lna_rnm_params.svh] w]
    puts -nonewline $channel $text
    close $channel
    return $dir
}

test testbench-no-file "a missing parameter file fails" -setup {
    set dir [makeDirectory model_parameters]
} -body {
    model::testbench $dir
} -returnCodes error -match glob -result "iverilog failed*" -cleanup {
    removeDirectory model_parameters
}

test testbench-cut-file "a parameter file cut in the middle of a line fails" -setup {
    model::write_parameters [file join [makeDirectory model_parameters] full.svh] tt $good
    set channel [open [file join [temporaryDirectory] model_parameters full.svh] r]
    set text [read $channel]
    close $channel
    set dir [parameter_folder [string range $text 0 [expr {[string first Q_TANK $text] + 12}]]]
} -body {
    model::testbench $dir
} -returnCodes error -match glob -result "iverilog failed*" -cleanup {
    removeDirectory model_parameters
}

test testbench-out-of-range "a negative Q stops the model" -setup {
    set dir [makeDirectory model_parameters]
    model::write_parameters [file join $dir lna_rnm_params.svh] tt [dict replace $good Q_TANK -3.74]
} -body {
    model::testbench $dir
} -returnCodes error -match glob -result "*testbench failed*" -cleanup {
    removeDirectory model_parameters
}

# ------------------------------------------------------------------------------
# Run decks
# ------------------------------------------------------------------------------
test deck-cut "the second IIP3 level is cut, the top cell and the bench's pad found" -setup {
    set dir [makeDirectory model_deck]
} -body {
    set path [model::deck iip3.sp iip3 $dir /h.spice /c.spice {^alterparam}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -all {(?m)^tran } $text] [regexp -all {(?m)^\.endc} $text] \
         [regexp {(?m)^\.include /h.spice$} $text] \
         [regexp "(?m)^\\.include [file join $root circuit lna.spice]$" $text] \
         [regexp "(?m)^\\.include [file join $root benches pad.spice]$" $text]
} -result {1 1 1 1 1} -cleanup {
    removeDirectory model_deck
}

test deck-no-cut "a cut that is not found is refused" -setup {
    set dir [makeDirectory model_deck]
} -body {
    model::deck bias.sp bias $dir /h.spice /c.spice {^alterparam}
} -returnCodes error -match glob -result "*no line*" -cleanup {
    removeDirectory model_deck
}

test log-errors "an ngspice error line is found, a warning is not" -body {
    model::log_errors "Warning: redefinition of .subckt ind_q10, ignored\nError: no such vector v(x)\ndone"
} -result {{Error: no such vector v(x)}}

cleanupTests
