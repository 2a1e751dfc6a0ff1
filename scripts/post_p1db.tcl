# ------------------------------------------------------------------------------
# post_p1db.tcl  --  input P1dB of the p1db bench
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Each level settles for the first half of its step, and the gain is taken
# over whole periods of the second half.
set frequency 5.825e9

measure::main post_p1db {
    set dir [measure::run_dir $argv]
    lassign [measure::record [file join $dir p1db_info.txt] 3] first steps step
    if {$steps != int($steps) || $steps < 3 || $step <= 0} {
        error "schedule of $steps levels of $step s"
    }
    set wave [measure::table [file join $dir p1db_out.dat] time {v(rfout) real}]
    set times [dict get $wave time]
    set output [dict get $wave v(rfout)]

    set periods [expr {int(floor($step / 2.0 * $frequency))}]
    set levels {}
    set gains {}
    for {set k 0} {$k < int($steps)} {incr k} {
        set level [expr {$first + $k}]
        set from [expr {($k + 0.5) * $step}]
        set amplitude [measure::tone_amplitude $times $output $frequency $from $periods]
        if {$amplitude <= 0.0} {
            error "no output at $level dBm"
        }
        lappend levels $level
        lappend gains [expr {20.0 * log10($amplitude / ([measure::source_amplitude $level] / 2.0))}]
    }

    measure::figure p1db_dbm    %.3f [measure::compression_point $levels $gains]
    measure::figure gain_ss_db  %.3f [lindex $gains 0]
}
