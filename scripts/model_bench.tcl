# ------------------------------------------------------------------------------
# model_bench.tcl  --  block simulations, model parameters and agreement
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable carrier 5.825e9
    variable compare 5.9e9

    # lines of the testbench that the bench needs
    variable checks  {gain band en_low wake im3_slope iip3 p1db noise}
    variable results {s21_5g9_db gain_db iip3_dbm p1db_dbm nf_db wake_50_ns}
}

# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

# A bench deck made into a run deck: the corner's header and the cells come
# first, and the deck's includes get their whole paths. cut is a
# regular expression for the first line dropped from the .control section.
proc model::deck {template name dir header netlist {cut ""}} {
    variable root
    set channel [open [file join $root benches $template] r]
    set lines [split [read $channel] \n]
    close $channel

    set body {}
    set cutting 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file normalize [file join $root benches $file]]"
        }
        if {$cut ne "" && [regexp $cut $line]} {
            set cutting 1
        }
        if {$cutting && [string match -nocase ".endc*" $line]} {
            set cutting 2
        }
        if {$cutting == 1} continue
        lappend body $line
    }
    if {$cut ne "" && $cutting != 2} {
        error "$template: no line '$cut' inside its .control section"
    }

    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "* model bench: $name"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [join $body \n]
    close $channel
    return $path
}

# Lines of an ngspice log that void its results
proc model::log_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^Too (few|many) parameters}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc model::spice {dir name} {
    set log [file join $dir $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$dir' && exec ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [model::log_errors $text]
    if {$status || [llength $found]} {
        error "ngspice run $name failed: [lindex [concat $found [list $message]] 0]; see $log"
    }
}

# ------------------------------------------------------------------------------
# Resonance fit
# ------------------------------------------------------------------------------

# One resonance of the lowpass equivalent, H = K / (1 + j 2 Q (f - f0) / f0)
# up to a constant phase. 1/H is then a straight line in f, c0 + c1 f, which
# is fitted to the samples by least squares. The nearest approach of that line
# to the origin gives f0 and K, and its slope gives Q. Returns f0 Q K.
proc model::resonance {frequencies responses} {
    set count [llength $frequencies]
    if {$count < 3 || $count != [llength $responses]} {
        error "resonance fit needs at least three samples, got $count"
    }
    set sx 0.0; set sxx 0.0; set sr 0.0; set si 0.0; set sxr 0.0; set sxi 0.0
    foreach f $frequencies h $responses {
        lassign $h re im
        set power [expr {$re * $re + $im * $im}]
        if {$power <= 0.0} {
            error "resonance fit: zero response at $f Hz"
        }
        set x  [expr {$f / 1e9}]
        set ur [expr {$re / $power}]
        set ui [expr {-$im / $power}]
        set sx  [expr {$sx + $x}]
        set sxx [expr {$sxx + $x * $x}]
        set sr  [expr {$sr + $ur}]
        set si  [expr {$si + $ui}]
        set sxr [expr {$sxr + $x * $ur}]
        set sxi [expr {$sxi + $x * $ui}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    if {$det <= 0.0} {
        error "resonance fit: the samples share one frequency"
    }
    set c1r [expr {($count * $sxr - $sx * $sr) / $det}]
    set c1i [expr {($count * $sxi - $sx * $si) / $det}]
    set c0r [expr {($sr - $c1r * $sx) / $count}]
    set c0i [expr {($si - $c1i * $sx) / $count}]

    set slope [expr {hypot($c1r, $c1i)}]
    if {$slope == 0.0} {
        error "resonance fit: the response is flat"
    }
    set x0 [expr {-($c0r * $c1r + $c0i * $c1i) / ($slope * $slope)}]
    set distance [expr {abs($c0i * $c1r - $c0r * $c1i) / $slope}]
    if {$x0 <= 0.0 || $distance == 0.0} {
        error "resonance fit: no resonance (f0 [format %.4g $x0] GHz)"
    }
    set peak [expr {1.0 / $distance}]
    list [expr {$x0 * 1e9}] [expr {$slope * $peak * $x0 / 2.0}] $peak
}

# Magnitude of a fitted resonance at f
proc model::magnitude {fit f} {
    lassign $fit f0 q peak
    expr {$peak / hypot(1.0, 2.0 * $q * ($f - $f0) / $f0)}
}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# Delay and time constant in ns of a rise 1 - exp(-(t - delay) / tau), from
# the times at which the current passes 50 % and 90 % of its final value
proc model::wake {times enable current vdd from to} {
    set start [measure::rising $times $enable [expr {$vdd / 2.0}]]
    set final [measure::mean $times $current $from $to]
    if {$final <= 0.0} {
        error "start-up: the current never rises (final [format %.3g $final] A)"
    }
    set half [measure::rising $times $current [expr {0.5 * $final}]]
    set most [measure::rising $times $current [expr {0.9 * $final}]]
    set tau [expr {($most - $half) / log(5.0)}]
    set delay [expr {$half - $start - $tau * log(2.0)}]
    if {$tau <= 0.0} {
        error "start-up: no rise between 50 and 90 %"
    }
    list [expr {max($delay, 0.0) * 1e9}] [expr {$tau * 1e9}]
}

# ------------------------------------------------------------------------------
# Parameters and testbench
# ------------------------------------------------------------------------------
proc model::write_parameters {path corner parameters} {
    set channel [open $path w]
    puts $channel "// lna_rnm_params.svh  --  written by scripts/model_bench.tcl, corner $corner"
    foreach {name value} $parameters {
        if {![string is double -strict $value] || $value != $value} {
            close $channel
            error "parameter $name is '$value'"
        }
        puts $channel [format "localparam real %-9s = %.8g;" $name $value]
    }
    close $channel
}

# PASS, FAIL and figure lines of the testbench's output. A check that is
# missing or printed twice counts as failed.
proc model::testbench_results {text} {
    variable checks
    variable results
    set verdicts [dict create]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL) (\w+):} $line -> verdict name]} {
            dict lappend verdicts $name $verdict
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [measure::number $value "testbench figure $name"]
        }
    }
    set failed {}
    foreach name $checks {
        if {![dict exists $verdicts $name] || [dict get $verdicts $name] ne "PASS"} {
            lappend failed $name
        }
    }
    foreach name $results {
        if {![dict exists $figures $name]} {
            error "the testbench printed no $name"
        }
    }
    dict create failed $failed figures $figures
}

proc model::testbench {dir} {
    variable root
    set log [file join $dir model_tb.log]
    set compile [list iverilog -g2012 -I $dir -I [file join $root model] -s lna_rnm_tb -o [file join $dir tb.vvp] \
        [file join $root model lna_rnm.sv] [file join $root model lna_rnm_tb.sv]]
    if {[catch {exec {*}$compile 2>@1} message]} {
        error "iverilog failed: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n [file join $dir tb.vvp] > $log 2>@1} message]} {
        error "the model's testbench failed: $message; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    model::testbench_results $text
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
proc model::run {} {
    variable carrier
    variable compare
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set dir     $::env(SIGNOFF_DIR)
    set header  $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd     [measure::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]

    # block simulations, then the whole amplifier
    model::deck model_blocks.sp blocks $dir $header $netlist
    model::spice $dir blocks
    model::deck iip3.sp iip3 $dir $header $netlist {^alterparam}
    model::spice $dir iip3
    model::deck bias.sp bias $dir $header $netlist
    model::spice $dir bias
    model::deck rf.sp rf $dir $header $netlist
    model::spice $dir rf

    # input stage and tank
    set blocks [measure::table [file join $dir model_blocks.dat] frequency {
        isc complex  vgs complex  feed complex  zdrain complex  ztrans complex
    }]
    set frequency [dict get $blocks frequency]
    set input [lmap z [dict get $blocks isc] { lmap part $z { expr {2.0 * $part} } }]
    set tank [dict get $blocks ztrans]
    set input_fit [model::resonance $frequency $input]
    set tank_fit  [model::resonance $frequency $tank]
    set gain [expr {[model::magnitude $input_fit $carrier] * [model::magnitude $tank_fit $carrier]}]
    set centre [measure::nearest $frequency $carrier]
    set gm [expr {[measure::cabs [lindex [dict get $blocks isc] $centre]] /
                  [measure::cabs [lindex [dict get $blocks vgs] $centre]]}]
    set tank_ohm [measure::cabs [lindex [dict get $blocks zdrain] $centre]]

    # what the model leaves out: the output that the shared VSS return
    # carries while the drain is shorted, against the blocks' product
    set near [measure::nearest $frequency $compare]
    set product [measure::cmul [lindex [dict get $blocks isc] $near] [lindex $tank $near]]
    set feed [expr {[measure::cabs [lindex [dict get $blocks feed] $near]] / [measure::cabs $product]}]

    # IIP3 by the iip3 bench's method, lower level only
    lassign [measure::record [file join $dir iip3_levels.txt] 2] pin_lo
    set tones [measure::intermodulation [measure::fourier [file join $dir iip3_lo.four]] $pin_lo $measure::iip3_products]
    set iip3 [dict get $tones [measure::worst_product $tones] iip3]

    # noise figure at the carrier, transistor S21 at 5.9 GHz
    set noise [measure::table [file join $dir rf_noise.dat] frequency { inoise_spectrum real }]
    set nf [measure::noise_figure [lindex [dict get $noise inoise_spectrum] \
        [measure::nearest [dict get $noise frequency] $carrier]]]
    set sp [measure::sparameters [file join $dir rf_sp.dat]]
    set at [measure::nearest [dict get $sp frequency] $compare]
    if {abs([lindex [dict get $sp frequency] $at] - $compare) > 1e6} {
        error "rf_sp.dat has no point at 5.9 GHz"
    }
    set amp_s21 [measure::db [measure::cabs [lindex [dict get $sp S_2_1] $at]]]

    # start-up of lna_bias alone
    set wave [measure::table [file join $dir bias_wave.dat] time {
        v(en) real  i_sense real  i_block real
    }]
    lassign [measure::record [file join $dir bias_info.txt] 4] bias_vdd design_ma t_end_ns
    set end [expr {$t_end_ns * 1e-9}]
    lassign [model::wake [dict get $wave time] [dict get $wave v(en)] [dict get $wave i_sense] \
        $vdd [expr {$end - 100e-9}] $end] delay tau

    # model
    lassign $input_fit f_in q_in
    lassign $tank_fit f_tank q_tank
    set parameters [list \
        GAIN_DB   [measure::db $gain] \
        F_IN_HZ   $f_in \
        Q_IN      $q_in \
        F_TANK_HZ $f_tank \
        Q_TANK    $q_tank \
        IIP3_DBM  $iip3 \
        NF_DB     $nf \
        DELAY_NS  $delay \
        TAU_NS    $tau]
    model::write_parameters [file join $dir lna_rnm_params.svh] $::env(SIGNOFF_CORNER) $parameters
    set result [model::testbench $dir]
    set model_s21 [dict get $result figures s21_5g9_db]

    measure::figure s21_err_db          %.3f [expr {abs($model_s21 - $amp_s21)}]
    measure::figure model_s21_db        %.3f $model_s21
    measure::figure amp_s21_db          %.3f $amp_s21
    measure::figure model_checks_failed %d   [llength [dict get $result failed]]
    measure::figure gain_db             %.3f [measure::db $gain]
    measure::figure f_in_ghz            %.4f [expr {$f_in / 1e9}]
    measure::figure q_in                %.3f $q_in
    measure::figure f_tank_ghz          %.4f [expr {$f_tank / 1e9}]
    measure::figure q_tank              %.3f $q_tank
    measure::figure gm_ms               %.2f [expr {1e3 * $gm}]
    measure::figure tank_ohm            %.1f $tank_ohm
    measure::figure feed_db             %.1f [measure::db $feed]
    measure::figure iip3_dbm            %.3f $iip3
    measure::figure nf_db               %.3f $nf
    measure::figure delay_ns            %.1f $delay
    measure::figure tau_ns              %.1f $tau
    foreach name {iip3_dbm p1db_dbm nf_db wake_50_ns} {
        measure::figure model_$name %.3f [dict get $result figures $name]
    }
    foreach name [dict get $result failed] {
        puts stderr "model testbench: check $name failed or is missing"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::main model_bench { model::run }
}
