# Block

## Design

The block is the current-reuse amplifier of reference thesis Figure 5.1 (section 5.2.1), with the on-chip input network of `doc/input_network.md` and a cascode on the input device. The stack current flows from vdd through M3 and Ld2 to node x, and on through Ld1, M2, M1 and Ls to vss. Node x is an AC ground, so M1 and M2 form the first stage with Ld1 as its load, and M3 the second stage with Ld2. Cc couples the M2 drain to the M3 gate, and a capacitive divider matches the M3 tank to 50 ohm at rfout (reference thesis 5.2.6). The schematic holds kit devices only. The layout of the cells beyond the input pair and the spirals is not drawn yet.

| Device | Kind | Size | Value | Role | Cell |
|---|---|---|---|---|---|
| ESD diodes | diodevdd_2kv, diodevss_2kv | the kit's smallest | 54.7 fF at the pad at tt | protection of rfin to vdd and vss | `rf_pad` |
| Cin | cap_cmim | 36.46 um square | 2000 fF | DC block between the pad and Lg | `rf_pad` |
| Lg | inductor2 | w 7, s 2.1, d 203.53 um, 6 turns | 15.0 nH | gate spiral | `spiral_lg` |
| M1 | sg13_lv_nmos | 40 um in 20 fingers, L 0.13 um | | input device | `input_pair` |
| Cex | cap_cmim | 11.99 um square | 217.6 fF | gate-source capacitor that sets the input Q | `bias` |
| Ls | inductor2 | w 24, s 2.1, d 208.9 um, 2 turns | 1.73 nH | source degeneration | `spiral_ls` |
| M2 | sg13_lv_nmos | 20 um in 10 fingers, L 0.13 um | | cascode | `input_pair` |
| Ld1 | inductor2 | w 2.5, s 2.1, d 224.43 um, 12 turns | 66.9 nH | first-stage load from the M2 drain to node x | `spiral_ld1` |
| Rd1 | rppd | 1 by 8 um | about 2.1 kohm | across Ld1, sets the gain | `second_stage` |
| Cc | cap_cmim | 25.77 um square | 1000 fF | coupling from the M2 drain to the M3 gate | `second_stage` |
| M3 | sg13_lv_pmos | 20 um in 10 fingers, L 0.13 um | | second stage | `second_stage` |
| Ld2 | inductor2 | w 12.5, s 2.1, d 183.7 um, 5 turns | 9.08 nH | second-stage load from the M3 drain to node x | `spiral_ld2` |
| C2 | cap_cmim | 18.49 um square | 515.4 fF | divider, from the M3 drain to rfout | `second_stage` |
| C1 | cap_cmim | 31.81 um square | 1522.4 fF | divider, from rfout to vss | `second_stage` |
| Cx | cap_cmim | 57.68 um square | 5000 fF | bypass of node x | `bias` |
| CB | cap_cmim | 36.46 um square | 2000 fF | bypass of the cascode gate | `bias` |
| MB1 | sg13_lv_nmos | 4 um in 2 fingers | | replica of M1 at a tenth | `bias` |
| MB2 | sg13_lv_nmos | 2 um in 1 finger | | replica of M2 at a tenth | `bias` |
| MC | sg13_lv_nmos | 0.5 by 2.5 um, diode | | sets the cascode voltage | `bias` |
| Rref | rppd | 1 by 104 um | about 27 kohm | reference from vdd into the replica | `bias` |
| Rc | rppd | 1 by 70 um | about 18 kohm | feed of MC | `bias` |
| Rb | rppd, three | 0.5 by 38 um | about 20 kohm | gate feeds of M1, M2 and M3 | `bias` |

`design/lna.toml` holds every size with its reason, and `grelna netlist` writes the cells from it. A cap_cmim is drawn square, of the side that gives its value with the kit's 1.5 fF/um² and 0.04 fF/um of edge.

| Cell | Ports |
|---|---|
| `lna` | rfin, rfout, vdd, vss, d[4] to d[0], ld, rst_n |
| `rf_pad` | rfin, core, vdd, vss |
| `input_pair` | gate, source, cascode, drain, vss |
| `spiral_lg`, `spiral_ls`, `spiral_ld1`, `spiral_ld2` | p, m, vss |
| `second_stage` | first, x, gate, drain, rfout, vdd, vss |
| `bias` | gate, source, cascode, x, gate3, vdd, vss |

The block's ports follow the plan's port table. d[4:0], ld and rst_n reach the register, which is not drawn yet, so nothing inside the block uses them.

## Stand-in bias

The DAC and the register are not drawn yet, so Rref feeds the replica directly. MB1 and MB2 copy M1 and M2 at a tenth of their widths. The gate of MB1 is the mirror node, which feeds M1 through an Rb, so that M1 carries ten times the reference current. MC, a long diode fed by Rc, sets the cascode voltage, which reaches MB2 directly and M2 through an Rb with CB to vss. Since MB2's gate sits at the cascode voltage, the drain of MB1 sits at the drain voltage of M1, and the mirror holds at the stack's VDS. The Rc branch is the real branch that follows Rref and carries the part of the budget's 45 uA beside the stack that the reference and the DAC will draw (finding T3 of the design review). M3's gate is fed from node x through an Rb, so M3 is a diode at DC and node x settles where it carries the stack current (finding R10).

The dc bench gives the operating point and every branch current at each corner (section "dc bench").

## First sizing

The block is sized at tt by the equations and the commands below, as the reasons in the design file name them. The optimiser sizes it again at the worst corners.

| Part | Sized by |
|---|---|
| Ls and Cex | `grelna input --corner tt --write`, for 50 ohm at f0 with the stated models of Lg and Ls |
| Lg and Ls | `grelna spiral --l`, for 15 nH and for the solved Ls |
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

## sp bench

`benches/sp.sp` is a plain ngspice deck that `grelna netlist` renders into `build/benches/sp.sp`. It runs `.sp` from 0.1 to 10 GHz in 10 MHz steps with 50 ohm ports, so that the band edges fall on points, and prints s11_max_db and s21_min_db over 2.40 to 2.48 GHz, k_min and delta_max over the whole sweep, and s22_max_db for information. It writes its S parameters to `sp.s2p` in its run folder. ngspice's `meas` on `.sp` data crashes in version 45, so the deck picks the band with a mask in vector arithmetic. The pad's plate capacitance, which only extraction will find, is an estimate in the deck, 45.33 fF, so that it and the ESD diodes' 54.7 fF at tt make up the 100 fF budget at rfin. `grelna.pad` takes the diodes' capacitance from the kit's `sg13g2_esd.lib`, and a test holds it within 1 % of an ngspice `.ac` of the two diodes.

`doc/figures/block.py` at commit b492a40 ran the bench on the schematic at each corner, in 0.14 to 0.16 s a run on 2 cores.

| Corner | S11 max | S21 min | K min | Determinant max | S22 max |
|---|---|---|---|---|---|
| tt | -18.04 dB | 12.73 dB | 37.5 | 0.9950 | -13.54 dB |
| ss_hot | -12.75 dB | 7.90 dB | 74.3 | 0.9951 | -11.02 dB |
| ff_cold | -17.05 dB | 15.79 dB | 13.3 | 0.9949 | -7.78 dB |
| sf_hot | -20.83 dB | 12.41 dB | 40.2 | 0.9949 | -12.29 dB |
| fs_cold | -15.40 dB | 12.84 dB | 31.9 | 0.9951 | -15.97 dB |

S11, K and the determinant meet their rows at every corner, and S21 meets its row at tt with 2.7 dB to spare. S21 misses at ss_hot by 2.1 dB. There the stack carries 201.5 uA, 20 % less than at tt, and node x falls to 0.525 V, which leaves M2 0.195 V from drain to source at 1.14 V of supply. The first sizing holds tt, and the budget table sizes S21 at the ss_hot current, which is the optimiser's work. The row stays pending with this figure. The S21 spread from 7.9 to 15.8 dB over the corners follows the supply current, whose spread the bias was built to allow. The determinant's greatest value falls at 0.1 GHz, where both ports reflect almost all, and stays under 1 at every corner.

signoff runs the bench on the schematic at the five corners and at 10 mismatch samples at tt, where S21 lies between 10.95 and 13.30 dB.

## Cross-checks

An independent `.ac` run of the same schematic drives rfin from a 1 V source through 50 ohm into the same pad estimate and loads rfout with 50 ohm. S21 is 2 V(rfout)/Vs and S11 comes from the input impedance V(rfin)/I. `doc/figures/block.py` at commit b492a40 gave, at tt:

| Frequency | S11, .sp | S11, .ac | S21, .sp | S21, .ac |
|---|---|---|---|---|
| 2.40 GHz | -27.0979 dB | -27.0979 dB | 12.9260 dB | 12.9260 dB |
| 2.44 GHz | -24.4843 dB | -24.4843 dB | 12.9322 dB | 12.9322 dB |
| 2.48 GHz | -18.0448 dB | -18.0448 dB | 12.7273 dB | 12.7273 dB |

The test `test_ac_with_a_50_ohm_source_agrees_with_sp` holds both within 0.1 dB. `grelna twoport` on the bench's `sp.s2p` gives k_min of 37.4949 at 1.95 GHz and delta_max of 0.995035 at 0.1 GHz, the deck's figures to every printed digit, which `test_twoport_on_the_bench_touchstone_agrees_with_the_deck` holds within 1e-3.

## Noise bench

`benches/noise.sp` runs `.noise` on the block between a 50 ohm source and a 50 ohm load over the band, in 10 MHz steps, and prints nf_max_db over 2.40 to 2.48 GHz and nf_f0_db for information. The noise figure follows the standard definition of reference thesis 2.5, with the source at 290 K at every corner (finding R5 of the design review). ngspice heats the source resistor to the circuit temperature, and a `dtemp` written as an expression of `temper` turns the resistor into a noiseless behavioural one, so the deck reads the circuit temperature after the operating point and sets the source's `dtemp` to hold it at 290 K. The figure is the input-referred noise over 4kT0R. The load belongs to the measurement, so it is a noiseless controlled source of 20 mS. The pad estimate of the sp bench is in this deck too.

`doc/figures/noise.py` at commit 81496b3 made every table of this section and the next two, and ran the bench on the schematic at each corner in 0.14 to 0.20 s a run on 2 cores.

| Corner | NF max | NF at f0 |
|---|---|---|
| tt | 4.64 dB | 4.58 dB |
| ss_hot | 6.54 dB | 6.42 dB |
| ff_cold | 3.42 dB | 3.40 dB |
| sf_hot | 5.26 dB | 5.22 dB |
| fs_cold | 4.13 dB | 4.05 dB |

NF meets its row of 6 dB at four corners and misses it at ss_hot by 0.54 dB, where the stack carries 20 % less current and Lg is hot and slow. The stretch row of 4 dB holds only at ff_cold. Both rows stay pending with these figures until the optimiser sizes the block at ss_hot.

ngspice's noise summary at f0 splits the output noise power among the devices.

| Part | tt | ss_hot |
|---|---|---|
| the source | 34.8 % | 22.8 % |
| Lg, its series and substrate losses | 22.3 % | 20.8 % |
| M1 | 19.0 % | 22.7 % |
| Ld1 and Rd1 | 10.0 % | 13.4 % |
| M3, Ld2 and the divider | 7.8 % | 13.6 % |
| M2 | 2.7 % | 3.5 % |
| the gate feeds and the bias | 2.1 % | 1.9 % |
| Ls | 1.2 % | 1.2 % |
| the pad, its ESD diodes and Cin | 0.0 % | 0.0 % |

Lg's loss costs about as much as M1, and the second stage, Ld1 with Rd1 and M3 with its tank, a fifth at tt and more than a quarter at ss_hot. With the kit's model at rfmode 0 the gate resistance of M1 has no noise source of its own, and its share is part of M1's.

An earlier form of the spiral model wrote its resistances with `temper`, which ngspice turned into noiseless behavioural resistors, so no spiral made noise. With that model the bench read 3.15 dB at tt and 4.93 dB at ss_hot. The model now writes them with temperature coefficients (`doc/spiral_model.md`).

### Cross-checks

The bench's deck, unchanged but for a matched 3 dB pad in place of the block, and ngspice's own noise figure from `.sp` on the same circuits:

| Case | Corner | Bench | 1 + (L - 1) T / 290 K | ngspice `.sp` | `.sp` brought to 290 K |
|---|---|---|---|---|---|
| 3 dB pad | ss_hot, 85 C | 3.4939 dB | 3.4928 dB | 3.0113 dB | 3.4939 dB |
| 3 dB pad | ff_cold, -20 C | 2.7261 dB | 2.7252 dB | 3.0113 dB | 2.7261 dB |
| block at f0 | tt | 4.5806 dB | | 4.4838 dB | 4.5806 dB |
| block at f0 | ss_hot | 6.4222 dB | | 5.7321 dB | 6.4222 dB |

The bench gives the pad's standard figure within 0.0011 dB, with the pad estimate at rfin, which the deck keeps, mismatching the pad a little. `test_noise_bench_on_a_3_db_pad_gives_the_standard_figure` holds it within 0.02 dB. ngspice's `.sp` takes the ports' noise at the circuit temperature and reads the pad's loss of 3.01 dB at every temperature, which is the error of finding R5, and `test_pad_read_with_the_source_at_the_circuit_temperature_fails` holds that such a reading fails the check. Brought to 290 K by F = 1 + (F_T - 1) T / 290 K, the `.sp` figure of the block matches the bench's to every printed digit, a second formulation by the noise correlation of the two ports, which `test_block_noise_figure_agrees_with_the_sp_noise_option` holds within 0.1 dB. The output noise over the source's share of it gives the same figures again.

The hand estimate of reference thesis (3.35), with (3.34)'s losses Rlg, Rg and Rls over Rs, from the device tables at tt:

| Form | Effective fT | Drain noise term | Gate noise term | (Rlg + Rg + Rls) / Rs | NF |
|---|---|---|---|---|---|
| with Cgs of M1 | 21.24 GHz | 0.006 | 1.195 | 0.448 | 4.23 dB |
| with Cgs and Cex | 2.40 GHz | 0.464 | 1.195 | 0.448 | 4.92 dB |

The thesis's form takes Cgs as the whole input capacitance. Here Cex sets most of it, so the effective fT falls from 21 to 2.4 GHz and the drain noise term grows from a trace to half the source's noise. The gate noise term, with the long-channel δ of 4/3 and |c| of 0.395, is large because gm Rs is only 0.185 at this current, and the kit's model at rfmode 0 holds no induced gate noise of that size, so the form puts M1 at 1.66 of the noise factor against 0.55 in the summary. The hand form leaves out the pad, Cin and the ESD diodes, the substrate branches of the spirals, which are part of Lg's share, and M2, the bias with its gate feeds and the second stage, which together take 22.6 % of the output noise at tt. The hand figure lies 0.34 dB above the simulated 4.58 dB at f0, which is partly the balance of these omissions.

## dc bench

`benches/dc.sp` runs the operating point of the block with 50 ohm ports and prints the supply current idd_ua, the current of each branch, node x, the gate voltage of M1 and the margin of M1, M2 and M3 above saturation, which is VDS minus the model's VDSAT. The stack current is M1's drain current and the DAC branch is MC's. The reference is the current in Rref, from the voltage across it and the model's resistance. Without the DAC, Rref feeds the replica alone, so the reference and the replica are one branch and count once in the sum. The power-down current ipd_ua needs the power-down switches, which come with the DAC, so the stretch row ipd has no figure yet and the row `plan:cell:dac` names it.

`doc/figures/dc_ip3.py` at commit 5da8c29 made every table of this section and the next two.

| Corner | Supply | Stack | Reference and replica | DAC branch | Sum of branches | Node x | M1 gate | M1 margin | M2 margin | M3 margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 293.6 uA | 252.6 uA | 25.33 uA | 15.73 uA | 293.6 uA | 0.604 V | 0.521 V | 152 mV | 93 mV | 383 mV |
| ss_hot | 232.8 uA | 201.5 uA | 20.43 uA | 10.95 uA | 232.8 uA | 0.525 V | 0.531 V | 137 mV | 16 mV | 397 mV |
| ff_cold | 370.0 uA | 316.7 uA | 31.52 uA | 21.82 uA | 370.0 uA | 0.686 V | 0.505 V | 168 mV | 172 mV | 363 mV |
| sf_hot | 293.2 uA | 254.6 uA | 25.35 uA | 13.23 uA | 293.2 uA | 0.666 V | 0.513 V | 180 mV | 100 mV | 297 mV |
| fs_cold | 296.6 uA | 253.0 uA | 25.48 uA | 18.16 uA | 296.6 uA | 0.551 V | 0.522 V | 128 mV | 87 mV | 456 mV |

At tt the block draws 293.6 uA, within the budget of 295 uA, and the bias branches take 41.1 uA of it. The supply current spreads from 0.79 to 1.26 times its tt value, as the rppd reference and the replica let it, and stays under the 400 uA row at every corner. The plan budgets 50 mV of margin for each stack device at every corner. M2 misses it at ss_hot, where node x falls to 0.525 V at 1.14 V of supply and M2 keeps 16 mV, the same corner where S21 misses its row. `test_stack_devices_keep_50_mv_above_saturation` lists ss_hot as a miss, and the optimiser sizes the stack at that corner.

signoff runs the bench on the schematic at the five corners and at 10 mismatch samples at tt, where the kit's mismatch sections move the supply current between 251.2 and 310.6 uA (`signoff run signoff/lna.toml` at commit 04e8ca8). The spread is the stack's, since MB1 mirrors M1 at a tenth of its width.

### Cross-checks

| Ports at tt | Supply | M1 gate |
|---|---|---|
| attached | 293.631 uA | 0.52136 V |
| open | 293.631 uA | 0.52136 V |

Cin blocks the port's 0 V from the gate, so the ports leave the operating point unchanged to every printed digit (finding R2 of the design review). `test_ports_leave_the_supply_and_the_input_gate_as_they_are_open` holds both within 1 %, with each port replaced by 1 Tohm, since a node held only by capacitors leaves the operating point singular. With Cin shorted in a copy of the cells, `test_port_at_the_gate_without_cin_pulls_it_down` finds the gate below 50 mV. The supply current equals the sum of the printed branches at every corner to the table's digits, and `test_supply_current_is_the_sum_of_the_branches` holds it within 0.5 %. At tt the stack carries 252.56 uA, and the tt device table gives 252.77 uA for M1's 40 um at its printed VGS of 0.5209 V and VDS of 0.3042 V, interpolated between the table's drain voltages. The two differ by 0.08 %, and `test_stack_current_agrees_with_the_device_table` holds them within 2 %.

## ip3 bench

`benches/ip3.sp` drives the block from a 50 ohm source with two tones of equal available power at 2.435 and 2.445 GHz and loads rfout with 50 ohm, with the pad estimate of the sp bench at rfin. The bias comes from the operating point, so only the tanks settle, and the transient runs 20 ns of settling and then one window of 200 ns at a 5 ps step. The window is one common period of both tones and both third-order products at 2.425 and 2.455 GHz, all of which lie on a 5 MHz grid. The deck writes the source voltage and rfout over the window at two levels, -50 and -40 dBm a tone, and the post-processing script `benches/ip3.py` takes single-bin DFTs over exactly that window.

The script gives the input level as the source's available power and the output as the power into the load. For each product it takes IIP3 as the input level plus half the distance from the adjacent tone to the product at rfout, the lower product with 2.435 GHz and the upper with 2.445 GHz, and OIP3 as IIP3 plus that tone's gain. It prints the worse of the two as iip3_dbm and oip3_dbm, from the lower level, and the products' rise between the levels in dB per dB as im3_slope, the one farther from 3. It refuses a window that is not a whole common period, levels less than 3 dB apart, a slope outside 2.7 to 3.3 for either product, and a missing, empty, truncated or garbled waveform file, and then prints no figure.

| Corner | IIP3, lower | IIP3, upper | IIP3 | OIP3 | IM3 slope | Gain | S21 min | S21 minus 20 dB | IIP3 at -40 dBm | Run time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -21.71 dBm | -21.61 dBm | -21.71 dBm | -8.80 dBm | 3.012 | 12.89 dB | 12.73 dB | -7.27 dBm | -21.93 dBm | 10.1 s |
| ss_hot | -18.10 dBm | -17.73 dBm | -18.10 dBm | -9.75 dBm | 3.065 | 8.31 dB | 7.90 dB | -12.10 dBm | -18.46 dBm | 9.9 s |
| ff_cold | -24.74 dBm | -24.72 dBm | -24.74 dBm | -8.84 dBm | 2.958 | 15.92 dB | 15.79 dB | -4.21 dBm | -24.87 dBm | 11.2 s |
| sf_hot | -21.69 dBm | -21.58 dBm | -21.69 dBm | -9.20 dBm | 2.996 | 12.49 dB | 12.41 dB | -7.59 dBm | -21.85 dBm | 12.2 s |
| fs_cold | -21.60 dBm | -21.52 dBm | -21.60 dBm | -8.43 dBm | 3.029 | 13.14 dB | 12.84 dB | -7.16 dBm | -21.90 dBm | 9.8 s |

The run times are those of one ngspice run for both levels, two runs at a time on 2 cores, well inside the plan's 150 s a corner. IIP3 meets its row of -20 dBm only at ss_hot, where the gain is least, and misses it by 1.6 to 1.7 dB at tt, sf_hot and fs_cold and by 4.7 dB at ff_cold. OIP3 at rfout stays between -9.75 and -8.43 dBm over the corners while the gain spreads over 7.6 dB, so the block's linearity is set at its output. The second stage's bound of the plan, OIP3 at rfout of at least S21 minus 20 dB, holds only at ss_hot (finding S1). Both rows stay pending with these figures.

The products come mostly from the block's low-frequency nodes. At -50 dBm at tt the products at M3's gate lie 66.2 and 66.9 dB below the tones, and at rfout only 56.6 and 56.8 dB. With node x held by an ideal 1 uF in a copy of the cells, the products fall by 21 to 32 dB, so far that the slope check would refuse the run, and IIP3 read at -50 dBm rises from -21.7 to about -11 dBm. Most of the products therefore arise between M3's gate and rfout and depend on node x at the tones' 10 MHz spacing, where Cx of 5 pF is about 3.2 kohm. The study "OIP3 budget of the second stage", which found M3 alone at +0.5 dBm, held node x and the gate bias of M3 with ideal buffers, so it could not see these products. Holding node x at the tone spacing is the optimiser's work with the rest of the IIP3 row.

### Cross-checks

With the block replaced by a known polynomial, a 50 ohm input resistor and a behavioural source of a1 x + a3 x³ of the input voltage behind 50 ohm at rfout, with a1 of 4 and a3 of -533.3 per volt squared, (2.57) of reference thesis 2.6.4 puts IIP3 at an input amplitude of 0.1 V, which the two-port module gives as -10.0000 dBm into 50 ohm. The unchanged bench and script give -9.9829 dBm, with a slope of 2.9994 and a gain of 6.0167 dB against the 6.02 dB of the halved output. `test_polynomial_gives_the_intercept_of_2_57` holds the bench within 0.2 dB of (2.57).

| Case at tt | IIP3 | IM3 slope | Run time |
|---|---|---|---|
| the bench, 20 ns of settling and a 5 ps step | -21.708 dBm | 3.012 | 9.8 s |
| 60 ns of settling | -21.762 dBm | 3.005 | 13.5 s |
| 2.5 ps step | -21.757 dBm | 2.997 | 17.2 s |

Longer settling or a finer step moves IIP3 by at most 0.054 dB. The script's own tests build waveforms of chosen products and slopes and hold each refusal and each pick of the worse product in both orders.

## Input device model

M1 is drawn with the kit's plain nmos PCell and simulated at `rfmode` 0 in the schematic, as the layout that LVS matches and the extracted netlist carry it. The design notes give the reasons, and the same run gave the figures under each option.

| M1 | Corner | S11 max | S21 min | NF max | Gm |
|---|---|---|---|---|---|
| rfmode 0, the choice | tt | -18.04 dB | 12.73 dB | 4.64 dB | 6.29 mS |
| rfmode 0, the choice | ss_hot | -12.75 dB | 7.90 dB | 6.54 dB | 4.80 mS |
| rfmode 1 | tt | -15.30 dB | 12.03 dB | 5.14 dB | 5.82 mS |
| rfmode 1 | ss_hot | -11.51 dB | 7.19 dB | 7.11 dB | 4.43 mS |

Gm is the AC current into the cascode per volt of source EMF at f0, through a 0 V probe in the drain of M1 in a copy of the block's netlist.

## Faults

Two faults of the specification are judged on the schematic. Each is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds the netlists.

| Fault | Patch | Row named | Outcome |
|---|---|---|---|
| ls_halved | the source spiral swapped for one of half its inductance, 0.862 nH | s11 | not caught |
| input_width_halved | M1 at 10 of its 20 fingers, 20 um, with the replica as it is | s21 | not caught |

Before planting ls_halved, the hand estimate of finding R7 gave its effect. At tt, gm Ls / (Cgs + Cex) is 26.0 ohm of the input's 50 ohm, so halving Ls takes 13.0 ohm from the real part and 13.2 ohm from the reactance, which leaves about 37.0 - j13.2 ohm and S11 near -13.5 dB at f0, inside the row. The run agrees. Halving M1 halves the mirror ratio of the replica as well, so the stack current halves and S21 falls most. The clean block already misses s21 at ss_hot, so no row that the fault affects can turn from passing to failing, and the fault is not caught either. Both stay listed as misses with their figures in `signoff/pending`, and neither the sizing nor the rows were changed to catch them.

| Fault | Corner | S11 max | S21 min | NF max |
|---|---|---|---|---|
| none | tt | -18.04 dB | 12.73 dB | 4.64 dB |
| none | ss_hot | -12.75 dB | 7.90 dB | 6.54 dB |
| none | ff_cold | -17.05 dB | 15.79 dB | 3.42 dB |
| none | sf_hot | -20.83 dB | 12.41 dB | 5.26 dB |
| none | fs_cold | -15.40 dB | 12.84 dB | 4.13 dB |
| ls_halved | tt | -17.43 dB | 13.35 dB | 4.58 dB |
| ls_halved | ss_hot | -17.02 dB | 8.42 dB | 6.41 dB |
| ls_halved | ff_cold | -12.38 dB | 16.37 dB | 3.44 dB |
| ls_halved | sf_hot | -15.14 dB | 12.83 dB | 5.23 dB |
| ls_halved | fs_cold | -20.21 dB | 13.52 dB | 4.05 dB |
| input_width_halved | tt | -10.83 dB | 5.43 dB | 6.63 dB |
| input_width_halved | ss_hot | -17.96 dB | 1.31 dB | 8.97 dB |
| input_width_halved | ff_cold | -7.52 dB | 7.75 dB | 5.17 dB |
| input_width_halved | sf_hot | -9.81 dB | 4.66 dB | 7.51 dB |
| input_width_halved | fs_cold | -12.41 dB | 6.16 dB | 5.84 dB |

The benches are the ones that signoff runs, on netlists that the generator writes from the design with each fault's change.

## Open

The spirals' mutual inductances are not in the benches until the floorplan of step 11. The pad estimate stands until the `rf_pad` cell is drawn and extracted. The Ld1 tank moves with the substrate over the corners (design notes, "Drain tanks"), and the spread of S21 and NF over the corners, with the misses at ss_hot, is the optimiser's to settle, as are the IIP3 row, the OIP3 bound and M2's margin at ss_hot. The power-down current waits for the DAC.
