# ------------------------------------------------------------------------------
# measure.test  --  tests of the bench post scripts and their formulas
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases]
source [file join $scripts measure.tcl]

set pi [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Figures of a post script on one case, as a dict
proc figures {script case} {
    if {[catch {
        exec [info nameofexecutable] [file join $::scripts $script] [file join $::cases $case]
    } output]} {
        error "$script failed on $case: $output"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$script printed '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# A refused input exits non-zero with a message and prints no figure
proc refused {script arguments} {
    set status [catch {
        exec [info nameofexecutable] [file join $::scripts $script] {*}$arguments
    } message options]
    if {!$status} {
        return "accepted: $message"
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code ne "CHILDSTATUS"} {
        return "no exit status: $message"
    }
    if {[regexp -line {^\w+ = } $message]} {
        return "figure printed: $message"
    }
    if {![regexp {^post_\w+: \S} $message]} {
        return "no message: $message"
    }
    return refused
}

proc folder {name} {
    file join $::cases $name
}

# Complex transfer of Rf into the series trap Lt, Ct
proc trap {frequency capacitance} {
    set omega [expr {2.0 * $::pi * $frequency}]
    set reactance [expr {$omega * 5e-9 - 1.0 / ($omega * $capacitance)}]
    expr {abs($reactance) / hypot(50.0, $reactance)}
}

# Expected two-tone figures of y = 4 x - 10 x^3 behind the trap, per product.
# The tones are x = X cos, with X half the open-circuit amplitude.
proc cubic_two_tone {pin capacitance} {
    set x [expr {[measure::source_amplitude $pin] / 2.0}]
    set fundamental [expr {4.0 * $x - 2.25 * 10.0 * $x ** 3}]
    set product [expr {0.75 * 10.0 * $x ** 3}]
    set result [dict create]
    foreach {name f1 f3} {lower 5.775e9 5.675e9 upper 5.875e9 5.975e9} {
        set h1 [expr {$capacitance == 0 ? 1.0 : [trap $f1 $capacitance]}]
        set h3 [expr {$capacitance == 0 ? 1.0 : [trap $f3 $capacitance]}]
        set p1 [measure::tone_dbm [expr {$fundamental * $h1}]]
        set p3 [measure::tone_dbm [expr {$product * $h3}]]
        dict set result $name [dict create p1 $p1 p3 $p3 iip3 [measure::iip3 $pin $p1 $p3]]
    }
    return $result
}

set kt0_50 [expr {4.0 * $measure::boltzmann * 290.0 * 50.0}]
set soft {{0.5 0} {2.5 0} {0 0.1} {0 0.4}}
set wide {{0.8 0} {1 0} {0.01 0} {0.8 0}}

# ------------------------------------------------------------------------------
# Formulas
# ------------------------------------------------------------------------------
test nf-1 {inoise of sqrt(4 k T0 50) gives F = 2} -body {
    set inoise [expr {sqrt($kt0_50)}]
    list [near [measure::noise_factor $inoise] 2.0 1e-12] \
        [near [measure::noise_figure $inoise] 3.0103 1e-4]
} -result {1 1}

test nf-2 {noise factor is quadratic in inoise} -body {
    list [near [measure::noise_factor 0.0] 1.0 1e-12] \
        [near [measure::noise_factor [expr {2.0 * sqrt($kt0_50)}]] 5.0 1e-12]
} -result {1 1}

test k-1 {K and |D| of the soft matrix worked by hand} -body {
    list [near [measure::rollett_k {*}$soft] 1.185 1e-9] \
        [near [measure::cabs [measure::delta {*}$soft]] 0.05 1e-9]
} -result {1 1}

test k-2 {K and |D| of the wide matrix worked by hand} -body {
    list [near [measure::rollett_k {*}$wide] 5.845 1e-9] \
        [near [measure::cabs [measure::delta {*}$wide]] 0.63 1e-9]
} -result {1 1}

test k-3 {K is refused where S12 S21 is zero} -body {
    measure::rollett_k {0.5 0} {2 0} {0 0} {0.5 0}
} -returnCodes error -match glob -result {*undefined*}

test mu-1 {mu and mu' of the soft matrix worked by hand} -body {
    list [near [measure::mu_load {*}$soft] [expr {0.75 / 0.675}] 1e-12] \
        [near [measure::mu_source {*}$soft] [expr {0.84 / 0.77}] 1e-12]
} -result {1 1}

test mu-2 {complex S11 needs its conjugate in mu, real S22 in mu'} -body {
    set skew {{0 0.5} {2 0} {0.1 0} {0.4 0}}
    list [near [measure::mu_load {*}$skew] [expr {0.75 / (sqrt(0.1) + 0.2)}] 1e-12] \
        [near [measure::mu_source {*}$skew] [expr {0.84 / (sqrt(0.1828) + 0.2)}] 1e-12]
} -result {1 1}

test mu-3 {a two-port with K below 1 has mu below 1} -body {
    set loose {{0.5 0} {2.5 0} {0 0.4} {0 0.4}}
    list [near [measure::rollett_k {*}$loose] 0.615 1e-12] \
        [near [measure::mu_load {*}$loose] [expr {0.75 / 1.8}] 1e-12]
} -result {1 1}

test mu-4 {garbled S-parameters are refused} -body {
    list [catch {measure::mu_load {0.5 0} {2.5 x} {0 0.1} {0 0.4}} first] \
        [catch {measure::mu_source {0.5 0} {2.5 0} {0 0.1 0} {0 0.4}} second] \
        [string match {*real and an imaginary part*} $first] \
        [string match {*real and an imaginary part*} $second]
} -result {1 1 1 1}

test power-1 {tone power into 50 ohm and the available source amplitude} -body {
    list [near [measure::tone_dbm 1.0] 10.0 1e-9] \
        [near [measure::source_amplitude 0.0] [expr {sqrt(0.4)}] 1e-12] \
        [near [measure::tone_dbm [expr {[measure::source_amplitude -30.0] / 2.0}]] -30.0 1e-9]
} -result {1 1 1}

test iip3-1 {IIP3 is Pin plus half the distance of P1 over P3} -body {
    measure::iip3 -35.0 -10.0 -80.0
} -result 0.0

test pass-1 {gain and noise pass at both limits and fail past either} -body {
    list [measure::gain_nf_pass 11.0 4.0] [measure::gain_nf_pass 10.99 3.0] \
        [measure::gain_nf_pass 12.0 4.01]
} -result {1 0 0}

test band-1 {band keeps both edges and nothing outside} -body {
    measure::band {5.7e9 5.725e9 5.8e9 5.925e9 5.95e9} 5.725e9 5.925e9
} -result {1 2 3}

test band-2 {an empty band is refused} -body {
    measure::band {2.4e9 2.5e9} 5.725e9 5.925e9 noise
} -returnCodes error -result {noise has no point from 5.725e+09 to 5.925e+09 Hz}

test nearest-1 {nearest point to 5.9 GHz} -body {
    list [measure::nearest {5.875e9 5.89e9 5.925e9} 5.9e9] \
        [measure::nearest {5.875e9 5.925e9 5.93e9} 5.9e9]
} -result {1 0}

test number-1 {only finite decimal numbers are read} -body {
    set read {}
    foreach text {-0.00000000e+00 2.5e+07 .5 0x10 nan Inf 1e400 1.5V {}} {
        lappend read [expr {![catch {measure::number $text test}]}]
    }
    set read
} -result {1 1 1 0 0 0 0 0 0}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
test mean-1 {mean is weighted by time, not by sample} -body {
    measure::mean {0 90 91 100} {1 1 3 3} 0 100
} -result 1.19

test mean-2 {mean window may start and end between samples} -body {
    near [measure::mean {0 90 91 100} {1 1 3 3} 45 95] 1.18 1e-12
} -result 1

test rising-1 {first rising edge, not the falling one} -body {
    measure::rising {0 1 2 3} {1.2 0 0 1.2} 0.6
} -result 2.5

test rising-2 {a level never reached is refused} -body {
    measure::rising {0 1 2} {0 0.2 0.1} 0.6
} -returnCodes error -result {waveform never rises through 0.6}

test settled-1 {entry into the band from below} -body {
    near [measure::settled {0 400 410 500 1000} {0.1 0.1 8 8 8} 8.0 0.05 1000] 409.49367 1e-5
} -result 1

test settled-2 {entry into the band from an overshoot} -body {
    measure::settled {0 100 110 1000} {0 12 8 8} 8.0 0.05 1000
} -result 109.0

test settled-3 {outside the band at the end} -body {
    measure::settled {0 100 110 1000} {0 8 8 9} 8.0 0.05 1000
} -result {}

# EN rises from 100 to 101 ns and the current steps from 0.1 to 8 mA
# between 400 and 410 ns, which enters the band at 409.494 ns.
set step_times   {0 100e-9 101e-9 400e-9 410e-9 1000e-9 2000e-9}
set step_enable  {0 0 1.2 1.2 1.2 1.2 1.2}
set step_current {1e-4 1e-4 1e-4 1e-4 8e-3 8e-3 8e-3}

test t_on-1 {working bias from EN at 50 %} -body {
    set t [measure::t_on $step_times $step_enable $step_current 1.2 7.9e-3 1700 2000]
    near $t [expr {409.49367 - 100.5}] 1e-4
} -result 1

test t_on-2 {dead bias gives the run length} -body {
    measure::t_on $step_times $step_enable [lrepeat 7 1e-4] 1.2 7.9e-3 1700 2000
} -result 2000

test t_on-3 {final current must exceed half the design current} -body {
    list [measure::t_on $step_times $step_enable $step_current 1.2 16e-3 1700 2000] \
        [expr {[measure::t_on $step_times $step_enable $step_current 1.2 15.9e-3 1700 2000] < 1000}]
} -result {2000 1}

test t_on-4 {settling inside the averaging window gives the run length} -body {
    set times   {0 100e-9 101e-9 1640e-9 1650e-9 2000e-9}
    set enable  {0 0 1.2 1.2 1.2 1.2}
    set current {1e-4 1e-4 1e-4 1e-4 8e-3 8e-3}
    measure::t_on $times $enable $current 1.2 7.9e-3 1700 2000
} -result 2000

# ------------------------------------------------------------------------------
# rf post script
# ------------------------------------------------------------------------------
test rf-1 {series 50 ohm two-port from ngspice} -body {
    set got [figures post_rf.tcl rf_series]
    list [near [dict get $got s21_min_db] [expr {20.0 * log10(2.0 / 3.0)}] 2e-3] \
        [near [dict get $got s11_max_db] [expr {20.0 * log10(1.0 / 3.0)}] 2e-3] \
        [near [dict get $got s22_max_db] [expr {20.0 * log10(1.0 / 3.0)}] 2e-3] \
        [near [dict get $got nf_max_db] 3.0103 2e-3] \
        [near [dict get $got nf_min_db] 3.0103 2e-3] \
        [near [dict get $got k_min] 1.0 1e-3] \
        [near [dict get $got mu_min] 1.0 1e-3] \
        [near [dict get $got delta_max] [expr {1.0 / 3.0}] 1e-3] \
        [dict get $got gain_nf_pass]
} -result {1 1 1 1 1 1 1 1 0}

test rf-2 {band worst at the lower edge for S21 and S22, upper for S11 and NF} -body {
    figures post_rf.tcl rf_worst_low
} -result [dict create s21_min_db 11.200 s11_max_db -10.500 s22_max_db -9.500 \
    nf_max_db 3.010 nf_min_db 1.761 k_min 1.185 mu_min 1.111 delta_max 0.63 s21_5g9_db 12.600 \
    gain_nf_pass 1]

test rf-3 {band worst at the opposite edges, K, mu and |D| at the other sweep ends} -body {
    figures post_rf.tcl rf_worst_high
} -result [dict create s21_min_db 10.800 s11_max_db -10.200 s22_max_db -9.100 \
    nf_max_db 3.010 nf_min_db 1.761 k_min 1.185 mu_min 1.111 delta_max 0.63 s21_5g9_db 11.900 \
    gain_nf_pass 0]

test rf-4 {run folder from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [folder rf_worst_low]
    set output [exec [info nameofexecutable] [file join $scripts post_rf.tcl]]
    unset env(SIGNOFF_DIR)
    string equal $output [exec [info nameofexecutable] [file join $scripts post_rf.tcl] [folder rf_worst_low]]
} -result 1

test rf-5 {unusable inputs are refused} -body {
    lmap name {rf_garbled rf_no_s22 rf_no_noise rf_off_band no_such_case} {
        refused post_rf.tcl [list [folder $name]]
    }
} -result {refused refused refused refused refused}

test rf-6 {no run folder at all is refused} -setup {
    catch {unset env(SIGNOFF_DIR)}
} -body {
    refused post_rf.tcl {}
} -result refused

# ------------------------------------------------------------------------------
# iip3 post script
# ------------------------------------------------------------------------------
test iip3-2 {cubic source without trap gives sqrt(4 a1 / (3 a3))} -body {
    set got [figures post_iip3.tcl iip3_cubic]
    set known [measure::dbm [expr {4.0 * 4.0 / (3.0 * 10.0) / 100.0}]]
    set low [cubic_two_tone -35 0]
    list [near [dict get $got iip3_dbm] $known 0.05] \
        [near [dict get $got iip3_hi_dbm] $known 0.05] \
        [near [dict get $got iip3_floor_dbm] $known 0.05] \
        [near [dict get $got im3_slope] 3.0 0.01] \
        [near [dict get $got p1_dbm] [dict get $low lower p1] 0.05] \
        [near [dict get $got p3_dbm] [dict get $low lower p3] 0.1]
} -result {1 1 1 1 1 1}

test iip3-3 {trap below the band, upper product is the worse} -body {
    set got [figures post_iip3.tcl iip3_trap_below]
    set low [cubic_two_tone -35 0.1706e-12]
    set high [cubic_two_tone -30 0.1706e-12]
    list [expr {[dict get $low lower iip3] - [dict get $low upper iip3] > 1.0}] \
        [near [dict get $got iip3_dbm] [dict get $low upper iip3] 0.05] \
        [near [dict get $got iip3_hi_dbm] [dict get $high upper iip3] 0.05] \
        [near [dict get $got iip3_floor_dbm] [dict get [cubic_two_tone -40 0.1706e-12] upper iip3] 0.05] \
        [near [dict get $got p1_dbm] [dict get $low upper p1] 0.05] \
        [near [dict get $got p3_dbm] [dict get $low upper p3] 0.1] \
        [near [dict get $got im3_slope] 3.0 0.01]
} -result {1 1 1 1 1 1 1}

test iip3-4 {trap above the band, lower product is the worse} -body {
    set got [figures post_iip3.tcl iip3_trap_above]
    set low [cubic_two_tone -35 0.1318e-12]
    set high [cubic_two_tone -30 0.1318e-12]
    list [expr {[dict get $low upper iip3] - [dict get $low lower iip3] > 1.0}] \
        [near [dict get $got iip3_dbm] [dict get $low lower iip3] 0.05] \
        [near [dict get $got iip3_hi_dbm] [dict get $high lower iip3] 0.05] \
        [near [dict get $got p1_dbm] [dict get $low lower p1] 0.05] \
        [near [dict get $got p3_dbm] [dict get $low lower p3] 0.1] \
        [near [dict get $got im3_slope] 3.0 0.01]
} -result {1 1 1 1 1 1}

test iip3-5 {default fourier grid and a single level are refused} -body {
    lmap name {iip3_default_grid iip3_one_level no_such_case} {
        refused post_iip3.tcl [list [folder $name]]
    }
} -result {refused refused refused}

test iip3-6 {a missing floor run is refused} -setup {
    set dir [makeDirectory iip3_no_floor]
    foreach file {iip3_lo.four iip3_hi.four iip3_levels.txt} {
        file copy -force [folder iip3_cubic]/$file $dir
    }
} -body {
    refused post_iip3.tcl [list $dir]
} -cleanup {
    removeDirectory iip3_no_floor
} -result refused

# ------------------------------------------------------------------------------
# wake post script
# ------------------------------------------------------------------------------
test wake-1 {working bias from ngspice, t_on = 100 ln 20 ns} -body {
    set got [figures post_wake.tcl wake_working]
    list [near [dict get $got t_on_ns] [expr {100.0 * log(20.0)}] 1.0] \
        [near [dict get $got i_final_ma] 7.9 0.01] \
        [near [dict get $got power_mw] [expr {1.2 * 7.9}] 0.01] \
        [near [dict get $got gain_db] [expr {20.0 * log10(4.0)}] 0.02]
} -result {1 1 1 1}

test wake-2 {dead bias from ngspice gives the run length} -body {
    set got [figures post_wake.tcl wake_dead]
    list [dict get $got t_on_ns] [near [dict get $got power_mw] 0.0024 1e-4]
} -result {2000.00 1}

test wake-3 {current that keeps rippling gives the run length} -body {
    set got [figures post_wake.tcl wake_unsettled]
    list [dict get $got t_on_ns] [expr {[dict get $got i_final_ma] > 7.9 / 2.0}]
} -result {2000.00 1}

test wake-4 {unusable inputs are refused} -body {
    lmap name {wake_short_info wake_nan wake_no_tone no_such_case} {
        refused post_wake.tcl [list [folder $name]]
    }
} -result {refused refused refused refused}

# ------------------------------------------------------------------------------
# one-tone compression
# ------------------------------------------------------------------------------

# A p1db run folder written here: a tone whose gain follows
# gain_ss - 10 log10(1 + (Pin / Psat)^2) dB, 1 dB down at Pin = psat_dbm +
# 5 log10(10^0.1 - 1) = psat_dbm - 2.93 dB, on a grid that is not uniform
proc p1db_case {dir first steps step gain_ss psat_dbm {frequency 5.825e9}} {
    file mkdir $dir
    set info [open [file join $dir p1db_info.txt] w]
    puts $info "$first $steps $step"
    close $info
    set out [open [file join $dir p1db_out.dat] w]
    puts $out " time v(rfout)"
    set t 0.0
    set k 0
    while {$t <= $steps * $step} {
        set level [expr {$first + min(int($t / $step), $steps - 1)}]
        set gain [expr {$gain_ss - 10.0 * log10(1.0 + 10.0 ** (($level - $psat_dbm) / 5.0))}]
        set amplitude [expr {[measure::source_amplitude $level] / 2.0 * 10.0 ** ($gain / 20.0)}]
        puts $out [format "%.10e %.10e" $t [expr {$amplitude * sin(2.0 * $::pi * $frequency * $t)}]]
        set t [expr {$t + ($k % 3 == 0 ? 3e-12 : 1.5e-12)}]
        incr k
    }
    close $out
    return $dir
}

test tone-1 {amplitude of a sine on an uneven grid, and nothing at twice its frequency} -body {
    set times {}
    set values {}
    for {set k 0} {$k < 4000} {incr k} {
        set t [expr {$k * 1e-12 + ($k % 2) * 0.4e-12}]
        lappend times $t
        lappend values [expr {0.3 * sin(2.0 * $pi * 5.825e9 * $t + 0.7)}]
    }
    list [near [measure::tone_amplitude $times $values 5.825e9 0.5e-9 12] 0.3 1e-3] \
        [near [measure::tone_amplitude $times $values 11.65e9 0.5e-9 24] 0.0 1e-3]
} -result {1 1}

test tone-2 {a window past the waveform is refused} -body {
    catch {measure::tone_amplitude {0 1e-9} {0 0} 5.825e9 0.5e-9 12}
} -result 1

test p1db-1 {compression point between levels, in either order} -body {
    set levels {-30 -25 -20 -15 -10}
    set gains  {14.0 14.0 13.5 12.5 11.0}
    list [measure::compression_point $levels $gains] \
        [measure::compression_point [lreverse $levels] [lreverse $gains]]
} -result {-17.5 -17.5}

test p1db-2 {a gain that never falls 1 dB, and too few levels, are refused} -body {
    list [catch {measure::compression_point {-30 -25 -20} {14.0 13.8 13.5}}] \
        [catch {measure::compression_point {-30 -25} {14.0 12.0}}]
} -result {1 1}

test p1db-3 {post script on a known compression curve} -setup {
    set dir [p1db_case [makeDirectory p1db_known] -35 30 2e-9 14.0 -14.0]
} -body {
    set got [figures post_p1db.tcl $dir]
    list [near [dict get $got p1db_dbm] [expr {-14.0 + 5.0 * log10(10.0 ** 0.1 - 1.0)}] 0.1] \
        [near [dict get $got gain_ss_db] [expr {14.0 - 10.0 * log10(1.0 + 10.0 ** (-21.0 / 5.0))}] 0.02]
} -cleanup {
    removeDirectory p1db_known
} -result {1 1}

test p1db-4 {a compression 6 dB later moves the figure by 6 dB} -setup {
    set early [figures post_p1db.tcl [p1db_case [makeDirectory p1db_early] -35 30 2e-9 14.0 -16.0]]
    set late  [figures post_p1db.tcl [p1db_case [makeDirectory p1db_late] -35 30 2e-9 14.0 -10.0]]
} -body {
    near [expr {[dict get $late p1db_dbm] - [dict get $early p1db_dbm]}] 6.0 0.15
} -cleanup {
    removeDirectory p1db_early
    removeDirectory p1db_late
} -result 1

test p1db-5 {missing waveform, short schedule and no run folder are refused} -setup {
    set missing [makeDirectory p1db_missing]
    set info [open [file join $missing p1db_info.txt] w]
    puts $info "-35 30 2e-9"
    close $info
    set short [p1db_case [makeDirectory p1db_short] -35 2 2e-9 14.0 -14.0]
} -body {
    lmap arguments [list [list $missing] [list $short] [list [folder no_such_case]]] {
        refused post_p1db.tcl $arguments
    }
} -cleanup {
    removeDirectory p1db_missing
    removeDirectory p1db_short
} -result {refused refused refused}

cleanupTests
