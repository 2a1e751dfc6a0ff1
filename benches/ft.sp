M1 instance fT bench
* ------------------------------------------------------------------------------
* ft.sp  --  fT, gate resistance and drain capacitance of M1
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

.param vds_x    = 0.45
.param vgs_seed = 0.5

* gate driven, drain shorted
vga  ga 0  dc {vgs_seed} ac 1
vda  da 0  dc {vds_x}    ac 0
xa   da ga 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1

* drain driven, gate shorted
vgb  gb 0  dc {vgs_seed} ac 0
vdb  db 0  dc {vds_x}    ac 1
xb   db gb 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1

.control
set num_threads=1
save vga#branch vda#branch vdb#branch

* gate voltage for 0.375 mA
dc vga 0.2 1.0 1m
let vgs_hit = -1
meas dc vgs_hit when vda#branch=-0.375m cross=1
if vgs_hit < 0
  echo "ft bench error: no gate voltage gives 0.375 mA"
  quit 1
end
set vgs_v = "$&vgs_hit"
alter vga dc = $vgs_v
alter vgb dc = $vgs_v

* operating point
op
let id_a = -vda#branch
let id_b = -vdb#branch
set drain_current = "$&id_a"
set second_current = "$&id_b"

* low RF, 1 GHz
ac lin 1 1e9 1e9
let omega  = 2*pi*real(frequency)
let gm     = real(-vda#branch)
let cgg    = imag(-vga#branch)/omega
let ft     = gm/(2*pi*cgg)
set transconductance = "$&gm"
set gate_capacitance = "$&cgg"
set transit_frequency = "$&ft"

* band centre, 5.825 GHz
ac lin 1 5.825e9 5.825e9
let omega  = 2*pi*real(frequency)
let rg     = real(1/(-vga#branch))
let cdd    = imag(-vdb#branch)/omega
set gate_resistance = "$&rg"
set drain_capacitance = "$&cdd"

* results in display units
let vgs_v_out  = $vgs_v
let id_ma_out  = $drain_current*1e3
let gm_ms_out  = $transconductance*1e3
let cgg_ff_out = $gate_capacitance*1e15
let ft_ghz_out = $transit_frequency*1e-9
let rg_ohm_out = $gate_resistance
let cdd_ff_out = $drain_capacitance*1e15
let current_offset = abs($second_current/$drain_current - 1)
echo
echo "vgs_v = $&vgs_v_out"
echo "id_ma = $&id_ma_out"
echo "gm_ms = $&gm_ms_out"
echo "cgg_ff = $&cgg_ff_out"
echo "ft_ghz = $&ft_ghz_out"
echo "rg_ohm = $&rg_ohm_out"
echo "cdd_ff = $&cdd_ff_out"
if current_offset > 1e-3
  echo "ft bench error: the two instances sit at different currents"
  quit 1
end
quit 0
.endc

.end
