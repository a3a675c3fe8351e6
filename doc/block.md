# Block

## Design

The block is the current-reuse amplifier of reference thesis Figure 5.1 (section 5.2.1), with the on-chip input network of `doc/input_network.md` and a cascode on the input device. The stack current flows from vdd through M3 and Ld2 to node x, and on through Ld1, M2, M1 and Ls to vss. Node x is an AC ground, so M1 and M2 form the first stage with Ld1 as its load, and M3 the second stage with Ld2. Cc couples the M2 drain to the M3 gate, and a capacitive divider matches the M3 tank to 50 ohm at rfout (reference thesis 5.2.6). The schematic holds kit devices only. The layout of the cells beyond the input pair and the spirals is not drawn yet.

| Device | Kind | Size | Value | Role | Cell |
|---|---|---|---|---|---|
| ESD diodes | diodevdd_2kv, diodevss_2kv | the kit's smallest | 54.7 fF at the pad at tt | protection of rfin to vdd and vss | `rf_pad` |
| Cin | cap_cmim | 36.46 um square | 2000 fF | DC block between the pad and Lg | `rf_pad` |
| Lg | inductor2 | w 7, s 2.1, d 203.53 um, 6 turns | 15.0 nH | gate spiral | `spiral_lg` |
| M1 | sg13_lv_nmos | 40 um in 20 fingers, L 0.13 um | | input device | `input_pair` |
| Cex | cap_cmim | 12.13 um square | 222.6 fF | gate-source capacitor that sets the input Q | `bias` |
| Ls | inductor2 | w 23, s 2.1, d 201.65 um, 2 turns | 1.67 nH | source degeneration | `spiral_ls` |
| M2 | sg13_lv_nmos | 20 um in 10 fingers, L 0.13 um | | cascode | `input_pair` |
| Ld1 | inductor2 | w 2.5, s 2.1, d 224.43 um, 12 turns | 66.9 nH | first-stage load from the M2 drain to node x | `spiral_ld1` |
| Rd1 | rppd | 1 by 11 um | about 2.9 kohm | across Ld1, sets the gain | `second_stage` |
| Cc | cap_cmim | 25.77 um square | 1000 fF | coupling from the M2 drain to the M3 gate | `second_stage` |
| M3 | sg13_lv_pmos | 20 um in 10 fingers, L 0.13 um | | second stage | `second_stage` |
| Ld2 | inductor2 | w 12.5, s 2.1, d 183.7 um, 5 turns | 9.08 nH | second-stage load from the M3 drain to node x | `spiral_ld2` |
| C2 | cap_cmim | 18.49 um square | 515.4 fF | divider, from the M3 drain to rfout | `second_stage` |
| C1 | cap_cmim | 31.81 um square | 1522.4 fF | divider, from rfout to vss | `second_stage` |
| Cx | cap_cmim | 57.68 um square | 5000 fF | bypass of node x | `bias` |
| CB | cap_cmim | 36.46 um square | 2000 fF | bypass of the cascode gate | `bias` |
| MB1 | sg13_lv_nmos | 2 um in 1 finger, L 0.13 um | | replica of M1 at a twentieth | `bias` |
| MB2 | sg13_lv_nmos | 1.2 um in 1 finger, L 0.13 um | | cascode of MB1, the replica of M2 | `bias` |
| MR1 | sg13_lv_nmos | 4 um in 2 fingers, L 0.52 um, diode | | the beta multiplier's diode | `bias` |
| MK1 | sg13_lv_nmos | 16 um in 8 fingers, L 0.52 um | | the beta multiplier's wide device, K of 4 | `bias` |
| MR2, MK2 | sg13_lv_nmos | 1.2 um in 1 finger, L 0.13 um | | cascodes of MR1 and MK1 | `bias` |
| MP1, MP2, MP3 | sg13_lv_pmos | 8 um in 4 fingers, L 1 um | | the beta multiplier's mirror, MP3 its diode, and MP1 its copy into the replica | `bias` |
| Rs | rppd | 1 by 21.5 um | about 5.6 kohm | sets gm of MB1, and of M1 through the replica | `bias` |
| Rshift | rppd | 0.5 by 54 um | about 28 kohm | holds the cascode node above the gate of MB1 | `bias` |
| MS1, MS2, MS3 | sg13_lv_nmos, sg13_lv_pmos | 0.15 um wide, L 0.5, 0.18 and 20 um | | start-up | `bias` |
| power-down switches | sg13_lv_nmos, sg13_lv_pmos | 0.15 by 0.13 um, seven | | the inverter of pd and the switches that pd drives | `bias` |
| Rb | rppd, three | 0.5 by 38 um | about 20 kohm | gate feeds of M1, M2 and M3 | `bias` |

`design/lna.toml` holds every size with its reason and the floorplan of the spirals, and `grelna netlist` writes the cells and the benches from it. A cap_cmim is drawn square, of the side that gives its value with the kit's 1.5 fF/um² and 0.04 fF/um of edge.

| Cell | Ports |
|---|---|
| `lna` | rfin, rfout, vdd, vss, d[4] to d[0], ld, rst_n |
| `rf_pad` | rfin, core, vdd, vss |
| `input_pair` | gate, source, cascode, drain, vss |
| `spiral_lg`, `spiral_ls`, `spiral_ld1`, `spiral_ld2` | p, m, vss |
| `second_stage` | first, x, gate, drain, rfout, vdd, vss |
| `bias` | gate, source, cascode, x, gate3, pd, vdd, vss |

The block's ports follow the plan's port table. The register is not drawn yet, so d[4], its pd bit, drives the bias's pd directly, where 1 powers the block down, and nothing inside the block uses d[3:0], ld and rst_n.

## Stand-in bias

The DAC and the register are not drawn yet, so Rref feeds the replica directly. MB1 and MB2 copy M1 and M2 at a tenth of their widths. The gate of MB1 is the mirror node, which feeds M1 through an Rb, so that M1 carries ten times the reference current. MC, a long diode fed by Rc, sets the cascode voltage, which reaches MB2 directly and M2 through an Rb with CB to vss. Since MB2's gate sits at the cascode voltage, the drain of MB1 sits at the drain voltage of M1, and the mirror holds at the stack's VDS. The Rc branch is the real branch that follows Rref and carries the part of the budget's 45 uA beside the stack that the reference and the DAC will draw (finding T3 of the design review). M3's gate is fed from node x through an Rb, so M3 is a diode at DC and node x settles where it carries the stack current (finding R10).

The dc bench gives the operating point and every branch current at each corner (section "dc bench").

## First sizing

The block is sized at tt by the equations and the commands below, as the reasons in the design file name them. The optimiser sizes it again at the worst corners.

| Part | Sized by |
|---|---|
| Ls and Cex | `grelna input --corner tt --write`, for 50 ohm at f0 with the stated models of Lg and Ls and their mutual inductance at the floorplan, then Cex set on the sp bench for the best worst S11 over the ten corners (section "Couplings of the spirals") |
| Lg and Ls | `grelna spiral --l`, for 15 nH and for the solved Ls, searched again with the input until the two agreed |
| floorplan | by hand, with Lg and Ld2 in opposite corners and Ls mirrored for K (section "Couplings of the spirals") |
| Ld1 and Ld2 | `grelna spiral --tune-ff`, to resonate the capacitances of the device tables at f0 |
| C1 and C2 | `grelna divider --corner tt --write`, which matches the Ld2 tank, with M3's gds and Cdd, to 50 ohm at f0 |
| Rd1 | its length set on the sp bench at tt for S21 between 12 and 13 dB, the budget that keeps the IIP3 row within reach (finding R9) |
| Cc, Cx, CB and Rb | large beside the impedances they couple, bypass or feed at f0 |
| bias | the replica at a tenth of the stack and Rref for 25 uA, Rc and MC for the cascode voltage |

The divider of `grelna/divider.py` solves (5.3) and (5.4) of section 5.2.6 in closed form. It writes the wanted admittance at the drain, the tank's own conductance and the opposite of its susceptance, as a series resistance and reactance. The resistance fixes C1, since R_L behind C1 falls as R_L / (1 + (ω R_L C1)²), and the rest of the reactance is C2's. A target whose series resistance is not under R_L, or whose remaining reactance asks for a C2 that is not positive, is refused with the value it would need. (5.5) and (5.6) hold only where [ω R_L (C1 + C2)]² is much greater than 1, which the tests hold against the exact forms.

| Corner | C1 | C2 | Tank resistance | Resonance in ngspice | Re(Zd) at f0, equations | Re(Zd) at f0, ngspice |
|---|---|---|---|---|---|---|
| tt | 1522.4 fF | 515.4 fF | 1101.9 ohm | 2.44000 GHz | 550.96 ohm | 550.96 ohm |
| ss_hot | 1431.9 fF | 520.9 fF | 1016.4 ohm | 2.44000 GHz | 508.22 ohm | 508.22 ohm |

`doc/figures/block.py` at commit b492a40 made the table. The ngspice `.ac` of `grelna divider --check` holds the divider, 50 ohm at rfout, Ld2 as the stated subcircuit at the corner and M3 as its gds and Cdd from the tables. A matched tank shows half its own resistance at the drain, as both columns do. Both sides share the stated spiral model, so the agreement checks the closed form and the deck, not the model. The design file holds the tt solution.

## Couplings of the spirals

The four spirals couple to each other, and the coupling from the drain spirals back to Lg and Ls closes a loop from the output to the input that moves the match and lowers K (finding T1 of the design review). The benches carry these couplings from the floorplan, and the input network was solved again with them.

### Floorplan

The `[floorplan]` table of the design file places each spiral cell by the centre of its outline, the octagon of the PCell's PWell:block, and by one of KLayout's eight fixed orientations, in which R0 leads the ports out to the south. The layout will place the spiral cells there, so the floorplan is the layout's too. The design file refuses a missing or unknown spiral, an unknown key, a centre that is not a number or lies off the kit's 5 nm grid, an orientation outside the eight, and two cells that overlap, and names the entry.

`doc/figures/coupling.py` at commit 0ac3e3a made every table of this section.

| Spiral | Centre | Orientation | Leads | Cell |
|---|---|---|---|---|
| lg | 185.165, 596.665 um | R0 | south | 370.33 by 372.23 um |
| ls | 190.545, 179.785 um | M0 | north | 359.57 by 361.47 um |
| ld1 | 570.505, 585.555 um | R270 | west | 394.45 by 392.55 um |
| ld2 | 573.14, 193.64 um | R270 | west | 389.18 by 387.28 um |

The cells fill 766.78 by 781.83 um, 0.5995 mm², within the 0.6 mm² of the stretch row on core area, and face each other 2 um apart. Lg and Ld2 sit in opposite corners, the farthest pair. The rest of the core is to go in the corners that the octagons leave inside the cells' ties, most of it at the centre of the four, and the leads of Lg and Ls meet in a 48.13 um channel between them. `test_floorplan_keeps_the_cells_apart_within_the_core_area` reads the area's limit from the limits file.

### Mutual inductance

`grelna.spiral.centre_line` gives the path that the PCell draws as runs of its centre line, from the lead LA round every turn to the lead LB. Each turn is a regular octagon at its centre line, split into the half that the current climbs and the half it descends. The crossings run on TopMetal2 and TopMetal1 with a 45 degree jog, the outermost turn closes with a bar, and the leads start at the pins. Each run lies at the middle of its metal's thickness. The vias are left out, since their current crosses the metal stack and couples to no planar segment. `test_centre_line_runs_on_the_drawn_metal_from_la_to_lb` holds every point of the line, half a micron apart, on the drawn metal of its layer in the PCell's own layout, for the design's four spirals and for four others of one to four turns.

`grelna/coupling.py` sums the mutual inductance over every pair of straight filaments of two placed spirals, which is the Greenhouse method. Each pair takes a segment-pair formula of Grover's "Inductance Calculations": the closed form for parallel filaments at any offset, Campbell's general formula for filaments in any position, and zero for perpendicular ones. The coupling factor is k = M / sqrt(L1 L2), with each L from the stated model. `grelna coupling --design D` prints m_A_B_ph and k_A_B for each pair, for currents that enter both spirals at p.

| Pair | M | k |
|---|---|---|
| lg, ls | 44.13 pH | 0.00882 |
| lg, ld1 | -667.71 pH | -0.02108 |
| lg, ld2 | -55.92 pH | -0.00479 |
| ls, ld1 | 51.16 pH | 0.00485 |
| ls, ld2 | 61.69 pH | 0.01586 |
| ld1, ld2 | -549.79 pH | -0.02231 |

Two neighbours wound in the same sense couple negatively, since the return flux of one passes through the other. Ls is mirrored, so its couplings take the other sign.

### Cross-checks

| Case | Filament sum | Closed form | Difference |
|---|---|---|---|
| coaxial circles of 100 and 60 um, 20 um apart, as polygons of 256 sides | 74.9193 pH | 74.9238 pH | -0.0060 % |
| coaxial circles of 100 and 60 um, 100 um apart | 22.4740 pH | 22.4769 pH | -0.0127 % |
| parallel filaments of 200 um, 10 um apart | 109.5302 pH | 109.5302 pH | 0 |
| parallel filaments of 200 um, 100 um apart | 33.0241 pH | 33.0241 pH | 0 |
| Lg, self-inductance of its 93 segments against the current sheet | 14.4336 nH | 15.0005 nH | -3.78 % |
| Ls, 29 segments | 1.6306 nH | 1.6675 nH | -2.21 % |
| Ld1, 189 segments | 64.4850 nH | 66.8637 nH | -3.56 % |
| Ld2, 77 segments | 8.8366 nH | 9.0789 nH | -2.67 % |

The closed form of two coaxial circles is Maxwell's, with complete elliptic integrals, and `test_coaxial_polygons_match_maxwell` holds the sum within 1 %. The parallel filaments agree with the closed form to the printed digits, which `test_equal_parallel_filaments_match_closed_form` holds within 1e-9, and pairs at 45 and 135 degrees, in one plane and at two heights, agree with a numerical Neumann integral within 1e-9 in `test_inclined_pairs_match_neumann`.

A spiral's self-inductance summed from its own filaments, with Grover's formula for a straight bar for each segment and the geometric mean distance of two strips for neighbouring parallel ones, lies 2.2 to 3.8 % below the current-sheet expression of the stated model, inside the 10 % that `test_summed_self_inductance_lies_within_10_percent_of_the_current_sheet` holds. The two differ because the sum leaves out the vias, takes each crossing as straight jogs and each turn as a regular octagon at its centre line, while the current-sheet expression ("Simple Accurate Expressions for Planar Spiral Inductances", Table II) is a fit that spreads the current of all turns into one sheet. The coupling factors take the current-sheet L, which the benches simulate.

### In the benches

The template `grelna/templates/couplings.j2`, which every bench template includes, writes the six couplings as ngspice K elements between the series inductors `lseries` of the spiral models. A K element inside a cell can name only that cell's inductors, so these stand at the top of the bench and name each inductor by its path through the hierarchy, such as `l.xlna.xlg.xl1.lseries`, which ngspice 45 resolves. The cells stay free of them. Like the pad estimate, they stand in the bench until the extraction writes the couplings of the placed layout. `test_every_bench_carries_the_couplings_of_the_command` holds the k of each bench equal to the command's.

### Resizing

With Ls placed as R180, the couplings of Lg and Ls to Ld2 add round the input loop, which runs through both spirals from p to m, and K falls to 0.55 at ff_cold. Mirroring Ls reverses its couplings, so that Ld2 induces opposite voltages in Lg and Ls, and K stays at 7.4 or more at every corner.

`grelna input` stamps Lg and Ls as a coupled pair into the input network, with their mutual inductance at the floorplan, and `--check` puts the same K element into its ngspice deck. `test_mutual_of_lg_and_ls_enters_the_nodal_network_as_the_loop_gives` holds the nodal network against the loop's closed form for M of either sign, and `test_ngspice_moves_with_the_mutual_as_the_equations_do` holds the change of Zin in ngspice, when M changes sign, within 10 % of the equations'. The solution at tt asks for 1.6674 nH of Ls and 216.93 fF of Cex, and `grelna spiral --l 1.6674` gives 23 um by 2 turns, searched again with the input until the two agreed. With the solved Cex, S11 misses at ss_hot_rlow and sf_hot_rlow, since the other couplings, which the equations don't hold, and the capacitors' corner move the match. The design file takes the Cex of the least worst S11 over the ten corners.

| Cex | tt | ss_hot | ff_cold | sf_hot | fs_cold | ss_cold | ff_hot_low | ss_hot_rlow | sf_hot_rlow | ff_cold_rhigh | Worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 216.93 fF, the tt solution | -20.73 | -14.45 | -13.49 | -17.23 | -17.89 | -11.85 | -10.29 | -9.82 | -9.59 | -11.50 | -9.59 dB at sf_hot_rlow |
| 219 fF | -21.24 | -13.89 | -14.00 | -18.15 | -17.04 | -11.45 | -10.64 | -10.15 | -9.91 | -11.14 | -9.91 dB at sf_hot_rlow |
| 221 fF | -19.97 | -13.38 | -14.53 | -19.19 | -16.28 | -11.07 | -11.01 | -10.50 | -10.25 | -10.80 | -10.25 dB at sf_hot_rlow |
| 222.6 fF, the choice | -19.05 | -12.98 | -14.99 | -20.14 | -15.70 | -10.78 | -11.32 | -10.79 | -10.53 | -10.54 | -10.53 dB at sf_hot_rlow |
| 224 fF | -18.40 | -12.68 | -15.37 | -20.96 | -15.28 | -10.56 | -11.57 | -11.03 | -10.76 | -10.34 | -10.34 dB at ff_cold_rhigh |
| 226 fF | -17.48 | -12.24 | -15.99 | -20.69 | -14.66 | -10.23 | -11.99 | -11.42 | -11.14 | -10.04 | -10.04 dB at ff_cold_rhigh |

The figures are S11 max in dB over the band, with the couplings in.

### Figures with and without the couplings

The same design with the K elements taken out of the decks, and with Ls turned R180:

| Corner | S11 max, with / without | S21 min, with / without | NF max, with / without | K min, with / without | K min with Ls turned R180 |
|---|---|---|---|---|---|
| tt | -19.05 / -16.54 dB | 12.74 / 12.65 dB | 4.68 / 4.68 dB | 20.44 / 37.74 | 2.77 |
| ss_hot | -12.98 / -11.92 dB | 7.78 / 7.77 dB | 6.64 / 6.63 dB | 48.01 / 75.48 | 6.10 |
| ff_cold | -14.99 / -18.85 dB | 16.24 / 15.81 dB | 3.43 / 3.43 dB | 7.40 / 13.25 | 0.55 |
| sf_hot | -20.14 / -18.89 dB | 12.48 / 12.34 dB | 5.31 / 5.30 dB | 22.65 / 40.61 | 3.12 |
| fs_cold | -15.70 / -14.28 dB | 12.78 / 12.76 dB | 4.16 / 4.16 dB | 17.35 / 31.99 | 2.30 |
| ss_cold | -10.78 / -10.16 dB | 8.16 / 8.21 dB | 5.31 / 5.31 dB | 32.93 / 84.69 | 4.99 |
| ff_hot_low | -11.32 / -14.32 dB | 14.22 / 13.71 dB | 4.59 / 4.58 dB | 13.58 / 15.93 | 1.52 |
| ss_hot_rlow | -10.79 / -13.23 dB | 11.74 / 11.31 dB | 4.94 / 4.93 dB | 19.41 / 19.57 | 2.26 |
| sf_hot_rlow | -10.53 / -13.44 dB | 14.75 / 14.22 dB | 4.53 / 4.52 dB | 12.18 / 18.54 | 1.40 |
| ff_cold_rhigh | -10.54 / -9.83 dB | 11.05 / 11.17 dB | 4.69 / 4.68 dB | 21.04 / 55.52 | 3.15 |

The couplings lower K at every corner, to between 0.38 and 0.99 of its value without them, and leave NF within 0.01 dB. They move S21 by -0.12 to +0.53 dB and S11 by up to 3.9 dB, which is why the match was set with them in. Without them this sizing would miss S11 at ff_cold_rhigh. Every row that the schematic met before still holds at all ten corners.

## sp bench

`benches/sp.sp` is a plain ngspice deck that `grelna netlist` renders into `build/benches/sp.sp`. It runs `.sp` from 0.1 to 10 GHz in 10 MHz steps with 50 ohm ports, so that the band edges fall on points, and prints s11_max_db and s21_min_db over 2.40 to 2.48 GHz, k_min and delta_max over the whole sweep, and s22_max_db for information. It writes its S parameters to `sp.s2p` in its run folder. ngspice's `meas` on `.sp` data crashes in version 45, so the deck picks the band with a mask in vector arithmetic. The pad's plate capacitance, which only extraction will find, is an estimate in the deck, 45.33 fF, so that it and the ESD diodes' 54.7 fF at tt make up the 100 fF budget at rfin. `grelna.pad` takes the diodes' capacitance from the kit's `sg13g2_esd.lib`, and a test holds it within 1 % of an ngspice `.ac` of the two diodes.

The deck carries the spirals' couplings of the floorplan (section "Couplings of the spirals"). `doc/figures/block.py` at commit 0ac3e3a ran it on the schematic at each corner of the limits file, in 0.13 to 0.18 s a run with one ngspice thread.

| Corner | S11 max | S21 min | K min | Determinant max | S22 max |
|---|---|---|---|---|---|
| tt | -19.05 dB | 12.74 dB | 20.4 | 0.9950 | -15.97 dB |
| ss_hot | -12.98 dB | 7.78 dB | 48.0 | 0.9951 | -9.17 dB |
| ff_cold | -14.99 dB | 16.24 dB | 7.4 | 0.9949 | -10.59 dB |
| sf_hot | -20.14 dB | 12.48 dB | 22.6 | 0.9949 | -16.57 dB |
| fs_cold | -15.70 dB | 12.78 dB | 17.3 | 0.9951 | -13.15 dB |
| ss_cold | -10.78 dB | 8.16 dB | 32.9 | 0.9953 | -7.89 dB |
| ff_hot_low | -11.32 dB | 14.22 dB | 13.6 | 0.9948 | -6.69 dB |
| ss_hot_rlow | -10.79 dB | 11.74 dB | 19.4 | 0.9949 | -5.63 dB |
| sf_hot_rlow | -10.53 dB | 14.75 dB | 12.2 | 0.9948 | -6.51 dB |
| ff_cold_rhigh | -10.54 dB | 11.05 dB | 21.0 | 0.9951 | -6.74 dB |

S11, K and the determinant meet their rows at every corner, S11 with 0.53 dB to spare at sf_hot_rlow. S21 meets its row at eight corners and misses it at ss_hot by 2.2 dB and at ss_cold by 1.8 dB, the slow corners at 1.14 V. At ss_hot the stack carries 201.4 uA, 20 % less than at tt, and node x falls to 0.525 V, which leaves M2 0.195 V from drain to source. The first sizing holds tt, and the budget table sizes S21 at the slow current, which is the optimiser's work. The row stays pending with these figures. The S21 spread from 7.8 to 16.2 dB over the corners follows the supply current, whose spread the bias was built to allow. The determinant's greatest value falls at 0.1 GHz, where both ports reflect almost all, and stays under 1 at every corner.

signoff runs the bench on the schematic at the ten corners and at 10 mismatch samples at tt, where S21 lies between 10.97 and 13.31 dB (`signoff run signoff/lna.toml` at commit 0ac3e3a).

## Cross-checks

An independent `.ac` run of the same schematic drives rfin from a 1 V source through 50 ohm into the same pad estimate and loads rfout with 50 ohm. S21 is 2 V(rfout)/Vs and S11 comes from the input impedance V(rfin)/I. `doc/figures/block.py` at commit 0ac3e3a gave, at tt, with the couplings of the sp deck in both:

| Frequency | S11, .sp | S11, .ac | S21, .sp | S21, .ac |
|---|---|---|---|---|
| 2.40 GHz | -25.3108 dB | -25.3108 dB | 13.1963 dB | 13.1963 dB |
| 2.44 GHz | -30.0079 dB | -30.0079 dB | 13.0787 dB | 13.0787 dB |
| 2.48 GHz | -19.0516 dB | -19.0516 dB | 12.7444 dB | 12.7444 dB |

The test `test_ac_with_a_50_ohm_source_agrees_with_sp` holds both within 0.1 dB. `grelna twoport` on the bench's `sp.s2p` gives k_min of 20.4417 at 2.28 GHz and delta_max of 0.995028 at 0.1 GHz, the deck's figures to every printed digit, which `test_twoport_on_the_bench_touchstone_agrees_with_the_deck` holds within 1e-3.

## Noise bench

`benches/noise.sp` runs `.noise` on the block between a 50 ohm source and a 50 ohm load over the band, in 10 MHz steps, and prints nf_max_db over 2.40 to 2.48 GHz and nf_f0_db for information. The noise figure follows the standard definition of reference thesis 2.5, with the source at 290 K at every corner (finding R5 of the design review). ngspice heats the source resistor to the circuit temperature, and a `dtemp` written as an expression of `temper` turns the resistor into a noiseless behavioural one, so the deck reads the circuit temperature after the operating point and sets the source's `dtemp` to hold it at 290 K. The figure is the input-referred noise over 4kT0R. The load belongs to the measurement, so it is a noiseless controlled source of 20 mS. The pad estimate of the sp bench is in this deck too.

The deck carries the spirals' couplings too. `doc/figures/noise.py` at commit 0ac3e3a made every table of this section and the next two, and ran the bench on the schematic at each corner in 0.12 to 0.14 s a run with one ngspice thread.

| Corner | NF max | NF at f0 |
|---|---|---|
| tt | 4.68 dB | 4.61 dB |
| ss_hot | 6.64 dB | 6.51 dB |
| ff_cold | 3.43 dB | 3.40 dB |
| sf_hot | 5.31 dB | 5.26 dB |
| fs_cold | 4.16 dB | 4.08 dB |
| ss_cold | 5.31 dB | 5.16 dB |
| ff_hot_low | 4.59 dB | 4.54 dB |
| ss_hot_rlow | 4.94 dB | 4.89 dB |
| sf_hot_rlow | 4.53 dB | 4.48 dB |
| ff_cold_rhigh | 4.69 dB | 4.55 dB |

NF meets its row of 6 dB at nine corners and misses it at ss_hot by 0.64 dB, where the stack carries 20 % less current and Lg is hot and slow. The stretch row of 4 dB holds only at ff_cold. Both rows stay pending with these figures until the optimiser sizes the block at ss_hot.

ngspice's noise summary at f0 splits the output noise power among the devices.

| Part | tt | ss_hot |
|---|---|---|
| the source | 34.6 % | 22.4 % |
| Lg, its series and substrate losses | 22.1 % | 20.4 % |
| M1 | 19.4 % | 23.6 % |
| Ld1 and Rd1 | 10.3 % | 13.9 % |
| M3, Ld2 and the divider | 7.5 % | 13.0 % |
| M2 | 2.7 % | 3.6 % |
| the gate feeds and the bias | 2.1 % | 1.9 % |
| Ls | 1.2 % | 1.2 % |
| the pad, its ESD diodes and Cin | 0.0 % | 0.0 % |

Lg's loss costs about as much as M1, and the second stage, Ld1 with Rd1 and M3 with its tank, a fifth at tt and more than a quarter at ss_hot. With the kit's model at rfmode 0 the gate resistance of M1 has no noise source of its own, and its share is part of M1's.

An earlier form of the spiral model wrote its resistances with `temper`, which ngspice turned into noiseless behavioural resistors, so no spiral made noise. With that model the bench read 3.15 dB at tt and 4.93 dB at ss_hot. The model now writes them with temperature coefficients (`doc/spiral_model.md`).

### Cross-checks

The bench's deck, unchanged but for a matched 3 dB pad in place of the block and without the couplings, which name the block's spirals, and ngspice's own noise figure from `.sp` on the same circuits:

| Case | Corner | Bench | 1 + (L - 1) T / 290 K | ngspice `.sp` | `.sp` brought to 290 K |
|---|---|---|---|---|---|
| 3 dB pad | ss_hot, 85 C | 3.4939 dB | 3.4928 dB | 3.0113 dB | 3.4939 dB |
| 3 dB pad | ff_cold, -20 C | 2.7261 dB | 2.7252 dB | 3.0113 dB | 2.7261 dB |
| block at f0 | tt | 4.6150 dB | | 4.5178 dB | 4.6150 dB |
| block at f0 | ss_hot | 6.5057 dB | | 5.8114 dB | 6.5057 dB |

The bench gives the pad's standard figure within 0.0011 dB, with the pad estimate at rfin, which the deck keeps, mismatching the pad a little. `test_noise_bench_on_a_3_db_pad_gives_the_standard_figure` holds it within 0.02 dB. ngspice's `.sp` takes the ports' noise at the circuit temperature and reads the pad's loss of 3.01 dB at every temperature, which is the error of finding R5, and `test_pad_read_with_the_source_at_the_circuit_temperature_fails` holds that such a reading fails the check. Brought to 290 K by F = 1 + (F_T - 1) T / 290 K, the `.sp` figure of the block matches the bench's to every printed digit, a second formulation by the noise correlation of the two ports, which `test_block_noise_figure_agrees_with_the_sp_noise_option` holds within 0.1 dB. The output noise over the source's share of it gives the same figures again.

The hand estimate of reference thesis (3.35), with (3.34)'s losses Rlg, Rg and Rls over Rs, from the device tables at tt:

| Form | Effective fT | Drain noise term | Gate noise term | (Rlg + Rg + Rls) / Rs | NF |
|---|---|---|---|---|---|
| with Cgs of M1 | 21.24 GHz | 0.006 | 1.195 | 0.449 | 4.23 dB |
| with Cgs and Cex | 2.41 GHz | 0.461 | 1.195 | 0.449 | 4.92 dB |

The thesis's form takes Cgs as the whole input capacitance. Here Cex sets most of it, so the effective fT falls from 21 to 2.4 GHz and the drain noise term grows from a trace to half the source's noise. The gate noise term, with the long-channel δ of 4/3 and |c| of 0.395, is large because gm Rs is only 0.185 at this current, and the kit's model at rfmode 0 holds no induced gate noise of that size, so the form puts M1 at 1.66 of the noise factor against 0.56 in the summary. The hand form leaves out the pad, Cin and the ESD diodes, the substrate branches of the spirals, which are part of Lg's share, and M2, the bias with its gate feeds and the second stage, which together take 22.6 % of the output noise at tt. The hand figure lies 0.31 dB above the simulated 4.61 dB at f0, which is partly the balance of these omissions.

## dc bench

`benches/dc.sp` runs the operating point of the block with 50 ohm ports and prints the supply current idd_ua, the current of each branch, node x, the gate voltage of M1 and the margin of M1, M2 and M3 above saturation, which is VDS minus the model's VDSAT. The stack current is M1's drain current and the DAC branch is MC's. The reference is the current in Rref, from the voltage across it and the model's resistance. Without the DAC, Rref feeds the replica alone, so the reference and the replica are one branch and count once in the sum. The power-down current ipd_ua needs the power-down switches, which come with the DAC, so the stretch row ipd has no figure yet and the row `plan:cell:dac` names it.

`doc/figures/dc_ip3.py` at commit 0ac3e3a made every table of this section and the next two. The couplings of the benches change nothing at DC.

| Corner | Supply | Stack | Reference and replica | DAC branch | Sum of branches | Node x | M1 gate | M1 margin | M2 margin | M3 margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 293.6 uA | 252.5 uA | 25.33 uA | 15.73 uA | 293.6 uA | 0.604 V | 0.521 V | 152 mV | 93 mV | 383 mV |
| ss_hot | 232.8 uA | 201.4 uA | 20.43 uA | 10.95 uA | 232.8 uA | 0.525 V | 0.531 V | 137 mV | 16 mV | 397 mV |
| ff_cold | 370.0 uA | 316.7 uA | 31.52 uA | 21.82 uA | 370.0 uA | 0.686 V | 0.505 V | 168 mV | 172 mV | 363 mV |
| sf_hot | 293.2 uA | 254.6 uA | 25.35 uA | 13.23 uA | 293.2 uA | 0.666 V | 0.513 V | 180 mV | 100 mV | 297 mV |
| fs_cold | 296.6 uA | 252.9 uA | 25.48 uA | 18.16 uA | 296.6 uA | 0.551 V | 0.522 V | 128 mV | 87 mV | 456 mV |
| ss_cold | 216.9 uA | 184.7 uA | 18.79 uA | 13.46 uA | 216.9 uA | 0.487 V | 0.590 V | 91 mV | 94 mV | 480 mV |
| ff_hot_low | 339.0 uA | 295.5 uA | 28.93 uA | 14.51 uA | 339.0 uA | 0.623 V | 0.435 V | 180 mV | 39 mV | 270 mV |
| ss_hot_rlow | 277.8 uA | 241.5 uA | 24.48 uA | 11.78 uA | 277.8 uA | 0.506 V | 0.543 V | 141 mV | -5 mV | 406 mV |
| sf_hot_rlow | 349.9 uA | 304.6 uA | 30.19 uA | 15.11 uA | 349.9 uA | 0.706 V | 0.524 V | 211 mV | 103 mV | 307 mV |
| ff_cold_rhigh | 308.7 uA | 262.8 uA | 26.18 uA | 19.71 uA | 308.7 uA | 0.704 V | 0.494 V | 155 mV | 202 mV | 355 mV |

At tt the block draws 293.6 uA, within the budget of 295 uA, and the bias branches take 41.1 uA of it. The supply current spreads from 0.74 to 1.26 times its tt value, as the rppd reference and the replica let it, and stays under the 400 uA row at every corner. The plan budgets 50 mV of margin for each stack device at every corner. M2 misses it at the three hot corners at 1.14 V, where node x falls to 0.506 to 0.623 V. It keeps 16 mV at ss_hot and 39 mV at ff_hot_low, and lies 5 mV into triode at ss_hot_rlow, where the low-resistance corner raises the stack current to 241.5 uA. `test_stack_devices_keep_50_mv_above_saturation` lists the three as misses, and the optimiser sizes the stack at those corners.

signoff runs the bench on the schematic at the ten corners and at 10 mismatch samples at tt, where the kit's mismatch sections move the supply current between 251.2 and 310.6 uA (`signoff run signoff/lna.toml` at commit 0ac3e3a). The spread is the stack's, since MB1 mirrors M1 at a tenth of its width.

### Cross-checks

| Ports at tt | Supply | M1 gate |
|---|---|---|
| attached | 293.611 uA | 0.52136 V |
| open | 293.611 uA | 0.52136 V |

Cin blocks the port's 0 V from the gate, so the ports leave the operating point unchanged to every printed digit (finding R2 of the design review). `test_ports_leave_the_supply_and_the_input_gate_as_they_are_open` holds both within 1 %, with each port replaced by 1 Tohm, since a node held only by capacitors leaves the operating point singular. With Cin shorted in a copy of the cells, `test_port_at_the_gate_without_cin_pulls_it_down` finds the gate below 50 mV. The supply current equals the sum of the printed branches at every corner to the table's digits, and `test_supply_current_is_the_sum_of_the_branches` holds it within 0.5 %. At tt the stack carries 252.54 uA, and the tt device table gives 252.75 uA for M1's 40 um at its printed VGS of 0.5209 V and VDS of 0.3042 V, interpolated between the table's drain voltages. The two differ by 0.08 %, and `test_stack_current_agrees_with_the_device_table` holds them within 2 %.

## ip3 bench

`benches/ip3.sp` drives the block from a 50 ohm source with two tones of equal available power at 2.435 and 2.445 GHz and loads rfout with 50 ohm, with the pad estimate of the sp bench at rfin. The bias comes from the operating point, so only the tanks settle, and the transient runs 20 ns of settling and then one window of 200 ns at a 5 ps step. The window is one common period of both tones and both third-order products at 2.425 and 2.455 GHz, all of which lie on a 5 MHz grid. The deck writes the source voltage and rfout over the window at two levels, -50 and -40 dBm a tone, and the post-processing script `benches/ip3.py` takes single-bin DFTs over exactly that window.

The script gives the input level as the source's available power and the output as the power into the load. For each product it takes IIP3 as the input level plus half the distance from the adjacent tone to the product at rfout, the lower product with 2.435 GHz and the upper with 2.445 GHz, and OIP3 as IIP3 plus that tone's gain. It prints the worse of the two as iip3_dbm and oip3_dbm, from the lower level, and the products' rise between the levels in dB per dB as im3_slope, the one farther from 3. It refuses a window that is not a whole common period, levels less than 3 dB apart, a slope outside 2.7 to 3.3 for either product, and a missing, empty, truncated or garbled waveform file, and then prints no figure.

| Corner | IIP3, lower | IIP3, upper | IIP3 | OIP3 | IM3 slope | Gain | S21 min | S21 minus 20 dB | IIP3 at -40 dBm | Run time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -21.81 dBm | -21.68 dBm | -21.81 dBm | -8.75 dBm | 3.014 | 13.03 dB | 12.74 dB | -7.26 dBm | -22.03 dBm | 8.5 s |
| ss_hot | -17.67 dBm | -17.25 dBm | -17.67 dBm | -9.35 dBm | 3.082 | 8.27 dB | 7.78 dB | -12.22 dBm | -18.03 dBm | 8.5 s |
| ff_cold | -25.33 dBm | -25.25 dBm | -25.33 dBm | -9.02 dBm | 2.950 | 16.30 dB | 16.24 dB | -3.76 dBm | -25.45 dBm | 9.4 s |
| sf_hot | -21.89 dBm | -21.74 dBm | -21.89 dBm | -9.19 dBm | 2.994 | 12.68 dB | 12.48 dB | -7.52 dBm | -22.03 dBm | 8.7 s |
| fs_cold | -21.52 dBm | -21.41 dBm | -21.52 dBm | -8.28 dBm | 3.040 | 13.20 dB | 12.78 dB | -7.22 dBm | -21.86 dBm | 8.5 s |
| ss_cold | -17.61 dBm | -17.60 dBm | -17.61 dBm | -8.88 dBm | 3.117 | 8.80 dB | 8.16 dB | -11.84 dBm | -18.25 dBm | 8.4 s |
| ff_hot_low | -25.28 dBm | -25.14 dBm | -25.28 dBm | -10.70 dBm | 2.881 | 14.63 dB | 14.22 dB | -5.78 dBm | -25.06 dBm | 8.8 s |
| ss_hot_rlow | -24.29 dBm | -24.05 dBm | -24.29 dBm | -12.07 dBm | 2.883 | 12.28 dB | 11.74 dB | -8.26 dBm | -24.00 dBm | 9.9 s |
| sf_hot_rlow | -25.34 dBm | -25.27 dBm | -25.34 dBm | -10.19 dBm | 2.887 | 15.20 dB | 14.75 dB | -5.25 dBm | -25.15 dBm | 8.9 s |
| ff_cold_rhigh | -18.70 dBm | -18.65 dBm | -18.70 dBm | -7.00 dBm | 3.078 | 11.74 dB | 11.05 dB | -8.95 dBm | -19.12 dBm | 9.0 s |

The deck carries the spirals' couplings. The run times are those of one ngspice run for both levels, with one ngspice thread, well inside the plan's 150 s a corner. IIP3 meets its row of -20 dBm at ss_hot, ss_cold and ff_cold_rhigh, where the gain is least, and misses it by 1.5 to 1.9 dB at tt, sf_hot and fs_cold, by 4.3 dB at ss_hot_rlow and by 5.3 dB at ff_cold, ff_hot_low and sf_hot_rlow. OIP3 at rfout stays between -12.07 and -7.00 dBm over the corners while the gain spreads over 8.0 dB, so the block's linearity is set at its output. The second stage's bound of the plan, OIP3 at rfout of at least S21 minus 20 dB, holds only at ss_hot, ss_cold and ff_cold_rhigh (finding S1). Both rows stay pending with these figures.

The products come mostly from the block's low-frequency nodes. At -50 dBm at tt the products at M3's gate lie 63.4 and 64.0 dB below the tones, and at rfout only 56.4 and 56.6 dB. With node x held by an ideal 1 uF in a copy of the cells, the products fall by 21.6 and 22.4 dB, so far that the slope check would refuse the run, and IIP3 read at -50 dBm rises from -21.8 to -11.1 dBm. Most of the products therefore arise between M3's gate and rfout and depend on node x at the tones' 10 MHz spacing, where Cx of 5 pF is about 3.2 kohm. The study "OIP3 budget of the second stage", which found M3 alone at +0.5 dBm, held node x and the gate bias of M3 with ideal buffers, so it could not see these products. Holding node x at the tone spacing is the optimiser's work with the rest of the IIP3 row.

### Cross-checks

With the block replaced by a known polynomial, and the couplings, which name the block's spirals, taken out of the deck, a 50 ohm input resistor and a behavioural source of a1 x + a3 x³ of the input voltage behind 50 ohm at rfout, with a1 of 4 and a3 of -533.3 per volt squared, (2.57) of reference thesis 2.6.4 puts IIP3 at an input amplitude of 0.1 V, which the two-port module gives as -10.0000 dBm into 50 ohm. The unchanged bench and script give -9.9829 dBm, with a slope of 2.9994 and a gain of 6.0167 dB against the 6.02 dB of the halved output. `test_polynomial_gives_the_intercept_of_2_57` holds the bench within 0.2 dB of (2.57).

| Case at tt | IIP3 | IM3 slope | Run time |
|---|---|---|---|
| the bench, 20 ns of settling and a 5 ps step | -21.814 dBm | 3.014 | 8.6 s |
| 60 ns of settling | -21.871 dBm | 3.009 | 10.0 s |
| 2.5 ps step | -21.863 dBm | 3.005 | 15.6 s |

Longer settling or a finer step moves IIP3 by at most 0.057 dB. The script's own tests build waveforms of chosen products and slopes and hold each refusal and each pick of the worse product in both orders.

## Input device model

M1 is drawn with the kit's plain nmos PCell and simulated at `rfmode` 0 in the schematic, as the layout that LVS matches and the extracted netlist carry it. The design notes give the reasons, and the same run gave the figures under each option.

| M1 | Corner | S11 max | S21 min | NF max | Gm |
|---|---|---|---|---|---|
| rfmode 0, the choice | tt | -19.05 dB | 12.74 dB | 4.68 dB | 6.25 mS |
| rfmode 0, the choice | ss_hot | -12.98 dB | 7.78 dB | 6.64 dB | 4.74 mS |
| rfmode 1 | tt | -15.87 dB | 12.05 dB | 5.19 dB | 5.78 mS |
| rfmode 1 | ss_hot | -11.63 dB | 7.07 dB | 7.22 dB | 4.37 mS |

Gm is the AC current into the cascode per volt of source EMF at f0, through a 0 V probe in the drain of M1 in a copy of the block's netlist.

## Faults

Two faults of the specification are judged on the schematic. Each is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds the netlists.

| Fault | Patch | Row named | Outcome |
|---|---|---|---|
| ls_halved | the source spiral swapped for one of half its inductance, 0.834 nH, its larger cell moved 20.745 um left to stay clear of Ld2 | s11 | caught at the three hot corners with fast passives, worst -7.74 dB at sf_hot_rlow |
| input_width_halved | M1 at 10 of its 20 fingers, 20 um, with the replica as it is | s21 | not caught |

Before planting ls_halved, the hand estimate of finding R7 gave its effect. At tt, gm Ls / (Cgs + Cex) is 25.2 ohm of the input's 50 ohm, so halving Ls takes 12.6 ohm from the real part and 12.8 ohm from the reactance, which leaves about 37.4 - j12.8 ohm and S11 near -13.8 dB at f0, inside the row. The run agrees at tt. The crossings with fast passives shift the match, as they do for the clean block, and there the fault takes S11 past the row. Halving M1 halves the mirror ratio of the replica as well, so the stack current halves and S21 falls most. The clean block already misses s21 at ss_hot, so no row that the fault affects can turn from passing to failing, and the fault is not caught. Under it S11 also misses at seven corners, but the plan names s21 or nf for this fault. It stays listed as a miss with its figures in `signoff/pending`, and neither the sizing nor the rows were changed to catch it.

`doc/figures/noise.py` at commit 0ac3e3a gave, with the couplings in:

| Fault | Corner | S11 max | S21 min | NF max |
|---|---|---|---|---|
| none | tt | -19.05 dB | 12.74 dB | 4.68 dB |
| none | ss_hot | -12.98 dB | 7.78 dB | 6.64 dB |
| none | ff_cold | -14.99 dB | 16.24 dB | 3.43 dB |
| none | sf_hot | -20.14 dB | 12.48 dB | 5.31 dB |
| none | fs_cold | -15.70 dB | 12.78 dB | 4.16 dB |
| none | ss_cold | -10.78 dB | 8.16 dB | 5.31 dB |
| none | ff_hot_low | -11.32 dB | 14.22 dB | 4.59 dB |
| none | ss_hot_rlow | -10.79 dB | 11.74 dB | 4.94 dB |
| none | sf_hot_rlow | -10.53 dB | 14.75 dB | 4.53 dB |
| none | ff_cold_rhigh | -10.54 dB | 11.05 dB | 4.69 dB |
| ls_halved | tt | -15.56 dB | 13.31 dB | 4.60 dB |
| ls_halved | ss_hot | -16.70 dB | 8.26 dB | 6.48 dB |
| ls_halved | ff_cold | -10.65 dB | 16.93 dB | 3.42 dB |
| ls_halved | sf_hot | -13.75 dB | 13.01 dB | 5.24 dB |
| ls_halved | fs_cold | -18.11 dB | 13.38 dB | 4.07 dB |
| ls_halved | ss_cold | -12.88 dB | 8.70 dB | 5.15 dB |
| ls_halved | ff_hot_low | -8.31 dB | 14.65 dB | 4.66 dB |
| ls_halved | ss_hot_rlow | -7.96 dB | 12.04 dB | 5.03 dB |
| ls_halved | sf_hot_rlow | -7.74 dB | 15.20 dB | 4.60 dB |
| ls_halved | ff_cold_rhigh | -12.39 dB | 11.68 dB | 4.54 dB |
| input_width_halved | tt | -10.62 dB | 5.60 dB | 6.63 dB |
| input_width_halved | ss_hot | -18.65 dB | 1.19 dB | 9.06 dB |
| input_width_halved | ff_cold | -7.08 dB | 8.03 dB | 5.13 dB |
| input_width_halved | sf_hot | -9.66 dB | 4.86 dB | 7.51 dB |
| input_width_halved | fs_cold | -12.14 dB | 6.26 dB | 5.84 dB |
| input_width_halved | ss_cold | -17.33 dB | 1.68 dB | 7.45 dB |
| input_width_halved | ff_hot_low | -5.61 dB | 5.63 dB | 6.89 dB |
| input_width_halved | ss_hot_rlow | -5.43 dB | 3.43 dB | 7.54 dB |
| input_width_halved | sf_hot_rlow | -5.49 dB | 6.04 dB | 6.80 dB |
| input_width_halved | ff_cold_rhigh | -17.26 dB | 4.70 dB | 6.37 dB |

The benches are the ones that signoff runs, on netlists that the generator writes from the design with each fault's change. `signoff run signoff/lna.toml --only faults` at commit 0ac3e3a gives -7.74 dB at sf_hot_rlow for ls_halved, as the table does.

## Open

The couplings in the benches are those of the floorplan until the own extraction writes those of the placed layout. The pad estimate stands until the `rf_pad` cell is drawn and extracted. The Ld1 tank moves with the substrate over the corners (design notes, "Drain tanks"), and the spread of S21 and NF over the corners, with the misses at the slow corners, is the optimiser's to settle, as are the IIP3 row, the OIP3 bound and M2's margin at the hot corners at 1.14 V. The power-down current waits for the DAC.
