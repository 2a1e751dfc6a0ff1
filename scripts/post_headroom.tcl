# ------------------------------------------------------------------------------
# post_headroom.tcl  --  VDS above VDSAT from the headroom deck
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# One 'show DEVICE : vds vdss ids' block per device, in the order of the
# device list. pMOS values are negative, so magnitudes are compared.
proc headroom_table {show_path devices_path} {
    set labels [regexp -all -inline {\S+} [lindex [measure::lines $devices_path] 0]]
    set blocks {}
    foreach line [measure::lines $show_path] {
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        if {$key eq "device"} {
            lappend blocks {}
        } elseif {$key in {vds vdss ids}} {
            if {[llength $blocks] == 0 || [llength $fields] != 2} {
                error "$show_path: unexpected line '$line'"
            }
            set last [lindex $blocks end]
            dict set last $key [measure::number [lindex $fields 1] $show_path]
            lset blocks end $last
        }
    }
    if {[llength $blocks] != [llength $labels]} {
        error "$show_path: [llength $blocks] devices shown for [llength $labels] labels"
    }
    set table {}
    foreach label $labels block $blocks {
        foreach key {vds vdss ids} {
            if {![dict exists $block $key]} {
                error "$show_path: no $key for $label"
            }
        }
        dict set table $label [list [expr {abs([dict get $block vds])}] \
            [expr {abs([dict get $block vdss])}] [expr {abs([dict get $block ids])}]]
    }
    return $table
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    measure::main post_headroom {
        set dir [measure::run_dir $argv]
        set table [headroom_table [file join $dir headroom_show.txt] \
            [file join $dir headroom_devices.txt]]
        set least {}
        dict for {label values} $table {
            lassign $values vds vdss ids
            set margin [expr {1e3 * ($vds - $vdss)}]
            set name [string tolower $label]
            measure::figure ${name}_vds_v      %.3f $vds
            measure::figure ${name}_vdsat_v    %.3f $vdss
            measure::figure ${name}_margin_mv  %.1f $margin
            if {$least eq "" || $margin < [lindex $least 1]} {
                set least [list $label $margin]
            }
        }
        measure::figure least_margin_mv %.1f [lindex $least 1]
    }
}
