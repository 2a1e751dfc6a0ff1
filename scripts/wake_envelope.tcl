# ------------------------------------------------------------------------------
# wake_envelope.tcl  --  output envelope and supply current after EN
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval wake {
    variable carrier   5.825e9
    variable window_ns 100.0
    variable tolerance 0.02
}

# ------------------------------------------------------------------------------
# Per-period figures
# ------------------------------------------------------------------------------

# One row {centre mean amplitude} per whole carrier period from the first
# sample: the mean and the peak amplitude of the carrier from a one-bin
# Fourier integral. Samples may be unevenly spaced, so the integral is
# trapezoidal, and a segment that straddles a period edge is split there.
proc wake::periods {times values frequency} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs as many values as times, at least two"
    }
    set period [expr {1.0 / $frequency}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set start [lindex $times 0]
    if {[lindex $times end] - $start < $period} {
        error "the waveform is shorter than one period"
    }

    set rows {}
    set count 1
    set edge [expr {$start + $period}]
    set area 0.0
    set in_phase 0.0
    set quadrature 0.0
    set ta $start
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        while {$tb >= $edge} {
            set ve [expr {$tb == $ta ? $vb : $va + ($vb - $va) * ($edge - $ta) / ($tb - $ta)}]
            set half [expr {($edge - $ta) / 2.0}]
            set area [expr {$area + $half * ($va + $ve)}]
            set in_phase [expr {$in_phase + $half * ($va * cos($omega * $ta) + $ve * cos($omega * $edge))}]
            set quadrature [expr {$quadrature + $half * ($va * sin($omega * $ta) + $ve * sin($omega * $edge))}]
            lappend rows [list [expr {$edge - $period / 2.0}] [expr {$area / $period}] \
                [expr {2.0 * hypot($in_phase, $quadrature) / $period}]]
            set area 0.0
            set in_phase 0.0
            set quadrature 0.0
            set ta $edge
            set va $ve
            incr count
            set edge [expr {$start + $count * $period}]
        }
        set half [expr {($tb - $ta) / 2.0}]
        set area [expr {$area + $half * ($va + $vb)}]
        set in_phase [expr {$in_phase + $half * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set quadrature [expr {$quadrature + $half * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
        set ta $tb
        set va $vb
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Start-up figures
# ------------------------------------------------------------------------------

# Mean of column over the rows whose centre lies in the last window seconds.
# Every one of them must lie within tolerance of the mean, because a final
# value that still moves would make the fractions of it meaningless.
proc wake::final {rows column window what} {
    set until [lindex $rows end 0]
    set values {}
    foreach row $rows {
        if {[lindex $row 0] > $until - $window} {
            lappend values [lindex $row $column]
        }
    }
    if {[llength $values] < 2} {
        error "$what: fewer than two periods in the final window"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set band [expr {$wake::tolerance * abs($mean)}]
    foreach value $values {
        if {abs($value - $mean) > $band} {
            error [format "%s is not settled: %.4g against a final %.4g" $what $value $mean]
        }
    }
    return $mean
}

# Time after start at which column first rises through fraction of final
proc wake::reaches {rows column final fraction start} {
    set times {}
    set values {}
    foreach row $rows {
        if {[lindex $row 0] >= $start} {
            lappend times [lindex $row 0]
            lappend values [lindex $row $column]
        }
    }
    if {[llength $times] < 2} {
        error "no periods after [format %.4g [expr {$start * 1e9}]] ns"
    }
    if {[lindex $values 0] >= $fraction * $final} {
        error [format "already at %.0f %% of the final value when EN rises" [expr {100.0 * $fraction}]]
    }
    expr {[measure::rising $times $values [expr {$fraction * $final}]] - $start}
}

# Time after start from which column stays within tolerance of final
proc wake::settles {rows column final tolerance start} {
    set times [lmap row $rows { lindex $row 0 }]
    set values [lmap row $rows { lindex $row $column }]
    set settle [measure::settled $times $values $final $tolerance [lindex $times end]]
    if {$settle eq ""} {
        error "the waveform ends outside its band"
    }
    expr {max($settle, $start) - $start}
}

# ------------------------------------------------------------------------------
# Run folder of the wake_plot deck
# ------------------------------------------------------------------------------
proc wake::table {path currents outputs} {
    set lines [list "# envelope of v(rfout) and mean supply current per carrier period" \
        [format "# %-10s %-14s %s" time_ns envelope_mv i_supply_ma]]
    foreach current $currents output $outputs {
        lappend lines [format "%-12.5f %-14.5g %.5g" [expr {1e9 * [lindex $current 0]}] \
            [expr {1e3 * [lindex $output 2]}] [expr {1e3 * [lindex $current 1]}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    measure::main wake_envelope {
        set dir [measure::run_dir $argv]
        lassign [measure::record [file join $dir wake_plot_info.txt] 4] vdd pin_dbm t_en_ns t_stop_ns
        if {$vdd <= 0.0 || $t_en_ns <= 0.0 || $t_stop_ns < $t_en_ns + 2.0 * $wake::window_ns} {
            error "wake_plot_info.txt: vdd $vdd V, EN at $t_en_ns ns and a run of $t_stop_ns ns do not fit"
        }
        set waves [measure::table [file join $dir wake_plot.dat] time {
            v(en) real  i_supply real  v(rfout) real
        }]
        set time [dict get $waves time]
        set rows(current) [wake::periods $time [dict get $waves i_supply] $wake::carrier]
        set rows(output)  [wake::periods $time [dict get $waves v(rfout)] $wake::carrier]
        wake::table [file join $dir wake_envelope.dat] $rows(current) $rows(output)

        # figures after the EN edge at half the supply
        set enable [measure::rising $time [dict get $waves v(en)] [expr {$vdd / 2.0}]]
        set window [expr {$wake::window_ns * 1e-9}]
        set envelope [wake::final $rows(output) 2 $window "the output envelope"]
        set current  [wake::final $rows(current) 1 $window "the supply current"]
        set t_half   [wake::reaches $rows(output) 2 $envelope 0.5 $enable]
        set t_most   [wake::reaches $rows(output) 2 $envelope 0.9 $enable]
        set t_settle [wake::settles $rows(current) 1 $current 0.05 $enable]

        measure::figure t_en_ns       %.2f [expr {1e9 * $enable}]
        measure::figure t_half_ns     %.2f [expr {1e9 * $t_half}]
        measure::figure t_90_ns       %.2f [expr {1e9 * $t_most}]
        measure::figure t_settle_ns   %.2f [expr {1e9 * $t_settle}]
        measure::figure envelope_mv   %.3f [expr {1e3 * $envelope}]
        measure::figure gain_db       %.3f [expr {[measure::tone_dbm $envelope] - $pin_dbm}]
        measure::figure i_final_ma    %.4g [expr {1e3 * $current}]
    }
}
