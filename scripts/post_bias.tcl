# ------------------------------------------------------------------------------
# post_bias.tcl  --  start-up, idle current and gate-feed resistance
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main post_bias {
    set dir [measure::run_dir $argv]
    lassign [measure::record [file join $dir bias_info.txt] 4] \
        vdd design_ma t_end_ns t_stop_ns
    if {$vdd <= 0.0 || $design_ma <= 0.0} {
        error "bias_info.txt: vdd $vdd V and design current $design_ma mA must be positive"
    }
    if {$t_end_ns < 100.0 || $t_stop_ns < $t_end_ns} {
        error "bias_info.txt: window end at $t_end_ns ns does not fit a run of $t_stop_ns ns"
    }
    # RB's current must flow with its voltage, so a swapped sign fails
    lassign [measure::record [file join $dir bias_rb.txt] 2] rb_volts rb_amps
    if {$rb_volts <= 0.0 || $rb_amps <= 0.0} {
        error "bias_rb.txt: RB carries $rb_amps A at $rb_volts V, both must be positive"
    }
    set rb_kohm [expr {$rb_volts / $rb_amps / 1e3}]

    set wave [measure::table [file join $dir bias_wave.dat] time {
        v(en) real  i_sense real  i_block real
    }]
    set vb [measure::table [file join $dir bias_vb.dat] time { i_vb real }]
    set time   [dict get $wave time]
    set sense  [dict get $wave i_sense]
    set end    [expr {$t_end_ns * 1e-9}]
    set window [expr {$end - 100e-9}]

    # idle window, after 200 ns with EN low and before EN rises
    lassign [measure::record [file join $dir bias_idle.txt] 2] idle_from_ns idle_to_ns
    set rise [measure::rising $time [dict get $wave v(en)] [expr {$vdd / 2.0}]]
    if {$idle_from_ns < 200.0 || $idle_to_ns <= $idle_from_ns || $idle_to_ns * 1e-9 > $rise} {
        error "bias_idle.txt: idle window $idle_from_ns to $idle_to_ns ns must start at 200 ns\
            or later and end before EN rises at [format %.4g [expr {$rise * 1e9}]] ns"
    }
    set idle [measure::mean $time [dict get $wave i_block] \
        [expr {$idle_from_ns * 1e-9}] [expr {$idle_to_ns * 1e-9}]]

    set t_on [measure::t_on $time [dict get $wave v(en)] $sense \
        $vdd [expr {$design_ma * 1e-3}] $t_end_ns $t_stop_ns]

    measure::figure t_on_ns       %.2f $t_on
    measure::figure rb_kohm       %.3f $rb_kohm
    measure::figure i_sense_ma    %.4g [expr {1e3 * [measure::mean $time $sense $window $end]}]
    measure::figure i_block_ma    %.4g [expr {1e3 * [measure::mean $time [dict get $wave i_block] $window $end]}]
    measure::figure i_vb_ma       %.4g [expr {1e3 * [measure::mean [dict get $vb time] [dict get $vb i_vb] $window $end]}]
    measure::figure idle_ua       %.4g [expr {1e6 * $idle}]
}
