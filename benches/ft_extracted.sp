M1 array fT and gate resistance from the schematic and the extraction
* ------------------------------------------------------------------------------
* ft_extracted.sp  --  M1 array: schematic, merged and finger by finger
* ------------------------------------------------------------------------------
* m1_arrays.spice is written by `make ft_extracted` from the schematic netlist,
* the merged extraction and Magic's own extraction. The wired arrays carry the
* extracted capacitors on G, each to AC ground.

.lib cornerMOSlv.lib mos_tt
.include m1_arrays.spice

.param instances   = 20
.csparam instances = {instances}
.param vds_x    = 0.45
.param vgs_seed = 0.5

* each array gate driven with its drain shorted
vg1a g1a 0 dc {vgs_seed} ac 1
vd1a d1a 0 dc {vds_x}    ac 0
x1a  d1a g1a 0 0 m1_schematic
vg2a g2a 0 dc {vgs_seed} ac 1
vd2a d2a 0 dc {vds_x}    ac 0
x2a  d2a g2a 0 0 m1_schematic_bare
vg3a g3a 0 dc {vgs_seed} ac 1
vd3a d3a 0 dc {vds_x}    ac 0
x3a  d3a g3a 0 0 m1_merged
vg4a g4a 0 dc {vgs_seed} ac 1
vd4a d4a 0 dc {vds_x}    ac 0
x4a  d4a g4a 0 0 m1_fingers
vg5a g5a 0 dc {vgs_seed} ac 1
vd5a d5a 0 dc {vds_x}    ac 0
x5a  d5a g5a 0 0 m1_merged_wired
vg6a g6a 0 dc {vgs_seed} ac 1
vd6a d6a 0 dc {vds_x}    ac 0
x6a  d6a g6a 0 0 m1_fingers_wired

.control
set num_threads=1
set names = ( schematic schematic_bare merged fingers merged_wired fingers_wired )

* gate voltage for 0.375 mA in each schematic instance, the same for every array
dc vg1a 0.2 1.0 1m
let target = -0.375m*instances
let vgs_hit = -1
meas dc vgs_hit when vd1a#branch=target cross=1
if vgs_hit < 0
  echo "ft_extracted error: no gate voltage gives an instance 0.375 mA"
  quit 1
end
set vgs_v = "$&vgs_hit"
foreach source vg1a vg2a vg3a vg4a vg5a vg6a
  alter $source dc = $vgs_v
end

op
let id = vector(6)
let k = 0
foreach source vd1a vd2a vd3a vd4a vd5a vd6a
  let id[k] = -{$source}#branch/instances*1e3
  let k = k + 1
end
set id_text = ( $&id )

* gm and gate capacitance at 1 GHz
ac lin 1 1e9 1e9
let omega = 2*pi*real(frequency)
let ft = vector(6)
let cg = vector(6)
let k = 0
foreach index 1 2 3 4 5 6
  let cg[k] = imag(-vg{$index}a#branch)/omega*1e15
  let ft[k] = real(-vd{$index}a#branch)/imag(-vg{$index}a#branch)*omega/(2*pi)*1e-9
  let k = k + 1
end
set ft_text = ( $&ft )
set cg_text = ( $&cg )

* gate resistance of the array at the band centre
ac lin 1 5.825e9 5.825e9
let rg = vector(6)
let k = 0
foreach index 1 2 3 4 5 6
  let rg[k] = real(1/(-vg{$index}a#branch))
  let k = k + 1
end
let ri = rg*instances
set rg_text = ( $&rg )
set ri_text = ( $&ri )

echo
echo "vgs_v = $vgs_v"
echo "devices alone    id_instance_ma  rg_array_ohm  rg_instance_ohm  cgg_array_ff  ft_ghz"
foreach n 1 2 3 4
  echo "$names[$n]  $id_text[$n]  $rg_text[$n]  $ri_text[$n]  $cg_text[$n]  $ft_text[$n]"
end
* The wiring capacitance shunts the gate, so Re(Zin) is no gate resistance there
echo "with G wiring    id_instance_ma  cgg_array_ff  ft_ghz"
foreach n 5 6
  echo "$names[$n]  $id_text[$n]  $cg_text[$n]  $ft_text[$n]"
end
quit 0
.endc

.end
