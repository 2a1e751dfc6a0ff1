# ------------------------------------------------------------------------------
# post_wake.tcl  --  wake time, supply power and gain of the wake bench
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main post_wake {
    set dir [measure::run_dir $argv]
    lassign [measure::record [file join $dir wake_info.txt] 5] \
        vdd pin_dbm design_ma t_tone_ns t_stop_ns
    if {$vdd <= 0.0 || $design_ma <= 0.0} {
        error "wake_info.txt: vdd $vdd V and design current $design_ma mA must be positive"
    }
    if {$t_tone_ns < 100.0 || $t_stop_ns < $t_tone_ns} {
        error "wake_info.txt: tone at $t_tone_ns ns does not fit a run of $t_stop_ns ns"
    }
    set supply [measure::table [file join $dir wake_supply.dat] time {
        v(en) real  i_supply real
    }]
    set spectrum [measure::fourier [file join $dir wake_out.four]]

    set time    [dict get $supply time]
    set current [dict get $supply i_supply]
    set tone    [expr {$t_tone_ns * 1e-9}]
    set i_final [expr {1e3 * [measure::mean $time $current [expr {$tone - 100e-9}] $tone]}]
    set t_on [measure::t_on $time [dict get $supply v(en)] $current \
        $vdd [expr {$design_ma * 1e-3}] $t_tone_ns $t_stop_ns]
    set p_out [measure::tone_dbm [measure::harmonic $spectrum 233 5.825e9]]

    measure::figure t_on_ns    %.2f $t_on
    measure::figure power_mw   %.4g [expr {$vdd * $i_final}]
    measure::figure i_final_ma %.4g $i_final
    measure::figure gain_db    %.3f [expr {$p_out - $pin_dbm}]
}
