# ------------------------------------------------------------------------------
# stability_curve.tcl  --  Rollett K and |delta| against frequency
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval stability {}

# Rows of frequency, K and |delta| from the S-parameter table of the rf bench
proc stability::curve {path} {
    set sp [measure::sparameters $path]
    set stability [measure::stability $sp]
    lmap f [dict get $sp frequency] k [dict get $stability k] delta [dict get $stability delta] {
        list $f $k $delta
    }
}

# Row of the least K
proc stability::least {rows} {
    set least [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 1] < [lindex $least 1]} {
            set least $row
        }
    }
    return $least
}

proc stability::write {rows source target} {
    lassign [stability::least $rows] f_least k_least
    set delta_max [measure::largest [lmap row $rows { lindex $row 2 }]]
    set lines [list \
        "# Rollett K and |delta| of $source" \
        [format "# least K %.4g at %.4g GHz, largest |delta| %.4g" $k_least [expr {$f_least / 1e9}] $delta_max] \
        [format "# %-12s %-12s %s" frequency_ghz k delta]]
    foreach row $rows {
        lassign $row f k delta
        lappend lines [format "%-14.6g %-12.6g %.6g" [expr {$f / 1e9}] $k $delta]
    }

    # whole file at once, so a failed run leaves no partial table
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return [lindex $lines 1]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh stability_curve.tcl RF_RUN_FOLDER TABLE"
        exit 2
    }
    lassign $argv dir target
    set source [file join $dir rf_sp.dat]
    if {[catch {stability::write [stability::curve $source] $source $target} summary]} {
        puts stderr "stability_curve: $summary"
        exit 1
    }
    puts "$target: [string range $summary 2 end]"
}
