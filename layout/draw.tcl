# ------------------------------------------------------------------------------
# draw.tcl  --  drawing helpers shared by the layout scripts
# ------------------------------------------------------------------------------
# Sourced by lna_cin.tcl, lna_cascode.tcl and lna_output.tcl inside Magic.
# Distances are in microns on a 5 nm grid.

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
