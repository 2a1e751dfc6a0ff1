# lau_wimax_lna

A 5.725 to 5.925 GHz low-noise amplifier for the receiver of a WiMAX radio on
IHP SG13G2, supplied from 1.2 V. It is the inductively degenerated cascode
common-source LNA of "The Design of Cascode, Shunt feedback Low Noise Amplifiers
in 180nm Technology for WiMAX Applications" (section "Cascode Common Source
Amplifier"), ported from 180 nm CMOS at 1 V to the sg13_lv devices. Every
device except the inductors is drawn in Magic, and every bench simulates the
extracted leaves at every corner. The amplifier has two grounds: VSS for the
input stage, the bias and the substrate, and VSSO, metal only, for the
decoupling, the cascode gate and the output network's returns. A real-number
SystemVerilog model of the whole amplifier, with parameters taken from block
simulations at each corner, serves the receiver's system simulations.

## Block diagram

```
          lna_match                 lna_cascode (drawn)                 lna_tank

RFIN --Lg--A--Cin--+-- G -- M1 (20 x 3 x 2 um)            VDD --Ld--+
    (pad)   lna_cin|         |  X                                   |
                   |         M2 (20 x 3 x 2 um) ------------- D ----+-- lna_output (drawn):
                   |         |  G2: 2 kohm to VDD, 4 pF to VSSO         C1, C2 with 11.7 ohm to
                   |         S      replica MB (3 fingers, mid-row)      VSSO, 23 ohm to OSH,
                   |         Ls     + MBC, gate divider switched by ENB  pMOS clamp MCL to VDD,
                   |                                                     its n-well on D
                   |         VSS    decoupling and snubber to VSSO        |
                   +-- RB 31 kohm -- VB (replica 0.375 mA) -- lna_bias    +-- RFOUT
                   |                                 (drawn)  |  ENB      OSH --2.5 nH-- VSSO
                  gate clamp to VSS while EN is low           EN
```

The drawn leaves are lna_cin, lna_cascode, lna_bias and lna_output, each an
xschem schematic in `circuit/` with a Magic Tcl script in `layout/`. The
levels above them are hand-written SPICE: `circuit/lna_match.spice` (Lg, Cin,
Ls), `circuit/lna_tank.spice` (Ld, the output network, the RFOUT shunt's
inductor) and the top cell `circuit/lna.spice` (pins RFIN RFOUT EN VDD VSS
VSSO) with the estimated loads of the routes to the inductors and the pads.
The inductors are `circuit/ind_q10.spice`, a lumped model with a spiral's
loss over frequency and its Q at 5.825 GHz from the deck parameter `q_ind`
(10, the specification's value, unless a row runs 8 or 15), given to the
sign-off as a SPICE include. The kit's extraction carries no n-well
junction, so `lna_tank.spice` carries the drain clamp's well on D as the
kit's ddnwpsub, and `make wells` checks it against the layout. Every bench places the chip's RFIN pad outside the IP
(`benches/pad.spice`: the kit's diodevdd_2kv and diodevss_2kv and 60 fF).

## Results

The table gives each row of the specification and the project's own rows at
tt (1.2 V, 27 C) with its limit, from the CI run of 2026-12-25 (`signoff run
signoff/lna.toml` in `make test`), with every drawn leaf from its layout's
extraction and every inductor at Q 10 unless the row names another. The
datasheet, `doc/datasheet.rst`, gives every corner.

| Figure                                  | tt value (extracted) | Limit               |
|-----------------------------------------|---------------------:|---------------------|
| S21, least in band                      | 14.078 dB            | at least 11 dB      |
| S11, largest in band                    | -13.629 dB           | at most -8 dB       |
| NF, largest in band                     | 1.908 dB             | at most 4.0 dB      |
| Rollett K, 0.1 to 20 GHz                | 1.664                | above 1             |
| \|delta\|, 0.1 to 20 GHz                | 0.753                | below 1             |
| K with 0.3 nH on both returns           | 1.128                | above 1 (project)   |
| S21 with every inductor at Q 8          | 12.903 dB            | at least 11 dB (project) |
| K with every inductor at Q 15           | 1.644                | at least 1.5 (project) |
| K at Q 15 with 0.25 nH on both returns  | 1.16                 | above 1 (project)   |
| K at Q 15 with 0.3 nH on both returns   | 0.9163               | stretch: above 1 (missed) |
| IIP3, 5.775 and 5.875 GHz               | -6.317 dBm           | at least -10 dBm    |
| Input P1dB, 5.825 GHz                   | -19.978 dBm          | stretch: -18 dBm (missed) |
| Transient gain at 5.825 GHz             | 14.125 dB            | at least 11 dB      |
| Enable to settled current               | 408 ns               | at most 1000 ns     |
| Supply power                            | 9.158 mW             | at most 14 mW       |
| Supply current with EN low              | 0.018 uA             | at most 1 uA (project) |
| Highest safe input, EN high, Q 10 and 15, stepped, four corners | 0 dBm | at least 0 dBm (project) |
| Largest MOS pair, +10 dBm with EN low   | 1.372 V              | at most 1.6 V (project) |
| Model S21 against transistors, 5.9 GHz  | 0.035 dB             | at most 0.5 dB      |

The worst corner is ss_hot for S21 (12.41 dB, 11.307 dB at Q 8) and NF
(2.468 dB), and ff_cold for K (1.653, and 1.114 with 0.3 nH returns). All
30 fixed-seed mismatch samples at ss_hot meet the gain and noise rows, at
Q 10 and at Q 8. The real-number model agrees with the transistors' S21 at
5.9 GHz within 0.041 dB at every corner. The absolute maximum input is
0 dBm with EN high at the four corners with the tone raised in steps, not
at 1.32 V with slow or typical transistors, where a tone that starts at
full amplitude takes M2's VDS above 1.6 V, and +10 dBm with EN low
(datasheet, section 3).
`signoff/pending` lists what is still unmet (among them the two stretch
rows above, IIP3 against the plan's -5 dBm target, and CI's time: 2383 s
against the 30 minutes aimed at), and CI prints it.

## Real-number model

`model/lna_rnm.sv` (module `lna_rnm`) is the LNA for the receiver's system
simulations in SystemVerilog. Its ports carry the complex envelope about
5.825 GHz as real in-phase and quadrature parts, in peak volts at 50 ohm. The
input is the incident wave at RFIN (half the source voltage), and the output
is the voltage across the 50 ohm load, so the ratio of the two is S21. The
model contains the input and tank resonances as lowpass equivalents, a cubic
set by IIP3 and held at its peak above it, input-referred noise from NF over
the simulated bandwidth (1 / STEP_PS), and the wake-up after EN. Its
equations are described in section 6 of the datasheet.

| Port      | Direction | Type  | Description                                   |
|-----------|-----------|-------|-----------------------------------------------|
| `rfin_i`  | input     | real  | incident wave at RFIN, in-phase part (V)      |
| `rfin_q`  | input     | real  | incident wave at RFIN, quadrature part (V)    |
| `en`      | input     | logic | enable, high is on                            |
| `rfout_i` | output    | real  | wave into the 50 ohm load, in-phase part (V)  |
| `rfout_q` | output    | real  | wave into the 50 ohm load, quadrature part (V)|

The parameters come from block simulations at each corner (model bench of
`signoff/lna.toml`, extracted leaves, CI run of 2026-12-25). The tt column is
below, and the datasheet gives every corner.

| Parameter   | tt value   | Meaning                                        |
|-------------|-----------:|------------------------------------------------|
| `FC_HZ`     | 5.825e9    | carrier of the envelope                        |
| `STEP_PS`   | 10         | sample step, sets the noise bandwidth          |
| `GAIN_DB`   | 14.191     | \|S21\| at the carrier (dB)                    |
| `F_IN_HZ`   | 5.3415e9   | input resonance, match with M1                 |
| `Q_IN`      | 1.399      | its Q                                          |
| `F_TANK_HZ` | 5.8550e9   | drain tank with the cascode attached           |
| `Q_TANK`    | 4.368      | its Q                                          |
| `IIP3_DBM`  | -6.317     | input IIP3 (dBm)                               |
| `NF_DB`     | 1.876      | noise figure at the carrier (dB)               |
| `DELAY_NS`  | 116.8      | EN rising to the start of the gain             |
| `TAU_NS`    | 95.1       | time constant of the wake-up                   |
| `SEED`      | 1          | seed of the noise generator                    |

An instance at tt in a receiver testbench:

```systemverilog
lna_rnm #(
    .GAIN_DB  (14.191),  .F_IN_HZ  (5.3415e9), .Q_IN  (1.399),
    .F_TANK_HZ(5.8550e9), .Q_TANK  (4.368),
    .IIP3_DBM (-6.317),  .NF_DB    (1.876),
    .DELAY_NS (116.8),   .TAU_NS   (95.1),     .SEED  (7)
) lna (
    .rfin_i (antenna_i), .rfin_q (antenna_q), .en (rx_enable),
    .rfout_i(lna_out_i), .rfout_q(lna_out_q)
);
```

`signoff sim signoff/lna.toml model --corner CORNER` writes the parameters of
one corner as `lna_rnm_params.svh` in
`build/signoff/lna.sim.model/spec/model/CORNER/`, which the model's own
testbench (`model/lna_rnm_tb.sv`) includes. Compile with `iverilog -g2012`.

## Use

`make` netlists every leaf schematic with xschem and prints the tt
S-parameter and noise table. `make test` is the project's test command and what CI runs.

| Target                 | What it does                                                                  |
|------------------------|-------------------------------------------------------------------------------|
| `make`                 | netlists in build/netlist, then the rf bench at tt                            |
| `make layout`          | the four layouts from their Magic scripts into build/layout                   |
| `make test`            | Tcl test suites, `make size`, `make layout_rules`, `make wells`, then `signoff run` on each configuration in signoff/ |
| `make size`            | fT of one M1 instance (benches/ft.sp) and the sizes from scripts/size_lna.tcl |
| `make layout_rules`    | the project's own measurement of LU.b and the wide-line spacing rules         |
| `make wells`           | every drawn n-well on VDD, or carried as a ddnwpsub to VSS in the level above |
| `make headroom`        | VDS above VDSAT of M1, M2, MB, MBC and MP3 at every corner and crossing       |
| `make crossings`       | the rf, cascode, bias, output and cin benches at the four crossings           |
| `make stability_sweep` | least K against the VSS and VSSO returns and the VDD bond wire, tt and ff_cold, at Q 8, 10 and 15, and the largest return of each ground with K above 1 |
| `make stability_plot`  | K, mu and \|delta\| from 0.1 to 60 GHz at tt and ff_cold, doc/plots/stability.png |
| `make pad_table`       | S11, S21 and K at tt, ss_hot and ff_cold against the RFIN pad               |
| `make noise_params`    | NFmin, Rn and Zopt at 5.725, 5.825 and 5.925 GHz at every corner            |
| `make plots_corners`   | S-parameters and NF at ss_hot, doc/plots                                    |
| `make stress_hold`     | the stress bench with the 0 dBm step held 200 ns at Q 10 and Q 15, at every corner |
| `make ft_extracted`    | gate resistance and fT of the M1 array: schematic, merged and finger by finger |
| `make model_sweep`     | compression and two-tone sweep of the model at tt, from -40 to 0 dBm          |
| `make touchstone`      | one Touchstone file per corner from the rf bench, with the noise parameters, build/touchstone/lna_CORNER.s2p |
| `make plots`, `make layout_plots`, `make ind_q10_plot` | the PNG plots in doc/plots                    |

The targets from `make headroom` on are records outside CI. Their results are
in the datasheet.

## Tools

The project needs `signoff`, the sign-off command installed on these machines.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`. The
other tools are ngspice 45, xschem, Magic 8.3, KLayout, tclsh with tcllib,
Icarus Verilog 13 (iverilog -g2012) and the IHP SG13G2 kit in $PDK_ROOT, all
of which come with this kind of machine. `.ci/run` installs make, Tcl, tcllib,
patch and iverilog from Debian and fails if a tool is missing. Debian's Icarus
Verilog is version 12, which PATH places after version 13. The model's
testbench printed the same lines with both, with the tt parameters.
gnuplot (Debian's gnuplot-nox) draws the plots and is not used in CI.
