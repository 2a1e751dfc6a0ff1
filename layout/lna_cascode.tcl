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
set mb_nf       3
set mbc_nf      15
set dummy_nf    2
set mpd_w       2.0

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

# Replica columns in the middle of the array: MB under the centre one,
# dummies beside it, and MBC split over all of them
set replica_columns 5

# ------------------------------------------------------------------------------
# Drawing helpers (microns)
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# RF transistor placed by the lower-left corner of its abutment box
proc rf_nmos {name x y nf {options {}}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::sg13_lv_rfnmos $name \
        w $::finger_w l $::l_gate nf $nf {*}$options doports 0
}

# Thin pMOS placed by its lower-left corner, gate contact on top
proc pmos {name x y w} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::sg13_lv_pmos $name \
        w $w l $::l_gate nf 1 topc 1 botc 0 doports 0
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
set cut_half     [expr {$finger_w / 2.0 - 0.18}]
set strip_half   [expr {$finger_w / 2.0 - 0.135}]
set strap_mid    [expr {$finger_w / 2.0 + 0.22}]
set strap_far    [expr {$finger_w / 2.0 + 0.32}]
set drop_half    0.2

# Source and drain vias of M1, M2 and the replica cover 40 % of each strip at
# one end only, so that the kit's Metal2 and the Metal3 above it never run
# beside a strip of the other net over the fingers. 40 % is the least cover
# whose Metal2 pad meets the minimum area (M2.d). Pads from the generator,
# measured from the device centre for w 2.0:
set pad_cover    40
set pad_near     0.02
set pad_far      0.765

# Even strips (the kit's drains) and odd strips (its sources) with their pads
# below or above the centre, "+" anchoring a pad at the bottom
set pads_low     [list viadrn +$pad_cover viasrc -$pad_cover]
set pads_high    [list viadrn -$pad_cover viasrc +$pad_cover]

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

proc strip_x {xc nf i} {
    expr {$xc + ($i - $nf / 2.0) * $::finger_pitch}
}

# Strip on Metal3 from its pad (side -1 below the centre, 1 above) to y_to
proc pad_strip {x yc side y_to} {
    set near [expr {$yc + $side * $::pad_near}]
    set far  [expr {$yc + $side * $::pad_far}]
    rect via2 [expr {$x - 0.1}] [expr {min($near, $far) + 0.06}] \
              [expr {$x + 0.1}] [expr {max($near, $far) - 0.06}]
    rect m3   [expr {$x - 0.1}] [expr {min($near, $far, $y_to)}] \
              [expr {$x + 0.1}] [expr {max($near, $far, $y_to)}]
}

# Full strip of a dummy, joined on Metal3
proc full_strip {x yc} {
    rect via2 [expr {$x - 0.1}] [expr {$yc - $::cut_half}] [expr {$x + 0.1}] [expr {$yc + $::cut_half}]
    rect m3   [expr {$x - 0.1}] [expr {$yc - $::strip_half}] [expr {$x + 0.1}] [expr {$yc + $::strip_half}]
}

# Metal4 band reached from a Metal3 strip: via3 over the last 0.8 um of it
proc band_via {x y_end side} {
    set inner [expr {$y_end - $side * 0.74}]
    rect via3 [expr {$x - 0.1}] [expr {min($inner, $y_end - $side * 0.06)}] \
              [expr {$x + 0.1}] [expr {max($inner, $y_end - $side * 0.06)}]
}

# Vias on a gate strap at x, from its Metal2 up to metal$top
proc strap_stack {x yc side top} {
    set y [expr {$yc + $side * $::strap_mid}]
    for {set level 2} {$level < $top} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set level 3} {$level <= $top} {incr level} {
        rect m$level [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    }
}

# Gate taken out on Metal2 from a strap (side -1 below, 1 above), under the
# odd strip 1, whose pad is at the other end
proc gate_drop {x yc side y_to} {
    set y_strap [expr {$yc + $side * $::strap_mid}]
    rect m2 [expr {$x - $::drop_half}] [expr {min($y_strap, $y_to)}] \
            [expr {$x + $::drop_half}] [expr {max($y_strap, $y_to)}]
}

# Via stack of a dummy's gate straps
proc strap_vias {xc nf yc sides} {
    set strap_half [expr {[half_fingers $nf] - 0.05}]
    foreach side $sides {
        set y_strap [expr {$yc + $side * $::strap_mid}]
        rect via2 [expr {$xc - $strap_half}] [expr {$y_strap - 0.1}] \
                  [expr {$xc + $strap_half}] [expr {$y_strap + 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Array columns
# ------------------------------------------------------------------------------
# Dummy, ten M1 under M2, the replica columns, ten M1 under M2, dummy. The
# replica's MB is one M1 unit in the middle of the row, with dummies on both
# sides, and MBC is split into equal cells above the replica columns.
if {$m1_count != $m2_count || $m1_count % 2 != 0} {
    error "M1 and M2 share one array in two halves: $m1_count against $m2_count instances"
}
if {$mbc_nf % $replica_columns != 0} {
    error "MBC's $mbc_nf fingers do not split over $replica_columns columns"
}
set mbc_part   [expr {$mbc_nf / $replica_columns}]
set centre     [expr {$replica_columns / 2}]
set half_count [expr {$m1_count / 2}]

set columns {}
lappend columns [list end $dummy_nf $dummy_nf]
for {set i 0} {$i < $half_count} {incr i} {
    lappend columns [list main $m1_nf $m2_nf $i]
}
for {set k 0} {$k < $replica_columns} {incr k} {
    set low [expr {$k == $centre ? $mb_nf : $m1_nf}]
    lappend columns [list replica $low $mbc_part $k]
}
for {set i $half_count} {$i < $m1_count} {incr i} {
    lappend columns [list main $m1_nf $m2_nf $i]
}
lappend columns [list end $dummy_nf $dummy_nf]

load $cell -silent

# Rows: M1 and MB below, M2 and MBC above, guard rings shared at the seam
set y_row1  0.0
set y_row2  $row_pitch
set yc1     [expr {$y_row1 + $half_height}]
set yc2     [expr {$y_row2 + $half_height}]
set row_top [expr {$y_row2 + $row_pitch}]

box values 0 0 0 0
set x 0.0
set end_index 0
set centres {}
foreach column $columns {
    lassign $column kind nf_low nf_high index
    set hw [half_width [expr {max($nf_low, $nf_high)}]]
    set xc [expr {$x + $hw}]
    set left_low  [expr {$xc - [half_width $nf_low]}]
    set left_high [expr {$xc - [half_width $nf_high]}]
    switch $kind {
        end {
            rf_nmos MD${end_index}_0 $left_low  $y_row1 $nf_low
            rf_nmos MD${end_index}_1 $left_high $y_row2 $nf_high
            incr end_index
        }
        main {
            rf_nmos M1_$index $left_low  $y_row1 $nf_low  $pads_low
            rf_nmos M2_$index $left_high $y_row2 $nf_high $pads_high
        }
        replica {
            if {$index == $centre} {
                rf_nmos MB $left_low $y_row1 $nf_low $pads_low
            } else {
                rf_nmos MDR_$index $left_low $y_row1 $nf_low
            }
            rf_nmos MBC_$index $left_high $y_row2 $nf_high $pads_high
        }
    }
    lappend centres [list $kind $xc $nf_low $nf_high $index]
    set x [expr {$x + 2.0 * $hw}]
}
set array_right $x

# ------------------------------------------------------------------------------
# Bands beside the array (y)
# ------------------------------------------------------------------------------
# Below: S on Metal2 next to the row, and G on Metal4 over it, so that S
# shields G from the substrate and the source strips end short of G; VB; VSS.
set s_high   [expr {$y_row1 - 0.7}]
set s_low    [expr {$s_high - 3.6}]
set g_high   [expr {$s_high - 0.6}]
set g_low    [expr {$g_high - 2.0}]
set vb_high  [expr {$s_low - 0.7}]
set vb_low   [expr {$vb_high - 1.2}]
set vss_high [expr {$vb_low - 0.6}]
set vss_low  [expr {$vss_high - 2.0}]

# Replica's VSS bar under MB and its dummies, above the S band
set bar1_high [expr {$y_row1 - 0.05}]
set bar1_low  [expr {$bar1_high - 0.5}]

# X between the gate straps of M1 and M2, not over them
set x_low    [expr {$yc1 + $strap_far}]
set x_high   [expr {$yc2 - $strap_far}]

# Above: MBC's VB and G2B bars, D on Metal5, G2 on Metal2 beyond it, G2B track
set bar2_low  [expr {$row_top + 0.04}]
set bar2_high [expr {$bar2_low + 0.5}]
set d_low     [expr {$bar2_high + 0.3}]
set d_high    [expr {$d_low + 3.6}]
set g2_low    [expr {$d_high + 0.8}]
set g2_high   [expr {$g2_low + 2.0}]
set g2b_low   [expr {$g2_high + 0.6}]
set g2b_high  [expr {$g2b_low + 0.6}]

# ends of the strips, where they meet their bands
# M1's source strips run 0.75 um into the S band, room for two Via2 cuts
# each: one cut would carry 75 % of the kit's EM figure at 9 mA. They stop
# 0.15 um under the G band's edge on Metal4 (some hundredths of a fF to S).
set s_end [expr {$s_high - 0.75}]
set d_end [expr {$d_low + 0.9}]

# ------------------------------------------------------------------------------
# Strips and gates of each column
# ------------------------------------------------------------------------------
set main_left  ""
set main_right ""
set replica_left  ""
set replica_right ""
set halves {}
set vss_straps {}
foreach centre_entry $centres {
    lassign $centre_entry kind xc nf_low nf_high index
    set left_edge  [expr {$xc - [half_fingers $nf_low] - 0.1}]
    set right_edge [expr {$xc + [half_fingers $nf_low] + 0.1}]
    switch $kind {
        main {
            # M1: sources down to S, drains up to X; M2: sources down to X, drains up to D
            foreach {i xs} [strips $xc $nf_low] {
                if {$i % 2 == 0} {
                    pad_strip $xs $yc1 -1 $s_end
                    rect via2 [expr {$xs - 0.1}] [expr {$s_end + 0.06}] [expr {$xs + 0.1}] [expr {$s_high - 0.06}]
                } else {
                    pad_strip $xs $yc1 1 $x_high
                }
            }
            foreach {i xs} [strips $xc $nf_high] {
                if {$i % 2 == 0} {
                    pad_strip $xs $yc2 1 $d_end
                    rect m4 [expr {$xs - 0.1}] [expr {$d_low + 0.1}] [expr {$xs + 0.1}] $d_end
                    band_via $xs $d_end 1
                    rect via4 [expr {$xs - 0.1}] [expr {$d_low + 0.16}] [expr {$xs + 0.1}] [expr {$d_end - 0.06}]
                } else {
                    pad_strip $xs $yc2 -1 $x_low
                }
            }
            set gate_x [strip_x $xc $nf_low 1]
            strap_stack $gate_x $yc1 -1 4
            rect m4 [expr {$gate_x - $drop_half}] $g_low [expr {$gate_x + $drop_half}] [expr {$yc1 - $strap_mid}]
            gate_drop [strip_x $xc $nf_high 1] $yc2  1 $g2_high
            if {$main_left eq ""} { set main_left $left_edge }
            set main_right $right_edge
            set half [expr {$index < $half_count ? 0 : 1}]
            if {![dict exists $halves $half]} {
                dict set halves $half [list $left_edge $right_edge]
            }
            dict set halves $half [list [lindex [dict get $halves $half] 0] $right_edge]
        }
        replica {
            set plate_half [expr {[half_fingers $nf_low] + 0.15}]
            if {$replica_left eq ""} { set replica_left [expr {$xc - [half_width $nf_high]}] }
            set replica_right [expr {$xc + [half_width $nf_high]}]
            if {$index == $centre} {
                # MB: sources down to the VSS bar, drains up to XB, gate down to VB
                foreach {i xs} [strips $xc $nf_low] {
                    if {$i % 2 == 0} {
                        pad_strip $xs $yc1 -1 $bar1_low
                    } else {
                        pad_strip $xs $yc1 1 $x_high
                    }
                }
                set mb_gate_x [strip_x $xc $nf_low 1]
                strap_stack $mb_gate_x $yc1 -1 5
                set mb_x $xc
            } else {
                # dummy beside MB: strips and bottom strap on a plate down to the VSS bar
                rect m3 [expr {$xc - $plate_half}] $bar1_low \
                        [expr {$xc + $plate_half}] [expr {$yc1 + $strip_half}]
                foreach {i xs} [strips $xc $nf_low] { full_strip $xs $yc1 }
                strap_vias $xc $nf_low $yc1 -1
                if {$index == $centre - 1 || $index == $centre + 1} {
                    lappend vss_straps $xc
                }
            }

            # MBC: sources down to XB, drains up to the VB bar, gate up to the G2B bar
            foreach {i xs} [strips $xc $nf_high] {
                if {$i % 2 == 0} {
                    pad_strip $xs $yc2 1 $bar2_high
                } else {
                    pad_strip $xs $yc2 -1 $x_low
                }
            }
            gate_drop [strip_x $xc $nf_high 1] $yc2 1 $bar2_high
        }
        end {
            # every terminal of an end dummy on VSS, its plate tied to the ring,
            # and the right one's plate down to the VSS band
            set half [expr {[half_fingers [expr {max($nf_low, $nf_high)}]] + 0.1}]
            set plate_low [expr {$xc > $array_right / 2.0 ? $vss_low : $s_high - 1.3}]
            rect m3 [expr {$xc - $half}] $plate_low [expr {$xc + $half}] [expr {$yc2 + $strap_far}]
            foreach {i xs} [strips $xc $nf_low]  { full_strip $xs $yc1 }
            foreach {i xs} [strips $xc $nf_high] { full_strip $xs $yc2 }
            strap_vias $xc $nf_low  $yc1 {-1 1}
            strap_vias $xc $nf_high $yc2 {-1 1}
            rect m1 [expr {$xc - 0.5}] [expr {$s_high - 1.3}] [expr {$xc + 0.5}] $y_row1
            stack 1 3 [expr {$xc - 0.4}] [expr {$s_high - 1.2}] [expr {$xc + 0.4}] [expr {$s_high - 0.4}]
        }
    }
}

# ------------------------------------------------------------------------------
# Buses of the array
# ------------------------------------------------------------------------------
# G, S and D run through under and over the replica. X is Metal3 over each
# half and Metal4 along the whole row, where it passes over XB.
rect m4 $main_left $g_low $main_right $g_high
rect m2 $main_left $s_low $main_right $s_high
rect m5 $main_left $d_low $main_right $d_high
rect m4 $main_left $x_low $main_right $x_high
dict for {half range} $halves {
    lassign $range left right
    rect m3 $left $x_low $right $x_high
    rect via3 [expr {$left + 0.2}] [expr {$x_low + 0.17}] [expr {$right - 0.2}] [expr {$x_high - 0.17}]
}

# XB between MB and MBC
set xb_left  [expr {$replica_left + 0.6}]
set xb_right [expr {$replica_right - 0.6}]
rect m3 $xb_left $x_low $xb_right $x_high

# MBC's VB bar on Metal3 and its G2B bar on Metal2
rect m3 $xb_left $bar2_low $xb_right $bar2_high
rect m2 $xb_left $bar2_low $xb_right $bar2_high

# Replica's VSS bar, and two straps from it down past S, G and VB to the VSS
# band, which runs to the right
rect m3 $xb_left $bar1_low $xb_right $bar1_high
foreach xs $vss_straps {
    rect m3 [expr {$xs - 0.4}] $vss_low [expr {$xs + 0.4}] $bar1_high
}
set vss_right [expr {$array_right + 4.0}]
rect m3 [lindex $vss_straps 0] $vss_low $vss_right $vss_high

# MB's gate to VB on Metal5, over the VSS bar, S and G
rect m5 [expr {$mb_gate_x - 0.2}] $vb_low [expr {$mb_gate_x + 0.2}] [expr {$yc1 - $strap_mid + 0.2}]
rect via4 [expr {$mb_gate_x - 0.1}] [expr {$vb_low + 0.1}] [expr {$mb_gate_x + 0.1}] [expr {$vb_high - 0.1}]

# MBC's VB bar to the VB band: Metal5 down the replica, clear of every band
# but VB on Metal4
set vb_x [expr {$mb_x + 2.0 * [half_width $m1_nf]}]
stack 3 5 [expr {$vb_x - 0.45}] $bar2_low [expr {$vb_x + 0.45}] $bar2_high
rect m5 [expr {$vb_x - 0.5}] $vb_low [expr {$vb_x + 0.5}] $bar2_high
stack 4 5 [expr {$vb_x - 0.45}] [expr {$vb_low + 0.05}] [expr {$vb_x + 0.45}] [expr {$vb_high - 0.05}]

# G2B from its bar up between D and G2, then on Metal3 over G2 to its track
set g2b_x [expr {$mb_x - 2.0 * [half_width $m1_nf]}]
rect m2 [expr {$g2b_x - 0.25}] $bar2_low [expr {$g2b_x + 0.25}] [expr {$g2_low - 0.25}]
rect via2 [expr {$g2b_x - 0.13}] [expr {$g2_low - 0.7}] [expr {$g2b_x + 0.13}] [expr {$g2_low - 0.31}]
rect m3 [expr {$g2b_x - 0.25}] [expr {$g2_low - 0.76}] [expr {$g2b_x + 0.25}] $g2b_high

# G2 runs past the left end to its feed resistor and capacitor
set g2_left -12.0
rect m2 $g2_left $g2_low $main_right $g2_high

# ------------------------------------------------------------------------------
# Capacitors above the array
# ------------------------------------------------------------------------------
set cap_gap 4.0
set cap_y1  [expr {$g2b_high + 6.0}]
set slot    [expr {max($cg2_side, $cdec_side, $csnb_side) + 1.2 + $cap_gap}]

# Slots: CG2 and the CDEC row first, the CSNB rows above it
set columns_per_row 4
if {$cdec_count + 1 > $columns_per_row} {
    error "CG2 and $cdec_count CDEC do not fit a row of $columns_per_row"
}
set caps [list [list CG2 $cg2_side VSSO G2]]
for {set i 0} {$i < $cdec_count} {incr i} {
    lappend caps [list CDEC_$i $cdec_side VSSO VDD]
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

# VSSO, the bottom plates' own ground, is metal only: a substrate tie on it
# would join it to VSS in LVS
set vsso_x1 [expr {$array_right + 1.0}]
set vsso_x2 [expr {$array_right + 4.0}]
set vsso_low [expr {$g2b_high + 1.0}]
rect m5 $vsso_x1 $vsso_low $vsso_x2 [expr {$cap_y1 + 1.0}]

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
set vdd_low  [expr {$g2b_high + 1.0}]
set vdd_high [expr {$g2b_high + 4.0}]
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
# Replica cascode divider and its header right of the array
# ------------------------------------------------------------------------------
# RA on the G2B track, RBB below it, both G2B ends on the left
set divider_left [expr {$array_right + 8.0}]
set ra_yc  [expr {($g2b_low + $g2b_high) / 2.0}]
set rbb_yc [expr {$y_row1 + 2.0}]
set ra_box  [resistor_across rhigh RA  $divider_left $ra_yc  $ra_w  $ra_l]
set rbb_box [resistor_across rhigh RBB $divider_left $rbb_yc $rbb_w $rbb_l]
set ra_right  [lindex $ra_box 2]
set rbb_right [lindex $rbb_box 2]

# G2B track from the replica to both left ends
rect m3 [expr {$g2b_x - 0.25}] $g2b_low [expr {$divider_left - 0.1}] $g2b_high
rect via2 [expr {$divider_left - 0.5}] [expr {$g2b_low + 0.11}] [expr {$divider_left - 0.2}] [expr {$g2b_high - 0.11}]
rect m2 [expr {$divider_left - 0.6}] [expr {$rbb_yc - 0.3}] [expr {$divider_left + 0.3}] $g2b_high

# Header MPD between VDD and RA: drain strip on RA's end, source strip and
# the well's tap up to TopMetal1 beside it, gate up to the ENB pin
set mpd_x [expr {$ra_right + 2.0}]
set mpd_y [expr {$ra_yc - 1.31}]
pmos MPD $mpd_x $mpd_y $mpd_w
rect m2 [expr {$ra_right - 0.3}] [expr {$ra_yc - 0.3}] [expr {$mpd_x + 0.56}] [expr {$ra_yc + 0.3}]

set mpd_stack_x1 [expr {$mpd_x + 2.6}]
set mpd_stack_x2 [expr {$mpd_x + 5.2}]
set mpd_stack_y1 [expr {$mpd_y - 1.2}]
set mpd_stack_y2 [expr {$mpd_y + 1.4}]
rect m2 [expr {$mpd_x + 0.87}] [expr {$mpd_y + 0.6}] $mpd_stack_x1 [expr {$mpd_y + 1.2}]
stack 1 6 $mpd_stack_x1 $mpd_stack_y1 $mpd_stack_x2 $mpd_stack_y2
rect m6 $mpd_stack_x1 $mpd_stack_y1 $mpd_stack_x2 $vdd_high
rect m6 [expr {$cdec0_x + 12.0}] $vdd_low $mpd_stack_x2 $vdd_high

set well_x1 [expr {$mpd_x - 0.5}]
set well_x2 [expr {$mpd_x + 1.93}]
set tap_y   [expr {$mpd_y - 1.0}]
rect nwell $well_x1 [expr {$mpd_y - 2.0}] $well_x2 [expr {$mpd_y + 2.62}]
rect nsd [expr {$well_x1 + 0.43}] [expr {$tap_y - 0.22}] [expr {$well_x2 - 0.43}] [expr {$tap_y + 0.22}]
rect m1  [expr {$well_x1 + 0.45}] [expr {$tap_y - 0.15}] $mpd_stack_x1 [expr {$tap_y + 0.15}]
rect nsc [expr {$well_x1 + 0.5}]  [expr {$tap_y - 0.15}] [expr {$well_x2 - 0.5}] [expr {$tap_y + 0.15}]

set enb_x1 [expr {$mpd_x + 0.565}]
set enb_x2 [expr {$mpd_x + 0.865}]
set enb_y2 [expr {$ra_yc + 3.0}]
rect m2 $enb_x1 [expr {$mpd_y + 2.385}] $enb_x2 $enb_y2

# VB end of RBB down to Metal4, the VB band back to the replica
set rbb_stack_x1 [expr {$rbb_right + 0.6}]
set rbb_stack_x2 [expr {$rbb_right + 1.6}]
rect m2 [expr {$rbb_right - 0.3}] [expr {$rbb_yc - 0.3}] $rbb_stack_x1 [expr {$rbb_yc + 0.3}]
stack 2 4 $rbb_stack_x1 [expr {$rbb_yc - 0.5}] $rbb_stack_x2 [expr {$rbb_yc + 0.5}]
rect m4 $rbb_stack_x1 $vb_low $rbb_stack_x2 [expr {$rbb_yc + 0.5}]
rect m4 [expr {$mb_gate_x - 0.5}] $vb_low $rbb_stack_x2 $vb_high

# Substrate tie under the divider on the VSS band, which is carried over.
# The vias stand beside the contacts, not on them.
box values [snap $divider_left] [snap [expr {$vss_low + 0.3}]] \
           [snap $rbb_right] [snap [expr {$vss_low + 0.6}]]
sg13g2::subconn_draw
rect m1 $divider_left [expr {$vss_low + 0.25}] $rbb_right [expr {$vss_high - 0.3}]
stack 1 3 $divider_left [expr {$vss_low + 0.9}] $rbb_right [expr {$vss_high - 0.3}]
rect m3 [expr {$vss_right - 1.0}] $vss_low $rbb_right $vss_high

# ------------------------------------------------------------------------------
# Pins on metal in the top cell
# ------------------------------------------------------------------------------
set mid [expr {($main_left + $main_right) / 2.0}]
pin G    m4 [expr {$mid - 1.0}] $g_low [expr {$mid + 1.0}] $g_high
pin S    m2 [expr {$mid - 1.0}] $s_low [expr {$mid + 1.0}] $s_high
pin D    m5 [expr {$mid - 1.0}] $d_low [expr {$mid + 1.0}] $d_high
pin VB   m4 [expr {$mb_gate_x - 0.5}] $vb_low [expr {$mb_gate_x + 0.5}] $vb_high
pin ENB  m2 $enb_x1 [expr {$enb_y2 - 0.6}] $enb_x2 $enb_y2
pin VDD  m6 [expr {$rg2_x + 2.0}] $vdd_low [expr {$rg2_x + 5.0}] $vdd_high
pin VSS  m3 [expr {$array_right + 1.0}] $vss_low [expr {$array_right + 3.0}] $vss_high
pin VSSO m5 $vsso_x1 $vsso_low $vsso_x2 [expr {$vsso_low + 2.0}]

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
