#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# merge_fingers.tcl  --  fingers of the extraction back into drawn devices
# ------------------------------------------------------------------------------
# tclsh scripts/merge_fingers.tcl EXTRACTED SCHEMATIC OUTPUT
#
# Magic extracts every finger of an RF transistor as a device of its own, and
# the kit's rfmode=1 card then adds its fixed gate resistance to each finger.
# Fingers on the same gate, source/drain pair and bulk are merged back into
# the schematic's instances of that group, each with its ng and total w. The
# junction areas and perimeters of the fingers are summed per net and shared
# equally, because the model takes given values as totals of the device.
# Shorted dummies, passives and every wiring capacitance pass unchanged.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval merge_fingers {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# ------------------------------------------------------------------------------
# Reading SPICE
# ------------------------------------------------------------------------------

# A SPICE number with its scale suffix and an optional unit
proc merge_fingers::number {text where} {
    variable suffixes
    set lower [string tolower $text]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $lower -> mantissa tail]} {
        error "$where: '$text' is not a number"
    }
    set scale 1.0
    foreach {suffix factor} $suffixes {
        if {[string match $suffix* $tail]} {
            set scale $factor
            break
        }
    }
    if {$tail ne "" && $scale == 1.0 && ![string match {[vs]*} $tail]} {
        error "$where: '$text' has an unknown suffix"
    }
    return [expr {double($mantissa) * $scale}]
}

# key=value words after the model name, as a dict with lower-case keys
proc merge_fingers::parameters {words where} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "$where: '$word' is not key=value"
        }
        dict set result [string tolower $key] $value
    }
    return $result
}

# One MOS instance line as a dict, or "" for a line of another kind
proc merge_fingers::mos {line where} {
    variable mos_models
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index $line 0]] ne "X" || [llength $words] < 6} {
        return ""
    }
    set model [string tolower [lindex $words 5]]
    if {$model ni $mos_models} {
        return ""
    }
    lassign $words name drain gate source bulk
    set values [parameters [lrange $words 6 end] "$where ($name)"]
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "$where: $name has no $key"
        }
    }
    set device [dict create name $name model $model \
        drain [string tolower $drain] gate [string tolower $gate] \
        source [string tolower $source] bulk [string tolower $bulk] \
        spelled_drain $drain spelled_gate $gate spelled_source $source spelled_bulk $bulk \
        text $line parameters $values]
    foreach key {w l ad as pd ps} {
        set value 0.0
        if {[dict exists $values $key]} {
            set value [number [dict get $values $key] "$where ($name $key)"]
        }
        dict set device $key $value
    }
    foreach key {ng m} {
        set value 1
        if {[dict exists $values $key]} {
            set value [number [dict get $values $key] "$where ($name $key)"]
            if {$value != round($value) || $value < 1} {
                error "$where: $name has $key=[dict get $values $key]"
            }
            set value [expr {int(round($value))}]
        }
        dict set device $key $value
    }
    return $device
}

# Terminals that make fingers parallel: gate, source/drain pair, bulk, model, l
proc merge_fingers::group_key {device} {
    set pair [lsort [list [dict get $device drain] [dict get $device source]]]
    list [dict get $device model] [dict get $device gate] {*}$pair \
        [dict get $device bulk] [format %.4g [dict get $device l]]
}

proc merge_fingers::shorted {device} {
    set nets [lsort -unique [list [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk]]]
    expr {[llength $nets] == 1}
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# The flat extraction: its subcircuit line, MOS fingers and the lines kept
proc merge_fingers::read_extracted {path} {
    set header ""
    set fingers {}
    set kept {}
    set ended 0
    set number 0
    foreach line [measure::netlist_lines $path] {
        incr number
        set where "$path, line $number"
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$ended} {
            if {$first eq ".end"} continue
            error "$where: '$line' after .ends"
        }
        switch -glob -- $first {
            .subckt {
                if {$header ne ""} { error "$where: a second .subckt" }
                set header $line
                continue
            }
            .ends {
                if {$header eq ""} { error "$where: .ends before .subckt" }
                set ended 1
                continue
            }
        }
        if {$header eq ""} {
            error "$where: '$line' outside the subcircuit"
        }
        set device [mos $line $where]
        if {$device ne ""} {
            lappend fingers $device
            continue
        }
        check_other $line $where
        lappend kept $line
    }
    if {!$ended} {
        error "$path: no .ends"
    }
    if {[llength $fingers] == 0} {
        error "$path: no MOS device"
    }
    list $header $fingers $kept
}

# Capacitors, resistors and subcircuits of other kinds must at least read
proc merge_fingers::check_other {line where} {
    set words [regexp -all -inline {\S+} $line]
    switch -- [string toupper [string index $line 0]] {
        C - R {
            if {[llength $words] != 4} {
                error "$where: '$line' is not NAME NODE NODE VALUE"
            }
            number [lindex $words 3] $where
        }
        X {
            if {[llength $words] < 3} {
                error "$where: '$line' has too few nodes"
            }
            set positional [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[llength $positional] < 3} {
                error "$where: '$line' has too few nodes"
            }
            parameters [lsearch -all -inline -glob [lrange $words 1 end] *=*] $where
        }
        default {
            error "$where: cannot read '$line'"
        }
    }
}

# MOS instances of the schematic, by group
proc merge_fingers::read_schematic {path} {
    set groups [dict create]
    set number 0
    set inside 0
    foreach line [measure::netlist_lines $path] {
        incr number
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} { set inside 1; continue }
        if {$first eq ".ends"}   { set inside 0; continue }
        if {!$inside} continue
        set device [mos $line "$path, line $number"]
        if {$device eq ""} continue
        if {[dict get $device m] != 1} {
            error "$path, line $number: [dict get $device name] has m=[dict get $device m]"
        }
        dict lappend groups [group_key $device] $device
    }
    if {[dict size $groups] == 0} {
        error "$path: no MOS device"
    }
    return $groups
}

# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

proc merge_fingers::same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

# Fingers of one group into the schematic's instances of that group
proc merge_fingers::merge_group {key fingers instances} {
    set first [lindex $instances 0]
    foreach instance $instances {
        foreach property {w ng} {
            if {![same [dict get $instance $property] [dict get $first $property]]} {
                error "schematic devices on $key differ in $property"
            }
        }
    }
    set count [llength $instances]
    set ng    [dict get $first ng]
    set w     [dict get $first w]
    set finger_w [expr {$w / $ng}]
    foreach finger $fingers {
        if {[dict get $finger ng] != 1 || [dict get $finger m] != 1} {
            error "[dict get $finger name] on $key is not a single finger"
        }
        if {![same [dict get $finger w] $finger_w]} {
            error "[dict get $finger name] on $key has w=[dict get $finger w], a finger of the schematic's is $finger_w"
        }
    }
    if {[llength $fingers] != $count * $ng} {
        error "[llength $fingers] fingers on $key, the schematic has $count x ng=$ng"
    }

    # junction area and perimeter per net, summed over the fingers
    set area [dict create]
    set perimeter [dict create]
    foreach finger $fingers {
        foreach {side a p} {drain ad pd source as ps} {
            set net [dict get $finger $side]
            if {![dict exists $area $net]} {
                dict set area $net 0.0
                dict set perimeter $net 0.0
            }
            dict set area $net [expr {[dict get $area $net] + [dict get $finger $a]}]
            dict set perimeter $net [expr {[dict get $perimeter $net] + [dict get $finger $p]}]
        }
    }

    set drain  [dict get $first drain]
    set source [dict get $first source]
    set spelled [dict create]
    foreach finger $fingers {
        foreach side {drain gate source bulk} {
            dict set spelled [dict get $finger $side] [dict get $finger spelled_$side]
        }
    }
    set rfmode 0
    foreach device [concat $instances $fingers] {
        if {[dict exists [dict get $device parameters] rfmode]} {
            if {[number [dict get $device parameters rfmode] rfmode] != 0} { set rfmode 1 }
        }
    }

    set result {}
    foreach instance $instances {
        set line [format "%s %s %s %s %s %s w=%.6g l=%.6g ng=%d" \
            [dict get $instance name] [dict get $spelled $drain] \
            [dict get $spelled [dict get $first gate]] [dict get $spelled $source] \
            [dict get $spelled [dict get $first bulk]] [dict get $first model] \
            $w [dict get $first l] $ng]
        append line [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [expr {[dict get $area $drain] / $count}] [expr {[dict get $area $source] / $count}] \
            [expr {[dict get $perimeter $drain] / $count}] [expr {[dict get $perimeter $source] / $count}]]
        append line " pre_layout=0"
        if {$rfmode} { append line " rfmode=1" }
        lappend result $line
    }
    return $result
}

# The merged netlist as text
proc merge_fingers::merge {extracted_path schematic_path} {
    lassign [read_extracted $extracted_path] header fingers kept
    set schematic [read_schematic $schematic_path]

    set groups [dict create]
    set dummies {}
    foreach finger $fingers {
        if {[shorted $finger]} {
            lappend dummies [dict get $finger text]
            continue
        }
        dict lappend groups [group_key $finger] $finger
    }
    foreach key [dict keys $schematic] {
        if {![dict exists $groups $key]} {
            error "$extracted_path: no fingers for the schematic's [dict get [lindex [dict get $schematic $key] 0] name] on $key"
        }
    }

    set out {}
    lappend out "* [file tail $extracted_path] with each device's fingers merged by merge_fingers.tcl"
    lappend out $header
    foreach key [lsort [dict keys $groups]] {
        if {![dict exists $schematic $key]} {
            set names [lmap finger [dict get $groups $key] {dict get $finger name}]
            error "$extracted_path: fingers [join $names {, }] on $key have no device in $schematic_path"
        }
        set fingers_here [dict get $groups $key]
        lappend out "* [llength $fingers_here] fingers on $key"
        lappend out {*}[merge_group $key $fingers_here [dict get $schematic $key]]
    }
    if {[llength $dummies] > 0} {
        lappend out "* shorted dummies"
        lappend out {*}$dummies
    }
    lappend out {*}$kept
    lappend out ".ends"
    return "[join $out \n]\n"
}

proc merge_fingers::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED SCHEMATIC OUTPUT"
        return 1
    }
    lassign $arguments extracted schematic output
    if {[catch {merge $extracted $schematic} text]} {
        puts stderr "merge_fingers: $text"
        return 1
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [merge_fingers::main $::argv]
}
