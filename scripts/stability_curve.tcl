# ------------------------------------------------------------------------------
# stability_curve.tcl  --  Rollett K, |delta| and mu against frequency
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval stability {
    variable locked_stop 20e9
}

# Rows of frequency, K, |delta|, mu and mu' from the S-parameter table of the
# rf bench
proc stability::curve {path} {
    set sp [measure::sparameters $path]
    set stability [measure::stability $sp]
    lmap f [dict get $sp frequency] k [dict get $stability k] delta [dict get $stability delta] \
            mu [dict get $stability mu] mu_source [dict get $stability mu_source] {
        list $f $k $delta $mu $mu_source
    }
}

# Row of the least value in one column (1 K, 3 mu, 4 mu')
proc stability::least {rows {column 1}} {
    set least [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row $column] < [lindex $least $column]} {
            set least $row
        }
    }
    return $least
}

# Least K, mu and mu' of the rows, each with its frequency
proc stability::summary {rows} {
    set parts {}
    foreach {name column} {K 1 mu 3 mu' 4} {
        set row [stability::least $rows $column]
        lappend parts [format "least %s %.4g at %.4g GHz" $name [lindex $row $column] \
            [expr {[lindex $row 0] / 1e9}]]
    }
    join $parts ", "
}

proc stability::write {rows source target} {
    variable locked_stop
    if {[llength $rows] == 0} {
        error "$source holds no point"
    }
    set locked [lmap row $rows {
        expr {[lindex $row 0] <= $locked_stop * (1.0 + 1e-9) ? $row : [continue]}
    }]
    set delta_max [measure::largest [lmap row $rows { lindex $row 2 }]]
    set summaries [list \
        [format "# %s, largest |delta| %.4g" [stability::summary $rows] $delta_max] \
        [format "# up to %.4g GHz: %s" [expr {$locked_stop / 1e9}] [stability::summary $locked]]]
    set lines [list "# Rollett K, |delta|, mu and mu' of $source" {*}$summaries \
        [format "# %-12s %-12s %-12s %-12s %s" frequency_ghz k delta mu mu_source]]
    foreach row $rows {
        lassign $row f k delta mu mu_source
        lappend lines [format "%-14.6g %-12.6g %-12.6g %-12.6g %.6g" [expr {$f / 1e9}] $k $delta $mu $mu_source]
    }

    # whole file at once, so a failed run leaves no partial table
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return $summaries
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh stability_curve.tcl RF_RUN_FOLDER TABLE"
        exit 2
    }
    lassign $argv dir target
    set source [file join $dir rf_sp.dat]
    if {[catch {stability::write [stability::curve $source] $source $target} summaries]} {
        puts stderr "stability_curve: $summaries"
        exit 1
    }
    foreach summary $summaries {
        puts "$target: [string range $summary 2 end]"
    }
}
