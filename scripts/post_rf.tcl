# ------------------------------------------------------------------------------
# post_rf.tcl  --  S-parameter, stability and noise figures of the rf bench
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main post_rf {
    set dir [measure::run_dir $argv]
    set sp [measure::sparameters [file join $dir rf_sp.dat]]
    set noise [measure::table [file join $dir rf_noise.dat] frequency {
        inoise_spectrum real
    }]

    # band worst
    set low  5.725e9
    set high 5.925e9
    set frequency [dict get $sp frequency]
    set in_band [measure::band $frequency $low $high rf_sp.dat]
    foreach name {S_1_1 S_2_1 S_2_2} {
        set db($name) [lmap s [dict get $sp $name] { measure::db [measure::cabs $s] }]
    }
    set s21_min [measure::least [measure::pick $db(S_2_1) $in_band]]
    set s11_max [measure::largest [measure::pick $db(S_1_1) $in_band]]
    set s22_max [measure::largest [measure::pick $db(S_2_2) $in_band]]
    set s21_5g9 [lindex $db(S_2_1) [measure::nearest $frequency 5.9e9]]

    # noise figure
    set nf [lmap v [dict get $noise inoise_spectrum] { measure::noise_figure $v }]
    set nf_band [measure::pick $nf [measure::band [dict get $noise frequency] $low $high rf_noise.dat]]
    set nf_max [measure::largest $nf_band]
    set nf_min [measure::least $nf_band]

    # stability over the whole sweep
    set stability [measure::stability $sp]
    set k [dict get $stability k]
    set delta [dict get $stability delta]

    measure::figure s21_min_db   %.3f $s21_min
    measure::figure s11_max_db   %.3f $s11_max
    measure::figure s22_max_db   %.3f $s22_max
    measure::figure nf_max_db    %.3f $nf_max
    measure::figure nf_min_db    %.3f $nf_min
    measure::figure k_min        %.4g [measure::least $k]
    measure::figure mu_min       %.4g [measure::least [dict get $stability mu]]
    measure::figure delta_max    %.4g [measure::largest $delta]
    measure::figure s21_5g9_db    %.3f $s21_5g9
    measure::figure gain_nf_pass %d   [measure::gain_nf_pass $s21_min $nf_max]
}
