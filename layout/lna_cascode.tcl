# ------------------------------------------------------------------------------
# lna_cascode.tcl  --  Magic layout of the cascode core
# ------------------------------------------------------------------------------
# Run by make in build/layout/lna_cascode with the kit's magicrc. Writes
# ../lna_cascode_magic.gds and ../lna_cascode.resistors (the rppd and rhigh
# boxes for layout/resistor_layers.py).

# ------------------------------------------------------------------------------
# Device sizes, as in circuit/lna_cascode.sch
# ------------------------------------------------------------------------------
# Transistor widths are per finger, so w 2.0 nf 3 is the schematic's w=6u ng=3.
set l_gate      0.13
set finger_w    2.0
set m1_count    20
set m1_nf       3
set m2_count    20
set m2_nf       3
set mb_nf       2
set mbc_nf      10
set dummy_nf    2

set rg2_w       0.5
set rg2_l       3.6
set ra_w        0.5
set ra_l        30.0
set rbb_w       0.5
set rbb_l       46.0
set rsnb_w      4.0
set rsnb_l      1.8
set cg2_side    51.6
set cdec_side   57.7
set cdec_count  2
set csnb_side   57.7
set csnb_count  4

set cell        lna_cascode

# ------------------------------------------------------------------------------
# Drawing helpers (microns)
# ------------------------------------------------------------------------------
proc snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Metal and vias from metal$from up to metal$to over one box. The cuts sit
# inside the box because TopMetal1 must enclose TopVia1 by 0.42 um.
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.45 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                       [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}

# RF transistor placed by the lower-left corner of its abutment box
proc rf_nmos {name x y nf} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::sg13_lv_rfnmos $name \
        w $::finger_w l $::l_gate nf $nf doports 0
}

# cap_cmim placed by its Metal5 plate, 0.6 um wider than the MIM on each side.
# The generator stops at 30 um unless its lmax and wmax are raised.
proc mim {name x y side} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side lmax 75 wmax 75 doports 0
    return [expr {$side + 1.2}]
}

# rppd and rsil placed by their centre, terminals at top and bottom on Metal2.
# bar 0 avoids CntB.h1, and guard 0 keeps the ring of rppd out of EXTB.c; the
# rings of the array tie the substrate.
proc resistor {type name xc yc w l} {
    set half_w [expr {$w / 2.0}]
    set half_h [expr {$l / 2.0 + ($type eq "rsil" ? 0.35 : 0.43)}]
    box values [snap [expr {$xc - $half_w}]] [snap [expr {$yc - $half_h}]] \
               [snap [expr {$xc - $half_w}]] [snap [expr {$yc - $half_h}]]
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0 doports 0
    return $half_h
}

# Resistor laid along x, placed by its left end and centre line, terminals at
# both ends on Metal2. Returns its box.
proc resistor_across {type name x1 yc w l} {
    box values [snap $x1] [snap $yc] [snap $x1] [snap $yc]
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0 doports 0
    select cell $name
    clockwise 90
    move to [snap $x1] [snap [expr {$yc - $w / 2.0}]]
    set result [select bbox]
    select clear
    return $result
}

# ------------------------------------------------------------------------------
# Geometry of the kit's RF transistor (w per finger, contacted pitch 0.51)
# ------------------------------------------------------------------------------
set finger_pitch 0.51
set ring_margin  0.77
set half_height  [expr {$finger_w / 2.0 + 0.59}]
set row_pitch    [expr {2.0 * $half_height}]
set strip_half   [expr {$finger_w / 2.0 - 0.135}]
set cut_half     [expr {$finger_w / 2.0 - 0.18}]
set strap_near   [expr {$finger_w / 2.0 + 0.12}]
set strap_far    [expr {$finger_w / 2.0 + 0.32}]

proc half_width {nf} {
    expr {$nf * $::finger_pitch / 2.0 + $::ring_margin}
}

proc half_fingers {nf} {
    expr {$nf * $::finger_pitch / 2.0}
}

# x of each source and drain strip; even ones are on the outer side
proc strips {xc nf} {
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result $i [expr {$xc + ($i - $nf / 2.0) * $::finger_pitch}]
    }
    return $result
}

# Source or drain strip on Metal3, its cut over the kit's Metal2 strip
proc strip {x yc y_to} {
    rect via2 [expr {$x - 0.1}] [expr {$yc - $::cut_half}] [expr {$x + 0.1}] [expr {$yc + $::cut_half}]
    rect m3   [expr {$x - 0.1}] [expr {min($y_to, $yc - $::strip_half)}] \
              [expr {$x + 0.1}] [expr {max($y_to, $yc + $::strip_half)}]
}

# Gate strap taken out on Metal2 to a band (side -1 below, 1 above). The drop
# lies between the first two outer strips, which pass it on Metal3, so that
# it adds no overlap capacitance to them.
proc gate_drop {xc nf yc side y_to} {
    set half [half_fingers $nf]
    set x1 [expr {$xc - $half}]
    set x2 [expr {$xc + $half}]
    if {$nf >= 2} {
        set x1 [expr {$xc - $half + 0.1}]
        set x2 [expr {$xc - $half + 2.0 * $::finger_pitch - 0.1}]
    }
    set y_strap [expr {$yc + $side * ($::strap_near + 0.1)}]
    rect m2 $x1 [expr {min($y_strap, $y_to)}] $x2 [expr {max($y_strap, $y_to)}]
}

# ------------------------------------------------------------------------------
# Array columns: dummy, M1 under M2, dummy, MB under MBC, dummy
# ------------------------------------------------------------------------------
# The replica shares the finger width and orientation of M1, and dummies stand
# on both sides of it and at both ends of the array.
if {$m1_count != $m2_count} {
    error "M1 and M2 share one array: $m1_count against $m2_count instances"
}
set columns {}
lappend columns [list dummy $dummy_nf $dummy_nf]
for {set i 0} {$i < $m1_count} {incr i} {
    lappend columns [list main $m1_nf $m2_nf $i]
}
lappend columns [list dummy $dummy_nf $dummy_nf]
lappend columns [list replica $mb_nf $mbc_nf]
lappend columns [list dummy $dummy_nf $dummy_nf]

load $cell -silent

# Rows: M1 and MB below, M2 and MBC above, guard rings shared at the seam
set y_row1 0.0
set y_row2 $row_pitch
set yc1 [expr {$y_row1 + $half_height}]
set yc2 [expr {$y_row2 + $half_height}]

box values 0 0 0 0
set x 0.0
set dummy_index 0
set centres {}
foreach column $columns {
    lassign $column kind nf_low nf_high index
    set hw [half_width [expr {max($nf_low, $nf_high)}]]
    set xc [expr {$x + $hw}]
    set left_low  [expr {$xc - [half_width $nf_low]}]
    set left_high [expr {$xc - [half_width $nf_high]}]
    switch $kind {
        dummy {
            rf_nmos MD${dummy_index}_0 $left_low  $y_row1 $nf_low
            rf_nmos MD${dummy_index}_1 $left_high $y_row2 $nf_high
            incr dummy_index
        }
        main {
            rf_nmos M1_$index $left_low  $y_row1 $nf_low
            rf_nmos M2_$index $left_high $y_row2 $nf_high
        }
        replica {
            rf_nmos MB  $left_low  $y_row1 $nf_low
            rf_nmos MBC $left_high $y_row2 $nf_high
        }
    }
    lappend centres [list $kind $xc $nf_low $nf_high]
    set x [expr {$x + 2.0 * $hw}]
}
set array_right $x

# ------------------------------------------------------------------------------
# Bands beside the array (y)
# ------------------------------------------------------------------------------
set g_low    [expr {$y_row1 - 2.6}]
set g_high   [expr {$y_row1 - 0.6}]
set s_low    [expr {$y_row1 - 5.2}]
set s_high   [expr {$y_row1 - 3.2}]
set vb_low   [expr {$y_row1 - 7.2}]
set vb_high  [expr {$y_row1 - 6.0}]
# X runs between the gate straps of M1 and M2, not over them
set x_low    [expr {$yc1 + $strap_far}]
set x_high   [expr {$yc2 - $strap_far}]
set g2_low   [expr {$y_row2 + $row_pitch + 0.6}]
set g2_high  [expr {$y_row2 + $row_pitch + 2.6}]
set d_low    [expr {$y_row2 + $row_pitch + 3.2}]
set d_high   [expr {$y_row2 + $row_pitch + 5.2}]
set vbt_high [expr {$d_low + 1.2}]

# ------------------------------------------------------------------------------
# Strips and gates of each column
# ------------------------------------------------------------------------------
set main_left  ""
set main_right ""
set vss_pieces {}
foreach centre $centres {
    lassign $centre kind xc nf_low nf_high
    switch $kind {
        main {
            # M1: sources down to S, drains up to X; M2: sources down to X, drains up to D
            foreach {i xs} [strips $xc $nf_low] {
                strip $xs $yc1 [expr {$i % 2 == 0 ? $s_low : $x_high}]
            }
            foreach {i xs} [strips $xc $nf_high] {
                strip $xs $yc2 [expr {$i % 2 == 0 ? $d_high : $x_low}]
            }
            gate_drop $xc $nf_low  $yc1 -1 $g_high
            gate_drop $xc $nf_high $yc2  1 $g2_low
            if {$main_left eq ""} {
                set main_left [expr {$xc - [half_fingers $nf_low] - 0.1}]
            }
            set main_right [expr {$xc + [half_fingers $nf_low] + 0.1}]
        }
        replica {
            # MB: sources to VSS, drain up to XB; MBC: source down to XB, drains up to VB
            foreach {i xs} [strips $xc $nf_low] {
                strip $xs $yc1 [expr {$i % 2 == 0 ? $s_low : $x_high}]
            }
            foreach {i xs} [strips $xc $nf_high] {
                strip $xs $yc2 [expr {$i % 2 == 0 ? $vbt_high : $x_low}]
            }
            set half_low  [expr {[half_fingers $nf_low] + 0.1}]
            set half_high [expr {[half_fingers $nf_high] + 0.1}]
            set half_xb   [expr {max($half_low, $half_high)}]
            rect m3 [expr {$xc - $half_xb}] $x_low [expr {$xc + $half_xb}] $x_high
            lappend vss_pieces [list [expr {$xc - $half_low}] [expr {$xc + $half_low}]]

            # MB's gate down to the VB landing, MBC's gate up to G2B, VB on Metal4
            gate_drop $xc $nf_low  $yc1 -1 $vb_low
            gate_drop $xc $nf_high $yc2  1 $g2_low
            set vb_x1 [expr {$xc - 0.5}]
            set vb_x2 [expr {$xc + 0.5}]
            stack 2 4 $vb_x1 $vb_low $vb_x2 $vb_high
            rect m3 [expr {$xc - $half_high}] $d_low [expr {$xc + $half_high}] $vbt_high
            stack 3 4 $vb_x1 $d_low $vb_x2 $vbt_high
            rect m4 $vb_x1 $vb_low $vb_x2 $vbt_high
            set replica_x $xc
        }
        dummy {
            # every terminal of a dummy on VSS
            set half [expr {[half_fingers [expr {max($nf_low, $nf_high)}]] + 0.1}]
            rect m3 [expr {$xc - $half}] $s_low [expr {$xc + $half}] [expr {$yc2 + $strap_far}]
            foreach {i xs} [strips $xc $nf_low]  { strip $xs $yc1 $yc1 }
            foreach {i xs} [strips $xc $nf_high] { strip $xs $yc2 $yc2 }
            foreach yc [list $yc1 $yc2] nf [list $nf_low $nf_high] {
                set strap_half [expr {[half_fingers $nf] - 0.05}]
                foreach side {-1 1} {
                    set y_strap [expr {$yc + $side * ($strap_near + 0.1)}]
                    rect via2 [expr {$xc - $strap_half}] [expr {$y_strap - 0.1}] \
                              [expr {$xc + $strap_half}] [expr {$y_strap + 0.1}]
                }
            }
            lappend vss_pieces [list [expr {$xc - $half}] [expr {$xc + $half}]]

            # substrate ring down to the VSS band on Metal1, then up to Metal3
            rect m1 [expr {$xc - 0.5}] [expr {$s_high - 1.0}] [expr {$xc + 0.5}] $y_row1
            stack 1 3 [expr {$xc - 0.4}] [expr {$s_high - 0.9}] [expr {$xc + 0.4}] [expr {$s_high - 0.1}]
        }
    }
}

# ------------------------------------------------------------------------------
# Buses of the array
# ------------------------------------------------------------------------------
rect m2 $main_left $g_low  $main_right $g_high
rect m3 $main_left $s_low  $main_right $s_high
rect m3 $main_left $x_low  $main_right $x_high
rect m3 $main_left $d_low  $main_right $d_high

# S and D doubled on Metal4 to halve their series resistance. G is not: a
# Metal4 strap over its band added 15 fF from G to S, and a band twice as wide
# added 8 fF. G, S and D are fed at the middle of the array instead.
foreach {low high} [list $s_low $s_high $d_low $d_high] {
    rect m4 $main_left $low $main_right $high
    rect via3 [expr {$main_left + 0.2}] [expr {$low + 0.2}] [expr {$main_right - 0.2}] [expr {$high - 0.2}]
}

# VSS band under the replica and the dummies beside it, and under the first dummy
set vss_left  [lindex $vss_pieces end-2 0]
set vss_right [expr {$array_right + 4.0}]
rect m3 $vss_left $s_low $vss_right $s_high
lassign [lindex $vss_pieces 0] dummy0_left dummy0_right
rect m3 $dummy0_left $s_low $dummy0_right $s_high

# G2 runs past the left end to its feed resistor and capacitor. G2B takes
# the same track from MBC to the divider right of the array.
set g2_left -12.0
rect m2 $g2_left $g2_low $main_right $g2_high
set g2b_left [expr {$replica_x - [half_fingers $mbc_nf]}]

# ------------------------------------------------------------------------------
# Capacitors above the array
# ------------------------------------------------------------------------------
set cap_gap 4.0
set cap_y1  [expr {$d_high + 6.0}]
set slot    [expr {max($cg2_side, $cdec_side, $csnb_side) + 1.2 + $cap_gap}]

# Slots: CG2 and the CDEC row first, the CSNB rows above it
set columns_per_row 4
if {$cdec_count + 1 > $columns_per_row} {
    error "CG2 and $cdec_count CDEC do not fit a row of $columns_per_row"
}
set caps [list [list CG2 $cg2_side VSS G2]]
for {set i 0} {$i < $cdec_count} {incr i} {
    lappend caps [list CDEC_$i $cdec_side VSS VDD]
}
set index 0
foreach cap $caps {
    lassign $cap name side bottom top
    set place($index) [list $name [expr {$index * $slot}] $cap_y1 $side $bottom $top]
    incr index
}
for {set i 0} {$i < $csnb_count} {incr i} {
    set row    [expr {1 + $i / $columns_per_row}]
    set column [expr {$i % $columns_per_row}]
    set place([expr {$row * $columns_per_row + $column}]) \
        [list CSNB_$i [expr {$column * $slot}] [expr {$cap_y1 + $row * $slot}] $csnb_side SNB VDD]
}

foreach index [lsort -integer [array names place]] {
    lassign $place($index) name x y side
    mim $name $x $y $side
}

# Neighbours that share a plate's net are joined: bottom plates on Metal5,
# top plates on TopMetal1, each bridge 2 um into both plates
proc bridge {a b} {
    lassign $a name_a xa ya side_a bottom_a top_a
    lassign $b name_b xb yb side_b bottom_b top_b
    set plate_a [expr {$side_a + 1.2}]
    set plate_b [expr {$side_b + 1.2}]
    foreach {layer net_a net_b} [list m5 $bottom_a $bottom_b m6 $top_a $top_b] {
        if {$net_a ne $net_b} continue
        if {$ya == $yb} {
            rect $layer [expr {$xa + $plate_a - 2.0}] [expr {$ya + 10.0}] \
                        [expr {$xb + 2.0}] [expr {$ya + 40.0}]
        } else {
            rect $layer [expr {$xa + 10.0}] [expr {$ya + $plate_a - 2.0}] \
                        [expr {$xa + 40.0}] [expr {$yb + 2.0}]
        }
    }
}
foreach index [lsort -integer [array names place]] {
    set right [expr {$index + 1}]
    set above [expr {$index + $columns_per_row}]
    if {$right % $columns_per_row != 0 && [info exists place($right)]} {
        bridge $place($index) $place($right)
    }
    if {[info exists place($above)]} {
        bridge $place($index) $place($above)
    }
}
set cg2_plate [expr {$cg2_side + 1.2}]
set cdec0_x   $slot

# VSS from the plates down to the band under the array
set vss_x1 [expr {$array_right + 1.0}]
set vss_x2 [expr {$array_right + 4.0}]
rect m5 $vss_x1 $s_low $vss_x2 [expr {$cap_y1 + 1.0}]
stack 3 5 $vss_x1 $s_low $vss_x2 $s_high

# ------------------------------------------------------------------------------
# Resistors and supply wiring
# ------------------------------------------------------------------------------
# RG2 from VDD down to G2, left of the array
set rg2_x  -9.0
set rg2_yc [expr {$g2_high + 4.0}]
set rg2_half [resistor rppd RG2 $rg2_x $rg2_yc $rg2_w $rg2_l]
set rg2_box [list [expr {$rg2_x - $rg2_w / 2.0}] [expr {$rg2_yc - $rg2_half}] \
                  [expr {$rg2_x + $rg2_w / 2.0}] [expr {$rg2_yc + $rg2_half}]]
rect m2 [expr {$rg2_x - 0.3}] $g2_low [expr {$rg2_x + 0.3}] [expr {$rg2_yc - $rg2_half + 0.3}]
set vdd_stack_low [expr {$rg2_yc + $rg2_half + 0.6}]
rect m2 [expr {$rg2_x - 0.3}] [expr {$rg2_yc + $rg2_half - 0.3}] [expr {$rg2_x + 0.3}] $vdd_stack_low
stack 2 6 [expr {$rg2_x - 1.3}] $vdd_stack_low [expr {$rg2_x + 1.3}] [expr {$vdd_stack_low + 2.6}]

# VDD strap on TopMetal1 from RG2 to CDEC_0, under the capacitors
set vdd_low  [expr {$d_high + 1.0}]
set vdd_high [expr {$d_high + 4.0}]
rect m6 [expr {$rg2_x - 1.3}] $vdd_low [expr {$cdec0_x + 12.0}] $vdd_high
rect m6 [expr {$rg2_x - 1.3}] $vdd_low [expr {$rg2_x + 1.3}] [expr {$vdd_stack_low + 2.6}]
rect m6 [expr {$cdec0_x + 4.0}] $vdd_low [expr {$cdec0_x + 12.0}] [expr {$cap_y1 + 6.0}]

# G2 to the top plate of CG2: TopMetal1 tab, stack, Metal4 down to the G2 band
set g2_x1 -6.0
set g2_x2 -3.4
set tab_low  [expr {$cap_y1 + 20.0}]
set tab_high [expr {$cap_y1 + 22.6}]
rect m6 $g2_x1 $tab_low 6.0 $tab_high
stack 4 6 $g2_x1 $tab_low $g2_x2 $tab_high
rect m4 $g2_x1 $g2_low $g2_x2 $tab_high
stack 2 4 $g2_x1 [expr {$g2_low + 0.2}] $g2_x2 [expr {$g2_high - 0.2}]

# RSNB between the VSS plate of CG2 and the SNB plate above it
set rsnb_x  [expr {$cg2_plate - 8.0}]
set rsnb_yc [expr {($cap_y1 + $cg2_plate + $cap_y1 + $slot) / 2.0}]
set rsnb_half [resistor rsil RSNB $rsnb_x $rsnb_yc $rsnb_w $rsnb_l]
set term_half [expr {$rsnb_w / 2.0 - 0.1}]
set low_term  [expr {$rsnb_yc - $rsnb_half}]
set high_term [expr {$rsnb_yc + $rsnb_half}]
stack 2 5 [expr {$rsnb_x - $term_half}] [expr {$low_term - 2.0}] [expr {$rsnb_x + $term_half}] [expr {$low_term + 0.25}]
rect m5 [expr {$rsnb_x - $term_half}] [expr {$cap_y1 + $cg2_plate - 1.0}] [expr {$rsnb_x + $term_half}] [expr {$low_term + 0.25}]
stack 2 5 [expr {$rsnb_x - $term_half}] [expr {$high_term - 0.25}] [expr {$rsnb_x + $term_half}] [expr {$high_term + 2.0}]
rect m5 [expr {$rsnb_x - $term_half}] [expr {$high_term - 0.25}] [expr {$rsnb_x + $term_half}] [expr {$cap_y1 + $slot + 2.0}]

# ------------------------------------------------------------------------------
# Replica cascode divider right of the array
# ------------------------------------------------------------------------------
# RA on the G2B track, RBB below it, both G2B ends on the left
set divider_left [expr {$array_right + 8.0}]
set ra_yc  [expr {($g2_low + $g2_high) / 2.0}]
set rbb_yc [expr {$y_row1 + 2.0}]
set ra_box  [resistor_across rhigh RA  $divider_left $ra_yc  $ra_w  $ra_l]
set rbb_box [resistor_across rhigh RBB $divider_left $rbb_yc $rbb_w $rbb_l]
set ra_right  [lindex $ra_box 2]
set rbb_right [lindex $rbb_box 2]

# G2B from MBC's gate to both left ends
rect m2 $g2b_left $g2_low [expr {$divider_left + 0.3}] $g2_high
rect m2 [expr {$divider_left - 0.6}] [expr {$rbb_yc - 0.3}] [expr {$divider_left + 0.3}] $g2_high

# VDD end of RA up to TopMetal1, and the VDD strap carried over to it
set ra_stack_x1 [expr {$ra_right + 0.6}]
set ra_stack_x2 [expr {$ra_right + 3.2}]
rect m2 [expr {$ra_right - 0.3}] [expr {$ra_yc - 0.3}] $ra_stack_x1 [expr {$ra_yc + 0.3}]
stack 2 6 $ra_stack_x1 [expr {$ra_yc - 1.3}] $ra_stack_x2 [expr {$ra_yc + 1.3}]
rect m6 $ra_stack_x1 [expr {$ra_yc - 1.3}] $ra_stack_x2 $vdd_high
rect m6 [expr {$cdec0_x + 12.0}] $vdd_low $ra_stack_x2 $vdd_high

# VB end of RBB down to Metal4 and back along the VB landing to the replica
set rbb_stack_x1 [expr {$rbb_right + 0.6}]
set rbb_stack_x2 [expr {$rbb_right + 1.6}]
rect m2 [expr {$rbb_right - 0.3}] [expr {$rbb_yc - 0.3}] $rbb_stack_x1 [expr {$rbb_yc + 0.3}]
stack 2 4 $rbb_stack_x1 [expr {$rbb_yc - 0.5}] $rbb_stack_x2 [expr {$rbb_yc + 0.5}]
rect m4 $rbb_stack_x1 $vb_low $rbb_stack_x2 [expr {$rbb_yc + 0.5}]
rect m4 [expr {$replica_x - 0.5}] $vb_low $rbb_stack_x2 $vb_high

# Substrate tie under the divider on the VSS band, which is carried over.
# The vias stand beside the contacts, not on them.
box values [snap $divider_left] [snap [expr {$s_low + 0.3}]] \
           [snap $rbb_right] [snap [expr {$s_low + 0.6}]]
sg13g2::subconn_draw
rect m1 $divider_left [expr {$s_low + 0.25}] $rbb_right [expr {$s_high - 0.3}]
stack 1 3 $divider_left [expr {$s_low + 0.9}] $rbb_right [expr {$s_high - 0.3}]
rect m3 [expr {$vss_right - 1.0}] $s_low $rbb_right $s_high

# ------------------------------------------------------------------------------
# Pins on metal in the top cell
# ------------------------------------------------------------------------------
set mid [expr {($main_left + $main_right) / 2.0}]
pin G   m2 [expr {$mid - 1.0}] $g_low [expr {$mid + 1.0}] $g_high
pin S   m4 [expr {$mid - 1.0}] $s_low [expr {$mid + 1.0}] $s_high
pin D   m4 [expr {$mid - 1.0}] $d_low [expr {$mid + 1.0}] $d_high
pin VB  m4 [expr {$replica_x - 0.5}] $vb_low [expr {$replica_x + 0.5}] $vb_high
pin VDD m6 [expr {$rg2_x + 2.0}] $vdd_low [expr {$rg2_x + 5.0}] $vdd_high
pin VSS m3 [expr {$vss_x1 - 2.5}] $s_low [expr {$vss_x1 - 0.5}] $s_high

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Magic writes rppd and rhigh without their marker layers, so their boxes go
# to resistor_layers.py
set channel [open ../$cell.resistors w]
puts $channel "rppd [join $rg2_box]"
puts $channel "rhigh [join $ra_box]"
puts $channel "rhigh [join $rbb_box]"
close $channel

select top cell
writeall force
gds write ../${cell}_magic.gds
puts "lna_cascode.tcl: done"
quit -noprompt
