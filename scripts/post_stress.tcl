# ------------------------------------------------------------------------------
# post_stress.tcl  --  peak terminal voltages of the stress bench
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval stress {
    variable rating   1.6
    variable junction 12.0
    variable pairs    {gs {g s} gd {g d} gb {g b} ds {d s} db {d b} sb {s b}}
    variable rated    {gs gd gb ds}
    variable blocks   {cascode lna_cascode bias lna_bias output {lna_tank lna_output}}
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Cards of one subcircuit, continuation lines joined: a dict of its pins and
# its cards.
proc stress::subckt {path name} {
    set rows [measure::netlist_lines $path]
    set start -1
    set index 0
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        if {[string tolower [lindex $fields 0]] eq ".subckt"
                && [string equal -nocase [lindex $fields 1] $name]} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "$path: no .subckt $name"
    }
    set pins {}
    foreach field [lrange [regexp -all -inline {\S+} [lindex $rows $start]] 2 end] {
        if {[string first = $field] >= 0} break
        lappend pins [string tolower $field]
    }
    set cards {}
    foreach row [lrange $rows [expr {$start + 1}] end] {
        if {[string tolower [lindex [regexp -all -inline {\S+} $row] 0]] eq ".ends"} {
            return [dict create pins $pins cards $cards]
        }
        lappend cards $row
    }
    error "$path: .subckt $name has no .ends"
}

# MOS devices of the kit as a dict of name to {d g s b}. Instances of one
# array (M1[0] to M1[19]) fold into one name when their terminals agree.
proc stress::devices {path name} {
    set devices [dict create]
    foreach card [dict get [stress::subckt $path $name] cards] {
        set fields [string tolower [regexp -all -inline {\S+} $card]]
        if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $fields 5]]} continue
        if {[string index [lindex $fields 0] 0] ne "x"} {
            error "$path: MOS card '[lindex $fields 0]' is not a subcircuit instance"
        }
        set device [regsub {\[[0-9]+\]$} [string range [lindex $fields 0] 1 end] ""]
        set terminals [lrange $fields 1 4]
        if {[dict exists $devices $device] && [dict get $devices $device] ne $terminals} {
            set device [string range [lindex $fields 0] 1 end]
        }
        dict set devices $device $terminals
    }
    return $devices
}

# Instance of cell in the cards of a parent: its name and its nets
proc stress::instance {cards parent cell path} {
    foreach card $cards {
        set fields [string tolower [regexp -all -inline {\S+} $card]]
        if {[lindex $fields end] eq $cell} {
            return [list [lindex $fields 0] [lrange $fields 1 end-1]]
        }
    }
    error "$path: $parent has no instance of $cell"
}

# A level above the leaves is hand-written beside the top cell; a leaf is
# netlisted from its schematic.
proc stress::cell_file {top netlists cell} {
    set beside [file join [file dirname $top] $cell.spice]
    if {[file exists $beside]} {
        return $beside
    }
    file join $netlists $cell.spice
}

# Bench vector of every pin of the last cell of a path of instances down
# from lna, and the prefix of its inner nets. The bench names its nets after
# lna's pins, and the inner nets of lna are under xdut.
proc stress::node_map {top netlists path} {
    set lna [stress::subckt $top lna]
    set map [dict create]
    foreach pin [dict get $lna pins] {
        dict set map $pin "v($pin)"
    }
    set prefix xdut
    set parent lna
    set cards [dict get $lna cards]
    set parent_path $top
    foreach cell $path {
        lassign [stress::instance $cards $parent $cell $parent_path] instance nets
        set file [stress::cell_file $top $netlists $cell]
        set subckt [stress::subckt $file $cell]
        set pins [dict get $subckt pins]
        if {[llength $pins] != [llength $nets]} {
            error "$parent_path: $instance has [llength $nets] nets for the [llength $pins] pins of $cell"
        }
        set inner [dict create]
        foreach pin $pins net $nets {
            dict set inner $pin [stress::node $prefix $map $net]
        }
        set map $inner
        set prefix $prefix.$instance
        set parent $cell
        set cards [dict get $subckt cards]
        set parent_path $file
    }
    return [list $prefix $map [stress::cell_file $top $netlists [lindex $path end]]]
}

proc stress::node {prefix map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return "v($prefix.$net)"
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# wrdata table with a header of vector names and one scale column: a dict of
# names to columns, time first
proc stress::waves {path} {
    set rows [measure::lines $path]
    set names [string tolower [regexp -all -inline {\S+} [lindex $rows 0]]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path: header '[lindex $rows 0]' does not start with time"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set line 0
    foreach row [lrange $rows 1 end] {
        incr line
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != $count} {
            error "$path: data line $line has [llength $values] columns, not $count"
        }
        set column 0
        foreach value $values {
            if {![string is double -strict $value]} {
                measure::number $value "$path data line $line"
            }
            lset columns $column end+1 $value
            incr column
        }
    }
    if {$line == 0} {
        error "$path holds no data"
    }
    set waves [dict create]
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

proc stress::column {waves name path} {
    if {![dict exists $waves $name]} {
        error "$path has no vector $name"
    }
    dict get $waves $name
}

# Largest |v(a) - v(b)| for time in [from, to]
proc stress::peak {waves a b from to path} {
    set times [stress::column $waves time $path]
    set slack [expr {1e-6 * abs($to)}]
    if {$from < [lindex $times 0] - $slack || $to > [lindex $times end] + $slack || $to <= $from} {
        error "$path: window [format %.4g $from] to [format %.4g $to] s is outside the run"
    }
    set peak -1.0
    foreach t $times va [stress::column $waves $a $path] vb [stress::column $waves $b $path] {
        if {$t >= $from - $slack && $t <= $to + $slack} {
            set peak [expr {max($peak, abs($va - $vb))}]
        }
    }
    if {$peak < 0.0} {
        error "$path: no sample from [format %.4g $from] to [format %.4g $to] s"
    }
    return $peak
}

# First and last index of the samples in [from, to]
proc stress::span {times from to} {
    set slack [expr {1e-6 * abs($to)}]
    set first [lsearch -sorted -bisect -real -increasing $times [expr {$from - $slack}]]
    if {$first < 0 || [lindex $times $first] < $from - $slack} {
        incr first
    }
    set last [lsearch -sorted -bisect -real -increasing $times [expr {$to + $slack}]]
    return [list $first $last]
}

# Peaks of every pair of every device: a dict of device to pair to volts.
# The window is cut out once, because a held level has many samples.
proc stress::device_peaks {waves devices from to path} {
    variable pairs
    set times [stress::column $waves time $path]
    set slack [expr {1e-6 * abs($to)}]
    if {$from < [lindex $times 0] - $slack || $to > [lindex $times end] + $slack || $to <= $from} {
        error "$path: window [format %.4g $from] to [format %.4g $to] s is outside the run"
    }
    lassign [stress::span $times $from $to] first last
    if {$last < $first} {
        error "$path: no sample from [format %.4g $from] to [format %.4g $to] s"
    }
    set window [dict map {name column} $waves { lrange $column $first $last }]
    set start [lindex $times $first]
    set end [lindex $times $last]

    set result [dict create]
    set cache [dict create]
    dict for {device nodes} $devices {
        lassign $nodes d g s b
        foreach {pair ends} $pairs {
            lassign $ends first_end second_end
            set a [set $first_end]
            set z [set $second_end]
            set key [lsort [list $a $z]]
            if {![dict exists $cache $key]} {
                dict set cache $key [expr {$a eq $z ? 0.0 : [stress::peak $window $a $z $start $end $path]}]
            }
            dict set result $device $pair [dict get $cache $key]
        }
    }
    return $result
}

# Largest rated pair and largest junction of a peaks dict, with the pair's name
proc stress::worst {peaks} {
    variable rated
    set worst {"" -1.0}
    set junction 0.0
    dict for {device values} $peaks {
        dict for {pair volts} $values {
            if {$pair in $rated} {
                if {$volts > [lindex $worst 1]} {
                    set worst [list "$device $pair" $volts]
                }
            } else {
                set junction [expr {max($junction, $volts)}]
            }
        }
    }
    return [list {*}$worst $junction]
}

# Highest level below which every level keeps the ratings. Levels must rise.
proc stress::safe_level {levels worsts} {
    variable rating
    variable junction
    set safe ""
    foreach level $levels worst $worsts {
        lassign $worst pair volts peak_junction
        if {$volts > $rating || $peak_junction > $junction} break
        set safe $level
    }
    return $safe
}

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

# Levels, their starts and the end of the EN high run, and the run record:
# hold, length of the EN low run, EN low level, design current and the two
# run flags
proc stress::schedule {dir} {
    set levels [measure::record [file join $dir stress_levels.txt] 7]
    set times [measure::record [file join $dir stress_times.txt] 8]
    lassign [measure::record [file join $dir stress_info.txt] 6] t_hold t_low p_low design_ma run_high run_low
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] <= [lindex $levels [expr {$k - 1}]]} {
            error "stress_levels.txt: levels '$levels' do not rise"
        }
    }
    if {[lindex $times 0] <= 0.0} {
        error "stress_times.txt: the first level starts at [lindex $times 0] s, leaving no rest"
    }
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] <= [lindex $times [expr {$k - 1}]]} {
            error "stress_times.txt: times '$times' do not rise"
        }
    }
    if {$t_hold <= 0.0 || $t_low <= 0.0 || $design_ma <= 0.0} {
        error "stress_info.txt: hold $t_hold s, EN low run $t_low s and current $design_ma mA must be positive"
    }
    set top [expr {[lindex $times end] - [lindex $times end-1]}]
    if {abs($top - $t_hold) > 1e-6 * $t_hold} {
        error "stress_times.txt: the top level lasts [format %.4g $top] s, not the hold of $t_hold s"
    }
    foreach flag [list $run_high $run_low] {
        if {$flag != 0 && $flag != 1} {
            error "stress_info.txt: run flags '$run_high $run_low' must be 0 or 1"
        }
    }
    if {!$run_high && !$run_low} {
        error "stress_info.txt: neither run was made"
    }
    dict create levels $levels times $times t_hold $t_hold t_low $t_low p_low $p_low design_ma $design_ma \
        run_high [expr {int($run_high)}] run_low [expr {int($run_low)}]
}

# Waveforms of a run that was made. A table left from a run that was not
# made is refused, because its figures would pass for this run's.
proc stress::run_waves {dir name made} {
    set path [file join $dir stress_$name.dat]
    if {!$made} {
        if {[file exists $path]} {
            error "$path exists, but the deck made no EN $name run"
        }
        return ""
    }
    list $path [stress::waves $path]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc stress::main {dir netlists top} {
    variable blocks
    set plan [stress::schedule $dir]
    set levels [dict get $plan levels]
    set times [dict get $plan times]
    set t_hold [dict get $plan t_hold]
    set result [dict create plan $plan]

    # terminals from the schematic netlists, nets from the levels above
    set devices [dict create]
    foreach {name path} $blocks {
        lassign [stress::node_map $top $netlists $path] prefix map file
        dict for {device nodes} [stress::devices $file [lindex $path end]] {
            dict set devices ${name}_$device [lmap net $nodes { stress::node $prefix $map $net }]
        }
    }
    if {[dict size $devices] == 0} {
        error "$netlists: no MOS device in [join [lmap {name path} $blocks { lindex $path end }] {, }]"
    }
    if {![dict exists $devices cascode_m1]} {
        error "$netlists: lna_cascode has no M1"
    }
    set gate [lindex [dict get $devices cascode_m1] 1]

    set high [stress::run_waves $dir high [dict get $plan run_high]]
    if {$high ne ""} {
        lassign $high high_path waves
        set time [stress::column $waves time $high_path]
        set current [stress::column $waves i_supply $high_path]
        set start [lindex $times 0]
        set end [lindex $times end]

        # the bias must be on before the tone
        set i_rest [measure::mean $time $current [expr {$start / 2.0}] $start]
        set design_ma [dict get $plan design_ma]
        if {$i_rest <= $design_ma * 1e-3 / 2.0} {
            error "supply current [format %.3g [expr {$i_rest * 1e3}]] mA before the tone: the bias is not on"
        }

        # last half of every level
        set peaks {}
        set worsts {}
        foreach level $levels from [lrange $times 0 end-1] to [lrange $times 1 end] {
            set level_peaks [stress::device_peaks $waves $devices [expr {($from + $to) / 2.0}] $to $high_path]
            lappend peaks $level_peaks
            lappend worsts [stress::worst $level_peaks]
        }

        # current and M1's gate over the top level: its last half, and its
        # second and last tenths for the drift
        set top_start [lindex $times end-1]
        set i_top [measure::mean $time $current [expr {$top_start + $t_hold / 2.0}] $end]
        set gate_wave [stress::column $waves $gate $high_path]
        set gate_early [measure::mean $time $gate_wave [expr {$top_start + $t_hold / 10.0}] \
            [expr {$top_start + $t_hold / 5.0}]]
        set gate_late [measure::mean $time $gate_wave [expr {$end - $t_hold / 10.0}] $end]

        dict set result high [dict create peaks $peaks worsts $worsts \
            safe [stress::safe_level $levels $worsts] i_rest $i_rest i_top $i_top \
            gate_drift [expr {$gate_late - $gate_early}]]
    }

    set low [stress::run_waves $dir low [dict get $plan run_low]]
    if {$low ne ""} {
        lassign $low low_path waves
        set t_low [dict get $plan t_low]
        set low_peaks [stress::device_peaks $waves $devices [expr {$t_low / 2.0}] $t_low $low_path]
        dict set result low [dict create peaks $low_peaks worst [stress::worst $low_peaks]]
    }
    return $result
}

# Table of the peaks, written beside the run's other outputs
proc stress::report {path result} {
    variable pairs
    set plan [dict get $result plan]
    set levels [dict get $plan levels]
    set runs {}
    if {[dict exists $result high]} {
        lappend runs [lindex $levels end] [lindex [dict get $result high peaks] end]
    }
    if {[dict exists $result low]} {
        lappend runs low [dict get $result low peaks]
    }
    set channel [open $path w]
    puts $channel [format "%-16s %-6s %s" device run [join [lmap {pair ends} $pairs { format %6s v$pair }] " "]]
    foreach device [dict keys [lindex $runs 1]] {
        foreach {run peaks} $runs {
            puts $channel [format "%-16s %-6s %s" $device $run \
                [join [lmap {pair ends} $pairs { format %6.3f [dict get $peaks $device $pair] }] " "]]
        }
    }
    puts $channel ""
    puts $channel [format "hold of the top level %.0f ns, EN low run %.0f ns" \
        [expr {[dict get $plan t_hold] * 1e9}] [expr {[dict get $plan t_low] * 1e9}]]
    if {[dict exists $result high]} {
        set high [dict get $result high]
        foreach level $levels worst [dict get $high worsts] {
            lassign $worst pair volts junction
            puts $channel [format "%6s dBm  largest pair %-22s %.3f V  largest junction %.3f V" \
                $level $pair $volts $junction]
        }
        set safe [dict get $high safe]
        puts $channel "pin_safe_dbm [expr {$safe eq "" ? "none" : $safe}]"
        puts $channel [format "supply current %.3f mA at rest, %.3f mA at %s dBm" \
            [expr {[dict get $high i_rest] * 1e3}] [expr {[dict get $high i_top] * 1e3}] [lindex $levels end]]
        puts $channel [format "M1 gate drift over the %s dBm hold %.1f mV" \
            [lindex $levels end] [expr {[dict get $high gate_drift] * 1e3}]]
    }
    if {[dict exists $result low]} {
        lassign [dict get $result low worst] pair volts junction
        puts $channel [format "%6s dBm  EN low, largest pair %-14s %.3f V  largest junction %.3f V" \
            [dict get $plan p_low] $pair $volts $junction]
    }
    close $channel
}

# Figures of the runs that were made, and only of those
proc stress::figures {result} {
    set plan [dict get $result plan]
    measure::figure hold_ns %.1f [expr {[dict get $plan t_hold] * 1e9}]
    measure::figure low_ns %.1f [expr {[dict get $plan t_low] * 1e9}]

    if {[dict exists $result high]} {
        set high [dict get $result high]
        set levels [dict get $plan levels]
        dict for {device values} [lindex [dict get $high peaks] end] {
            dict for {pair volts} $values {
                measure::figure ${device}_v$pair %.3f $volts
            }
        }
        set step 0
        foreach level $levels worst [dict get $high worsts] {
            incr step
            measure::figure step${step}_dbm %g $level
            measure::figure step${step}_pair_v %.3f [lindex $worst 1]
            measure::figure step${step}_junction_v %.3f [lindex $worst 2]
        }
        # no safe level prints 10 dB below the lowest, a failing value
        set safe [dict get $high safe]
        measure::figure pin_safe_dbm %g [expr {$safe eq "" ? [lindex $levels 0] - 10.0 : $safe}]
        measure::figure i_rest_ma %.3f [expr {[dict get $high i_rest] * 1e3}]
        measure::figure i_top_ma %.3f [expr {[dict get $high i_top] * 1e3}]
        measure::figure gate_drift_mv %.1f [expr {[dict get $high gate_drift] * 1e3}]
    }

    if {[dict exists $result low]} {
        set low [dict get $result low]
        dict for {device values} [dict get $low peaks] {
            dict for {pair volts} $values {
                measure::figure ${device}_v${pair}_low %.3f $volts
            }
        }
        measure::figure en_low_dbm %g [dict get $plan p_low]
        measure::figure en_low_max_v %.3f [lindex [dict get $low worst] 1]
    }
}

# Arguments: run folder, then optionally the netlist folder and the top cell
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main post_stress {
        if {[llength $argv] == 3} {
            lassign $argv dir netlists top
            if {![file isdirectory $dir]} {
                error "run folder $dir does not exist"
            }
        } else {
            set dir [measure::run_dir $argv]
            set netlists build/netlist
            set top circuit/lna.spice
        }
        set result [stress::main $dir $netlists $top]
        stress::report [file join $dir stress_peaks.txt] $result
        stress::figures $result
    }
}
