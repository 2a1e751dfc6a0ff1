#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# device_group.tcl  --  MOS devices of one channel as a subcircuit
# ------------------------------------------------------------------------------
# tclsh scripts/device_group.tcl NETLIST NAME DRAIN GATE SOURCE BULK ?OPTIONS?
#   -wiring               add the netlist's capacitors on GATE
#   -pre_layout VALUE     set pre_layout on every device
#
# Prints ".subckt NAME d g s b" holding every MOS device of NETLIST whose gate
# is GATE, whose channel joins DRAIN and SOURCE (either way round) and whose
# bulk is BULK, with those nets renamed to the pins. Nets match without case.
# A capacitor from GATE to any other net goes to the bulk pin, which suits a
# bench where every other net is at AC ground.

source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

namespace eval device_group {}

proc device_group::subcircuit {path name drain gate source bulk args} {
    set wiring 0
    set pre_layout ""
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            -wiring { set wiring 1 }
            -pre_layout {
                if {[llength $args] == 0} { error "-pre_layout needs a value" }
                set args [lassign $args pre_layout]
                merge_fingers::number $pre_layout -pre_layout
            }
            default { error "unknown option '$option'" }
        }
    }
    set pins [dict create [string tolower $drain] d [string tolower $gate] g \
        [string tolower $source] s [string tolower $bulk] b]
    set wanted [lsort [list [string tolower $drain] [string tolower $source]]]
    set out [list ".subckt $name d g s b"]
    set number 0
    set capacitors {}
    foreach line [measure::netlist_lines $path] {
        incr number
        set device [merge_fingers::mos $line "$path, line $number"]
        if {$device eq ""} {
            set words [regexp -all -inline {\S+} $line]
            if {$wiring && [string toupper [string index $line 0]] eq "C"} {
                if {[llength $words] != 4} {
                    error "$path, line $number: '$line' is not NAME NODE NODE VALUE"
                }
                lassign $words cname a b value
                merge_fingers::number $value "$path, line $number"
                set a [string tolower $a]
                set b [string tolower $b]
                if {($a eq [string tolower $gate]) != ($b eq [string tolower $gate])} {
                    set other [expr {$a eq [string tolower $gate] ? $b : $a}]
                    set pin [expr {[dict exists $pins $other] ? [dict get $pins $other] : "b"}]
                    lappend capacitors "$cname g $pin $value"
                }
            }
            continue
        }
        set channel [lsort [list [dict get $device drain] [dict get $device source]]]
        if {[dict get $device gate] ne [string tolower $gate] || $channel ne $wanted
                || [dict get $device bulk] ne [string tolower $bulk]} {
            continue
        }
        set words [regexp -all -inline {\S+} [dict get $device text]]
        set nodes [lmap side {drain gate source bulk} {dict get $pins [dict get $device $side]}]
        set rest [lrange $words 5 end]
        if {$pre_layout ne ""} {
            set rest [lsearch -all -inline -not -glob $rest pre_layout=*]
            lappend rest pre_layout=$pre_layout
        }
        lappend out [join [list [lindex $words 0] {*}$nodes {*}$rest]]
    }
    if {[llength $out] == 1} {
        error "$path: no MOS device with gate $gate between $drain and $source on $bulk"
    }
    if {$wiring && [llength $capacitors] == 0} {
        error "$path: no capacitor on $gate"
    }
    lappend out {*}$capacitors
    lappend out ".ends $name"
    return "[join $out \n]\n"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 6} {
        puts stderr "usage: device_group.tcl NETLIST NAME DRAIN GATE SOURCE BULK ?-wiring? ?-pre_layout VALUE?"
        exit 1
    }
    if {[catch {device_group::subcircuit {*}$::argv} text]} {
        puts stderr "device_group: $text"
        exit 1
    }
    puts -nonewline $text
    exit 0
}
