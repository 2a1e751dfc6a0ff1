# ------------------------------------------------------------------------------
# stability_limits.tcl  --  largest ground return with K above 1
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval stability {
    variable columns {corner q l_bond l_return l_return_o k_min}
    variable bond    1n
    variable other   0.1n
}

# Inductance with an n suffix, in nH
proc stability::nh {text where} {
    if {![regexp {^(.*)n$} $text -> value]} {
        error "$where: '$text' is not an inductance in nH"
    }
    return [measure::number $value $where]
}

# Rows of the sweep table: a dict keyed by corner, Q and sweep, each a list of
# {return_nh k_min}. The sweep is vss (VSSO at 0.1 nH), vsso (VSS at
# 0.1 nH) or both (equal returns); bond-wire rows are left out.
proc stability::read_table {path} {
    variable columns
    variable bond
    variable other
    set rows [measure::lines $path]
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    if {$header ne $columns} {
        error "$path: header '$header', expected '$columns'"
    }
    set table {}
    set number 1
    foreach line [lrange $rows 1 end] {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "$where: expected 6 fields, found [llength $fields]"
        }
        lassign $fields corner q l_bond l_return l_return_o k_min
        set q [measure::number $q $where]
        set vss [stability::nh $l_return $where]
        set vsso [stability::nh $l_return_o $where]
        set k [measure::number $k_min $where]
        if {$l_bond ne $bond} continue

        set sweeps {}
        if {$vsso == [stability::nh $other $where]} { lappend sweeps vss $vss }
        if {$vss == [stability::nh $other $where]} { lappend sweeps vsso $vsso }
        if {$vss == $vsso} { lappend sweeps both $vss }
        foreach {sweep value} $sweeps {
            dict lappend table [list $corner [format %g $q] $sweep] [list $value $k]
        }
    }
    if {[dict size $table] == 0} {
        error "$path: no sweep rows"
    }
    return $table
}

# The largest return up to which every point of the sweep keeps K above 1,
# and the first point that does not ("none" when every point holds)
proc stability::limit {points} {
    set sorted [lsort -real -index 0 $points]
    if {[llength $sorted] < 2} {
        error "a sweep needs at least two returns, found [llength $sorted]"
    }
    set held {}
    foreach point $sorted {
        lassign $point value k
        if {$k <= 1.0} {
            return [list $held $value]
        }
        set held $value
    }
    return [list $held none]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh stability_limits.tcl K_MIN_TABLE"
        exit 2
    }
    if {[catch {stability::read_table [lindex $argv 0]} table]} {
        puts stderr "stability_limits: $table"
        exit 1
    }
    puts [format "%-8s %-4s %-6s %-14s %s" corner q ground "K > 1 up to" "first K <= 1"]
    foreach key [lsort [dict keys $table]] {
        lassign $key corner q sweep
        if {[catch {stability::limit [dict get $table $key]} result]} {
            puts stderr "stability_limits: $corner Q $q $sweep: $result"
            exit 1
        }
        lassign $result held failed
        if {$held eq ""} { set held "below sweep" } else { set held "${held} nH" }
        if {$failed ne "none"} { set failed "${failed} nH" }
        puts [format "%-8s %-4s %-6s %-14s %s" $corner $q $sweep $held $failed]
    }
}
