# ------------------------------------------------------------------------------
# lna_cin.tcl  --  Magic layout of the input DC block
# ------------------------------------------------------------------------------
# Run by make in build/layout/lna_cin with the kit's magicrc. Writes
# ../lna_cin_magic.gds (no resistor, so ../lna_cin.resistors stays empty).

set cin_side    40.7
set cell        lna_cin

source [file join [file dirname [file normalize [info script]]] draw.tcl]

load $cell -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Cin
# ------------------------------------------------------------------------------
# Placed by its Metal5 plate, 0.6 um wider than the MIM on each side. The
# generator stops at 30 um unless lmax and wmax are raised. The top plate
# (TopMetal1) is G: the Metal5 plate under it faces the substrate and shields
# it, so G sees the smaller share of the capacitance to VSS.
magic::gencell sg13g2::cap_cmim Cin w $cin_side l $cin_side lmax 75 wmax 75 doports 0
set plate   [expr {$cin_side + 1.2}]
set contact [expr {$plate - 0.8}]
set tab_low  [expr {$plate / 2.0 - 1.0}]
set tab_high [expr {$plate / 2.0 + 1.0}]

# A on a Metal5 tab at the left, G on a TopMetal1 tab at the right
rect m5 -3.0 $tab_low 0.0 $tab_high
rect m6 [expr {$contact - 1.0}] $tab_low [expr {$plate + 2.0}] $tab_high

# ------------------------------------------------------------------------------
# Substrate tie on VSS below the plate
# ------------------------------------------------------------------------------
set tie_low  -3.0
set tie_high -2.3
box values 0.5 [snap [expr {$tie_low + 0.2}]] [snap [expr {$plate - 0.5}]] [snap [expr {$tie_high - 0.2}]]
sg13g2::subconn_draw
rect m1 0.5 $tie_low [expr {$plate - 0.5}] $tie_high

# ------------------------------------------------------------------------------
# Pins on metal in the top cell
# ------------------------------------------------------------------------------
pin A   m5 -3.0 $tab_low -1.0 $tab_high
pin G   m6 [expr {$plate + 0.5}] $tab_low [expr {$plate + 2.0}] $tab_high
pin VSS m1 [expr {$plate / 2.0 - 1.0}] $tie_low [expr {$plate / 2.0 + 1.0}] $tie_high

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
close [open ../$cell.resistors w]

select top cell
writeall force
gds write ../${cell}_magic.gds
puts "lna_cin.tcl: done"
quit -noprompt
