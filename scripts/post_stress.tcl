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

# Peaks of every pair of every device: a dict of device to pair to volts
proc stress::device_peaks {waves devices from to path} {
    variable pairs
    set result [dict create]
    set cache [dict create]
    dict for {device nodes} $devices {
        lassign $nodes d g s b
        foreach {pair ends} $pairs {
            lassign $ends first second
            set a [set $first]
            set z [set $second]
            set key [lsort [list $a $z]]
            if {![dict exists $cache $key]} {
                dict set cache $key [expr {$a eq $z ? 0.0 : [stress::peak $waves $a $z $from $to $path]}]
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
# Main
# ------------------------------------------------------------------------------
proc stress::main {dir netlists top} {
    variable blocks
    variable rating
    set levels [measure::record [file join $dir stress_levels.txt] 7]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] <= [lindex $levels [expr {$k - 1}]]} {
            error "stress_levels.txt: levels '$levels' do not rise"
        }
    }
    lassign [measure::record [file join $dir stress_info.txt] 4] t_step p_low t_low design_ma
    if {$t_step <= 0.0 || $t_low <= 0.0 || $design_ma <= 0.0} {
        error "stress_info.txt: step $t_step s, run $t_low s and current $design_ma mA must be positive"
    }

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

    set high_path [file join $dir stress_high.dat]
    set low_path [file join $dir stress_low.dat]
    set high [stress::waves $high_path]
    set low [stress::waves $low_path]

    # the bias must be settled before the first step ends
    set times [stress::column $high time $high_path]
    set i_first [measure::mean $times [stress::column $high i_supply $high_path] 0.0 $t_step]
    if {$i_first <= $design_ma * 1e-3 / 2.0} {
        error "supply current [format %.3g [expr {$i_first * 1e3}]] mA at the first level: the bias is not on"
    }

    # last half of every level with EN high, last half of the EN low run
    set worsts {}
    set step 0
    foreach level $levels {
        incr step
        set peaks($step) [stress::device_peaks $high $devices \
            [expr {($step - 0.5) * $t_step}] [expr {$step * $t_step}] $high_path]
        lappend worsts [stress::worst $peaks($step)]
    }
    set low_peaks [stress::device_peaks $low $devices [expr {$t_low / 2.0}] $t_low $low_path]
    set low_worst [stress::worst $low_peaks]

    set safe [stress::safe_level $levels $worsts]
    return [list $levels $worsts $safe [array get peaks] $low_peaks $low_worst $p_low]
}

# Table of the peaks, written beside the run's other outputs
proc stress::report {path levels worsts safe peaks_list low_peaks low_worst p_low} {
    variable pairs
    array set peaks $peaks_list
    set top [llength $levels]
    set channel [open $path w]
    puts $channel [format "%-16s %-6s %s" device run [join [lmap {pair ends} $pairs { format %6s v$pair }] " "]]
    dict for {device values} $peaks($top) {
        puts $channel [format "%-16s %-6s %s" $device [lindex $levels end] \
            [join [lmap {pair ends} $pairs { format %6.3f [dict get $values $pair] }] " "]]
        puts $channel [format "%-16s %-6s %s" $device low \
            [join [lmap {pair ends} $pairs { format %6.3f [dict get $low_peaks $device $pair] }] " "]]
    }
    puts $channel ""
    foreach level $levels worst $worsts {
        lassign $worst pair volts junction
        puts $channel [format "%6s dBm  largest pair %-22s %.3f V  largest junction %.3f V" \
            $level $pair $volts $junction]
    }
    lassign $low_worst pair volts junction
    puts $channel [format "%6s dBm  EN low, largest pair %-14s %.3f V  largest junction %.3f V" \
        $p_low $pair $volts $junction]
    puts $channel "pin_safe_dbm [expr {$safe eq "" ? "none" : $safe}]"
    close $channel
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
        lassign [stress::main $dir $netlists $top] levels worsts safe peaks_list low_peaks low_worst p_low
        stress::report [file join $dir stress_peaks.txt] $levels $worsts $safe $peaks_list $low_peaks $low_worst $p_low

        # every pair at the highest level and with EN low
        array set peaks $peaks_list
        set top_step [llength $levels]
        dict for {device values} $peaks($top_step) {
            dict for {pair volts} $values {
                measure::figure ${device}_v$pair %.3f $volts
                measure::figure ${device}_v${pair}_low %.3f [dict get $low_peaks $device $pair]
            }
        }
        set step 0
        foreach level $levels worst $worsts {
            incr step
            measure::figure step${step}_dbm %g $level
            measure::figure step${step}_pair_v %.3f [lindex $worst 1]
            measure::figure step${step}_junction_v %.3f [lindex $worst 2]
        }
        # no safe level prints 10 dB below the lowest, a failing value
        measure::figure pin_safe_dbm %g [expr {$safe eq "" ? [lindex $levels 0] - 10.0 : $safe}]
        measure::figure en_low_max_v %.3f [lindex $low_worst 1]
    }
}
