# lau_wimax_lna

A 5.725 to 5.925 GHz low-noise amplifier for the receiver of a WiMAX radio on
IHP SG13G2, supplied from 1.2 V. It is the inductively degenerated cascode
common-source LNA of "The Design of Cascode, Shunt feedback Low Noise Amplifiers
in 180nm Technology for WiMAX Applications" (section "Cascode Common Source
Amplifier"), ported from 180 nm CMOS at 1 V to the sg13_lv devices. This
release draws the core (the cascode pair with its replica and decoupling, and
the bias) in Magic, and every bench simulates the extracted core at every
corner. The inductors, Cin, C1 and C2 stay off the core.

## Block diagram

```
            lna_match                 lna_cascode (drawn)                  lna_tank

  RFIN --Cin--Lg--+-- G ---- M1 (20 x 3 x 2 um)             VDD --Ld--+--MCL (clamp to VDD)
                  |          |  X                                      |
                  |          M2 (20 x 3 x 2 um) --------------- D -----+--C1--+-- RFOUT
                  |          |  gate G2: 2 kohm to VDD, 4 pF                  C2, 3 ohm
                  |          S        replica MB + MBC, MBC gate on           23 ohm + 2.5 nH
                  |          Ls       VB + 0.6 (VDD - VB)                      VSS
                  |          VSS
                  +-- RB 24 kohm -- VB (replica current 0.25 mA) -- lna_bias (drawn)
                  |                                                   |
                 gate clamp to VSS while EN is low                    EN
```

The four leaf blocks are xschem schematics in `circuit/`. The top cell `lna`
(`circuit/lna.spice`, pins RFIN RFOUT EN VDD VSS) is hand-written SPICE with the
estimated loads of the routes from the core to the inductors and the pads. The
inductors are `circuit/ind_q10.spice`, a lumped model with Q = 10 at 5.825 GHz
and a spiral's loss over frequency. `layout/lna_cascode.tcl` and
`layout/lna_bias.tcl` draw the core with the kit's device generators.

## Results

The table gives each row of the specification at tt (1.2 V, 27 C) with its
limit, from the extracted lna_cascode and lna_bias with lna_match and lna_tank
as schematics. All figures come from one `signoff run signoff/lna.toml` of
`make test` (benches rf, iip3 and wake). The datasheet, `doc/datasheet.rst`,
gives every corner.

| Figure                        | tt value   | Limit            |
|-------------------------------|-----------:|------------------|
| S21, least in band            | 13.52 dB   | at least 11 dB   |
| S11, largest in band          | -10.65 dB  | at most -8 dB    |
| NF, largest in band           | 1.77 dB    | at most 4.0 dB   |
| Rollett K, 0.1 to 20 GHz      | 1.165      | above 1          |
| \|delta\|, 0.1 to 20 GHz      | 0.822      | below 1          |
| IIP3, 5.775 and 5.875 GHz     | -6.08 dBm  | at least -10 dBm |
| Transient gain at 5.825 GHz   | 13.60 dB   | at least 11 dB   |
| Enable to settled current     | 323 ns     | at most 1000 ns  |
| Supply power                  | 8.95 mW    | at most 14 mW    |

The real-number model is not built yet, so its row, and the fault that must
move a figure of the model, are listed in `signoff/pending`, which CI prints.

## Use

`make` netlists every schematic with xschem and prints the tt S-parameter and
noise table. `make test` is the project's test command and what CI runs.

| Target                 | What it does                                                                  |
|------------------------|-------------------------------------------------------------------------------|
| `make`                 | netlists in build/netlist, then the rf bench at tt                            |
| `make layout`          | both layouts from their Magic scripts into build/layout                       |
| `make test`            | Tcl test suites, `make size`, `make layout_rules`, then `signoff run` on each configuration in signoff/ |
| `make size`            | fT of one M1 instance (benches/ft.sp) and the sizes from scripts/size_lna.tcl |
| `make layout_rules`    | the project's own measurement of LU.b and the wide-line spacing rules         |
| `make headroom`        | VDS above VDSAT of M1, M2, MB, MBC and MP3 at every corner and crossing       |
| `make crossings`       | the rf, cascode and bias benches at the four crossings                        |
| `make stability_sweep` | least K against the VSS return and the VDD bond wire at tt and ff_cold        |
| `make ft_extracted`    | gate resistance and fT of the M1 array: schematic, merged and finger by finger |
| `make plots`, `make layout_plots`, `make ind_q10_plot` | the PNG plots in doc/plots                    |

The last five targets are records outside CI. Their results are in the datasheet.

## Tools

The project needs `signoff`, the sign-off command installed on these machines.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`. The
other tools are ngspice 45, xschem, Magic 8.3, KLayout, tclsh with tcllib and
the IHP SG13G2 kit in $PDK_ROOT, all of which come with this kind of machine.
`.ci/run` installs make, Tcl, tcllib and patch from Debian and fails if a tool
is missing. gnuplot (Debian's gnuplot-nox) draws the plots and is not used in CI.
