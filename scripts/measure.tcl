# ------------------------------------------------------------------------------
# measure.tcl  --  readers and formulas for the bench post scripts
# ------------------------------------------------------------------------------
namespace eval measure {
    variable boltzmann   1.380649e-23
    variable t0          290.0
    variable z0          50.0
    variable figures     {}
}

# ------------------------------------------------------------------------------
# Numbers and files
# ------------------------------------------------------------------------------

# Only plain decimal numbers are accepted, because Tcl's own test lets
# through hex, Inf, NaN and padded text.
proc measure::number {text where} {
    set pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) > 1e300} {
        error "$where: '$text' is not a finite number"
    }
    return $value
}

# Lines starting with '#' carry the note of a generated file
proc measure::lines {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set kept {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend kept $line
    }
    if {[llength $kept] == 0} {
        error "$path is empty"
    }
    return $kept
}

# Cards of a SPICE netlist: continuation lines joined, '*' comments dropped
proc measure::netlist_lines {path} {
    set result {}
    foreach line [measure::lines $path] {
        if {[string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path: continuation before any line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    if {[llength $result] == 0} {
        error "$path is empty"
    }
    return $result
}

# One line of exactly count numbers
proc measure::record {path count} {
    set rows [measure::lines $path]
    if {[llength $rows] != 1} {
        error "$path: expected one line, found [llength $rows]"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $fields] != $count} {
        error "$path: expected $count numbers, found [llength $fields]"
    }
    set values {}
    foreach field $fields {
        lappend values [measure::number $field $path]
    }
    return $values
}

# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

# vectors is a list of name and kind pairs, kind being real or complex.
# Both wrdata layouts are read (one scale column with wr_singlescale, or a
# scale before every vector without it), with or without the wr_vecnames
# header. A complex vector takes two columns, real part then imaginary part.
# The result is a dict of the scale and of every vector by name.
proc measure::table {path scale vectors} {
    set single [list [string tolower $scale]]
    set paired {}
    set widths {}
    foreach {name kind} $vectors {
        set width [expr {$kind eq "complex" ? 2 : 1}]
        lappend widths $width
        set names [lrepeat $width [string tolower $name]]
        lappend single {*}$names
        lappend paired [string tolower $scale] {*}$names
    }

    set rows [measure::lines $path]
    set first [regexp -all -inline {\S+} [lindex $rows 0]]
    set header [expr {![regexp {^[+-]?[0-9.]} [lindex $first 0]]}]
    if {$header} {
        set found [string tolower $first]
        if {$found eq $single} {
            set layout single
        } elseif {$found eq $paired} {
            set layout paired
        } else {
            error "$path: columns '$first' are not '$scale [dict keys $vectors]'"
        }
        set rows [lrange $rows 1 end]
    } else {
        switch -- [llength $first] \
            [llength $single] {set layout single} \
            [llength $paired] {set layout paired} \
            default {error "$path: [llength $first] columns do not fit '$scale [dict keys $vectors]'"}
    }
    set columns [llength [set $layout]]
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }

    # columns into vectors
    # Rows made only of digits, signs, points, exponents of at most two digits
    # and blanks are read as Tcl lists, which is fast. Any other row goes
    # through measure::number for its message.
    set plain [expr {![regexp {[^-+.0-9eE \t\n]|[eE][+-]?[0-9]{3}} [join $rows \n]]}]
    set abscissa {}
    set data [lrepeat [llength $widths] {}]
    set previous -Inf
    set line 0
    foreach row $rows {
        incr line
        if {$plain} {
            set values $row
            if {[llength $values] != $columns} {
                error "$path: data line $line has [llength $values] columns, not $columns"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$path data line $line: '$value' is not a number"
                }
            }
        } else {
            set fields [regexp -all -inline {\S+} $row]
            if {[llength $fields] != $columns} {
                error "$path: data line $line has [llength $fields] columns, not $columns"
            }
            set values [lmap field $fields { measure::number $field "$path data line $line" }]
        }

        set x [lindex $values 0]
        if {$x < $previous} {
            error "$path: $scale falls at data line $line"
        }
        set previous $x
        lappend abscissa $x

        set column [expr {$layout eq "single" ? 1 : 0}]
        set vector 0
        foreach width $widths {
            if {$layout eq "paired"} {
                if {[lindex $values $column] != $x} {
                    error "$path: scale columns disagree at data line $line"
                }
                incr column
            }
            if {$width == 2} {
                lset data $vector end+1 [lrange $values $column [expr {$column + 1}]]
            } else {
                lset data $vector end+1 [lindex $values $column]
            }
            incr column $width
            incr vector
        }
    }

    set result [dict create $scale $abscissa]
    foreach {name kind} $vectors column $data {
        dict set result $name $column
    }
    return $result
}

# ------------------------------------------------------------------------------
# Fourier tables
# ------------------------------------------------------------------------------

# Reads the table that ngspice's fourier command prints for one vector. The
# result holds the path and a dict of harmonic number to {frequency magnitude}.
proc measure::fourier {path {vector v(rfout)}} {
    set rows [measure::lines $path]
    set title "Fourier analysis for [string tolower $vector]:"
    set starts [lsearch -all -exact [string tolower $rows] [string tolower $title]]
    if {[llength $starts] != 1} {
        error "$path: expected one table '$title', found [llength $starts]"
    }
    set start [lindex $starts 0]
    if {![regexp {No\. Harmonics:\s*([0-9]+)} [lindex $rows [expr {$start + 1}]] -> count]} {
        error "$path: no harmonic count after '$title'"
    }
    set dashes [lsearch -start $start -regexp $rows {^-+\s+-+}]
    if {$dashes < 0} {
        error "$path: no table under '$title'"
    }

    set table [dict create]
    set first [expr {$dashes + 1}]
    foreach row [lrange $rows $first [expr {$first + $count - 1}]] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 6} {
            error "$path: harmonic line '$row' has [llength $fields] columns, not 6"
        }
        set harmonic [lindex $fields 0]
        if {![string is digit -strict $harmonic]} {
            error "$path: '$harmonic' is not a harmonic number"
        }
        set frequency [measure::number [lindex $fields 1] "$path harmonic $harmonic"]
        set magnitude [measure::number [lindex $fields 2] "$path harmonic $harmonic"]
        dict set table [scan $harmonic %d] [list $frequency $magnitude]
    }
    if {[dict size $table] != $count} {
        error "$path: $count harmonics announced, [dict size $table] read"
    }
    dict create path $path harmonics $table
}

# Magnitude of one harmonic, checked against the frequency it must have
proc measure::harmonic {fourier number frequency} {
    set path [dict get $fourier path]
    if {![dict exists $fourier harmonics $number]} {
        error "$path: harmonic $number ([format %.4g $frequency] Hz) is not in the table"
    }
    lassign [dict get $fourier harmonics $number] found magnitude
    if {abs($found - $frequency) > 1e-6 * $frequency} {
        error "$path: harmonic $number is at $found Hz, not $frequency Hz"
    }
    if {$magnitude <= 0.0} {
        error "$path: harmonic $number has magnitude $magnitude"
    }
    return $magnitude
}

# ------------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------------
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::cabs {z} {
    lassign $z re im
    expr {hypot($re, $im)}
}

proc measure::conj {z} {
    lassign $z re im
    list $re [expr {-$im}]
}

# ------------------------------------------------------------------------------
# Decibels and power
# ------------------------------------------------------------------------------
proc measure::db {magnitude} {
    if {$magnitude <= 0.0} {
        error "cannot take dB of magnitude $magnitude"
    }
    expr {20.0 * log10($magnitude)}
}

proc measure::dbm {watts} {
    if {$watts <= 0.0} {
        error "cannot take dBm of $watts W"
    }
    expr {10.0 * log10($watts / 1e-3)}
}

# Power of a sine of peak amplitude volts into z0
proc measure::tone_dbm {amplitude} {
    variable z0
    measure::dbm [expr {$amplitude * $amplitude / (2.0 * $z0)}]
}

# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------
proc measure::delta {s11 s21 s12 s22} {
    measure::csub [measure::cmul $s11 $s22] [measure::cmul $s12 $s21]
}

# S-parameter table of the rf bench (its wrdata line)
proc measure::sparameters {path} {
    measure::table $path frequency {
        S_1_1 complex  S_2_1 complex  S_1_2 complex  S_2_2 complex
    }
}

# Rollett K, |delta| and both mu factors at every point of such a table
proc measure::stability {sp} {
    set k {}
    set delta {}
    set mu {}
    set mu_source {}
    foreach s11 [dict get $sp S_1_1] s21 [dict get $sp S_2_1] \
            s12 [dict get $sp S_1_2] s22 [dict get $sp S_2_2] {
        lappend k [measure::rollett_k $s11 $s21 $s12 $s22]
        lappend delta [measure::cabs [measure::delta $s11 $s21 $s12 $s22]]
        lappend mu [measure::mu_load $s11 $s21 $s12 $s22]
        lappend mu_source [measure::mu_source $s11 $s21 $s12 $s22]
    }
    dict create k $k delta $delta mu $mu mu_source $mu_source
}

proc measure::rollett_k {s11 s21 s12 s22} {
    set loop [measure::cabs [measure::cmul $s12 $s21]]
    if {$loop == 0.0} {
        error "Rollett K is undefined where S12 S21 = 0"
    }
    set d [measure::cabs [measure::delta $s11 $s21 $s12 $s22]]
    set m11 [measure::cabs $s11]
    set m22 [measure::cabs $s22]
    expr {(1.0 - $m11 ** 2 - $m22 ** 2 + $d ** 2) / (2.0 * $loop)}
}

# Edwards-Sinsky mu: distance from the centre of the load plane (mu_load) or
# of the source plane (mu_source, mu') to the nearest unstable termination.
# Either one above 1 alone means unconditional stability.
proc measure::mu_load {s11 s21 s12 s22} {
    measure::mu_factor $s11 $s22 $s21 $s12
}

proc measure::mu_source {s11 s21 s12 s22} {
    measure::mu_factor $s22 $s11 $s21 $s12
}

# (1 - |near|^2) / (|far - delta near*| + |S12 S21|)
proc measure::mu_factor {near far s21 s12} {
    foreach z [list $near $far $s21 $s12] {
        if {[llength $z] != 2 || ![string is double -strict [lindex $z 0]] \
                || ![string is double -strict [lindex $z 1]]} {
            error "mu needs each S-parameter as a real and an imaginary part, not '$z'"
        }
    }
    set loop [measure::cmul $s12 $s21]
    set delta [measure::csub [measure::cmul $near $far] $loop]
    set distance [measure::cabs [measure::csub $far [measure::cmul $delta [measure::conj $near]]]]
    set denominator [expr {$distance + [measure::cabs $loop]}]
    if {$denominator == 0.0} {
        error "mu is undefined where both terms of its denominator are zero"
    }
    expr {(1.0 - [measure::cabs $near] ** 2) / $denominator}
}

# Input-referred noise density in V/sqrt(Hz) against the source resistor at t0
proc measure::noise_factor {inoise} {
    variable boltzmann
    variable t0
    variable z0
    expr {1.0 + $inoise ** 2 / (4.0 * $boltzmann * $t0 * $z0)}
}

proc measure::noise_figure {inoise} {
    expr {10.0 * log10([measure::noise_factor $inoise])}
}

proc measure::gain_nf_pass {s21_db nf_db} {
    expr {$s21_db >= 11.0 && $nf_db <= 4.0 ? 1 : 0}
}

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

# Indices of the points from low to high, both edges included
proc measure::band {frequencies low high {what "sweep"}} {
    set slack [expr {1e-7 * $high}]
    set indices {}
    set index 0
    foreach f $frequencies {
        if {$f >= $low - $slack && $f <= $high + $slack} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] == 0} {
        error "$what has no point from [format %.4g $low] to [format %.4g $high] Hz"
    }
    return $indices
}

proc measure::nearest {frequencies target} {
    set best -1
    set index 0
    foreach f $frequencies {
        if {$best < 0 || abs($f - $target) < $distance} {
            set best $index
            set distance [expr {abs($f - $target)}]
        }
        incr index
    }
    if {$best < 0} {
        error "empty sweep"
    }
    return $best
}

proc measure::pick {values indices} {
    lmap index $indices { lindex $values $index }
}

proc measure::least {values} {
    tcl::mathfunc::min {*}$values
}

proc measure::largest {values} {
    tcl::mathfunc::max {*}$values
}

# ------------------------------------------------------------------------------
# Two-tone intermodulation
# ------------------------------------------------------------------------------
# Harmonics of 25 MHz in the iip3 bench: tones at 231 and 235, IM3 products
# at 227 and 239, as measure::intermodulation takes them
namespace eval measure {
    variable iip3_products {
        lower {231 5.775e9} {227 5.675e9}
        upper {235 5.875e9} {239 5.975e9}
    }
}

proc measure::iip3 {pin p1 p3} {
    expr {$pin + ($p1 - $p3) / 2.0}
}

# Open-circuit amplitude of a tone of available power pin_dbm from z0
proc measure::source_amplitude {pin_dbm} {
    variable z0
    expr {sqrt(8.0 * $z0 * 1e-3 * 10.0 ** ($pin_dbm / 10.0))}
}

# products is a list of name, fundamental {harmonic frequency} and
# product {harmonic frequency}. Returns a dict by product name of
# p1, p3 and iip3, all in dBm.
proc measure::intermodulation {fourier pin products} {
    set result [dict create]
    foreach {name fundamental product} $products {
        set p1 [measure::tone_dbm [measure::harmonic $fourier {*}$fundamental]]
        set p3 [measure::tone_dbm [measure::harmonic $fourier {*}$product]]
        dict set result $name [dict create p1 $p1 p3 $p3 iip3 [measure::iip3 $pin $p1 $p3]]
    }
    return $result
}

# Name of the product with the lowest iip3
proc measure::worst_product {intermodulation} {
    set worst ""
    dict for {name figures} $intermodulation {
        set iip3 [dict get $figures iip3]
        if {$worst eq "" || $iip3 < $least} {
            set worst $name
            set least $iip3
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# One-tone compression
# ------------------------------------------------------------------------------

# Peak amplitude of the tone at frequency over periods whole periods from
# from, by trapezoidal integration on the simulator's own time grid
proc measure::tone_amplitude {times values frequency from periods} {
    set to [expr {$from + $periods / $frequency}]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window [format %.4g $from] to [format %.4g $to] s is outside the waveform"
    }
    lassign [measure::window $times $values $from $to] ts vs
    if {[llength $ts] < 8 * $periods} {
        error "fewer than 8 points a period in the window from [format %.4g $from] s"
    }

    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set ta [lindex $ts [expr {$k - 1}]]
        set tb [lindex $ts $k]
        set va [lindex $vs [expr {$k - 1}]]
        set vb [lindex $vs $k]
        set width [expr {$tb - $ta}]
        set real [expr {$real + $width * ($va * cos($omega * $ta) + $vb * cos($omega * $tb)) / 2.0}]
        set imaginary [expr {$imaginary + $width * ($va * sin($omega * $ta) + $vb * sin($omega * $tb)) / 2.0}]
    }
    expr {2.0 * hypot($real, $imaginary) / ($to - $from)}
}

# Input level at which the gain has fallen 1 dB below its value at the
# lowest level, linear between the two levels around it
proc measure::compression_point {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 3} {
        error "need at least three levels, each with its gain"
    }
    set pairs [lsort -real -index 0 [lmap level $levels gain $gains { list $level $gain }]]
    set reference [lindex $pairs 0 1]
    set target [expr {$reference - 1.0}]
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        lassign [lindex $pairs [expr {$k - 1}]] level_a gain_a
        lassign [lindex $pairs $k] level_b gain_b
        if {$gain_b <= $target} {
            return [expr {$level_a + ($level_b - $level_a) * ($gain_a - $target) / ($gain_a - $gain_b)}]
        }
    }
    error "the gain stays within 1 dB of [format %.3f $reference] dB up to [lindex $pairs end 0] dBm"
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# Value at time t by linear interpolation
proc measure::at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t s is outside the waveform"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $times $k] >= $t} break
    }
    set k [expr {min($k, $count - 1)}]
    set ta [lindex $times [expr {$k - 1}]]
    set tb [lindex $times $k]
    set va [lindex $values [expr {$k - 1}]]
    set vb [lindex $values $k]
    if {$tb == $ta} {
        return $vb
    }
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

# Samples strictly inside from and to, with both ends interpolated: a list
# of the times and the values
proc measure::window {times values from to} {
    set ts [list $from]
    set vs [list [measure::at $times $values $from]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend ts $t
            lappend vs $v
        }
    }
    lappend ts $to
    lappend vs [measure::at $times $values $to]
    list $ts $vs
}

# First time the waveform rises through level
proc measure::rising {times values level} {
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set va [lindex $values [expr {$k - 1}]]
        set vb [lindex $values $k]
        if {$va < $level && $vb >= $level} {
            set ta [lindex $times [expr {$k - 1}]]
            set tb [lindex $times $k]
            return [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
    }
    error "waveform never rises through $level"
}

# Time-weighted (trapezoidal) mean between from and to
proc measure::mean {times values from to} {
    if {$to <= $from} {
        error "empty averaging window"
    }
    lassign [measure::window $times $values $from $to] ts vs

    set area 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set width [expr {[lindex $ts $k] - [lindex $ts [expr {$k - 1}]]}]
        set area [expr {$area + $width * ([lindex $vs $k] + [lindex $vs [expr {$k - 1}]]) / 2.0}]
    }
    expr {$area / ($to - $from)}
}

# Time from which the waveform stays within tolerance of final up to until.
# Returns an empty string when it is outside at until.
proc measure::settled {times values final tolerance until} {
    set ts {}
    set vs {}
    foreach t $times v $values {
        if {$t >= $until} break
        lappend ts $t
        lappend vs $v
    }
    lappend ts $until
    lappend vs [measure::at $times $values $until]

    set band [expr {abs($tolerance * $final)}]
    set k [expr {[llength $ts] - 1}]
    if {abs([lindex $vs $k] - $final) > $band} {
        return ""
    }
    while {$k > 0 && abs([lindex $vs [expr {$k - 1}]] - $final) <= $band} {
        incr k -1
    }
    if {$k == 0} {
        return [lindex $ts 0]
    }

    # entry into the band between the last outside point and the next
    set ta [lindex $ts [expr {$k - 1}]]
    set tb [lindex $ts $k]
    set va [lindex $vs [expr {$k - 1}]]
    set vb [lindex $vs $k]
    set edge [expr {$va > $final ? $final + $band : $final - $band}]
    expr {$ta + ($tb - $ta) * ($va - $edge) / ($va - $vb)}
}

# Wake time in ns. A final current at or below half the design current gives
# the run length t_stop_ns, so a bias that never starts fails the startup row.
# So does a current that is not yet within the band for the whole averaging
# window, because its final value is then not settled either.
proc measure::t_on {times enable current vdd design_a t_tone_ns t_stop_ns} {
    set start [measure::rising $times $enable [expr {$vdd / 2.0}]]
    set tone [expr {$t_tone_ns * 1e-9}]
    set window [expr {$tone - 100e-9}]
    if {$start >= $window} {
        error "enable rises at [format %.4g [expr {$start * 1e9}]] ns, inside the averaging window"
    }
    set final [measure::mean $times $current $window $tone]
    if {$final <= $design_a / 2.0} {
        return $t_stop_ns
    }
    set settle [measure::settled $times $current $final 0.05 $tone]
    if {$settle eq "" || $settle > $window} {
        return $t_stop_ns
    }
    expr {(max($settle, $start) - $start) * 1e9}
}

# ------------------------------------------------------------------------------
# Post script frame
# ------------------------------------------------------------------------------

# Run folder from the first argument, else from SIGNOFF_DIR
proc measure::run_dir {arguments} {
    if {[llength $arguments] > 1} {
        error "expected at most one argument, the run folder"
    }
    if {[llength $arguments] == 1} {
        set dir [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give it as the argument or in SIGNOFF_DIR"
    }
    if {![file isdirectory $dir]} {
        error "run folder $dir does not exist"
    }
    return $dir
}

proc measure::figure {name format value} {
    variable figures
    lappend figures $name [format $format $value]
}

# Figures are printed only once every one of them has been computed, so an
# error never leaves part of a result on stdout.
proc measure::main {script body} {
    variable figures
    set figures {}
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    exit 0
}
