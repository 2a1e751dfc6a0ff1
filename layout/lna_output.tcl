# ------------------------------------------------------------------------------
# lna_output.tcl  --  Magic layout of the output tap and drain clamp
# ------------------------------------------------------------------------------
# Run by make in build/layout/lna_output with the kit's magicrc. Writes
# ../lna_output_magic.gds and ../lna_output.resistors (the rppd box for
# layout/resistor_layers.py).

# ------------------------------------------------------------------------------
# Device sizes, as in circuit/lna_output.sch
# ------------------------------------------------------------------------------
set c1_side     10.5
set c2_side     12.5
set rc2_w       17.0
set rc2_l       0.5
set ro_w        1.0
set ro_l        2.0
set mcl_finger  5.0
set mcl_nf      16
set l_gate      0.13

set cell        lna_output

# ------------------------------------------------------------------------------
# Drawing helpers (microns)
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Kit device placed by its lower-left corner; returns its bounding box
proc place {name type x y args} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$type $name {*}$args doports 0
    select cell $name
    set result [select bbox]
    select clear
    return $result
}

load $cell -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan (y): VSS tie, VSSO band, RC2, TAP band, then C2, C1 and MCL
# ------------------------------------------------------------------------------
set tie_low     -4.6
set tie_high    -3.9
set vsso_low    -3.2
set tap_high     4.0
set tap_m5_low   1.6
set tap_m5_high  3.0
set c2_y         2.5
set c1_y         5.0
set mcl_y        8.0

# x: C2, the RFOUT gap with RO, C1, the D stack, MCL. Metal5 of other nets
# keeps 1 um from the plates (0.6 um for lines over 10 um).
set c2_x         0.0
set rfout_x1     [expr {$c2_x + $c2_side + 1.2 + 1.0}]
set rfout_x2     [expr {$rfout_x1 + 2.2}]
set c1_x         [expr {$rfout_x2 + 1.7}]
set d_x1         [expr {$c1_x + $c1_side + 1.2 + 1.0}]
set d_x2         [expr {$d_x1 + 2.2}]
set mcl_x        [expr {$d_x2 + 1.7}]

# ------------------------------------------------------------------------------
# RC2 along the bottom, TAP above it and VSSO below
# ------------------------------------------------------------------------------
# The heads run the full 17 um, so both are fed over their whole length by
# bands on Metal2 to Metal4; fed from one end, a head would add its own
# length's resistance to RC2's 11.7 ohm (7.6 ohm of body, 2.1 ohm each head).
set rc2_box [place RC2 rppd 0.0 0.0 w $rc2_w l $rc2_l bar 0 guard 0]
lassign $rc2_box rc2_x1 rc2_y1 rc2_x2 rc2_y2
set rc2_yc   [expr {($rc2_y1 + $rc2_y2) / 2.0}]
set head_x1  [expr {$rc2_x1 + 0.07}]
set head_x2  [expr {$rc2_x2 - 0.07}]
set head_in  0.305
set head_out 0.675

# VSSO band
rect m2 $head_x1 $vsso_low $head_x2 [expr {$rc2_yc - $head_in}]
stack 2 4 $head_x1 $vsso_low $head_x2 [expr {$rc2_yc - $head_out}]

# TAP band, on Metal5 as well under C2
rect m2 $head_x1 [expr {$rc2_yc + $head_in}] $head_x2 $tap_high
stack 2 4 $head_x1 [expr {$rc2_yc + $head_out}] $head_x2 $tap_high
set c2_plate [expr {$c2_side + 1.2}]
rect m5 $c2_x $tap_m5_low [expr {$c2_x + $c2_plate}] $tap_m5_high
rect via4 [expr {$c2_x + 0.06}] [expr {$tap_m5_low + 0.06}] \
          [expr {$c2_x + $c2_plate - 0.06}] [expr {$c2_y - 0.06}]

# ------------------------------------------------------------------------------
# Substrate tie on VSS below the VSSO band
# ------------------------------------------------------------------------------
# VSSO is metal only: a tie under it would join it to VSS.
box values [snap $head_x1] [snap [expr {$tie_low + 0.2}]] \
           [snap $head_x2] [snap [expr {$tie_high - 0.2}]]
sg13g2::subconn_draw
rect m1 $head_x1 $tie_low $head_x2 $tie_high

# ------------------------------------------------------------------------------
# C2 and C1
# ------------------------------------------------------------------------------
# cap_cmim is placed by its Metal5 plate, 0.6 um wider than the MIM on each
# side, and its contact is 0.2 um inside the MIM. The generator stops at 30 um
# unless lmax and wmax are raised.
proc mim {name x y side} {
    place $name cap_cmim $x $y w $side l $side lmax 75 wmax 75
}
mim C2 $c2_x $c2_y $c2_side
mim C1 $c1_x $c1_y $c1_side
set c1_plate    [expr {$c1_side + 1.2}]
set c2_contact  [expr {$c2_x + $c2_plate - 0.8}]
set c1_contact1 [expr {$c1_x + 0.8}]
set c1_contact2 [expr {$c1_x + $c1_plate - 0.8}]

# RFOUT: top plate of C2 over to the bottom plate of C1. TopVia1 stands 2 um
# from the MIM contact, and the Metal5 stays 1 um off the TAP plate.
set rfout_low  8.0
set rfout_high 14.0
rect m6 [expr {$c2_contact - 1.2}] $rfout_low $rfout_x2 $rfout_high
stack 5 6 $rfout_x1 $rfout_low $rfout_x2 $rfout_high
rect m5 $rfout_x1 $rfout_low [expr {$c1_x + 1.0}] $rfout_high

# ------------------------------------------------------------------------------
# RO above RFOUT in the gap, OSH out at the top
# ------------------------------------------------------------------------------
set ro_xc    [expr {($rfout_x1 + $rfout_x2) / 2.0}]
set ro_y     20.6
set ro_box   [place RO rsil [expr {$ro_xc - $ro_w / 2.0}] $ro_y w $ro_w l $ro_l bar 0 guard 0]
lassign $ro_box - ro_y1 - ro_y2
set ro_yc    [expr {($ro_y1 + $ro_y2) / 2.0}]
set head     [expr {$ro_l / 2.0 + 0.055}]
set pad_half 0.5
set pad_low  [expr {$ro_yc - $head - 1.9}]
rect m2 [expr {$ro_xc - $pad_half}] $pad_low [expr {$ro_xc + $pad_half}] [expr {$ro_yc - $head}]
stack 2 5 [expr {$ro_xc - $pad_half}] $pad_low [expr {$ro_xc + $pad_half}] [expr {$ro_yc - $head - 0.3}]
rect m5 $rfout_x1 $rfout_high $rfout_x2 [expr {$pad_low + 1.0}]
# OSH leaves above C2 or 2 um above RO's head, whichever is higher
set top_edge [expr {max($c2_y + $c2_plate + 1.0, $ro_yc + $head + 2.0)}]
rect m2 [expr {$ro_xc - $pad_half}] [expr {$ro_yc + $head}] [expr {$ro_xc + $pad_half}] $top_edge

# ------------------------------------------------------------------------------
# Drain clamp MCL, D above it and VDD below
# ------------------------------------------------------------------------------
# From the placement point (x0, y0), the generator's Metal2 columns sit at
# x0 + 0.51 + 0.51 k (0.2 um wide, y0 + 0.725 to y0 + w + 0.455), the gate
# pads between them at y0 + 0.225 to 0.515 and y0 + w + 0.665 to w + 0.955,
# and the n-tap ring's Metal1 runs from x0 - 0.08 to x0 + 0.51 nf + 1.1,
# y0 - 0.08 to y0 + w + 1.26. Gate contacts on one side only leave the gates
# 0.22 um inside pSD (pSD.i).
set mcl_box [place MCL sg13_lv_pmos $mcl_x $mcl_y \
    w $mcl_finger l $l_gate nf $mcl_nf guard 1 topc 1 botc 1]
set x0 $mcl_x
set y0 $mcl_y
set pitch     0.51
set column_x0 [expr {$x0 + 0.51}]
set column_y1 [expr {$y0 + 0.725}]
set column_y2 [expr {$y0 + $mcl_finger + 0.455}]
set ring_x2   [expr {$x0 + 0.51 * $mcl_nf + 1.1}]
set ring_top  [expr {$y0 + $mcl_finger + 1.10}]

set vdd_low   [expr {$y0 - 1.6}]
set vdd_high  [expr {$y0 - 0.6}]
set d_low     [expr {$ring_top + 0.1}]
set d_high    [expr {$ring_top + 1.3}]
set last_x    [expr {$column_x0 + $mcl_nf * $pitch}]

# Gates joined on Metal1 and Metal2 at both ends, and to every source
# column. The generator's Metal1 gate pads alone stand 0.08 um apart (M1.b).
set pad_top [expr {$mcl_finger + 0.665}]
foreach {low high} [list 0.225 0.515 $pad_top [expr {$pad_top + 0.29}]] {
    rect m2 [expr {$column_x0 - 0.1}] [expr {$y0 + $low}] [expr {$last_x + 0.1}] [expr {$y0 + $high}]
    rect m1 [expr {$x0 + 0.55}] [expr {$y0 + $low + 0.04}] \
            [expr {$last_x - 0.04}] [expr {$y0 + $high - 0.04}]
}
# Sources reach VDD on Metal2 through the lower gate bar, and only the drains
# rise on Metal3: source strips on Metal3 beside them added about 15 fF from
# D to VDD.
for {set k 0} {$k <= $mcl_nf} {incr k} {
    set xs [expr {$column_x0 + $k * $pitch}]
    if {$k % 2 == 0} {
        rect m2 [expr {$xs - 0.1}] [expr {$y0 + 0.4}] [expr {$xs + 0.1}] $column_y1
    } else {
        rect via2 [expr {$xs - 0.1}] [expr {$column_y1 + 0.08}] [expr {$xs + 0.1}] [expr {$column_y2 - 0.08}]
        rect m3 [expr {$xs - 0.1}] $column_y1 [expr {$xs + 0.1}] $d_high
    }
}
rect m2 [expr {$column_x0 - 0.1}] $vdd_low [expr {$last_x + 0.1}] [expr {$y0 + 0.515}]
stack 2 3 [expr {$column_x0 - 0.1}] $vdd_low [expr {$last_x + 0.1}] $vdd_high

# Well ring to D through tabs on its left and right sides. A Metal1 strip
# along the top side would make it a wide line 0.185 um from the gate bar
# (M1.e).
foreach {tab_x1 tab_x2} [list [expr {$x0 - 0.9}] [expr {$x0 + 0.08}] \
                              [expr {$ring_x2 - 0.08}] [expr {$ring_x2 + 0.9}]] {
    stack 1 3 $tab_x1 [expr {$y0 + 0.6}] $tab_x2 [expr {$y0 + $mcl_finger + 0.6}]
    rect m3 $tab_x1 [expr {$y0 + 0.6}] $tab_x2 $d_high
}
rect m3 $d_x1 $d_low [expr {$ring_x2 + 0.9}] $d_high

# D to the top plate of C1 on TopMetal1
set d_stack_low  [expr {$d_low - 0.5}]
set d_stack_high [expr {$d_stack_low + 2.2}]
stack 3 6 $d_x1 $d_stack_low $d_x2 $d_stack_high
rect m6 [expr {$c1_contact2 - 1.2}] $d_stack_low $d_x2 $d_stack_high

# ------------------------------------------------------------------------------
# Pins on metal in the top cell
# ------------------------------------------------------------------------------
set mid_x [expr {($head_x1 + $head_x2) / 2.0}]
pin D     m3 [expr {$d_x2 + 0.2}] $d_low [expr {$d_x2 + 1.2}] $d_high
pin RFOUT m5 $rfout_x1 [expr {$rfout_high + 1.0}] $rfout_x2 [expr {$rfout_high + 2.0}]
pin OSH   m2 [expr {$ro_xc - $pad_half}] [expr {$top_edge - 1.0}] [expr {$ro_xc + $pad_half}] $top_edge
pin VDD   m3 [expr {$column_x0 + 1.0}] $vdd_low [expr {$column_x0 + 3.0}] $vdd_high
pin VSS   m1 [expr {$mid_x - 1.0}] $tie_low [expr {$mid_x + 1.0}] $tie_high
pin VSSO  m4 [expr {$mid_x - 1.0}] $vsso_low [expr {$mid_x + 1.0}] [expr {$rc2_yc - $head_out}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock, so its box goes to resistor_layers.py
set channel [open ../$cell.resistors w]
puts $channel "rppd [join $rc2_box]"
close $channel

select top cell
writeall force
gds write ../${cell}_magic.gds
puts "lna_output.tcl: done"
quit -noprompt
