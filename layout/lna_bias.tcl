# ------------------------------------------------------------------------------
# lna_bias.tcl  --  Magic layout of the LNA bias block
# ------------------------------------------------------------------------------
# Run by make in build/layout/lna_bias with the kit's magicrc. Writes
# ../lna_bias_magic.gds and ../lna_bias.resistors (rppd and rhigh boxes for
# layout/resistor_layers.py).

# ------------------------------------------------------------------------------
# Sizes from circuit/lna_bias.sch (total w, l and ng of each device)
# ------------------------------------------------------------------------------
set size(MP1)   {w 8    l 0.5   ng 4}
set size(MP2)   {w 8    l 0.5   ng 4}
set size(MP3)   {w 76   l 0.5   ng 38}
set size(MP4)   {w 0.15 l 1     ng 1}
set size(MP5)   {w 0.5  l 0.13  ng 1}
set size(MP6)   {w 0.5  l 0.5   ng 1}
set size(MP7)   {w 1    l 0.13  ng 1}
set size(MP8)   {w 2    l 0.13  ng 1}
set size(MN1)   {w 4    l 1     ng 2}
set size(MN2)   {w 16   l 1     ng 8}
set size(MC)    {w 36   l 0.13  ng 8}
set size(MN3)   {w 1    l 0.13  ng 1}
set size(MN4)   {w 1    l 0.13  ng 1}
set size(MN5)   {w 1    l 0.5   ng 1}
set size(MN6)   {w 0.5  l 0.13  ng 1}
set size(MN7)   {w 1    l 0.13  ng 1}
set size(MN8)   {w 1    l 0.13  ng 1}
set size(RB)    {w 0.5  l 9.6}
set size(R1)    {w 2    l 12.5}
set size(R1B)   {w 0.5  l 9.6   segments 10}
set size(CB)    {w 36   l 36}

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
set grid        0.005
set gap         2.6
set rail_y      0.0
set row_n_y     1.5
set track_pitch 0.8
set tracks      {VP VN VR VR2 VB G EN ENB START DONE KICK}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
proc snap {value} {
    expr {round($value / $::grid) * $::grid}
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal low to metal high at one point, each cut 0.2 um inside
# pads of 0.3 by 0.48 um, the least area that a lone pad may have. Magic
# keeps each via on its own plane, so they stack.
proc stack {x y low high {across {}}} {
    for {set level $low} {$level <= $high} {incr level} {
        if {$level in $across} {
            rect m$level [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
        } else {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
        }
    }
    for {set level $low} {$level < $high} {incr level} {
        square via$level $x $y 0.1
    }
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# ------------------------------------------------------------------------------
# Device generators
# ------------------------------------------------------------------------------
# Each device is a kit generator subcell placed by its lower-left corner.
proc place {name cell x y params} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$cell $name {*}$params doports 0
    select cell $name
    set ::bbox($name) [select bbox]
    select clear
    return $::bbox($name)
}

proc right {name} { lindex $::bbox($name) 2 }
proc top {name}   { lindex $::bbox($name) 3 }

# One finger's width from the schematic's total, as the generator wants it.
# A device split into parts of unequal size lists each part's fingers.
proc mos_params {name parts side {fingers ""}} {
    dict with ::size($name) {}
    if {$fingers eq ""} {
        if {$ng % $parts != 0} {
            error "$name: ng $ng does not split into $parts parts"
        }
        set fingers [expr {$ng / $parts}]
    }
    set gate_top [expr {$side eq "n" ? 1 : 0}]
    list w [expr {double($w) / $ng}] l $l nf $fingers \
        topc $gate_top botc [expr {1 - $gate_top}] viasrc 0 viadrn 0 viagate 0
}

proc place_mos {name cell side x parts} {
    set y [expr {$side eq "n" ? $::row_n_y : $::row_p_y}]
    set fingers [expr {[info exists ::part_fingers($name)] ? $::part_fingers($name) : ""}]
    place $name sg13_lv_$cell $x $y [mos_params [lindex [split $name _] 0] $parts $side $fingers]
    expr {[right $name] + $::gap}
}

# ------------------------------------------------------------------------------
# Geometry of the generated cells, read back from the .mag files
# ------------------------------------------------------------------------------
proc mag_read {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set layer ""
    set rects [dict create]
    set uses [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            magscale  { set scale [expr {0.01 * [lindex $fields 1] / double([lindex $fields 2])}] }
            <<        { set layer [lindex $fields 1] }
            rect      { dict lappend rects $layer [lrange $fields 1 4] }
            use       { set instance [lindex $fields 2]; dict set uses $instance def [lindex $fields 1] }
            transform { dict set uses $instance transform [lrange $fields 1 6] }
        }
    }
    dict create scale $scale rects $rects uses $uses
}

# Rectangles of the given layers in each placed instance, in um of the top cell
proc read_geometry {top} {
    set parent [mag_read $top.mag]
    set unit [dict get $parent scale]
    dict for {instance use} [dict get $parent uses] {
        if {![info exists ::bbox($instance)]} {
            error "$instance is in $top.mag but was not placed by this script"
        }
        set child [mag_read [dict get $use def].mag]
        set scale [dict get $child scale]
        lassign [dict get $use transform] a b c d e f
        foreach layer {ndiffc pdiffc polycont metal5 ppolyres xpolyres npolyres mimcapcontact} {
            set found {}
            if {[dict exists $child rects $layer]} {
                foreach r [dict get $child rects $layer] {
                    lassign [lmap v $r {expr {$v * $scale}}] x1 y1 x2 y2
                    set xa [expr {$a * $x1 + $b * $y1 + $c * $unit}]
                    set ya [expr {$d * $x1 + $e * $y1 + $f * $unit}]
                    set xb [expr {$a * $x2 + $b * $y2 + $c * $unit}]
                    set yb [expr {$d * $x2 + $e * $y2 + $f * $unit}]
                    lappend found [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
                }
            }
            set ::geometry($instance,$layer) [lsort -real -index 0 $found]
        }

        # a wrong unit or transform would put the contacts outside the cell
        lassign $::bbox($instance) left bottom right upper
        foreach layer {ndiffc pdiffc polycont} {
            foreach r $::geometry($instance,$layer) {
                lassign $r x1 y1 x2 y2
                if {$x1 < $left - 0.01 || $y1 < $bottom - 0.01 || $x2 > $right + 0.01 || $y2 > $upper + 0.01} {
                    error "$instance: $layer at $r lies outside its cell $::bbox($instance)"
                }
            }
        }
    }
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# ------------------------------------------------------------------------------
# Exits to the rails and the channel tracks
# ------------------------------------------------------------------------------
# N-row terminals rise on metal3 to a metal4 track or fall to the VSS rail.
# P-row terminals fall on metal5 to a track or rise on metal3 to the VDD rail,
# so the two rows never share a vertical layer in the channel.
proc exit_to {side x y layer net} {
    global track_y reach rail_y vdd_y
    if {$net eq "VSS"} {
        stack $x $y [expr {min($layer, 3)}] 3
        vwire m3 $x $y $rail_y
        stack $x $rail_y 1 3
        return
    }
    if {$net eq "VDD"} {
        stack $x $y [expr {min($layer, 3)}] 3
        vwire m3 $x $y $vdd_y
        stack $x $vdd_y 1 3
        return
    }
    if {![info exists track_y($net)]} {
        error "no track for net $net"
    }
    if {$side eq "n"} {
        stack $x $y $layer 3
        vwire m3 $x $y $track_y($net)
        stack $x $track_y($net) 3 4 4
    } else {
        stack $x $y $layer 5
        vwire m5 $x $y $track_y($net)
        stack $x $track_y($net) 4 5 4
    }
    lappend reach($net) $x
}

# MOS: gate bar on metal1 at the channel side, leaving on the left; source
# columns (even) on a metal2 bar leaving on the left, drains (odd) on a metal2
# bar leaving on the right.
proc wire_mos {name side gate source drain} {
    set contact [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set columns $::geometry($name,$contact)
    set gates $::geometry($name,polycont)
    lassign $::bbox($name) left - right -
    set nf [expr {[llength $columns] - 1}]

    # gate bar, then out of the device before it turns left, because a
    # narrow device's columns come closer to the gate pads than 0.18 um
    lassign [lindex $gates 0] gx1 - first_x2
    set gx2 [lindex $gates end 2]
    set gy1 [expr {[lindex $gates 0 1] - 0.025}]
    set gy2 [expr {[lindex $gates 0 3] + 0.025}]
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set gy_out [expr {$side eq "n" ? $gy + 0.6 : $gy - 0.6}]
    set xg [expr {$left - 1.2}]
    rect m1 $gx1 $gy1 $gx2 $gy2
    rect m1 [expr {$gx1 - 0.05}] $gy [expr {$first_x2 + 0.05}] $gy_out
    hwire m1 $xg [expr {$first_x2 - 0.1}] $gy_out
    exit_to $side $xg $gy_out 1 $gate

    # source and drain bars
    lassign [lindex $columns 0] - cy1 - cy2
    if {$nf == 1} {
        set ys [expr {($cy1 + $cy2) / 2.0}]
        set ys [expr {$side eq "n" ? min($ys, $gy1 - 0.42) : max($ys, $gy2 + 0.42)}]
        set yd $ys
    } else {
        if {$cy2 - $cy1 < 1.25} {
            error "$name: columns of [format %.2f [expr {$cy2 - $cy1}]] um leave no room for two bars"
        }
        set ys [expr {$side eq "n" ? $cy1 + 0.35 : $cy2 - 0.35}]
        set yd [expr {$side eq "n" ? $cy2 - 0.35 : $cy1 + 0.35}]
    }
    set xs [expr {$left - 0.5}]
    set xd [expr {$right + 0.5}]
    set index 0
    set last_source $xs
    set first_drain ""
    foreach column $columns {
        lassign [centre $column] x
        if {$index % 2 == 0} {
            stack $x $ys 1 2
            set last_source $x
        } else {
            stack $x $yd 1 2
            if {$first_drain eq ""} { set first_drain $x }
        }
        incr index
    }
    hwire m2 $xs $last_source $ys
    hwire m2 $first_drain $xd $yd
    exit_to $side $xs $ys 2 $source
    exit_to $side $xd $yd 2 $drain
}

# Resistor ends start on the generator's own metal2 pads. A bottom end that
# rises to a track, or a top end that falls to VSS, first jogs right on metal2
# to clear the bar.
proc res_end {name end net} {
    set heads [lsort -real -index 1 $::geometry($name,polycont)]
    set head [expr {$end eq "top" ? [lindex $heads end] : [lindex $heads 0]}]
    lassign [centre $head] x y
    set jog [expr {($end eq "bottom") != ($net eq "VSS")}]
    if {$jog} {
        set xj [expr {[right $name] + 0.6}]
        hwire m2 $x $xj $y
        set x $xj
    }
    square m2 $x $y 0.15
    exit_to n $x $y 2 $net
}

# Series joint of two equal bars side by side, at their top or bottom ends
proc res_joint {first second end} {
    set heads [lsort -real -index 1 $::geometry($first,polycont)]
    set head [expr {$end eq "top" ? [lindex $heads end] : [lindex $heads 0]}]
    lassign [centre $head] x1 y
    lassign [centre [lindex $::geometry($second,polycont) 0]] x2
    hwire m2 $x1 $x2 $y
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
load lna_bias
box values 0 0 0 0

# N row: common-centroid MN2 / MN1 / MN2, clamp, start-up and enable, resistors
set x 2.0
set x [place_mos MN2_A nmos n $x 2]
set x [place_mos MN1   nmos n $x 1]
set x [place_mos MN2_B nmos n $x 2]
foreach name {MC MN3 MN4 MN5 MN6 MN7 MN8} {
    set x [place_mos $name nmos n $x 1]
}
dict with size(RB) { place RB rhigh $x $row_n_y [list w $w l $l bar 0 guard 0] }
set x [expr {[right RB] + $gap}]
dict with size(R1) { place R1 rppd $x $row_n_y [list w $w l $l bar 0 guard 0] }
set x [expr {[right R1] + $gap}]
set segments [dict get $size(R1B) segments]
for {set k 0} {$k < $segments} {incr k} {
    dict with size(R1B) { place R1B_$k rsil $x $row_n_y [list w $w l $l bar 0 guard 0] }
    set x [expr {[right R1B_$k] + 1.0}]
}
set n_right [expr {$x + 2.0}]

set row_n_top $row_n_y
foreach name [array names bbox] {
    set row_n_top [expr {max($row_n_top, [top $name])}]
}

# channel tracks above the N row
set y [expr {$row_n_top + 2.0}]
foreach net $tracks {
    set track_y($net) $y
    set y [expr {$y + $track_pitch}]
}
set row_p_y [expr {$y + 2.5}]

# P row: MP3 / MP1 / MP2 / MP3 / MP2 / MP1 / MP3, so the pair and the mirror
# share one centroid, then start-up and enable. MP3's 38 fingers split 13,
# 12 and 13, which keeps the row symmetric about its middle.
array set part_fingers {MP3_A 13 MP3_B 12 MP3_C 13}
if {$part_fingers(MP3_A) + $part_fingers(MP3_B) + $part_fingers(MP3_C) != [dict get $size(MP3) ng]} {
    error "MP3's parts do not add up to its [dict get $size(MP3) ng] fingers"
}
set x 2.0
foreach name {MP3_A MP1_A MP2_A MP3_B MP2_B MP1_B MP3_C} {
    set parts [expr {[string match MP3_* $name] ? 3 : 2}]
    set x [place_mos $name pmos p $x $parts]
}
foreach name {MP4 MP5 MP6 MP7 MP8} {
    set x [place_mos $name pmos p $x 1]
}
set p_right $x
set row_p_top $row_p_y
foreach name [array names bbox MP*] {
    set row_p_top [expr {max($row_p_top, [top $name])}]
}
set vdd_y [expr {$row_p_top + 1.5}]

# VB decoupling right of both rows. The generator stops at 30 um a side
# unless its own lmax and wmax are raised.
set cap_x [expr {max($n_right, $p_right) + 4.0}]
dict with size(CB) {
    place CB cap_cmim $cap_x $row_n_y [list w $w l $l wmax $w lmax $l]
}

writeall force
read_geometry lna_bias

# centroids of the pair and the mirror, for the log
foreach device {MP1 MP2 MP3} {
    set sum 0.0
    set parts [array names bbox ${device}_*]
    foreach name $parts {
        lassign $bbox($name) x1 - x2 -
        set sum [expr {$sum + ($x1 + $x2) / 2.0}]
    }
    set centroid($device) [expr {$sum / [llength $parts]}]
}
puts [format "lna_bias.tcl: centroids MP1 %.3f, MP2 %.3f, MP3 %.3f um, MP1 to MP3 %.3f um" \
    $centroid(MP1) $centroid(MP2) $centroid(MP3) [expr {abs($centroid(MP3) - $centroid(MP1))}]]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# reference pair and mirror
wire_mos MN2_A n VN VR  VP
wire_mos MN1   n VN VSS VN
wire_mos MN2_B n VN VR  VP
wire_mos MP1_A p VP VDD VN
wire_mos MP2_A p VP VDD VP
wire_mos MP2_B p VP VDD VP
wire_mos MP1_B p VP VDD VN
foreach name {MP3_A MP3_B MP3_C} {
    wire_mos $name p VP VDD VB
}

# clamp
wire_mos MC  n ENB VSS G

# start-up
wire_mos MP5 p EN    VDD START
wire_mos MP4 p DONE  VDD START
wire_mos MP6 p VP    VDD DONE
wire_mos MN3 n START KICK VP
wire_mos MN4 n EN    VN   KICK
wire_mos MN5 n VN    VSS  START
wire_mos MN6 n START VSS  DONE

# enable
wire_mos MP7 p EN  VDD VP
wire_mos MP8 p EN  VDD ENB
wire_mos MN7 n ENB VSS VN
wire_mos MN8 n EN  VSS ENB

# gate feed and reference resistors
res_end RB top    VB
res_end RB bottom G
res_end R1 top    VR
res_end R1 bottom VR2
res_end R1B_0 top VR2
for {set k 1} {$k < $segments} {incr k} {
    res_joint R1B_[expr {$k - 1}] R1B_$k [expr {$k % 2 ? "bottom" : "top"}]
}
res_end R1B_[expr {$segments - 1}] [expr {$segments % 2 ? "bottom" : "top"}] VSS

# VB decoupling. The bottom plate reaches the VSS rail on a metal5 tab and the
# top plate the VB track on TopMetal1, whose TopVia1 sits 3 um from the MiM
# contact (1.17 um needed).
lassign [lindex $geometry(CB,metal5) 0] plate_x1 plate_y1 plate_x2 plate_y2
set tab_x [expr {($plate_x1 + $plate_x2) / 2.0}]
rect m5 [expr {$tab_x - 0.5}] [expr {$rail_y - 0.15}] [expr {$tab_x + 0.5}] [expr {$plate_y1 + 0.5}]
stack $tab_x $rail_y 1 5
lassign [lindex $geometry(CB,mimcapcontact) 0] contact_x1
set top_x [expr {$plate_x1 - 2.5}]
rect m6 [expr {$top_x - 0.82}] [expr {$track_y(VB) - 0.82}] [expr {$contact_x1 + 1.0}] [expr {$track_y(VB) + 0.82}]
stack $top_x $track_y(VB) 4 5
square via5 $top_x $track_y(VB) 0.31
lappend reach(VB) $top_x

# ------------------------------------------------------------------------------
# Tracks, rails and wells
# ------------------------------------------------------------------------------
foreach net $tracks {
    if {![info exists reach($net)]} {
        error "track $net reaches no terminal"
    }
    set xs [lsort -real $reach($net)]
    hwire m4 [lindex $xs 0] [lindex $xs end] $track_y($net)
}

# VSS rail, a substrate tie under the N row and the cap
set rail_x2 [expr {$plate_x2 + 1.0}]
box values 0.5 [snap [expr {$rail_y - 0.15}]] [snap $rail_x2] [snap [expr {$rail_y + 0.15}]]
sg13g2::subconn_draw

# N well over the P row, tied to VDD by an n-tap strip on top
set p_x2 [expr {$p_right - $gap + 2.0}]
rect nwell 0.0 [expr {$row_p_y - 1.0}] $p_x2 [expr {$vdd_y + 1.0}]
rect nsd  0.43 [expr {$vdd_y - 0.22}] [expr {$p_x2 - 0.43}] [expr {$vdd_y + 0.22}]
rect m1   0.45 [expr {$vdd_y - 0.15}] [expr {$p_x2 - 0.45}] [expr {$vdd_y + 0.15}]
rect nsc  0.5 [expr {$vdd_y - 0.15}] [expr {$p_x2 - 0.5}] [expr {$vdd_y + 0.15}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}
foreach net {EN VB G ENB} {
    set x [lindex [lsort -real $reach($net)] 0]
    port_label $net metal4 [expr {$x - 0.15}] [expr {$track_y($net) - 0.15}] \
        [expr {$x + 0.15}] [expr {$track_y($net) + 0.15}]
}
port_label VDD metal1 1.0 [expr {$vdd_y - 0.15}] 1.3 [expr {$vdd_y + 0.15}]
port_label VSS metal1 1.0 [expr {$rail_y - 0.15}] 1.3 [expr {$rail_y + 0.15}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Magic writes rppd and rhigh without the marker layers that the kit's decks
# need, so their boxes go to resistor_layers.py.
set channel [open ../lna_bias.resistors w]
foreach name [lsort [array names bbox]] {
    foreach {layer kind} {ppolyres rppd xpolyres rhigh} {
        if {[llength $geometry($name,$layer)] > 0} {
            puts $channel "$kind [join $bbox($name)]"
        }
    }
}
close $channel

select top cell
writeall force
gds write ../lna_bias_magic.gds
puts "lna_bias.tcl: done"
quit -noprompt
