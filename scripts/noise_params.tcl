# ------------------------------------------------------------------------------
# noise_params.tcl  --  NFmin, Rn and Gamma_opt fitted from source impedances
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval noise {
    variable pi           [expr {acos(-1.0)}]
    variable nf_agreement 0.02
}

# ------------------------------------------------------------------------------
# Source admittance and the noise factor model
# ------------------------------------------------------------------------------

# Admittance at RFIN of a resistor with a series inductor, shunted by a
# capacitor: a list of conductance and susceptance
proc noise::source_admittance {resistance inductance capacitance frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set reactance [expr {$omega * $inductance}]
    set magnitude [expr {$resistance ** 2 + $reactance ** 2}]
    list [expr {$resistance / $magnitude}] \
        [expr {-$reactance / $magnitude + $omega * $capacitance}]
}

# F = Fmin + Rn / Gs |Ys - Yopt|^2
proc noise::factor {parameters admittance} {
    lassign $admittance gs bs
    dict with parameters {
        expr {$fmin + $rn / $gs * (($gs - $gopt) ** 2 + ($bs - $bopt) ** 2)}
    }
}

proc noise::gamma_opt {parameters {z0 50.0}} {
    set y0 [expr {1.0 / $z0}]
    set gopt [dict get $parameters gopt]
    set bopt [dict get $parameters bopt]

    # (y0 - Yopt) / (y0 + Yopt)
    set denominator [expr {($y0 + $gopt) ** 2 + $bopt ** 2}]
    set real [expr {(($y0 - $gopt) * ($y0 + $gopt) - $bopt ** 2) / $denominator}]
    set imaginary [expr {-2.0 * $y0 * $bopt / $denominator}]
    list $real $imaginary
}

# ------------------------------------------------------------------------------
# Least-squares fit
# ------------------------------------------------------------------------------
# The model is linear in A = Fmin - 2 Rn Gopt, B = Rn, C = Rn |Yopt|^2 and
# D = -2 Rn Bopt:
#   F = A + B (Gs^2 + Bs^2) / Gs + C / Gs + D Bs / Gs
# points is a list of {Gs Bs F}. Returns a dict of fmin, rn, gopt and bopt.
proc noise::fit {points} {
    if {[llength $points] < 4} {
        error "[llength $points] source impedances, the fit needs at least 4"
    }
    set rows {}
    set values {}
    foreach point $points {
        lassign $point gs bs factor
        if {$gs <= 0.0} {
            error "source conductance $gs S is not positive"
        }
        lappend rows [list 1.0 [expr {($gs ** 2 + $bs ** 2) / $gs}] [expr {1.0 / $gs}] [expr {$bs / $gs}]]
        lappend values $factor
    }
    lassign [noise::least_squares $rows $values] a b c d

    set rn $b
    if {$rn <= 0.0} {
        error "fitted Rn [format %.4g $rn] ohm is not positive"
    }
    set bopt [expr {-$d / (2.0 * $rn)}]
    set square [expr {$c / $rn - $bopt ** 2}]
    if {$square <= 0.0} {
        error "fitted Gopt^2 [format %.4g $square] S^2 is not positive"
    }
    set gopt [expr {sqrt($square)}]
    set fmin [expr {$a + 2.0 * $rn * $gopt}]
    if {$fmin < 1.0} {
        error "fitted Fmin [format %.4g $fmin] is below 1"
    }
    dict create fmin $fmin rn $rn gopt $gopt bopt $bopt
}

# Normal equations of columns scaled to unit length, solved by Gaussian
# elimination with partial pivoting. A pivot below 1e-10 means that the
# sources do not set every coefficient.
proc noise::least_squares {rows values} {
    set count [llength [lindex $rows 0]]
    set scales {}
    for {set j 0} {$j < $count} {incr j} {
        set norm [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap row $rows { expr {[lindex $row $j] ** 2} }]])}]
        if {$norm == 0.0} {
            error "singular fit: coefficient [expr {$j + 1}] is zero at every source"
        }
        lappend scales $norm
    }

    # A^T A | A^T F
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j])}]
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line [expr {$sum / [lindex $scales $i]}]
        lappend matrix $line
    }

    # elimination
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-10} {
            error "singular fit: the source impedances do not set every noise parameter"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set ratio [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $ratio * [lindex $matrix $k $j]}]
            }
        }
    }

    # back substitution
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    lmap value $solution scale $scales { expr {$value / $scale} }
}

# ------------------------------------------------------------------------------
# Run folder of the noise_params bench
# ------------------------------------------------------------------------------

# Every noise_source_N.dat: a dict by frequency of the list of {Gs Bs F}
proc noise::read_sources {dir} {
    set paths [lsort -dictionary [glob -nocomplain -directory $dir noise_source_*.dat]]
    if {[llength $paths] == 0} {
        error "$dir holds no noise_source_*.dat"
    }
    set points [dict create]
    set frequencies {}
    foreach path $paths {
        set table [measure::table $path frequency {
            inoise_spectrum real  r_source real  l_source real  c_source real
        }]
        set found [dict get $table frequency]
        if {$frequencies eq ""} {
            set frequencies $found
        } elseif {$found ne $frequencies} {
            error "$path: frequencies differ from [file tail [lindex $paths 0]]"
        }
        foreach name {r_source l_source c_source} {
            if {[llength [lsort -unique -real [dict get $table $name]]] != 1} {
                error "$path: $name changes within the run"
            }
        }
        set resistance [lindex [dict get $table r_source] 0]
        if {$resistance <= 0.0} {
            error "$path: source resistance $resistance ohm"
        }
        foreach f $found inoise [dict get $table inoise_spectrum] {
            set admittance [noise::source_admittance $resistance \
                [lindex [dict get $table l_source] 0] [lindex [dict get $table c_source] 0] $f]
            set factor [expr {1.0 + $inoise ** 2 / (4.0 * $measure::boltzmann * $measure::t0 * $resistance)}]
            dict lappend points $f [list {*}$admittance $factor]
        }
    }
    return $points
}

# One row a frequency: frequency, the fit, the largest misfit of NF in dB and
# NF predicted for the 50 ohm source
proc noise::parameters {dir} {
    set rows {}
    dict for {f points} [noise::read_sources $dir] {
        if {[catch {noise::fit $points} fit]} {
            error "[file tail $dir] at [format %.4g [expr {$f / 1e9}]] GHz: $fit"
        }
        set misfit 0.0
        foreach point $points {
            set predicted [noise::factor $fit [lrange $point 0 1]]
            set misfit [expr {max($misfit, abs(10.0 * log10($predicted / [lindex $point 2])))}]
        }
        set nf50 [expr {10.0 * log10([noise::factor $fit [list [expr {1.0 / $measure::z0}] 0.0]])}]
        lappend rows [list $f $fit $misfit $nf50]
    }
    return $rows
}

proc noise::tag {frequency} {
    string map {. g} [format %.3f [expr {$frequency / 1e9}]]
}

# ------------------------------------------------------------------------------
# Table of one corner, with the rf bench's noise figure beside the fit
# ------------------------------------------------------------------------------
proc noise::table {dir rf_dir corner} {
    variable pi
    variable nf_agreement
    set rf_noise [file join $rf_dir rf_noise.dat]
    set rf [measure::table $rf_noise frequency { inoise_spectrum real }]
    set rf_frequencies [dict get $rf frequency]

    set lines [list \
        "# Noise parameters at $corner, fitted from [file join $dir noise_source_*.dat]" \
        "# nf50_rf_db from $rf_noise" \
        [format "%-14s %-9s %-9s %-13s %-13s %-11s %-11s %-11s %-11s %s" frequency_ghz nfmin_db \
            rn_ohm gamma_opt_mag gamma_opt_deg zopt_re_ohm zopt_im_ohm nf50_fit_db nf50_rf_db misfit_db]]
    set worst 0.0
    foreach row [noise::parameters $dir] {
        lassign $row f fit misfit nf50
        set index [measure::nearest $rf_frequencies $f]
        if {abs([lindex $rf_frequencies $index] - $f) > 1e-6 * $f} {
            error "$rf_noise has no point at [format %.4g $f] Hz"
        }
        set nf_rf [measure::noise_figure [lindex [dict get $rf inoise_spectrum] $index]]
        if {abs($nf50 - $nf_rf) > $nf_agreement} {
            error [format "at %.4g GHz the fit predicts NF %.3f dB at 50 ohm, the rf bench gives %.3f dB" \
                [expr {$f / 1e9}] $nf50 $nf_rf]
        }
        set worst [expr {max($worst, abs($nf50 - $nf_rf))}]

        lassign [noise::gamma_opt $fit] real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        set angle [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        set gopt [dict get $fit gopt]
        set bopt [dict get $fit bopt]
        set square [expr {$gopt ** 2 + $bopt ** 2}]
        lappend lines [format "%-14.6g %-9.4f %-9.3f %-13.4f %-13.2f %-11.2f %-11.2f %-11.4f %-11.4f %.2e" \
            [expr {$f / 1e9}] [expr {10.0 * log10([dict get $fit fmin])}] [dict get $fit rn] \
            $magnitude $angle [expr {$gopt / $square}] [expr {-$bopt / $square}] $nf50 $nf_rf $misfit]
    }
    lappend lines [format "# largest difference from the rf bench %.4f dB, limit %.2f dB" $worst $nf_agreement]
    join $lines \n
}

# Touchstone 1.x noise block from such a table, Rn normalised to z0
proc noise::touchstone {path} {
    set table [measure::table $path frequency_ghz {
        nfmin_db real  rn_ohm real  gamma_opt_mag real  gamma_opt_deg real
        zopt_re_ohm real  zopt_im_ohm real  nf50_fit_db real  nf50_rf_db real  misfit_db real
    }]
    set lines [list [format "! noise parameters: frequency, NFmin (dB), |Gamma_opt|, angle (deg), Rn / %g ohm" \
        $measure::z0]]
    foreach f [dict get $table frequency_ghz] nfmin [dict get $table nfmin_db] rn [dict get $table rn_ohm] \
            magnitude [dict get $table gamma_opt_mag] angle [dict get $table gamma_opt_deg] {
        lappend lines [format " %.6e   %.6e   %.6e   %.6e   %.6e" [expr {$f * 1e9}] $nfmin $magnitude $angle \
            [expr {$rn / $measure::z0}]]
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
#   noise_params.tcl [RUN_FOLDER]                      figures, as the bench's post
#   noise_params.tcl -table RUN_FOLDER RF_RUN CORNER   table of a corner on stdout
#   noise_params.tcl -touchstone TABLE                 noise block on stdout
if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    switch -- [lindex $argv 0] {
        -table {
            if {[llength $argv] != 4} {
                puts stderr "usage: tclsh noise_params.tcl -table RUN_FOLDER RF_RUN_FOLDER CORNER"
                exit 2
            }
            if {[catch {noise::table {*}[lrange $argv 1 end]} result]} {
                puts stderr "noise_params: $result"
                exit 1
            }
            puts $result
        }
        -touchstone {
            if {[llength $argv] != 2} {
                puts stderr "usage: tclsh noise_params.tcl -touchstone TABLE"
                exit 2
            }
            if {[catch {noise::touchstone [lindex $argv 1]} result]} {
                puts stderr "noise_params: $result"
                exit 1
            }
            puts $result
        }
        default {
            measure::main noise_params {
                set dir [measure::run_dir $argv]
                foreach row [noise::parameters $dir] {
                    lassign $row f fit misfit nf50
                    lassign [noise::gamma_opt $fit] real imaginary
                    set tag [noise::tag $f]
                    measure::figure nfmin_${tag}_db     %.4f [expr {10.0 * log10([dict get $fit fmin])}]
                    measure::figure rn_${tag}_ohm       %.3f [dict get $fit rn]
                    measure::figure gamma_opt_${tag}    %.4f [expr {hypot($real, $imaginary)}]
                    measure::figure gamma_opt_${tag}_deg %.2f [expr {atan2($imaginary, $real) * 180.0 / $noise::pi}]
                    measure::figure nf50_${tag}_db      %.4f $nf50
                    measure::figure misfit_${tag}_db    %.2e $misfit
                }
            }
        }
    }
}
