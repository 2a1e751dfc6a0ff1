# lau_wimax_lna

A 5.725 to 5.925 GHz low-noise amplifier for the receiver of a WiMAX radio on
IHP SG13G2, supplied from 1.2 V. It is the inductively degenerated cascode
common-source LNA of "The Design of Cascode, Shunt feedback Low Noise Amplifiers
in 180nm Technology for WiMAX Applications" (section "Cascode Common Source
Amplifier"), ported from 180 nm CMOS at 1 V to the sg13_lv devices. This first
release is the whole amplifier at transistor level, working at the typical
corner and checked at four corners, with no layout yet.

## Block diagram

```
            lna_match                 lna_cascode                     lna_tank

  RFIN --Cin--Lg--+-- G ---- M1 (20 x 3 x 2 um)       VDD --Ld--+
                  |          |  X                                |
                  |          M2 (20 x 3 x 2 um) ---------- D ----+--C1--+-- RFOUT
                  |          |  gate: 2 kohm to VDD, 4 pF                 C2
                  |          S                                             5 ohm
                  |          Ls -- VSS                                    VSS
                  |
                  +-- rhigh 20 kohm -- VB (replica MB with its cascode) -- lna_bias
                  |                                                        |
                 gate clamp to VSS while EN is low                         EN
```

The four leaf blocks are xschem schematics in `circuit/`; the top cell `lna`
(`circuit/lna.spice`, pins RFIN RFOUT EN VDD VSS) is hand-written SPICE with the
estimated wire and pad loads. The inductors are the lumped model
`circuit/ind_q10.spice` (series loss for Q = 10 at 5.825 GHz).

## Results

The table gives every row of the specification that this release measures, at
tt (1.2 V, 27 C) with its limit. All figures are from the schematic netlists
in ngspice, and each names the bench and the command that made it. The whole
corner table is printed by `signoff run signoff/lna.toml`.

| Figure                        | tt value   | Limit            | Run                                                    |
|-------------------------------|-----------:|------------------|--------------------------------------------------------|
| S21, least in band            | 14.80 dB   | at least 11 dB   | `signoff sim signoff/lna.toml rf --corner tt --samples 0`   |
| S11, largest in band          | -16.59 dB  | at most -8 dB    | same run                                               |
| S22, largest in band          | -12.73 dB  | none             | same run                                               |
| NF, largest in band           | 1.80 dB    | at most 4.0 dB   | same run                                               |
| Rollett K, 0.1 to 20 GHz      | 1.48       | above 1          | same run                                               |
| \|delta\|, 0.1 to 20 GHz      | 0.996      | below 1          | same run                                               |
| IIP3, 5.775 and 5.875 GHz     | -5.45 dBm  | at least -10 dBm | `signoff sim signoff/lna.toml iip3 --samples 0`        |
| Transient gain at 5.825 GHz   | 14.72 dB   | at least 11 dB   | `signoff sim signoff/lna.toml wake --samples 0`        |
| Enable to settled current     | 266.7 ns   | at most 1000 ns  | same run                                               |
| Supply power                  | 8.99 mW    | at most 14 mW    | same run                                               |

Every bench feeds VDD through 1 nH and 0.5 ohm and returns VSS to the board's
ground through 0.05 nH and 0.1 ohm, the largest VSS return for which the
amplifier stays stable (section 3 of the datasheet).

Rows still open (the real-number model, the drawn core, the stress bench) are
listed with their reasons in `signoff/pending`, which CI prints. The datasheet
is `doc/datasheet.rst`, and the review of the plan is `doc/design_review.rst`.

## Use

`make` netlists every schematic with xschem and prints the tt S-parameter and
noise table. `make test` runs the Tcl test suites, the fT bench with the sizing
script, and `signoff run signoff/lna.toml`.

| Target          | What it does                                                              |
|-----------------|---------------------------------------------------------------------------|
| `make`          | netlists in build/netlist, then the rf bench at tt                         |
| `make test`     | tests/all.tcl, `make size`, then `signoff run signoff/lna.toml`            |
| `make size`     | fT of one M1 instance (benches/ft.sp) and the sizes from scripts/size_lna.tcl |
| `make plots`    | the datasheet plots in doc/plots from the rf bench at tt                  |

## Tools

The project needs `signoff`, the sign-off command installed on these machines.
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`. The
other tools are ngspice 45, xschem, tclsh with tcllib and the IHP SG13G2 kit
in $PDK_ROOT, all of which come with this kind of machine; `.ci/run` installs
make, Tcl, tcllib and patch from Debian and fails if a tool is missing.
gnuplot (Debian's gnuplot-nox) draws the plots and is not used in CI.
