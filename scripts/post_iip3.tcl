# ------------------------------------------------------------------------------
# post_iip3.tcl  --  two-tone IIP3 and IM3 slope of the iip3 bench
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main post_iip3 {
    set dir [measure::run_dir $argv]
    lassign [measure::record [file join $dir iip3_levels.txt] 2] pin_lo pin_hi
    if {$pin_hi == $pin_lo} {
        error "both runs are at $pin_lo dBm"
    }
    lassign [measure::record [file join $dir iip3_floor.txt] 1] pin_floor
    if {$pin_floor >= $pin_lo} {
        error "floor run at $pin_floor dBm is not below $pin_lo dBm"
    }
    set lo [measure::intermodulation [measure::fourier [file join $dir iip3_lo.four]] $pin_lo $measure::iip3_products]
    set hi [measure::intermodulation [measure::fourier [file join $dir iip3_hi.four]] $pin_hi $measure::iip3_products]

    set floor [measure::intermodulation [measure::fourier [file join $dir iip3_floor.four]] $pin_floor $measure::iip3_products]

    set side [measure::worst_product $lo]
    set worst_hi [measure::worst_product $hi]
    set slope [expr {([dict get $hi $side p3] - [dict get $lo $side p3]) / ($pin_hi - $pin_lo)}]

    measure::figure iip3_dbm    %.3f [dict get $lo $side iip3]
    measure::figure iip3_hi_dbm %.3f [dict get $hi $worst_hi iip3]
    measure::figure iip3_floor_dbm %.3f [dict get $floor [measure::worst_product $floor] iip3]
    measure::figure im3_slope   %.3f $slope
    measure::figure p1_dbm      %.3f [dict get $lo $side p1]
    measure::figure p3_dbm      %.3f [dict get $lo $side p3]
}
