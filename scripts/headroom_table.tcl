# ------------------------------------------------------------------------------
# headroom_table.tcl  --  corner table of the headroom deck's margins
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval headroom {
    variable devices {m1 m2 mb mbc mp3}
    variable least_mv 50.0
}

# Lines as signoff sim prints them: "headroom CORNER: name=value, ..."
proc headroom::read_log {path} {
    variable devices
    set rows {}
    foreach line [measure::lines $path] {
        if {![regexp {^headroom ([a-z0-9_]+): (.*)$} $line -> corner figures]} continue
        set values {}
        foreach pair [split $figures ","] {
            if {![regexp {^\s*([a-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
                error "$path: cannot read '$pair' at $corner"
            }
            dict set values $name [measure::number $value "$path ($corner $name)"]
        }
        set margins {}
        foreach device $devices {
            if {![dict exists $values ${device}_margin_mv]} {
                error "$path: no ${device}_margin_mv at $corner"
            }
            lappend margins [dict get $values ${device}_margin_mv]
        }
        dict set rows $corner $margins
    }
    if {[dict size $rows] == 0} {
        error "$path: no headroom line"
    }
    return $rows
}

# The least margin of the table, with its corner and device
proc headroom::least {rows} {
    variable devices
    set least {}
    dict for {corner margins} $rows {
        foreach device $devices margin $margins {
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $corner $device]
            }
        }
    }
    return $least
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh headroom_table.tcl HEADROOM_LOG"
        exit 2
    }
    if {[catch {headroom::read_log [lindex $argv 0]} rows]} {
        puts stderr "headroom_table: $rows"
        exit 1
    }
    puts [format "%-14s %8s %8s %8s %8s %8s" corner M1 M2 MB MBC MP3]
    dict for {corner margins} $rows {
        puts [format "%-14s %8.1f %8.1f %8.1f %8.1f %8.1f" $corner {*}$margins]
    }
    lassign [headroom::least $rows] margin corner device
    puts [format "least margin %.1f mV (%s at %s), target %.0f mV" \
        $margin [string toupper $device] $corner $headroom::least_mv]
    dict for {corner margins} $rows {
        foreach device $headroom::devices value $margins {
            if {$value < $headroom::least_mv} {
                puts [format "below target: %s at %s, %.1f mV" [string toupper $device] $corner $value]
            }
        }
    }
}
