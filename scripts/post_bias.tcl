# ------------------------------------------------------------------------------
# post_bias.tcl  --  start-up time and gate-feed resistance of the bias bench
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
    set time   [dict get $wave time]
    set sense  [dict get $wave i_sense]
    set end    [expr {$t_end_ns * 1e-9}]
    set window [expr {$end - 100e-9}]
    set t_on [measure::t_on $time [dict get $wave v(en)] $sense \
        $vdd [expr {$design_ma * 1e-3}] $t_end_ns $t_stop_ns]

    measure::figure t_on_ns       %.2f $t_on
    measure::figure rb_kohm       %.3f $rb_kohm
    measure::figure i_sense_ma    %.4g [expr {1e3 * [measure::mean $time $sense $window $end]}]
    measure::figure i_block_ma    %.4g [expr {1e3 * [measure::mean $time [dict get $wave i_block] $window $end]}]
}
