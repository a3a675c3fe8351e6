# Block

## Design

The block is the current-reuse amplifier of reference thesis Figure 5.1 (section 5.2.1), with the on-chip input network of `doc/input_network.md` and a cascode on the input device. The stack current flows from vdd through M3 and Ld2 to node x, and on through Ld1, M2, M1 and Ls to vss. Node x is an AC ground, held to vdd at the tones' spacing by MCX, so M1 and M2 form the first stage with Ld1 as its load, and M3 the second stage with Ld2. Cc couples the M2 drain to the M3 gate, and a capacitive divider matches the M3 tank to 50 ohm at rfout (reference thesis 5.2.6). The schematic holds kit devices only. The layout of the cells beyond the input pair and the spirals is not drawn yet.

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
| Rd1 | rppd | 1 by 12 um | about 3.1 kohm | across Ld1, sets the gain | `second_stage` |
| Cc | cap_cmim | 25.77 um square | 1000 fF | coupling from the M2 drain to the M3 gate | `second_stage` |
| M3 | sg13_lv_pmos | 20 um in 10 fingers, L 0.13 um | | second stage | `second_stage` |
| Ld2 | inductor2 | w 12.5, s 2.1, d 183.7 um, 5 turns | 9.08 nH | second-stage load from the M3 drain to node x | `spiral_ld2` |
| C2 | cap_cmim | 18.49 um square | 515.4 fF | divider, from the M3 drain to rfout | `second_stage` |
| C1 | cap_cmim | 31.81 um square | 1522.4 fF | divider, from rfout to vss | `second_stage` |
| Cx | cap_cmim | 57.68 um square | 5000 fF | bypass of node x at f0 | `bias` |
| MCX | sg13_lv_pmos, ten | 870 um in 435 fingers each, L 2 um, gate on node x | about 200 pF | bypass of node x to vdd at the tones' spacing | `bias` |
| CB | cap_cmim | 36.46 um square | 2000 fF | bypass of the cascode gate | `bias` |
| MB1 | sg13_lv_nmos | 2 um in 1 finger, L 0.13 um | | replica of M1 at a twentieth | `bias` |
| MB2 | sg13_lv_nmos | 1.2 um in 1 finger, L 0.13 um | | cascode of MB1, the replica of M2 | `bias` |
| MNP1 | sg13_lv_nmos | 45 um in 15 fingers, L 1 um, diode | | the beta multiplier's diode | `bias` |
| MNP2 | sg13_lv_nmos | 360 um in 120 fingers, L 1 um | | the beta multiplier's wide device, K of 8 | `bias` |
| MPP1, MPP2 | sg13_lv_pmos | 40 um in 20 fingers, L 2 um | | the beta multiplier's mirror, MPP2 its diode | `bias` |
| Rptat | rppd | 0.5 by 72.8 um | about 37 kohm | sets the beta multiplier's current | `bias` |
| MNC1 | sg13_lv_nmos | 2 um in 1 finger, L 1 um | | its gate-source voltage across Rctat sets the second loop's current | `bias` |
| MNC2 | sg13_lv_nmos | 20 um in 10 fingers, L 0.5 um | | follower that holds that voltage across Rctat | `bias` |
| MPC1, MPC2 | sg13_lv_pmos | 40 um in 20 fingers, L 2 um | | the second loop's mirror, MPC2 its diode | `bias` |
| Rctat | rppd | 0.5 by 272 um | about 138 kohm | sets the second loop's current | `bias` |
| MOP, MOC | sg13_lv_pmos | 106 and 146 um in 53 and 73 fingers, L 2 um | | output mirror, the sum of both loops into the replica | `bias` |
| Rshift | rppd | 0.5 by 54 um | about 28 kohm | holds the cascode node above the gate of MB1 | `bias` |
| MSP1 to MSP3, MSC1 to MSC3 | sg13_lv_nmos, sg13_lv_pmos | pulls 1 by 0.13 um, senses 6 by 1 and 0.3 by 1 um, pull-ups 0.15 by 40 um | | a start-up on each loop | `bias` |
| MCUTP, MCUTC | sg13_lv_nmos | 10 um in 5 fingers, L 0.13 um | | return Rptat and Rctat to vss while enabled | `bias` |
| power-down switches | sg13_lv_nmos, sg13_lv_pmos | 0.15 by 0.13 um, ten | | the inverter of pd and the switches that pd drives | `bias` |
| Rb | rppd, three | 0.5 by 38 um | about 20 kohm | gate feeds of M1, M2 and M3 | `bias` |

`design/lna.toml` holds every size with its reason and the floorplan of the spirals, and `grelna netlist` writes the cells and the benches from it. A cap_cmim is drawn square, of the side that gives its value with the kit's 1.5 fF/um² and 0.04 fF/um of edge, and a value above the PCell's 8 pF as equal instances of at most 8 pF each.

| Cell | Ports |
|---|---|
| `lna` | rfin, rfout, vdd, vss, d[4] to d[0], ld, rst_n |
| `rf_pad` | rfin, core, vdd, vss |
| `input_pair` | gate, source, cascode, drain, vss |
| `spiral_lg`, `spiral_ls`, `spiral_ld1`, `spiral_ld2` | p, m, vss |
| `second_stage` | first, x, gate, drain, rfout, vdd, vss |
| `bias` | gate, source, cascode, x, gate3, pd, vdd, vss |

The block's ports follow the plan's port table. The register is not drawn yet, so d[4], its pd bit, drives the bias's pd directly, where 1 powers the block down, and nothing inside the block uses d[3:0], ld and rst_n.

## Flat reference

The bias holds the plan's temperature-flat reference (grelna architecture, "The block"), built to the stack current's envelope of section "Held-current study". Two self-biased loops each carry about 2.1 uA at tt, and an output mirror sums them into the replica. In the first, the beta multiplier MNP1 and MNP2, with eight of MNP1's fingers in MNP2 and Rptat in its source, runs near weak inversion, where its current is n UT ln K over Rptat and rises with the absolute temperature. In the second, the follower MNC2 holds the gate-source voltage of MNC1 across Rctat, so that its current is that voltage over Rctat and falls with temperature as the threshold does. Each loop has a PMOS mirror 2 um long, MPP1 and MPP2 or MPC1 and MPC2. The output mirror MOP and MOC copies 53/20 of the first loop and 73/20 of the second into the replica's cascode node, so that the beta multiplier gives about 41 % of the sum, the share at which the two slopes cancel. Rshift, MB1 and MB2 are those of the constant-gm reference. The sum follows 1/R of rppd, so Rshift's drop, the cascode level, does not follow the resistor corner, which the study found to close its window. With the present sizing and Rd1, Rptat and Rctat set the replica at 13.29 uA and the stack at 263.3 uA at tt, the plan's budget of about 265 uA and inside the envelope of 13.96 uA and 8.6 % either way. The design notes say why this form was chosen ("Flat reference").

Each loop has a start-up of its own, a long pull-up MSP3 or MSC3 whose gate is pd, a sense MSP2 or MSC2 that copies the loop's own NMOS, MNP1 or MNC1, and a pull MSP1 or MSC1 on the loop's PMOS gates. While its loop carries no current, the pull-up holds the start-up's node high and the pull starts the loop, and once the loop runs its own copy holds the node low. Neither start-up sees the other loop or the sum, since a start-up on the sum would end once one loop alone held the gate of M1 up (case X3 of the design review's fifth round). Once both loops run, the start-ups draw 0.176 to 0.439 uA in all.

| Switch | Gate | Pulls | So that |
|---|---|---|---|
| MINVP, MINVN | pd | enable to the inverse of pd | the PMOS switches have their gate drive |
| MOFFPP, MOFFPC | enable | each loop's PMOS gates to vdd | both loops' mirrors and the output mirror are off |
| MOFFDP | pd | the gates of MNP1 and MNP2 to vss | the beta multiplier is off |
| MOFFDC | pd | the gate of MNC2 to vss | the second loop is off |
| MOFFSP, MOFFSC | pd | each start-up's node to vss | the start-ups are cut, with their pull-ups, whose gate is pd |
| MCUTP, MCUTC | enable | Rptat and Rctat open at vss | MNP2 and MNC2 leak through no resistor |
| MOFFM | pd | the mirror node to vss | MB1 is off, and M1 through its Rb |
| MOFFX | enable | node x to vdd | M3 is off through its Rb, with no voltage across it |

MCUTP and MCUTC carry each loop's current while the block is enabled, with 0.17 to 0.22 % of Rptat's resistance at tt, ss_cold and ff_hot_low. Without them MNP2, 360 um wide, leaked 1.3 uA at ff_hot_low in power-down, past the stretch row ipd. Every table of this section comes from `doc/figures/reference.py --workers 5` at commit ea526a9, in 393 s with five workers on eight cores, but for the held current's, which names its own run.

### Figures at the ten corners

With the flat reference and the couplings in:

| Corner | S11 (dB) | S21 (dB) | NF (dB) | IIP3 (dBm) | Supply (uA) | Stack (uA) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) | Least mirror margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -19.96 | 13.98 | 4.41 | -15.21 | 285.4 | 263.3 | 127 | 109 | 385 | 70, MB2 |
| ss_hot | -12.89 | 10.16 | 5.90 | -18.24 | 269.7 | 248.5 | 127 | -20 | 406 | 67, MB2 |
| ff_cold | -14.22 | 16.12 | 3.45 | -17.78 | 299.6 | 276.6 | 123 | 243 | 358 | 70, MB2 |
| sf_hot | -19.58 | 14.20 | 4.94 | -16.37 | 300.3 | 277.1 | 131 | 131 | 301 | 41, MB2 |
| fs_cold | -16.37 | 13.44 | 4.01 | -15.13 | 270.0 | 249.1 | 123 | 95 | 455 | 92, MB2 |
| ss_cold | -10.76 | 10.72 | 4.58 | -19.68 | 266.7 | 245.9 | 154 | -27 | 490 | 59, MOC |
| ff_hot_low | -10.75 | 15.79 | 4.53 | -18.85 | 294.9 | 272.1 | 85 | 154 | 266 | -9, MB2 |
| ss_hot_rlow | -12.06 | 16.22 | 4.31 | -24.23 | 337.0 | 310.6 | 123 | -43 | 418 | 43, MOC |
| sf_hot_rlow | -10.35 | 17.44 | 4.27 | -20.15 | 343.1 | 316.7 | 137 | 169 | 308 | 38, MB2 |
| ff_cold_rhigh | -10.68 | 10.07 | 4.84 | -15.96 | 240.2 | 221.7 | 126 | 263 | 349 | 69, MB2 |

The constant-gm reference gives the figures of section "Figures of the written point", which the same run gave again to the printed digits. With MP1 replaced by a test source of 13.3 uA, the current that the flat reference matches at tt, run A of section "Held-current study" gave:

| Corner | Held (uA) | Stack (uA) | Supply (uA) | S11 (dB) | S21 (dB) | NF (dB) | K | IIP3 (dBm) | Node x (V) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.30 | 263.6 | 300.8 | -19.78 | 13.98 | 4.42 | 24.8 | -15.22 | 0.599 | 128 | 109 | 385 |
| ss_hot | 13.30 | 258.8 | 297.0 | -12.58 | 10.29 | 5.84 | 73.4 | -19.16 | 0.498 | 137 | -41 | 408 |
| ff_cold | 13.30 | 266.4 | 303.7 | -14.25 | 15.78 | 3.50 | 17.3 | -17.69 | 0.703 | 115 | 259 | 357 |
| sf_hot | 13.30 | 265.0 | 307.2 | -19.69 | 13.80 | 5.02 | 24.4 | -15.70 | 0.661 | 119 | 153 | 299 |
| fs_cold | 13.30 | 262.7 | 296.4 | -16.26 | 13.85 | 3.94 | 24.4 | -15.84 | 0.548 | 136 | 71 | 457 |
| ss_cold | 13.30 | 258.3 | 289.1 | -10.43 | 10.68 | 4.53 | 61.6 | -19.87 | 0.456 | 165 | -51 | 492 |
| ff_hot_low | 13.30 | 267.3 | 313.7 | -10.79 | 15.61 | 4.56 | 19.6 | -18.59 | 0.634 | 81 | 161 | 265 |
| ss_hot_rlow | 13.30 | 260.9 | 306.2 | -10.51 | 15.28 | 4.56 | 23.4 | -20.64 | 0.497 | 84 | 38 | 410 |
| sf_hot_rlow | 13.30 | 266.9 | 313.5 | -10.20 | 15.75 | 4.55 | 17.8 | -18.24 | 0.721 | 94 | 249 | 300 |
| ff_cold_rhigh | 13.30 | 265.6 | 298.0 | -10.81 | 11.74 | 4.51 | 27.0 | -15.43 | 0.703 | 173 | 180 | 356 |

S21 now meets its row at every corner, at least 10.07 dB at ff_cold_rhigh against 7.49 dB at ss_cold with the constant-gm reference, and NF meets its row too, at most 5.90 dB at ss_hot. The S21 spread falls from 10.12 to 7.37 dB. IIP3 misses at ss_hot_rlow, -24.23 dBm, and at sf_hot_rlow, -20.15 dBm, where the resistor corner lifts the stack to 310.6 and 316.7 uA, 18 and 20 % above tt, and M2 lies 43 mV into triode at ss_hot_rlow. With the current held flat, IIP3 there was -20.64 and -18.24 dBm. OIP3 at rfout stays at least S21 minus 20 dBm at eight corners and misses at ss_hot_rlow, -7.96 against -3.78 dBm, and at sf_hot_rlow, -2.65 against -2.56 dBm. The supply current lies between 240.2 and 343.1 uA, under the budget's 380 uA, and 285.4 uA at tt, within 295 uA. M2 misses its 50 mV at ss_hot, ss_cold and ss_hot_rlow, as with the held current, since the sizing still has M3 at 10 fingers and Rshift at 54 um.

### Margins of the mirrors

The dc bench prints VDS minus the model's VDSAT of every device of the two loops, the output mirror and the replica. The first eight columns are devices whose drains are free, which `test_mirrors_keep_50_mv_above_saturation` holds at 50 mV. The last four are diodes, whose drain is their gate, printed beside them. MNP1 runs below 4 UT at the fast, hot corners, where the model's VDSAT exceeds its gate voltage.

| Corner | MPP1 (mV) | MNP2 (mV) | MPC1 (mV) | MNC1 (mV) | MNC2 (mV) | MOP (mV) | MOC (mV) | MB2 (mV) | MPP2 (mV) | MPC2 (mV) | MNP1 (mV) | MB1 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 909 | 667 | 542 | 415 | 436 | 195 | 195 | 70 | 237 | 239 | 69 | 128 |
| ss_hot | 839 | 570 | 459 | 399 | 350 | 71 | 71 | 67 | 224 | 222 | 40 | 139 |
| ff_cold | 986 | 774 | 642 | 408 | 546 | 324 | 323 | 70 | 231 | 235 | 84 | 117 |
| sf_hot | 915 | 692 | 573 | 343 | 501 | 155 | 156 | 41 | 156 | 150 | 23 | 127 |
| fs_cold | 910 | 649 | 533 | 458 | 396 | 238 | 236 | 92 | 300 | 307 | 101 | 126 |
| ss_cold | 790 | 575 | 307 | 623 | 239 | 64 | 59 | 149 | 319 | 334 | 164 | 169 |
| ff_hot_low | 911 | 648 | 685 | 175 | 550 | 228 | 233 | -9 | 136 | 117 | -37 | 76 |
| ss_hot_rlow | 829 | 560 | 427 | 423 | 320 | 43 | 43 | 68 | 232 | 232 | 48 | 139 |
| sf_hot_rlow | 969 | 745 | 618 | 354 | 545 | 195 | 196 | 38 | 161 | 155 | 27 | 130 |
| ff_cold_rhigh | 993 | 781 | 664 | 392 | 566 | 347 | 346 | 69 | 225 | 228 | 79 | 118 |

The output mirror keeps 43 mV at ss_hot_rlow, under the replica's cascode node at 1.14 V, and MB2, the replica's cascode, keeps 41 and 38 mV at sf_hot and sf_hot_rlow and lies 9 mV into triode at ff_hot_low, since its margin is its gate-source voltage less Rshift's drop, and the gate-source voltage falls when hot. The test lists these four corners as misses. Both are the replica's, which M3's width and the cascode level move (section "Held-current study"), and the next sizing holds them.

### Each loop

The beta multiplier is compared with n UT ln K over Rptat, with n of MNP1 as 1 plus gmb over gm, and the second loop with the gate-source voltage of MNC1 over Rctat, both with the model's resistances at the corner.

| Corner | Beta multiplier (uA) | n UT ln K / Rptat (uA) | Ratio | CTAT loop (uA) | VGS of MNC1 / Rctat (uA) | Replica (uA) | Startup branches (uA) | Powered down (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.082 | 1.654 | 1.259 | 2.175 | 2.177 | 13.289 | 0.287 | 0.00161 |
| ss_hot | 2.143 | 1.793 | 1.195 | 2.001 | 2.002 | 12.738 | 0.176 | 0.00503 |
| ff_cold | 2.058 | 1.548 | 1.330 | 2.313 | 2.314 | 13.817 | 0.439 | 0.00245 |
| sf_hot | 2.474 | 1.972 | 1.254 | 2.060 | 2.061 | 13.921 | 0.263 | 0.0203 |
| fs_cold | 1.767 | 1.394 | 1.268 | 2.218 | 2.219 | 12.604 | 0.314 | 0.000747 |
| ss_cold | 1.507 | 1.267 | 1.189 | 2.485 | 2.487 | 12.623 | 0.246 | 0.000125 |
| ff_hot_low | 2.826 | 2.194 | 1.288 | 1.688 | 1.689 | 13.548 | 0.253 | 0.0646 |
| ss_hot_rlow | 2.615 | 2.188 | 1.195 | 2.576 | 2.578 | 15.939 | 0.176 | 0.00503 |
| sf_hot_rlow | 2.786 | 2.190 | 1.272 | 2.360 | 2.361 | 15.848 | 0.296 | 0.0209 |
| ff_cold_rhigh | 1.685 | 1.268 | 1.329 | 1.820 | 1.821 | 11.064 | 0.439 | 0.00245 |

The beta multiplier runs 19 to 33 % above its weak-inversion form, since MNP1 and MNP2 lie in the lower part of moderate inversion and MNP1's drain sits at its gate voltage, 0.18 V at tt, while MNP2's sits at 0.85 V. `test_beta_multiplier_at_tt_follows_its_closed_form` holds it within 35 % at tt, which a factor of 2 would fail. The second loop's current equals its closed form within 0.1 %, and `test_ctat_loop_at_tt_carries_the_gate_source_voltage_over_its_resistor` holds it within 1 %. The replica lies within 3.4 % of 53/20 of the first loop plus 73/20 of the second at every corner, least at ss_cold, where the output mirror has the least room, and `test_output_mirror_feeds_the_replica_the_sum_of_its_shares` holds it within 5 %.

### Single-term runs

Each run moves one term of the envelope from tt at 27 C and 1.2 V, and the supply runs move the supply alone at each corner.

Temperature alone:

| Run | Replica (uA) | From tt | Stack (uA) | Beta multiplier (uA) | CTAT loop (uA) |
|---|---|---|---|---|---|
| tt at -20 C | 13.221 | -0.5 % | 261.4 | 1.766 | 2.400 |
| tt at 0 C | 13.263 | -0.2 % | 262.4 | 1.899 | 2.308 |
| tt at 27 C | 13.289 | +0.0 % | 263.3 | 2.082 | 2.175 |
| tt at 50 C | 13.284 | -0.0 % | 263.7 | 2.239 | 2.055 |
| tt at 85 C | 13.231 | -0.4 % | 263.7 | 2.484 | 1.855 |

Transistor corner alone, at 27 C:

| Run | Replica (uA) | From tt | Stack (uA) | Beta multiplier (uA) | CTAT loop (uA) |
|---|---|---|---|---|---|
| tt at 27 C | 13.289 | +0.0 % | 263.3 | 2.082 | 2.175 |
| ss at 27 C | 14.335 | +7.9 % | 281.0 | 2.000 | 2.562 |
| ff at 27 C | 12.186 | -8.3 % | 244.2 | 2.145 | 1.803 |
| sf at 27 C | 13.938 | +4.9 % | 276.1 | 2.073 | 2.371 |
| fs at 27 C | 12.639 | -4.9 % | 250.5 | 2.082 | 1.988 |

Resistor corner alone:

| Run | Replica (uA) | From tt | Stack (uA) | Beta multiplier (uA) | CTAT loop (uA) |
|---|---|---|---|---|---|
| res typ | 13.289 | +0.0 % | 263.3 | 2.082 | 2.175 |
| res wcs | 11.951 | -10.1 % | 236.9 | 1.893 | 1.937 |
| res bcs | 14.947 | +12.5 % | 296.1 | 2.312 | 2.474 |

Supply alone, at each corner:

| Corner | Replica at 1.14 V (uA) | at 1.2 V (uA) | at 1.26 V (uA) | Spread over the supply |
|---|---|---|---|---|
| tt | 13.143 | 13.289 | 13.420 | -1.10 to +0.99 % |
| ss_hot | 12.738 | 12.893 | 13.026 | -1.20 to +1.03 % |
| ff_cold | 13.542 | 13.686 | 13.817 | -1.05 to +0.96 % |
| sf_hot | 13.770 | 13.921 | 14.055 | -1.08 to +0.96 % |
| fs_cold | 12.462 | 12.604 | 12.732 | -1.12 to +1.01 % |
| ss_cold | 12.623 | 12.812 | 12.969 | -1.48 to +1.22 % |
| ff_hot_low | 13.548 | 13.681 | 13.806 | -0.98 to +0.91 % |
| ss_hot_rlow | 15.939 | 16.163 | 16.344 | -1.39 to +1.12 % |
| sf_hot_rlow | 15.513 | 15.692 | 15.848 | -1.14 to +0.99 % |
| ff_cold_rhigh | 10.850 | 10.959 | 11.064 | -1.00 to +0.95 % |

The temperature moves the replica by at most 0.5 % from -20 to 85 C, where the beta multiplier rises by 41 % and the second loop falls by 23 %. The supply moves it by -1.5 to +1.2 % at any corner. The transistor corner moves it by -8.3 % at ff and +7.9 % at ss, since the second loop's gate-source voltage follows the NMOS threshold and moves its current from 1.803 to 2.562 uA, while the beta multiplier moves by under 4 %. The resistor corner moves it by -10.1 % at `wcs` and +12.5 % at `bcs`, as both loops follow 1/R of rppd.

### Against the envelope

| Corner | Replica (uA) | Against 12.760 to 15.160 uA |
|---|---|---|
| tt | 13.289 | inside |
| ss_hot | 12.738 | -0.2 % below |
| ff_cold | 13.817 | inside |
| sf_hot | 13.921 | inside |
| fs_cold | 12.604 | -1.2 % below |
| ss_cold | 12.623 | -1.1 % below |
| ff_hot_low | 13.548 | inside |
| ss_hot_rlow | 15.939 | +5.1 % above |
| sf_hot_rlow | 15.848 | +4.5 % above |
| ff_cold_rhigh | 11.064 | -13.3 % below |

The stack current leaves the envelope at six of the ten corners, by 13.3 % below at ff_cold_rhigh, where the slow passives and the fast transistors both lower it, by 5.1 and 4.5 % above at ss_hot_rlow and sf_hot_rlow, and by 1.2 % or less below at fs_cold, ss_cold and ss_hot. The resistor corner alone spans 22.6 %, more than the envelope's 17.2 %, so no reference in rppd of this form holds it without a term that cancels that corner, as the held-current study's run H foresaw.

### Start-up

`benches/startup.sp` releases pd at steady vdd, as for the constant-gm reference, and prints beside the supply current each loop's current at the operating point and 500 ns after the release, as its resistor's voltage over the resistor's resistance at the operating point, since the transient saves no device currents. `tests/test_startup.py` holds the supply current and each loop's current within 5 % of the operating point at the ten corners and at ss, -20 C and 1.14 V with typical passives. It applies each of three planted patches to a copy of the project. `startup_removed` removes both start-ups, after which the supply current must stay under 1 uA, and `ptat_startup_removed` and `ctat_startup_removed` remove one loop's start-up each, after which that loop must stay below half its operating point while the other settles within 5 %. signoff plants each patch and runs the tests whose names hold "settles", which must then fail, and its run of `signoff run signoff/lna.toml` on the tree of commit ea526a9 caught all three.

| Corner | Operating point (uA) | 500 ns after release (uA) | Beta multiplier's ratio | CTAT loop's ratio | Powered down (uA) | Without both start-ups (uA) | Without the beta multiplier's (ratio) | Without the CTAT loop's (ratio) |
|---|---|---|---|---|---|---|---|---|
| tt | 285.4 | 293.1 | 1.0019 | 1.0008 | 0.0016 | 0.054 | 0.0251 | 0.00175 |
| ss_hot | 269.7 | 272.1 | 1.0028 | 1.0010 | 0.005 | 0.121 | 0.0672 | 0.00569 |
| ff_cold | 299.6 | 306.1 | 1.0014 | 1.0005 | 0.0024 | 0.0206 | 0.0105 | 0.000719 |
| sf_hot | 300.3 | 308.7 | 1.0018 | 1.0014 | 0.02 | 0.372 | 0.113 | 0.0147 |
| fs_cold | 270.0 | 276.7 | 1.0020 | 1.0005 | 0.00074 | -0.0378 | 0.0053 | 0.000278 |
| ss_cold | 266.7 | 264.6 | 1.0026 | 1.0002 | 0.00012 | -0.0189 | 0.000454 | 1.04e-05 |
| ff_hot_low | 294.9 | 303.6 | 1.0011 | 1.0032 | 0.065 | 13.2 | 0.95 | 0.0998 |
| ss_hot_rlow | 337.0 | 342.2 | 1.0018 | 1.0008 | 0.005 | 0.124 | 0.0564 | 0.00445 |
| sf_hot_rlow | 343.1 | 351.0 | 1.0013 | 1.0012 | 0.021 | 0.373 | 0.104 | 0.0133 |
| ff_cold_rhigh | 240.2 | 249.3 | 1.0022 | 1.0009 | 0.0024 | 0.0205 | 0.0127 | 0.000908 |
| ss_cold_typical | 295.3 | 297.2 | 1.0022 | 1.0002 | 0.00012 | -0.0171 | 0.000394 | 7.89e-06 |

With both start-ups, each loop lies within 0.32 % of its operating point 500 ns after the release, and the supply current within 3.8 %, at every case of the test. Without the beta multiplier's start-up, leakage starts that loop within 500 ns at ff_hot_low, to 0.95 of its operating point, and without both, the block draws 13.2 uA there. The tests list ff_hot_low as a miss of both dead-loop tests, and at the other ten cases each fault fails the settling tests.

### Mismatch

Over signoff's 10 mismatch samples at tt, the replica's current lies between 13.11 and 13.47 uA, -1.4 to +1.3 % of its value without mismatch, while the stack lies between 215.1 and 350.8 uA and the supply current between 237.3 and 372.8 uA (`signoff run signoff/lna.toml` on the tree of commit ea526a9, its dc bench's log of each sample). S21 lies between 12.11 and 16.31 dB. The mismatch rows hold. The spread of the stack comes from the mirror of MB1, one finger of 2 by 0.13 um, into M1, and not from the reference.

## Constant-gm reference

`[bias] reference = "constant_gm"` builds the reference that the bias held before the flat one, the plan's constant-gm reference, a beta multiplier in rppd whose PMOS mirror also feeds the replica. This section gives it as it was measured then. Its devices are MR1, 4 um in 2 fingers of 0.52 um, MK1 of four times that, their cascodes MR2 and MK2 of 1.2 by 0.13 um, the PMOS MP1 to MP3 of 8 um in 4 fingers of 1 um, Rs of 1 by 21.5 um, and the start-up MS1 to MS3, 0.15 um wide and 0.5, 0.18 and 20 um long. MR1 is the beta multiplier's diode, and MK1, with four of MR1's fingers for each of its own, carries the same current with Rs in its source. The loop settles where gm of MR1 times Rs is 2 (1 - 1/sqrt(K)), which is 1 for K of 4 in strong inversion. MP3 is the mirror's diode on the side of MK1, MP2 feeds MR1, and MP1 copies the same current into the replica. There MB1, one finger of M1, runs under its cascode MB2, and its gate, the mirror node, feeds M1 through an Rb, so that M1 carries twenty times the current of each side of the beta multiplier. Rshift carries the replica's current from the cascode node down to the mirror node, so that the cascode node stands its drop above the gate of MB1 and follows that gate over the corners. The cascode node feeds MB2 and the cascodes MR2 and MK2 of both sides directly and M2 through an Rb with CB to vss, so that MB1, MR1 and M1 sit at one drain voltage. MR1 runs at the gm/ID of MB1, so gm of MB1, and of M1 beside it, follows 1/Rs. M3's gate is fed from node x through an Rb, so that M3 is a diode at DC and node x settles where it carries the stack current (finding R10).

MR1 and MK1 are four times as long as MB1, since the kit's mismatch model draws each device's length with a sigma of 2 nm whatever its area, and at half MB1's width over length MR1 runs at MB1's gm/ID. The DAC is not drawn yet, so MP1 feeds the replica at the ratio of the nominal code. The reference and the replica draw three branches beside the stack, 35.2 uA at tt and at most 16.2 % of the stack at any corner, within the plan's sixth. A constant-gm reference draws more current where the mobility is low, so the supply current is largest at the hot corners with fast passives, and Rs is sized for at most 380 uA there. That leaves the stack 227.4 uA at tt, 25 uA less than with Rref, so Rd1 is raised from the first sizing's 8 um to 11 um, where S21 at tt is 12.86 dB and the mismatch samples keep it at 10.44 dB or more (`signoff run signoff/lna.toml --only spec` at commit ab57b8c).

| Switch | Gate | Pulls | So that |
|---|---|---|---|
| MINVP, MINVN | pd | enable to the inverse of pd | the PMOS switches have their gate drive |
| MOFFP | enable | the PMOS gates to vdd | MP1, MP2 and MP3 are off and every branch of the reference is cut |
| MOFFD | pd | the gate of MR1 and MK1 to vss | both sides of the beta multiplier are off |
| MOFFM | pd | the mirror node to vss | MB1 is off, and M1 through its Rb |
| MOFFS | pd | the start-up's node to vss | the start-up is cut, with its pull-up MS3, whose gate is pd |
| MOFFX | enable | node x to vdd | M3 is off through its Rb, with no voltage across it |

The switches hold the state that the plan asks of power-down. A beta multiplier also has a state with no current, which the operating point, found by stepping gmin, does not show. The start-up is MS3, a long PMOS that pulls the start-up's node up while pd is low, MS2, which pulls it down once the gate of M1 has risen, and MS1, which pulls the PMOS gates down while the node is high. MS2 senses the gate of M1, behind its Rb, rather than the beta multiplier, so that the start-up also charges Cin, Cex and CB through the gate feeds, which the reference's own current does slowly at the slow corners. Once the reference runs, the start-up branch draws its pull-up's current, between 0.176 and 0.441 uA, under the plan's 1 uA.

The startup bench, `benches/startup.sp`, holds vdd steady and pd at vdd, so that its transient starts from the state that the switches force. It releases pd in 1 ns at 10 ns and prints the supply current idd_release_ua at 510 ns, 500 ns after the release, beside the operating point's idd_op_ua, taken before the transient, and the powered-down current idd_pd_ua at 9 ns. The operating point runs first, since an operating point after the transient put node x several volts off in ngspice 45. signoff has no row for the bench, so `tests/test_startup.py` ran it at the ten corners and at ss, -20 C and 1.14 V with typical passives, and held the current within 5 % of the operating point. It also applied the patch of the fault `startup_removed`, which then removed MS1, MS2, MS3 and MOFFS, to a copy of the project, rendered the cells with the copy's package and held the current 500 ns after the release under 1 uA at the same corners. The test and the patch now judge the flat reference (section "Flat reference"). `doc/figures/reference.py` at commit ab57b8c made every table of this section, before MCX was added. With MCX, `tests/test_startup.py` at commit 649c2fb holds the current 500 ns after the release within 5 % of the operating point at every corner of the test, and the bench sets abstol to 100 pA, since MCX at zero bias in power-down stopped its transient on a time step too small at several corners with the default of 1 pA.

| Corner | Operating point (uA) | 500 ns after release (uA) | Ratio | Without start-up (uA) | Powered down (uA) | Start-up branch (uA) |
|---|---|---|---|---|---|---|
| tt | 262.6 | 263.0 | 1.0014 | 9e-05 | 0.00037 | 0.288 |
| ss_hot | 263.9 | 258.6 | 0.9798 | 0.00044 | 0.00079 | 0.176 |
| ff_cold | 266.9 | 267.6 | 1.0023 | 9.7e-05 | 0.00032 | 0.441 |
| sf_hot | 318.4 | 316.9 | 0.9953 | 0.0017 | 0.003 | 0.265 |
| fs_cold | 222.7 | 224.0 | 1.0057 | 4.2e-05 | 9.5e-05 | 0.315 |
| ss_cold | 187.4 | 190.4 | 1.0163 | 6.2e-06 | 1e-05 | 0.247 |
| ff_hot_low | 374.9 | 373.5 | 0.9962 | 0.0069 | 0.025 | 0.254 |
| ss_hot_rlow | 336.9 | 335.9 | 0.9972 | 0.00044 | 0.00079 | 0.176 |
| sf_hot_rlow | 373.3 | 372.9 | 0.9989 | 0.0017 | 0.003 | 0.298 |
| ff_cold_rhigh | 206.7 | 209.9 | 1.0156 | 8.8e-05 | 0.00032 | 0.441 |
| ss_cold_typical | 211.9 | 213.6 | 1.0078 | 6.2e-06 | 1e-05 | |

With the start-up the supply current lies within 2.1 % of its operating point 500 ns after the release at every corner, and without it the block stays powered down, at most 0.0069 uA.

### Both references

`[bias] reference = "rref"` builds the first sizing's stand-in, Rref from vdd into a replica at a tenth of M1, with the cascode diode MC fed by Rc, from `[rref]` and `[resistors]`. The study builds both on the same block, with Rd1 of 11 um, and runs the dc, sp, noise and ip3 benches at the ten corners.

Constant-gm reference:

| Corner | S11 (dB) | S21 (dB) | NF (dB) | IIP3 (dBm) | Supply (uA) | Stack (uA) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -18.68 | 12.86 | 4.70 | -22.98 | 262.6 | 227.4 | 93 | 173 | 379 |
| ss_hot | -12.89 | 9.94 | 6.11 | -20.12 | 263.9 | 227.7 | 106 | 22 | 402 |
| ff_cold | -14.00 | 14.37 | 3.73 | -25.86 | 266.9 | 231.6 | 85 | 314 | 351 |
| sf_hot | -20.21 | 14.43 | 4.97 | -23.94 | 318.4 | 275.6 | 129 | 134 | 301 |
| fs_cold | -15.33 | 11.26 | 4.50 | -21.96 | 222.7 | 192.8 | 70 | 195 | 446 |
| ss_cold | -10.67 | 7.82 | 5.43 | -18.69 | 187.4 | 161.8 | 67 | 140 | 475 |
| ff_hot_low | -11.27 | 17.13 | 4.26 | -27.71 | 374.9 | 324.8 | 128 | 71 | 275 |
| ss_hot_rlow | -11.29 | 15.33 | 4.42 | -27.28 | 336.9 | 289.8 | 107 | -10 | 415 |
| sf_hot_rlow | -10.32 | 17.32 | 4.26 | -27.76 | 373.3 | 323.3 | 142 | 159 | 309 |
| ff_cold_rhigh | -10.24 | 8.27 | 5.35 | -18.58 | 206.7 | 179.3 | 81 | 346 | 341 |

Rref:

| Corner | S11 (dB) | S21 (dB) | NF (dB) | IIP3 (dBm) | Supply (uA) | Stack (uA) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -19.07 | 13.79 | 4.52 | -23.38 | 293.6 | 252.5 | 152 | 93 | 383 |
| ss_hot | -13.05 | 8.78 | 6.40 | -19.52 | 232.8 | 201.4 | 137 | 16 | 397 |
| ff_cold | -14.88 | 17.29 | 3.32 | -26.77 | 370.0 | 316.7 | 168 | 171 | 363 |
| sf_hot | -19.75 | 13.63 | 5.13 | -23.62 | 293.2 | 254.6 | 180 | 99 | 297 |
| fs_cold | -15.68 | 13.70 | 4.02 | -22.87 | 296.6 | 252.9 | 128 | 87 | 456 |
| ss_cold | -10.81 | 9.05 | 5.11 | -19.25 | 216.9 | 184.7 | 91 | 93 | 480 |
| ff_hot_low | -11.18 | 15.94 | 4.43 | -27.28 | 339.0 | 295.5 | 180 | 39 | 270 |
| ss_hot_rlow | -10.69 | 13.41 | 4.75 | -26.45 | 277.7 | 241.5 | 141 | -5 | 406 |
| sf_hot_rlow | -10.29 | 16.54 | 4.38 | -27.43 | 349.9 | 304.6 | 211 | 103 | 307 |
| ff_cold_rhigh | -10.56 | 11.87 | 4.55 | -19.87 | 308.7 | 262.8 | 155 | 201 | 355 |

The gain of each stage at f0, from an `.ac` run of the noise bench's circuit, the first stage from the source's EMF to the gate of M3 and the second from there to rfout:

| Corner | First stage, constant-gm (dB) | First stage, Rref (dB) | Second stage, constant-gm (dB) | Second stage, Rref (dB) |
|---|---|---|---|---|
| tt | 19.77 | 20.25 | -12.52 | -12.04 |
| ss_hot | 17.54 | 16.91 | -13.02 | -13.58 |
| ff_cold | 21.31 | 22.94 | -12.81 | -11.36 |
| sf_hot | 20.96 | 20.49 | -12.15 | -12.52 |
| fs_cold | 18.49 | 19.80 | -12.76 | -11.56 |
| ss_cold | 15.97 | 16.63 | -13.48 | -12.89 |
| ff_hot_low | 23.72 | 23.02 | -12.32 | -12.77 |
| ss_hot_rlow | 22.80 | 21.79 | -13.09 | -13.92 |
| sf_hot_rlow | 24.08 | 23.60 | -12.43 | -12.71 |
| ff_cold_rhigh | 15.98 | 17.84 | -13.01 | -11.23 |

The constant-gm reference moves the rows that follow the stack current. At ss_hot the stack rises from 201.4 to 227.7 uA, which lifts S21 by 1.16 dB to 9.94 dB and lowers NF by 0.29 dB to 6.11 dB, and at the hot corners with fast passives it rises to 325 uA, which costs IIP3 up to 0.83 dB. At the cold corners the reference needs less current for the same gm, since the mobility is high, and S21 falls by 1.23 dB at ss_cold and by 3.60 dB at ff_cold_rhigh. The S21 spread over the ten corners is 9.49 dB with the constant-gm reference and 8.51 dB with Rref, so the reference alone does not narrow it. The stage gains show why. The second stage spreads over 1.33 dB with the constant-gm reference and over 2.69 dB with Rref, while the first stage spreads over 8.11 dB and 6.97 dB. With the constant-gm reference its gain is least at ss_cold and ff_cold_rhigh, the cold corners with slow passives, and greatest at the three hot corners with fast passives. The reference holds gm of MB1 times Rs within 9.3 % of its closed form (below), so this spread lies in the input network and in the load of M2's drain, whose spirals follow the metal's corner and the temperature, and not in the reference. S11 moves by at most 0.88 dB, at ff_cold, and meets its row with both. M2 keeps 22 mV at ss_hot and lies 10 mV into triode at ss_hot_rlow, against 16 mV and 5 mV into triode with Rref, since node x falls with M3's source-gate voltage at 1.14 V. The spread, NF and IIP3 are the optimiser's to size.

### gm times Rs

The dc bench prints gm of MB1 times Rs, with the model's resistance of Rs, and MB1's gm/ID and slope factor n, which it takes as 1 plus gmb over gm. The inversion coefficient IC follows from the EKV form gm n UT / ID = (1 - exp(-sqrt(IC))) / sqrt(IC), which is 1 in weak and 1/sqrt(IC) in strong inversion, and `grelna.reference` solves it. MB1 lies in moderate inversion at every corner, with IC from 2.57 to 5.25, above the middle of moderate inversion at IC of 1. There the strong-inversion form 2 (1 - 1/sqrt(K)) applies, and the weak-inversion form ln K / n would give 1.22 to 1.24.

| Corner | gm Rs | gm/ID (1/V) | n | IC | Region | Closed form | Form | Off by |
|---|---|---|---|---|---|---|---|---|
| tt | 0.973 | 15.20 | 1.125 | 3.74 | moderate | 1.000 | strong | -2.7 % |
| ss_hot | 1.038 | 14.37 | 1.124 | 2.57 | moderate | 1.000 | strong | +3.8 % |
| ff_cold | 0.924 | 16.00 | 1.123 | 5.25 | moderate | 1.000 | strong | -7.6 % |
| sf_hot | 1.054 | 13.47 | 1.127 | 3.14 | moderate | 1.000 | strong | +5.4 % |
| fs_cold | 0.907 | 16.81 | 1.122 | 4.60 | moderate | 1.000 | strong | -9.3 % |
| ss_cold | 0.922 | 18.34 | 1.115 | 3.65 | moderate | 1.000 | strong | -7.8 % |
| ff_hot_low | 1.050 | 12.73 | 1.133 | 3.67 | moderate | 1.000 | strong | +5.0 % |
| ss_hot_rlow | 1.011 | 13.39 | 1.124 | 3.22 | moderate | 1.000 | strong | +1.1 % |
| sf_hot_rlow | 1.061 | 12.87 | 1.127 | 3.61 | moderate | 1.000 | strong | +6.1 % |
| ff_cold_rhigh | 0.936 | 17.21 | 1.123 | 4.29 | moderate | 1.000 | strong | -6.4 % |

The product lies within 9.3 % of the strong-inversion form at every corner, and `test_gm_of_the_replica_times_rs_follows_the_closed_form` holds it within 10 %. MK1's source stands I Rs above its bulk, which lowers the strong-inversion form to 2 (1 - 1/sqrt(K)) / n, 0.89, while moderate inversion raises the product toward the weak-inversion form, and the two nearly cancel.

## First sizing

The block is sized at tt by the equations and the commands below, as the reasons in the design file name them. Section "Sizing" gives the optimiser's attempts at the ten corners, none of whose best points was written.

| Part | Sized by |
|---|---|
| Ls and Cex | `grelna input --corner tt --write`, for 50 ohm at f0 with the stated models of Lg and Ls and their mutual inductance at the floorplan, then Cex set on the sp bench for the best worst S11 over the ten corners (section "Couplings of the spirals") |
| Lg and Ls | `grelna spiral --l`, for 15 nH and for the solved Ls, searched again with the input until the two agreed |
| floorplan | by hand, with Lg and Ld2 in opposite corners and Ls mirrored for K (section "Couplings of the spirals") |
| Ld1 and Ld2 | `grelna spiral --tune-ff`, to resonate the capacitances of the device tables at f0 |
| C1 and C2 | `grelna divider --corner tt --write`, which matches the Ld2 tank, with M3's gds and Cdd, to 50 ohm at f0 |
| Rd1 | its length set on the sp bench at tt for S21 between 12 and 13 dB, the budget that keeps the IIP3 row within reach (finding R9), 8 um with Rref, 11 um with the constant-gm reference (section "Constant-gm reference") and 12 um with MCX (section "Sizing") |
| Cc, Cx, CB and Rb | large beside the impedances they couple, bypass or feed at f0 |
| bias | the replica at a twentieth of M1, the beta multiplier's K of 4, Rs for a supply current of at most 380 uA at the ten corners and Rshift for the margin of M1 (section "Constant-gm reference") |

The divider of `grelna/divider.py` solves (5.3) and (5.4) of section 5.2.6 in closed form. It writes the wanted admittance at the drain, the tank's own conductance and the opposite of its susceptance, as a series resistance and reactance. The resistance fixes C1, since R_L behind C1 falls as R_L / (1 + (ω R_L C1)²), and the rest of the reactance is C2's. A target whose series resistance is not under R_L, or whose remaining reactance asks for a C2 that is not positive, is refused with the value it would need. (5.5) and (5.6) hold only where [ω R_L (C1 + C2)]² is much greater than 1, which the tests hold against the exact forms.

| Corner | C1 | C2 | Tank resistance | Resonance in ngspice | Re(Zd) at f0, equations | Re(Zd) at f0, ngspice |
|---|---|---|---|---|---|---|
| tt | 1522.4 fF | 515.4 fF | 1101.9 ohm | 2.44000 GHz | 550.96 ohm | 550.96 ohm |
| ss_hot | 1431.9 fF | 520.9 fF | 1016.4 ohm | 2.44000 GHz | 508.22 ohm | 508.22 ohm |

`doc/figures/block.py` at commit b492a40 made the table. Zd is the impedance that the tank and the divider present at the drain of M3, which `grelna divider` prints as `m3_drain_load_re_ohm` and `m3_drain_load_im_ohm`. The ngspice `.ac` of `grelna divider --check` holds the divider, 50 ohm at rfout, Ld2 as the stated subcircuit at the corner and M3 as its gds and Cdd from the tables. A matched tank shows half its own resistance at the drain, as both columns do. Both sides share the stated spiral model, so the agreement checks the closed form and the deck, not the model. The design file holds the tt solution.

## Sizing

`grelna optimise` searched the block in four attempts, each with `--seed 1 --jobs 6` on six cores and the ip3 bench at the two corners of highest S21 in each trial (`doc/optimiser.md`). Each attempt after the first changed the design or the bounds for what the previous best point showed, as the paragraph below the tables says. The least margin of every attempt was set by the S21 spread, the plan's budget of 3 dB, and no trial came within 3.1 dB of it. The attempts ran the ip3 bench with 20 ns of settling, which the written point's figures replace by 400 ns (section "ip3 bench").

| Attempt | Design and bounds | Trials, completed | Time (s) | Best trial | Least margin | S21 spread (dB) |
|---|---|---|---|---|---|---|
| 1 | first sizing's bounds, M3 from 8 fingers | 60, 60 | 658 | 56 | -4.582 | 7.58 |
| 2 | MCX on node x, ip3 bench at reltol 1e-5 | 60, 57 | 875 | 20 | -4.665 | 7.66 |
| 3 | Rshift a variable, Rs up to 36 um | 72, 71 | 1006 | 42 | -3.965 | 6.97 |
| 4 | M1 and Lg held at the first sizing's input, Ls and Cex near its match, Rs from 20 to 30 um | 72, 71 | 998 | 64 | -4.743 | 7.74 |

The worst rows at each attempt's best point, with ip3 at all ten corners except where the table says:

| Attempt | S11 (dB) | S21 (dB) | NF (dB) | Supply (uA) | IIP3 (dBm) | Stack margin (mV) |
|---|---|---|---|---|---|---|
| 1 | -6.59 at ss_hot_rlow | 6.20 at ss_cold | 6.04 at ss_hot | 358.5 at sf_hot_rlow | -19.78 at ff_hot_low, two corners only | M1 -14.5 at fs_cold |
| 2 | -6.20 at sf_hot_rlow | 9.19 at ss_cold | 5.41 at ss_hot | 426.2 at sf_hot_rlow | -20.58 at ff_hot_low | M1 -12.6 at fs_cold |
| 3 | -6.65 at sf_hot_rlow | 8.99 at ss_hot | 5.63 at ss_hot | 486.7 at sf_hot_rlow | -20.95 at ff_hot_low | M2 -70.0 at ss_hot_rlow |
| 4 | -8.15 at sf_hot_rlow | 5.64 at ss_cold | 6.76 at ss_hot | 358.9 at sf_hot_rlow | -17.98 at ff_hot_low | M2 -38.8 at ss_hot_rlow |

The first attempt's judgement at the other eight corners stopped on the ip3 bench at ss_hot, whose products at -50 dBm lay within the solver's error, so the second attempt tightened the bench's reltol, and the command now prints such a corner as a miss. Its best point left M1 in triode at the cold corners, since Rs had grown while Rshift stayed, so the third attempt made Rshift a variable. The third attempt's best points missed S11 at the hot corners with fast passives, where Ls and Cex, searched apart from M1 and Lg, left the match, so the fourth held the input at the first sizing's match.

### What holds the spread

S21 follows the passives' corner more than the devices'. At the written point it lies between 7.49 and 9.59 dB at the three corners with `wcs` passives and between 14.49 and 17.61 dB at the four with `bcs` passives, and heat adds 2.1 to 2.9 dB to either. The first stage carries most of the spread (section "Both references"). The reference holds gm of M1 to 1/Rs, and Rd1 follows Rs, but the load at the M2 drain is Rd1 in parallel with Ld1's own loss, and TopMetal2's sheet resistance runs from 7.5 to 14.5 mohm per square between `bcs` and `wcs` and rises 3800 ppm/K (design notes, "Spiral model"). A load that Rd1 sets alone would need Rd1 well below Ld1's parallel resistance, which lowers the gain at every corner, and the supply row leaves no current to buy it back. Of the 259 completed trials the least spread was 6.18 dB, trial 48 of the third attempt.

### Written point

None of the attempts' best points was written into the design file. The least margin that the search maximises was the unreachable spread in every attempt, so it did not rank the points by the specification's rows, and each best point misses S11 or the supply row, which the first sizing meets at every corner. Of the 259 completed trials, 16 held S11, K, the determinant and the supply at every corner, and these gave at most 6.85 dB of S21 at their worst corner, against 7.49 dB for the written point. The design file therefore holds the first sizing with MCX, with Rd1 raised from 11 to 12 um so that S21 over the mismatch samples at tt stays above 10 dB, and the fourth attempt's bounds. Of the budgets, the S21 spread of 3 dB binds this point, at 10.12 dB, M2's 50 mV above saturation misses at ss_hot and ss_hot_rlow as before, and OIP3 at rfout falls below S21 minus 20 dBm at the three hot corners with fast passives (section "ip3 bench").

### Equations against the benches

The equations of `grelna.stage` and `grelna.divider` at the search's start point, from the second attempt's report, and at the written point, from `doc/figures/optimise.py --stages` at commit 649c2fb, beside the sp and noise benches. The equations judge S21 and NF at f0 and the benches over the band.

| Point | Corner | S11, equations (dB) | S11, bench (dB) | S21, equations (dB) | S21, bench (dB) | NF, equations (dB) | NF, bench (dB) |
|---|---|---|---|---|---|---|---|
| start | tt | -21.78 | -20.14 | 15.08 | 12.18 | 5.086 | 4.723 |
| start | ss_hot | -17.34 | -14.44 | 13.57 | 9.278 | 5.304 | 6.084 |
| written | tt | -18.50 | -19.57 | 15.74 | 12.65 | 5.052 | 4.68 |
| written | ss_hot | -19.90 | -13.12 | 14.21 | 9.59 | 5.272 | 6.08 |

At both points the equations put S21 about 3 dB above the bench at tt and 4.3 to 4.6 dB above at ss_hot, and NF 0.4 dB above at tt and 0.8 dB below at ss_hot, as `doc/optimiser.md`, "First sizing against the benches", explains by stage. The equations' S11 at ss_hot lies 3 to 7 dB below the bench, since they hold neither the couplings through the drain spirals nor the capacitors' corner.

### Figures of the written point

`doc/figures/block.py` and `noise.py` at commit 649c2fb and `dc_ip3.py` at commit 73ca2f5, with the couplings in:

| Corner | S11 (dB) | S21 (dB) | NF (dB) | K | IIP3 (dBm) | OIP3 (dBm) | Supply (uA) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -19.57 | 12.65 | 4.68 | 27.5 | -15.45 | -2.40 | 262.6 | 93 | 173 | 379 |
| ss_hot | -13.12 | 9.59 | 6.08 | 47.3 | -15.67 | -5.41 | 263.9 | 106 | 22 | 402 |
| ff_cold | -14.01 | 14.49 | 3.71 | 19.8 | -17.71 | -3.00 | 266.9 | 85 | 314 | 351 |
| sf_hot | -19.75 | 14.15 | 4.95 | 23.9 | -16.25 | -1.63 | 318.4 | 129 | 134 | 301 |
| fs_cold | -15.87 | 11.11 | 4.47 | 30.8 | -16.33 | -4.74 | 222.7 | 70 | 195 | 446 |
| ss_cold | -10.85 | 7.49 | 5.40 | 45.0 | -15.46 | -7.35 | 187.4 | 67 | 140 | 475 |
| ff_hot_low | -11.26 | 17.36 | 4.24 | 18.1 | -21.56 | -4.09 | 374.9 | 128 | 71 | 275 |
| ss_hot_rlow | -11.19 | 16.03 | 4.40 | 27.0 | -23.17 | -7.08 | 336.9 | 107 | -10 | 415 |
| sf_hot_rlow | -10.44 | 17.61 | 4.24 | 15.5 | -20.40 | -2.71 | 373.3 | 142 | 159 | 309 |
| ff_cold_rhigh | -10.42 | 7.97 | 5.33 | 39.5 | -16.45 | -7.85 | 206.7 | 81 | 345 | 341 |

S11, K, the determinant and the supply current meet their rows at every corner. S21 misses at ss_cold, ff_cold_rhigh and ss_hot, NF at ss_hot by 0.08 dB, and IIP3 at the three hot corners with fast passives, where S21 is highest. The stretch row of NF at most 4 dB holds only at ff_cold, at 3.71 dB. The S21 spread is 10.12 dB. Over signoff's 10 mismatch samples at tt, S21 lies between 10.29 and 13.79 dB and the supply current between 213.9 and 293.2 uA (`signoff run signoff/lna.toml --only spec` on the tree of commit 649c2fb).

## Held-current study

The study separates what the stack current does to the rows from what a reference does to the current. `doc/figures/held_current.py` builds the block from the design file, replaces MP1, the reference's copy into the replica, by a test current source in its own copy of the bias netlist, and runs the sp, noise, dc and ip3 benches at the ten corners, one run folder a worker. The test source lives in the study's decks only and never in a cell. The replica then sets the stack at 19.0 to 20.3 times the held current. The beta multiplier still runs beside it, so the supply current of these runs holds its branches, and the source adds no noise of its own. The laws of the held current are those of `grelna.held_current`.

| Law | Held current at a corner |
|---|---|
| flat | the nominal |
| inverse_r | the nominal times 260 ohm over rppd's sheet resistance at the corner, which the kit's cornerRES sections give at each spread and the model's tc1 of 170 ppm/K and tc2 of 0.4 ppm/K² move from 27 C |
| upper, lower | the nominal times one plus or minus the envelope's spread |

A row holds at a nominal current when it holds at all ten corners. Its range runs between the crossings of its worst value over the corners with its limit, interpolated between the swept nominals, and an end that the sweep did not reach is marked below or above. The window is where the ranges of every binding row of the limits file and of the plan's 50 mV above saturation of M1, M2 and M3 meet. The study's runs are these, each with `--workers 7` on eight cores.

| Run | Arguments of `doc/figures/held_current.py` | Time (s) |
|---|---|---|
| A | `sweep --laws flat inverse_r --nominal-ua 11.7 12.5 13.3 14.1 14.9 15.7` | 1389 |
| B | `sweep --laws flat --nominal-ua 12.1 12.9 13.7 14.5 15.3 --m3-fingers 14` | 631 |
| C | the nominals of B, `--m3-fingers 14 --rshift-l-um 44` | 601 |
| D | the nominals of B, `--m3-fingers 18 --rshift-l-um 44` | 591 |
| E | the nominals of B, `--m3-fingers 18 --rshift-l-um 44 --cascode held` | 604 |
| F | the nominals of B, `--m3-fingers 18 --rshift-l-um 44 --cascode ptat` | 605 |
| G | the nominals of B, `--m3-fingers 18 --rshift-l-um 44 --rd1-l-um 10 --cascode held` | 646 |
| H | `sweep --laws inverse_r`, the nominals of B, `--m3-fingers 18 --rshift-l-um 44` | 612 |
| I | `envelope --nominal-ua 12.76 15.16 --m3-fingers 18 --rshift-l-um 44 --cascode held` | 239 |

Run A ran on the study code just before commit a7720e5, which gives the same laws and benches, runs B to D on the study code of commits a7720e5 and 1a3726e, which differ only in the cascode levels that these runs leave as drawn, and runs E to I on that of 1a3726e. The tables below were printed again from the runs' saved figures with `--report` at commit a30d58e.

### Written design

Run A, on the design file as written, with M3 at 10 fingers, Rshift at 54 um and Rd1 at 12 um:

| Law | Held at tt (uA) | Stack over the corners (uA) | s11 (dB) | s21 (dB) | nf (dB) | k | delta | idd (uA) | iip3 (dBm) | m1_margin (mV) | m2_margin (mV) | m3_margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| flat_11.7ua | 11.70 | 228.6 to 235.8 | -10.09 sf_hot_rlow | 9.64 ss_hot **miss** | 6.07 ss_hot **miss** | 19.5 ff_cold | 0.9968 ff_cold_rhigh | 280.4 sf_hot_rlow | -17.96 ss_hot_rlow | 54.7 ff_hot_low | 6.7 ss_cold **miss** | 259.1 ff_hot_low |
| flat_12.5ua | 12.50 | 243.6 to 251.5 | -10.14 sf_hot_rlow | 10.06 ss_hot | 5.94 ss_hot | 18.3 ff_cold | 0.9968 ff_cold_rhigh | 297.0 ff_hot_low | -19.48 ss_cold | 67.7 ff_hot_low | -22.8 ss_cold **miss** | 262.2 ff_hot_low |
| flat_13.3ua | 13.30 | 258.3 to 267.3 | -10.20 sf_hot_rlow | 10.29 ss_hot | 5.84 ss_hot | 17.3 ff_cold | 0.9968 ff_cold_rhigh | 313.7 ff_hot_low | -20.64 ss_hot_rlow **miss** | 80.7 ff_hot_low | -51.3 ss_cold **miss** | 265.2 ff_hot_low |
| flat_14.1ua | 14.10 | 272.3 to 283.0 | -10.00 ss_cold | 10.28 ss_hot | 5.77 ss_hot | 16.4 ff_cold | 0.9968 ss_cold | 330.4 ff_hot_low | -22.00 ss_hot_rlow **miss** | 93.8 ff_hot_low | -78.7 ss_cold **miss** | 268.0 ff_hot_low |
| flat_14.9ua | 14.90 | 285.6 to 298.9 | -9.57 ss_cold **miss** | 9.92 ss_cold **miss** | 5.72 ss_hot | 15.6 ff_cold | 0.9968 ss_cold | 347.3 ff_hot_low | -23.25 ss_hot_rlow **miss** | 106.9 ff_hot_low | -104.5 ss_cold **miss** | 270.6 ff_hot_low |
| flat_15.7ua | 15.70 | 297.9 to 314.7 | -9.20 ss_cold **miss** | 9.48 ss_cold **miss** | 5.70 ss_hot | 15.0 ff_cold | 0.9968 ss_cold | 364.2 ff_hot_low | -24.08 ss_hot_rlow **miss** | 120.0 ss_hot_rlow | -128.7 ss_cold **miss** | 273.2 ff_hot_low |
| inverse_r_11.7ua | 11.70 | 206.5 to 262.3 | -10.17 sf_hot_rlow | 8.75 ss_hot **miss** | 6.31 ss_hot **miss** | 17.5 ff_cold | 0.9969 ff_cold_rhigh | 304.4 ff_hot_low | -19.89 ss_hot_rlow | 73.5 ff_hot_low | 43.8 ss_cold **miss** | 263.5 ff_hot_low |
| inverse_r_12.5ua | 12.50 | 220.2 to 279.9 | -10.23 sf_hot_rlow | 9.32 ss_hot **miss** | 6.15 ss_hot **miss** | 16.5 ff_cold | 0.9968 ff_cold_rhigh | 322.8 ff_hot_low | -21.38 ss_hot_rlow **miss** | 87.9 ff_hot_low | 16.2 ss_cold **miss** | 266.7 ff_hot_low |
| inverse_r_13.3ua | 13.30 | 233.8 to 297.6 | -10.30 sf_hot_rlow | 9.79 ss_hot **miss** | 6.02 ss_hot **miss** | 15.7 ff_cold | 0.9968 ff_cold_rhigh | 341.2 ff_hot_low | -22.86 ss_hot_rlow **miss** | 102.2 ff_hot_low | -11.0 ss_cold **miss** | 269.7 ff_hot_low |
| inverse_r_14.1ua | 14.10 | 247.3 to 315.2 | -10.37 sf_hot_rlow | 10.13 ss_hot | 5.91 ss_hot | 15.0 ff_cold | 0.9968 ff_cold_rhigh | 359.8 ff_hot_low | -23.92 ss_hot_rlow **miss** | 116.6 ff_hot_low | -37.6 ss_cold **miss** | 272.6 ff_hot_low |
| inverse_r_14.9ua | 14.90 | 260.6 to 332.9 | -10.26 ss_cold | 10.31 ss_hot | 5.83 ss_hot | 14.4 ff_cold | 0.9968 ff_cold_rhigh | 378.5 ff_hot_low | -24.26 ss_hot_rlow **miss** | 129.3 ss_hot_rlow | -63.2 ss_cold **miss** | 275.3 ff_hot_low |
| inverse_r_15.7ua | 15.70 | 273.5 to 350.6 | -9.85 ss_cold **miss** | 10.23 ss_cold | 5.76 ss_hot | 13.9 ff_cold | 0.9968 ss_cold | 397.3 ff_hot_low | -23.50 ss_hot_rlow **miss** | 140.4 ss_hot_rlow | -87.7 ss_cold **miss** | 277.9 ff_hot_low |

| Row | Holds at every corner, law flat (uA) | Holds at every corner, law inverse_r (uA) |
|---|---|---|
| s11 | below 11.70 to 14.11 | below 11.70 to 15.41 |
| s21 | 12.38 to 14.72 | 13.79 to above 15.70 |
| nf | 12.11 to above 15.70 | 13.46 to above 15.70 |
| k | below 11.70 to above 15.70 | below 11.70 to above 15.70 |
| delta | below 11.70 to above 15.70 | below 11.70 to above 15.70 |
| idd | below 11.70 to above 15.70 | below 11.70 to above 15.70 |
| iip3 | below 11.70 to 12.86 | below 11.70 to 11.76 |
| m1_margin | below 11.70 to above 15.70 | below 11.70 to above 15.70 |
| m2_margin | nowhere in the sweep | nowhere in the sweep |
| m3_margin | below 11.70 to above 15.70 | below 11.70 to above 15.70 |

No nominal current holds M2's margin at ss_cold, which is 6.7 mV at 11.7 uA and falls by 24 to 30 mV for every 0.8 uA, since node x falls and M2's saturation voltage rises with the current. The binding rows alone hold with the flat law from 12.38 uA, where S21 reaches 10 dB at ss_hot, to 12.86 uA, where IIP3 falls to -20 dBm at ss_hot_rlow, which is 1.9 % either way of 12.62 uA. With the inverse_r law they have no window at all, since S21 holds only from 13.79 uA and IIP3 only up to 11.76 uA. A current that follows 1/R falls at the corners with `wcs` passives, where S21 and NF are least, and rises at those with `bcs` passives, where IIP3 is least. IIP3 at ss_hot_rlow falls from -20.64 to -22.00 dBm between 13.3 and 14.1 uA with the flat law, as M2's margin there shrinks from 37.9 to 12.7 mV.

### Levers

Runs B to H each change the design where run A points, with Ld1, Ld2 and the divider retuned to the new M3 as `grelna optimise` builds a point, and sweep the flat law over 12.1 to 15.3 uA. M3 at 18 fingers takes Ld1 of w 4.5, s 2.1, d 175.92 um and 12 turns, and C1 and C2 of 1430.34 and 504.71 fF. The cascode levels of runs E and F are study elements as well. In E, Rshift's length is scaled at each corner by the ratio of rppd's sheet resistance at tt to its own there, so that its resistance and the cascode node's rise above the gate of MB1 do not follow the resistor corner. In F, that resistance is also scaled by the absolute temperature over 300.15 K, as a PTAT current through an rppd Rshift would give.

| Run | M3 fingers | Rshift (um) | Rd1 (um) | Cascode level | Law | Binding rows hold (uA) | M1 margin from (uA) | M2 margin up to (uA) | Window |
|---|---|---|---|---|---|---|---|---|---|
| A | 10 | 54 | 12 | as drawn | flat | 12.38 to 12.86 | below 11.70 | nowhere | none |
| A | 10 | 54 | 12 | as drawn | inverse_r | nowhere | below 11.70 | nowhere | none |
| B | 14 | 54 | 12 | as drawn | flat | below 12.10 to 14.12 | below 12.10 | nowhere | none |
| C | 14 | 44 | 12 | as drawn | flat | below 12.10 to 15.06 | 14.45 | 13.51 | none, 0.93 uA apart |
| D | 18 | 44 | 12 | as drawn | flat | across the sweep | 14.32 | 14.26 | none, 0.06 uA apart |
| E | 18 | 44 | 12 | held | flat | across the sweep | 12.76 | 15.16 | 12.76 to 15.16 uA, 8.6 % either way of 13.96 uA |
| F | 18 | 44 | 12 | PTAT | flat | below 12.10 to 14.45 | 13.40 | 14.23 | 13.40 to 14.23 uA, 3.0 % either way of 13.82 uA |
| G | 18 | 44 | 10 | held | flat | 12.53 to above 15.30 | 12.76 | 15.16 | 12.76 to 15.16 uA, 8.6 % either way of 13.96 uA |
| H | 18 | 44 | 12 | as drawn | inverse_r | 13.23 to 14.11 | 13.03 | above 15.30 | 13.23 to 14.11 uA, 3.2 % either way of 13.67 uA |

M3's width lifts node x, which gives M2 its margin back and with it IIP3 at ss_hot_rlow. At 14 fingers the binding rows hold up to 14.12 uA, and at 18 across the whole sweep, while M2 gains about 46 mV at ss_cold from 10 to 14 fingers and about 21 mV more at 18. Rshift's length sets the cascode level, which divides the room between M1 and M2. At 44 um instead of 54 M2 gains 56 to 63 mV at ss_cold and M1 loses 44 to 50 mV at ff_hot_low, and with M3 at 18 fingers their ranges come within 0.06 uA. What closes that gap is the resistor corner in the cascode level, since M1 binds at ff_hot_low with `bcs` resistors, where Rshift's drop is 9 % low, and M2 at ss_cold with `wcs` resistors, where it is 9 % high. Held at its tt resistance, the level gives each 19 to 24 mV back at its corner and opens a window of 8.6 % either way. A PTAT level gives more at those two corners but moves the bind to fs_cold for M1 and to ss_hot for M2, where it takes back more than it gave. Rd1 at 10 um instead of 12 lifts IIP3 by about 0.8 dB, lowers S21 by about 0.4 dB and raises NF by up to 0.09 dB, and leaves the margins and the window as they were, so it is no lever on what closes the window. With the current following 1/R, run H, the drawn Rshift's drop follows the current and no longer the resistor corner, so the margins hold nearly everywhere, but the resistor corner moves the current itself by -10.1 to +11.9 % with its temperature, and NF at ss_hot and IIP3 at ff_hot_low leave 3.2 % either way for the other terms.

Run E, the flat law with M3 at 18 fingers, Rshift at 44 um and the held cascode level:

| Law | Held at tt (uA) | Stack over the corners (uA) | s11 (dB) | s21 (dB) | nf (dB) | k | delta | idd (uA) | iip3 (dBm) | m1_margin (mV) | m2_margin (mV) | m3_margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| flat_12.1ua | 12.10 | 237.5 to 245.1 | -10.02 ss_hot_rlow | 10.23 ff_cold_rhigh | 5.99 ss_hot | 11.6 sf_hot_rlow | 0.9968 ff_cold_rhigh | 289.9 ff_hot_low | -18.53 ss_hot_rlow | 40.5 ff_hot_low **miss** | 134.2 ss_cold | 232.3 ff_hot_low |
| flat_12.9ua | 12.90 | 253.0 to 260.8 | -10.11 ss_hot_rlow | 10.81 ff_cold_rhigh | 5.84 ss_hot | 10.9 sf_hot_rlow | 0.9968 ff_cold_rhigh | 306.6 ff_hot_low | -18.62 sf_hot_rlow | 52.1 ff_hot_low | 111.9 ss_cold | 235.1 ff_hot_low |
| flat_13.7ua | 13.70 | 268.5 to 276.6 | -10.21 sf_hot_rlow | 11.34 ff_cold_rhigh | 5.72 ss_hot | 10.2 sf_hot_rlow | 0.9968 ff_cold_rhigh | 323.2 ff_hot_low | -18.83 ff_hot_low | 63.7 ff_hot_low | 89.8 ss_cold | 237.8 ff_hot_low |
| flat_14.5ua | 14.50 | 283.9 to 292.3 | -10.27 sf_hot_rlow | 11.83 ff_cold_rhigh | 5.61 ss_hot | 9.7 sf_hot_rlow | 0.9968 ff_cold_rhigh | 340.0 ff_hot_low | -19.29 ss_hot_rlow | 75.5 ff_hot_low | 67.9 ss_cold | 240.4 ff_hot_low |
| flat_15.3ua | 15.30 | 299.3 to 308.1 | -10.34 sf_hot_rlow | 12.29 ff_cold_rhigh | 5.51 ss_hot | 9.2 sf_hot_rlow | 0.9967 ff_cold_rhigh | 356.7 ff_hot_low | -19.95 ss_hot_rlow | 87.3 ff_hot_low | 46.2 ss_cold **miss** | 242.8 ff_hot_low |

### Envelope

Run I ran the two edges of run E's window, 13.96 uA and 8.6 % either way, at all ten corners with every bench, since a real reference's current moves with the transistor corner as well as with its resistor's and no corner is spared an edge. Both edges meet every binding row and every margin at the first try, so the envelope is not narrowed. M2 keeps 50.01 mV at ss_cold at the upper edge and M1 50.04 mV at ff_hot_low at the lower edge, so the margins set the envelope, The binding rows keep at least 0.09 dB of S11 at ss_hot_rlow and 0.13 dB of NF at ss_hot at the lower edge, 0.17 dB of IIP3 at ss_hot_rlow at the upper edge and 0.71 dB of S21 at ff_cold_rhigh at the lower edge.

| Law | Held at tt (uA) | Stack over the corners (uA) | s11 (dB) | s21 (dB) | nf (dB) | k | delta | idd (uA) | iip3 (dBm) | m1_margin (mV) | m2_margin (mV) | m3_margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| upper_8.6pct_13.96ua | 15.16 | 296.6 to 305.4 | -10.33 sf_hot_rlow | 12.21 ff_cold_rhigh | 5.53 ss_hot | 9.3 sf_hot_rlow | 0.9967 ff_cold_rhigh | 353.8 ff_hot_low | -19.83 ss_hot_rlow | 85.2 ff_hot_low | 50.0 ss_cold | 242.4 ff_hot_low |
| lower_8.6pct_13.96ua | 12.76 | 250.3 to 258.1 | -10.09 ss_hot_rlow | 10.71 ff_cold_rhigh | 5.87 ss_hot | 11.0 sf_hot_rlow | 0.9968 ff_cold_rhigh | 303.6 ff_hot_low | -18.60 sf_hot_rlow | 50.0 ff_hot_low | 115.8 ss_cold | 234.6 ff_hot_low |

Upper edge, 15.16 uA at every corner:

| Corner | Held (uA) | Stack (uA) | Supply (uA) | S11 (dB) | S21 (dB) | NF (dB) | K | IIP3 (dBm) | Node x (V) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.16 | 301.0 | 340.1 | -19.14 | 14.84 | 4.26 | 13.3 | -16.79 | 0.643 | 105 | 182 | 365 |
| ss_hot | 15.16 | 297.1 | 336.9 | -13.09 | 12.51 | 5.53 | 17.9 | -14.54 | 0.544 | 88 | 74 | 386 |
| ff_cold | 15.16 | 304.0 | 343.2 | -15.04 | 15.96 | 3.42 | 11.4 | -18.24 | 0.743 | 123 | 293 | 339 |
| sf_hot | 15.16 | 302.6 | 346.6 | -20.26 | 14.92 | 4.81 | 12.0 | -16.98 | 0.708 | 94 | 234 | 276 |
| fs_cold | 15.16 | 300.0 | 335.6 | -15.89 | 14.35 | 3.83 | 14.4 | -16.47 | 0.588 | 115 | 139 | 440 |
| ss_cold | 15.16 | 296.6 | 329.2 | -10.95 | 12.48 | 4.32 | 18.4 | -14.58 | 0.496 | 120 | 50 | 475 |
| ff_hot_low | 15.16 | 305.4 | 353.8 | -10.94 | 16.81 | 4.36 | 10.2 | -19.74 | 0.680 | 85 | 208 | 242 |
| ss_hot_rlow | 15.16 | 298.6 | 345.9 | -10.44 | 17.08 | 4.36 | 11.3 | -19.83 | 0.544 | 88 | 84 | 388 |
| sf_hot_rlow | 15.16 | 304.8 | 353.3 | -10.33 | 17.10 | 4.35 | 9.3 | -19.42 | 0.767 | 98 | 296 | 277 |
| ff_cold_rhigh | 15.16 | 302.8 | 336.7 | -10.57 | 12.21 | 4.38 | 15.5 | -15.60 | 0.743 | 122 | 285 | 337 |

Lower edge, 12.76 uA at every corner:

| Corner | Held (uA) | Stack (uA) | Supply (uA) | S11 (dB) | S21 (dB) | NF (dB) | K | IIP3 (dBm) | Node x (V) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.76 | 254.3 | 290.8 | -18.87 | 13.37 | 4.54 | 15.6 | -16.79 | 0.657 | 70 | 247 | 358 |
| ss_hot | 12.76 | 251.0 | 288.2 | -13.09 | 11.04 | 5.87 | 19.8 | -14.56 | 0.560 | 53 | 140 | 379 |
| ff_cold | 12.76 | 256.6 | 293.3 | -14.66 | 14.52 | 3.65 | 13.5 | -18.20 | 0.756 | 86 | 357 | 332 |
| sf_hot | 12.76 | 255.9 | 297.2 | -19.99 | 13.41 | 5.13 | 14.2 | -16.59 | 0.723 | 59 | 299 | 269 |
| fs_cold | 12.76 | 253.2 | 286.2 | -15.69 | 12.93 | 4.09 | 16.6 | -16.61 | 0.602 | 79 | 203 | 434 |
| ss_cold | 12.76 | 250.3 | 280.4 | -10.89 | 11.14 | 4.60 | 19.8 | -15.16 | 0.509 | 84 | 116 | 469 |
| ff_hot_low | 12.76 | 258.1 | 303.6 | -10.66 | 15.28 | 4.67 | 12.0 | -18.17 | 0.696 | 50 | 272 | 235 |
| ss_hot_rlow | 12.76 | 252.2 | 296.7 | -10.09 | 15.63 | 4.65 | 12.5 | -18.58 | 0.559 | 54 | 149 | 380 |
| sf_hot_rlow | 12.76 | 257.7 | 303.5 | -10.13 | 15.58 | 4.65 | 11.0 | -18.60 | 0.782 | 62 | 361 | 270 |
| ff_cold_rhigh | 12.76 | 255.7 | 287.0 | -10.40 | 10.71 | 4.68 | 18.4 | -15.73 | 0.757 | 86 | 350 | 331 |

The envelope holds the stack between 250.3 and 305.4 uA over both edges and the ten corners, and 254.3 to 301.0 uA at tt. It asks of the next reference a current within 8.6 % either way of 13.96 uA at every corner, with M3 at 18 fingers, Rshift at 44 um and a cascode level that does not follow the resistor corner (design notes, "Stack current envelope"). rppd's corners alone move any current of the form V/R by -9.1 to +11.1 % at 27 C, more than the envelope, so a reference in rppd needs a term that cancels the resistor corner, or the block the room that run H shows lacking.

## Couplings of the spirals

The four spirals couple to each other, and the coupling from the drain spirals back to Lg and Ls closes a loop from the output to the input that moves the match and lowers K (finding T1 of the design review). The benches carry these couplings from the floorplan, and the input network was solved again with them.

### Floorplan

The `[floorplan]` table of the design file places each spiral cell by the centre of its outline, the octagon of the PCell's PWell:block, and by one of KLayout's eight fixed orientations, in which R0 leads the ports out to the south. The layout will place the spiral cells there, so the floorplan is the layout's too. The design file refuses a missing or unknown spiral, an unknown key, a centre that is not a number or lies off the kit's 5 nm grid, an orientation outside the eight, and two cells that overlap, and names the entry.

`doc/figures/coupling.py` at commit e2b7ebd made every table of this section.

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

With Ls placed as R180, the couplings of Lg and Ls to Ld2 add round the input loop, which runs through both spirals from p to m, and K falls to 0.74 at sf_hot_rlow and 0.75 at ff_hot_low. Mirroring Ls reverses its couplings, so that Ld2 induces opposite voltages in Lg and Ls, and K stays at 7.4 or more at every corner.

`grelna input` stamps Lg and Ls as a coupled pair into the input network, with their mutual inductance at the floorplan, and `--check` puts the same K element into its ngspice deck. `test_mutual_of_lg_and_ls_enters_the_nodal_network_as_the_loop_gives` holds the nodal network against the loop's closed form for M of either sign, and `test_ngspice_moves_with_the_mutual_as_the_equations_do` holds the change of Zin in ngspice, when M changes sign, within 10 % of the equations'. The solution at tt asks for 1.6674 nH of Ls and 216.93 fF of Cex, and `grelna spiral --l 1.6674` gives 23 um by 2 turns, searched again with the input until the two agreed. With the solved Cex, S11 misses at sf_hot_rlow, since the other couplings, which the equations don't hold, and the capacitors' corner move the match. The design file takes the Cex of the least worst S11 over the ten corners.

| Cex | tt | ss_hot | ff_cold | sf_hot | fs_cold | ss_cold | ff_hot_low | ss_hot_rlow | sf_hot_rlow | ff_cold_rhigh | Worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 216.93 fF, the tt solution | -20.18 | -14.30 | -12.70 | -17.30 | -17.52 | -11.75 | -10.26 | -10.27 | -9.42 | -11.22 | -9.42 dB at sf_hot_rlow |
| 219 fF | -20.82 | -13.77 | -13.14 | -18.23 | -16.67 | -11.35 | -10.60 | -10.62 | -9.73 | -10.85 | -9.73 dB at sf_hot_rlow |
| 221 fF | -19.58 | -13.27 | -13.61 | -19.26 | -15.90 | -10.97 | -10.96 | -10.98 | -10.05 | -10.51 | -10.05 dB at sf_hot_rlow |
| 222.6 fF, the choice | -18.68 | -12.89 | -14.00 | -20.21 | -15.33 | -10.67 | -11.27 | -11.29 | -10.32 | -10.24 | -10.24 dB at ff_cold_rhigh |
| 224 fF | -18.04 | -12.60 | -14.32 | -21.01 | -14.91 | -10.45 | -11.52 | -11.54 | -10.55 | -10.03 | -10.03 dB at ff_cold_rhigh |
| 226 fF | -17.14 | -12.17 | -14.83 | -20.27 | -14.29 | -10.12 | -11.92 | -11.95 | -10.91 | -9.73 | -9.73 dB at ff_cold_rhigh |

The figures are S11 max in dB over the band, with the couplings in.

### Figures with and without the couplings

The same design with the K elements taken out of the decks, and with Ls turned R180:

| Corner | S11 max with / without | S21 min with / without | NF max with / without | K min with / without | K min with Ls turned R180 |
|---|---|---|---|---|---|
| tt | -18.68 / -16.44 dB | 12.86 / 12.77 dB | 4.70 / 4.69 dB | 16.79 / 36.51 | 2.62 |
| ss_hot | -12.89 / -11.62 dB | 9.94 / 9.96 dB | 6.11 / 6.09 dB | 32.39 / 51.39 | 4.53 |
| ff_cold | -14.00 / -18.31 dB | 14.37 / 13.93 dB | 3.73 / 3.73 dB | 9.04 / 19.26 | 1.08 |
| sf_hot | -20.21 / -18.03 dB | 14.43 / 14.30 dB | 4.97 / 4.96 dB | 14.83 / 28.96 | 2.20 |
| fs_cold | -15.33 / -14.35 dB | 11.26 / 11.24 dB | 4.50 / 4.50 dB | 17.85 / 41.16 | 2.90 |
| ss_cold | -10.67 / -10.10 dB | 7.82 / 7.89 dB | 5.43 / 5.42 dB | 29.14 / 84.37 | 5.10 |
| ff_hot_low | -11.27 / -15.36 dB | 17.13 / 16.46 dB | 4.26 / 4.25 dB | 8.16 / 10.76 | 0.75 |
| ss_hot_rlow | -11.29 / -14.93 dB | 15.33 / 14.75 dB | 4.42 / 4.41 dB | 11.32 / 10.84 | 1.17 |
| sf_hot_rlow | -10.32 / -14.21 dB | 17.32 / 16.63 dB | 4.26 / 4.25 dB | 7.43 / 13.16 | 0.74 |
| ff_cold_rhigh | -10.24 / -9.73 dB | 8.27 / 8.36 dB | 5.35 / 5.34 dB | 25.55 / 79.63 | 4.65 |

The couplings lower K at nine corners, to between 0.32 and 0.76 of its value without them, raise it from 10.84 to 11.32 at ss_hot_rlow, and leave NF within 0.02 dB. They move S21 by -0.09 to +0.69 dB and S11 by up to 4.3 dB, which is why the match was set with them in. Without them this sizing would miss S11 at ff_cold_rhigh. Every row that the schematic met before still holds at all ten corners.

## sp bench

`benches/sp.sp` is a plain ngspice deck that `grelna netlist` renders into `build/benches/sp.sp`. It runs `.sp` from 0.1 to 10 GHz in 10 MHz steps with 50 ohm ports, so that the band edges fall on points, and prints s11_max_db and s21_min_db over 2.40 to 2.48 GHz, k_min and delta_max over the whole sweep, and s22_max_db for information. It writes its S parameters to `sp.s2p` in its run folder. ngspice's `meas` on `.sp` data crashes in version 45, so the deck picks the band with a mask in vector arithmetic. The pad's plate capacitance, which only extraction will find, is an estimate in the deck, 45.33 fF, so that it and the ESD diodes' 54.7 fF at tt make up the 100 fF budget at rfin. `grelna.pad` takes the diodes' capacitance from the kit's `sg13g2_esd.lib`, and a test holds it within 1 % of an ngspice `.ac` of the two diodes.

The deck carries the spirals' couplings of the floorplan (section "Couplings of the spirals"). `doc/figures/block.py` at commit 649c2fb ran it on the schematic of the written point at each corner of the limits file, in 0.40 to 1.78 s a run with one ngspice thread on a loaded machine.

| Corner | S11 max (dB) | S21 min (dB) | K min | Determinant max | S22 max (dB) | Run time (s) |
|---|---|---|---|---|---|---|
| tt | -19.57 | 12.65 | 27.5 | 0.9967 | -8.72 | 0.68 |
| ss_hot | -13.12 | 9.59 | 47.3 | 0.9966 | -5.61 | 0.59 |
| ff_cold | -14.01 | 14.49 | 19.8 | 0.9966 | -14.73 | 0.53 |
| sf_hot | -19.75 | 14.15 | 23.9 | 0.9965 | -8.46 | 0.50 |
| fs_cold | -15.87 | 11.11 | 30.8 | 0.9968 | -8.46 | 0.41 |
| ss_cold | -10.85 | 7.49 | 45.0 | 0.9969 | -5.44 | 0.40 |
| ff_hot_low | -11.26 | 17.36 | 18.1 | 0.9963 | -17.16 | 1.36 |
| ss_hot_rlow | -11.19 | 16.03 | 27.0 | 0.9963 | -15.21 | 0.80 |
| sf_hot_rlow | -10.44 | 17.61 | 15.5 | 0.9963 | -17.28 | 0.72 |
| ff_cold_rhigh | -10.42 | 7.97 | 39.5 | 0.9969 | -5.27 | 1.78 |

S11, K and the determinant meet their rows at every corner, S11 with 0.42 dB to spare at ff_cold_rhigh. S21 meets its row at seven corners and misses it at ss_cold by 2.51 dB, at ff_cold_rhigh by 2.03 dB and at ss_hot by 0.41 dB, the three corners with `wcs` passives. The spread from 7.49 to 17.61 dB over the corners is out of the optimiser's reach (section "Sizing"), and the row stays pending with these figures. MCX lowered S21 at tt by 0.50 dB with Rd1 of 11 um, and Rd1 of 12 um gives 0.29 dB of it back. S22 at tt, which no row judges, is -8.72 dB against -13.98 dB without MCX. The determinant's greatest value falls at 0.1 GHz, where both ports reflect almost all, and stays under 1 at every corner.

signoff runs the bench on the schematic at the ten corners and at 10 mismatch samples at tt, where S21 lies between 10.29 and 13.79 dB (`signoff run signoff/lna.toml --only spec` on the tree of commit 649c2fb).

## Cross-checks

An independent `.ac` run of the same schematic drives rfin from a 1 V source through 50 ohm into the same pad estimate and loads rfout with 50 ohm. S21 is 2 V(rfout)/Vs and S11 comes from the input impedance V(rfin)/I. `doc/figures/block.py` at commit 649c2fb gave, at tt, with the couplings of the sp deck in both:

| Frequency | S11, .sp (dB) | S11, .ac (dB) | S21, .sp (dB) | S21, .ac (dB) |
|---|---|---|---|---|
| 2.40 GHz | -23.6766 | -23.6766 | 13.4931 | 13.4931 |
| 2.44 GHz | -30.5707 | -30.5707 | 13.1457 | 13.1457 |
| 2.48 GHz | -19.5656 | -19.5656 | 12.6457 | 12.6457 |

The test `test_ac_with_a_50_ohm_source_agrees_with_sp` holds both within 0.1 dB. `grelna twoport` on the bench's `sp.s2p` gives k_min of 27.5423 at 2.47 GHz and delta_max of 0.996669 at 0.1 GHz, the deck's figures to every printed digit, which `test_twoport_on_the_bench_touchstone_agrees_with_the_deck` holds within 1e-3.

## Noise bench

`benches/noise.sp` runs `.noise` on the block between a 50 ohm source and a 50 ohm load over the band, in 10 MHz steps, and prints nf_max_db over 2.40 to 2.48 GHz and nf_f0_db for information. The noise figure follows the standard definition of reference thesis 2.5, with the source at 290 K at every corner (finding R5 of the design review). ngspice heats the source resistor to the circuit temperature, and a `dtemp` written as an expression of `temper` turns the resistor into a noiseless behavioural one, so the deck reads the circuit temperature after the operating point and sets the source's `dtemp` to hold it at 290 K. The figure is the input-referred noise over 4kT0R. The load belongs to the measurement, so it is a noiseless controlled source of 20 mS. The pad estimate of the sp bench is in this deck too.

The deck carries the spirals' couplings too. `doc/figures/noise.py` at commit 649c2fb made every table of this section and the next two, and ran the bench on the schematic at each corner in 0.36 to 2.60 s a run with one ngspice thread on a loaded machine.

| Corner | NF max (dB) | NF at f0 (dB) | Run time (s) |
|---|---|---|---|
| tt | 4.68 | 4.61 | 0.86 |
| ss_hot | 6.08 | 5.96 | 0.67 |
| ff_cold | 3.71 | 3.68 | 0.61 |
| sf_hot | 4.95 | 4.90 | 0.48 |
| fs_cold | 4.47 | 4.38 | 0.38 |
| ss_cold | 5.40 | 5.24 | 0.36 |
| ff_hot_low | 4.24 | 4.20 | 2.23 |
| ss_hot_rlow | 4.40 | 4.35 | 0.85 |
| sf_hot_rlow | 4.24 | 4.19 | 0.64 |
| ff_cold_rhigh | 5.33 | 5.16 | 2.60 |

NF meets its row of 6 dB at nine corners and misses it at ss_hot by 0.08 dB, where Lg is hot and slow. The stretch row of 4 dB holds only at ff_cold. Both rows stay pending with these figures (section "Sizing").

ngspice's noise summary at f0 splits the output noise power among the devices.

| Part | tt | ss_hot |
|---|---|---|
| source | 34.6 % | 25.4 % |
| pad and Cin | 0.0 % | 0.0 % |
| Lg | 22.2 % | 23.2 % |
| M1 | 20.6 % | 24.6 % |
| M2 | 3.2 % | 3.5 % |
| Ls | 1.2 % | 1.4 % |
| gate feeds and bias | 2.1 % | 2.0 % |
| Ld1 and Rd1 | 9.8 % | 11.6 % |
| M3, Ld2 and the divider | 6.2 % | 8.3 % |

Lg's loss costs about as much as M1, and the second stage, Ld1 with Rd1 and M3 with its tank, a sixth at tt and a fifth at ss_hot. With the kit's model at rfmode 0 the gate resistance of M1 has no noise source of its own, and its share is part of M1's.

An earlier form of the spiral model wrote its resistances with `temper`, which ngspice turned into noiseless behavioural resistors, so no spiral made noise. With that model the bench read 3.15 dB at tt and 4.93 dB at ss_hot. The model now writes them with temperature coefficients (`doc/spiral_model.md`).

### Cross-checks

The bench's deck, unchanged but for a matched 3 dB pad in place of the block and without the couplings, which name the block's spirals, and ngspice's own noise figure from `.sp` on the same circuits:

| Case | Corner | Bench (dB) | 1 + (L - 1) T / 290 K (dB) | ngspice .sp (dB) | .sp brought to 290 K (dB) |
|---|---|---|---|---|---|
| 3 dB pad | ss_hot | 3.4939 | 3.4928 | 3.0113 | 3.4939 |
| 3 dB pad | ff_cold | 2.7261 | 2.7252 | 3.0113 | 2.7261 |
| block at f0 | tt | 4.6083 |  | 4.5112 | 4.6083 |
| block at f0 | ss_hot | 5.9588 |  | 5.2935 | 5.9588 |

The bench gives the pad's standard figure within 0.0011 dB, with the pad estimate at rfin, which the deck keeps, mismatching the pad a little. `test_noise_bench_on_a_3_db_pad_gives_the_standard_figure` holds it within 0.02 dB. ngspice's `.sp` takes the ports' noise at the circuit temperature and reads the pad's loss of 3.01 dB at every temperature, which is the error of finding R5, and `test_pad_read_with_the_source_at_the_circuit_temperature_fails` holds that such a reading fails the check. Brought to 290 K by F = 1 + (F_T - 1) T / 290 K, the `.sp` figure of the block matches the bench's to every printed digit, a second formulation by the noise correlation of the two ports, which `test_block_noise_figure_agrees_with_the_sp_noise_option` holds within 0.1 dB. The output noise over the source's share of it gives the same figures again.

The hand estimate of reference thesis (3.35), with (3.34)'s losses Rlg, Rg and Rls over Rs, from the device tables at tt:

| Form | Effective fT (GHz) | Drain noise term | Gate noise term | (Rlg + Rg + Rls) / Rs | NF (dB) |
|---|---|---|---|---|---|
| (3.35) with Cgs of M1 | 21.24 | 0.006 | 1.195 | 0.449 | 4.23 |
| (3.35) with Cgs and Cex | 2.41 | 0.461 | 1.195 | 0.449 | 4.92 |

The thesis's form takes Cgs as the whole input capacitance. Here Cex sets most of it, so the effective fT falls from 21 to 2.4 GHz and the drain noise term grows from a trace to half the source's noise. The gate noise term, with the long-channel δ of 4/3 and |c| of 0.395, is large because gm Rs is only 0.185 at this current, and the kit's model at rfmode 0 holds no induced gate noise of that size, so the form puts M1 at 1.66 of the noise factor against 0.60 in the summary. The hand form leaves out the pad, Cin and the ESD diodes, the substrate branches of the spirals, which are part of Lg's share, and M2, the bias with its gate feeds and the second stage, which together take 21.3 % of the output noise at tt. The hand figure lies 0.31 dB above the simulated 4.61 dB at f0, which is partly the balance of these omissions.

## dc bench

`benches/dc.sp` runs the operating point of the block with 50 ohm ports and pd low, and prints the supply current idd_ua, the current of each branch, node x, the gate voltage of M1, the drain voltages of M1 and MB1 and the margin of M1, M2 and M3 above saturation, which is VDS minus the model's VDSAT. The stack current is M1's drain current, the replica's is MB1's, the beta multiplier's is that of MR1 and MK1 together, and the start-up's is MS3's. It also prints gm of MB1 times Rs with MB1's gm/ID and slope factor (section "Constant-gm reference"). It then sets pd to the supply, runs the operating point again and prints the powered-down supply current ipd_ua, the stretch row ipd's figure. With the flat reference the deck prints, in place of gm of MB1 times Rs, each loop's current, the start-ups' pull-ups as the start-up's current, the ingredients of each loop's closed form and the margins of the mirrors (section "Flat reference"). With `[bias] reference = "rref"` the deck prints the current in Rref and in MC in place of the beta multiplier's and the start-up's.

`doc/figures/dc_ip3.py` at commit 73ca2f5 made every table of this section and the next two, with the constant-gm reference. The couplings of the benches change nothing at DC.

| Corner | Supply (uA) | Stack (uA) | Replica (uA) | Beta multiplier (uA) | Start-up (uA) | Sum of branches (uA) | Node x (V) | M1 gate (V) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) | Powered down (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 262.6 | 227.4 | 11.44 | 23.49 | 0.288 | 262.6 | 0.614 | 0.519 | 93 | 173 | 379 | 0.00039 |
| ss_hot | 263.9 | 227.7 | 11.63 | 24.44 | 0.176 | 263.9 | 0.512 | 0.542 | 106 | 22 | 402 | 0.00078 |
| ff_cold | 266.9 | 231.6 | 11.53 | 23.41 | 0.441 | 266.9 | 0.716 | 0.491 | 85 | 314 | 351 | 0.00032 |
| sf_hot | 318.4 | 275.6 | 13.85 | 28.70 | 0.265 | 318.4 | 0.657 | 0.523 | 129 | 134 | 301 | 0.003 |
| fs_cold | 222.7 | 192.8 | 9.71 | 19.87 | 0.315 | 222.7 | 0.576 | 0.511 | 70 | 195 | 446 | 0.0001 |
| ss_cold | 187.4 | 161.8 | 8.23 | 17.08 | 0.247 | 187.4 | 0.498 | 0.585 | 67 | 140 | 475 | 1.6e-05 |
| ff_hot_low | 374.9 | 324.8 | 16.20 | 33.65 | 0.254 | 374.9 | 0.612 | 0.446 | 128 | 71 | 275 | 0.025 |
| ss_hot_rlow | 336.9 | 289.8 | 14.82 | 32.04 | 0.176 | 336.9 | 0.485 | 0.559 | 107 | -10 | 415 | 0.00078 |
| sf_hot_rlow | 373.3 | 323.3 | 16.19 | 33.44 | 0.298 | 373.3 | 0.698 | 0.534 | 142 | 159 | 309 | 0.003 |
| ff_cold_rhigh | 206.7 | 179.3 | 8.91 | 18.02 | 0.441 | 206.7 | 0.738 | 0.477 | 81 | 345 | 341 | 0.00032 |

At tt the block draws 262.6 uA, within the budget of 295 uA, and the bias branches take 35.2 uA of it. The supply current spreads from 0.71 to 1.43 times its tt value, least at ss_cold and greatest at ff_hot_low, as a constant-gm reference lets it, and stays under the budget's 380 uA at every corner. Powered down, the block draws at most 0.025 uA, at ff_hot_low, within the stretch row ipd's 1 uA. The plan budgets 50 mV of margin for each stack device at every corner. M2 misses it at ss_hot, where it keeps 22 mV, and at ss_hot_rlow, where it lies 10 mV into triode, since node x falls to 0.512 and 0.485 V there. `test_stack_devices_keep_50_mv_above_saturation` lists both as misses, and no best point of the optimiser's attempts held M2 better (section "Sizing"). MP1 feeds the replica 7.5 % less than each side of the beta multiplier at ss_hot_rlow, where it lies 25 mV into triode under the replica's cascode node at 1.14 V, and `test_mirror_feeds_the_replica_as_each_side_of_the_beta_multiplier` lists that corner as a miss.

signoff runs the bench on the schematic at the ten corners and at 10 mismatch samples at tt, where the kit's mismatch sections move the supply current between 213.9 and 293.2 uA (`signoff run signoff/lna.toml --only spec` on the tree of commit 649c2fb). The spread is that of the stack's mirror from MB1 and of the beta multiplier's pair.

### Cross-checks

| Ports at tt | Supply (uA) | M1 gate (V) |
|---|---|---|
| attached | 262.625 | 0.51944 |
| open | 262.624 | 0.51945 |

Cin blocks the port's 0 V from the gate, so the ports leave the supply current within 0.001 uA and the gate within 0.01 mV (finding R2 of the design review). `test_ports_leave_the_supply_and_the_input_gate_as_they_are_open` holds both within 1 %, with each port replaced by 1 Tohm, since a node held only by capacitors leaves the operating point singular. With Cin shorted in a copy of the cells, `test_port_at_the_gate_without_cin_pulls_it_down` finds the gate below 50 mV. The supply current equals the sum of the printed branches at every corner to the table's digits, and `test_supply_current_is_the_sum_of_the_branches` holds it within 0.1 %. At tt the stack carries 227.41 uA, and the tt device table gives 227.56 uA for M1's 40 um at its printed VGS of 0.5190 V and VDS of 0.2446 V, linear in VDS through the table's two drain voltages above 0 V nearest to it, since M1 sits above saturation and the table's point at 0 V does not. The two differ by 0.07 %, and `test_stack_current_agrees_with_the_device_table` holds them within 2 %. `test_replica_sits_at_the_drain_voltage_of_m1` holds the drain of MB1 within 15 mV of the drain of M1 at every corner.

## ip3 bench

`benches/ip3.sp` drives the block from a 50 ohm source with two tones of equal available power at 2.435 and 2.445 GHz and loads rfout with 50 ohm, with the pad estimate of the sp bench at rfin. The bias comes from the operating point, and the transient runs 400 ns of settling and then one window of 200 ns at a 5 ps step. The settling is that long because the tones' onset moves node x, which MCX holds and which settles over several hundred ns. The window is one common period of both tones and both third-order products at 2.425 and 2.455 GHz, all of which lie on a 5 MHz grid. The deck writes the source voltage and rfout over the window at two levels, -50 and -40 dBm a tone, and the post-processing script `benches/ip3.py` takes single-bin DFTs over exactly that window. The transient runs at a reltol of 1e-5, since at the default of 1e-3 the products at -50 dBm of a corner with a high IIP3 lay within the solver's error.

The script gives the input level as the source's available power and the output as the power into the load. For each product it takes IIP3 as the input level plus half the distance from the adjacent tone to the product at rfout, the lower product with 2.435 GHz and the upper with 2.445 GHz, and OIP3 as IIP3 plus that tone's gain. It prints the worse of the two as iip3_dbm and oip3_dbm, from the lower level, and the products' rise between the levels in dB per dB as im3_slope, the one farther from 3. It refuses a window that is not a whole common period, levels less than 3 dB apart, a slope outside 2.7 to 3.3 for either product, and a missing, empty, truncated or garbled waveform file, and then prints no figure.

| Corner | IIP3, lower (dBm) | IIP3, upper (dBm) | IIP3 (dBm) | OIP3 (dBm) | IM3 slope | Gain (dB) | S21 min (dB) | S21 - 20 (dBm) | IIP3 at -40 dBm (dBm) | Run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -13.38 | -15.45 | -15.45 | -2.40 | 2.906 | 13.11 | 12.65 | -7.35 | -15.08 | 94.0 |
| ss_hot | -15.67 | -11.81 | -15.67 | -5.41 | 3.051 | 10.18 | 9.59 | -10.41 | -15.61 | 96.3 |
| ff_cold | -14.52 | -17.71 | -17.71 | -3.00 | 2.896 | 14.74 | 14.49 | -5.51 | -17.34 | 86.1 |
| sf_hot | -16.25 | -15.35 | -16.25 | -1.63 | 3.087 | 14.58 | 14.15 | -5.85 | -16.82 | 87.8 |
| fs_cold | -12.85 | -16.33 | -16.33 | -4.74 | 2.945 | 11.65 | 11.11 | -8.89 | -16.13 | 83.5 |
| ss_cold | -13.75 | -15.46 | -15.46 | -7.35 | 3.031 | 8.19 | 7.49 | -12.51 | -15.38 | 84.7 |
| ff_hot_low | -21.56 | -19.87 | -21.56 | -4.09 | 3.202 | 17.47 | 17.36 | -2.64 | -22.33 | 96.0 |
| ss_hot_rlow | -23.17 | -21.90 | -23.17 | -7.08 | 2.847 | 16.10 | 16.03 | -3.97 | -22.69 | 97.1 |
| sf_hot_rlow | -20.40 | -18.95 | -20.40 | -2.71 | 3.182 | 17.69 | 17.61 | -2.39 | -21.27 | 82.1 |
| ff_cold_rhigh | -14.91 | -16.45 | -16.45 | -7.85 | 2.978 | 8.68 | 7.97 | -12.03 | -16.38 | 83.1 |

The deck carries the spirals' couplings. The run times are those of one ngspice run for both levels, with one ngspice thread on a loaded machine, 82.1 to 97.1 s, inside the plan's 150 s a corner. IIP3 meets its row of -20 dBm at seven corners and misses it at the three hot corners with fast passives, by 0.40 dB at sf_hot_rlow, 1.56 dB at ff_hot_low and 3.17 dB at ss_hot_rlow, where S21 is highest. OIP3 at rfout lies between -7.85 and -1.63 dBm. The second stage's bound of the plan, OIP3 at rfout of at least S21 minus 20 dB, misses at the same three corners (finding S1). Both rows stay pending with these figures.

### Sources of the products

The first sizing's products came mostly from node x at the tones' 10 MHz spacing, where Cx of 5 pF is about 3.2 kohm. MCX, 200 pF of thin-oxide gate from node x to vdd, holds node x at the spacing and with it M3's source-gate voltage. `doc/figures/ip3_nodes.py` at commit 73ca2f5 ran the bench at tt and ff_cold on copies of the cells without MCX, and with one node held at a time by an ideal 1 uF, the RF gates through 1 ohm and 1 uH in series, so that the carrier sees nearly no load and the hold does not ring. The falls are against the block as it is.

| Corner | Case | Lower product (dBm) | Upper product (dBm) | Lower fall (dB) | Upper fall (dB) | IIP3 (dBm) | OIP3 (dBm) | Tone gain (dB) | Gain change (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | clean | -110.09 | -106.05 | 0.00 | 0.00 | -15.45 | -2.40 | 13.11 | 0.00 |
| tt | without MCX | -89.53 | -89.76 | -20.56 | -16.29 | -23.47 | -9.95 | 13.49 | 0.38 |
| tt | node x, 1 uF | -119.98 | -114.31 | 9.89 | 8.26 | -11.32 | 1.75 | 13.12 | 0.01 |
| tt | cascode gate, 1 uF | -109.76 | -105.89 | -0.33 | -0.16 | -15.51 | -2.42 | 13.15 | 0.04 |
| tt | M1 gate, 1 uF and 1 uH | -110.27 | -105.95 | 0.18 | -0.10 | -15.48 | -2.37 | 13.16 | 0.05 |
| tt | M3 gate, 1 uF and 1 uH | -123.09 | -125.59 | 13.00 | 19.54 | -6.75 | 6.66 | 13.36 | 0.25 |
| ff_cold | clean | -106.20 | -99.87 | 0.00 | 0.00 | -17.71 | -3.00 | 14.74 | 0.00 |
| ff_cold | without MCX | -82.66 | -82.71 | -23.54 | -17.16 | -26.31 | -11.58 | 14.73 | -0.02 |
| ff_cold | node x, 1 uF | -112.92 | -108.87 | 6.73 | 9.01 | -13.20 | 1.55 | 14.77 | 0.03 |
| ff_cold | cascode gate, 1 uF | -105.87 | -99.75 | -0.33 | -0.12 | -17.75 | -2.98 | 14.79 | 0.05 |
| ff_cold | M1 gate, 1 uF and 1 uH | -106.21 | -99.89 | 0.01 | 0.02 | -17.69 | -2.96 | 14.76 | 0.01 |
| ff_cold | M3 gate, 1 uF and 1 uH | -112.08 | -114.55 | 5.89 | 14.68 | -11.41 | 3.70 | 15.09 | 0.34 |

Taking MCX out raises the products by 16.3 to 23.5 dB and lowers IIP3 by 8.0 dB at tt and 8.6 dB at ff_cold. With MCX in, holding M3's gate lowers the products by 13.0 to 19.5 dB at tt and by 5.9 to 14.7 dB at ff_cold, holding node x lowers them by 6.7 to 9.9 dB, and holding the cascode gate or M1's gate moves them by at most 0.33 dB. The remaining products therefore arise at M3's gate and node x. Cc ties that gate to the M2 drain, which Ld1 ties to node x at the spacing, so M3 is a diode there and any 10 MHz current it carries swings its gate. No hold moved the tones' gain by more than 0.5 dB, so the script ran no case with 10 uH. The study "OIP3 budget of the second stage", which found M3 alone at +0.5 dBm, held node x and the gate bias of M3 with ideal buffers, so it could not see these products.

### Cross-checks

With the block replaced by a known polynomial, and the couplings, which name the block's spirals, taken out of the deck, a 50 ohm input resistor and a behavioural source of a1 x + a3 x³ of the input voltage behind 50 ohm at rfout, with a1 of 4 and a3 of -533.3 per volt squared, (2.57) of reference thesis 2.6.4 puts IIP3 at an input amplitude of 0.1 V, which the two-port module gives as -10.0000 dBm into 50 ohm. The unchanged bench and script give -9.9804 dBm, with a slope of 2.9999 and a gain of 6.0167 dB against the 6.02 dB of the halved output. `test_polynomial_gives_the_intercept_of_2_57` holds the bench within 0.2 dB of (2.57).

| Case at tt | IIP3 (dBm) | IM3 slope | Run time (s) |
|---|---|---|---|
| bench, 400 ns settling, 5 ps step | -15.453 | 2.906 | 85.3 |
| 800 ns settling | -15.491 | 2.908 | 137.9 |
| 2.5 ps step | -15.362 | 2.834 | 151.0 |

Twice the settling moves IIP3 at tt by 0.038 dB and half the step by 0.091 dB. With 20 ns of settling, as the optimiser's attempts ran it, IIP3 at tt read -15.69 dBm and at sf_hot_rlow -21.10 dBm, since node x had not settled within the window (`doc/figures/dc_ip3.py` at commit 649c2fb). The script's own tests build waveforms of chosen products and slopes and hold each refusal and each pick of the worse product in both orders.

## Input device model

M1 is drawn with the kit's plain nmos PCell and simulated at `rfmode` 0 in the schematic, as the layout that LVS matches and the extracted netlist carry it. The design notes give the reasons, and the same run gave the figures under each option.

| M1 | Corner | S11 max (dB) | S21 min (dB) | NF max (dB) | Gm (mS) |
|---|---|---|---|---|---|
| rfmode=0 | tt | -19.57 | 12.65 | 4.68 | 6.02 |
| rfmode=0 | ss_hot | -13.12 | 9.59 | 6.08 | 5.18 |
| rfmode=1 | tt | -16.26 | 11.95 | 5.20 | 5.56 |
| rfmode=1 | ss_hot | -11.73 | 8.88 | 6.66 | 4.77 |

Gm is the AC current into the cascode per volt of source EMF at f0, through a 0 V probe in the drain of M1 in a copy of the block's netlist.

## Faults

Five faults are judged on the schematic. Each is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds the netlists. The outcomes with the flat reference are those of `signoff run signoff/lna.toml` on the tree of commit ea526a9.

| Fault | Patch | Row named | Outcome |
|---|---|---|---|
| ls_halved | the source spiral swapped for one of half its inductance, 0.834 nH, its larger cell moved 20.745 um left to stay clear of Ld2 | s11 | caught at three corners, worst -7.78 dB at sf_hot_rlow |
| input_width_halved | M1 at 10 of its 20 fingers, 20 um, with the replica as it is | s21 | caught at all ten corners, worst 3.56 dB at ff_cold_rhigh |
| startup_removed | both start-ups of the flat reference and their switches removed from the bias template | the startup tests | caught (section "Flat reference") |
| ptat_startup_removed | the beta multiplier's start-up and its switch removed | the startup tests | caught |
| ctat_startup_removed | the second loop's start-up and its switch removed | the startup tests | caught |

Before planting ls_halved, the hand estimate of finding R7 gave its effect. At tt, gm Ls / (Cgs + Cex) is 25.2 ohm of the input's 50 ohm, so halving Ls takes 12.6 ohm from the real part and 12.8 ohm from the reactance, which leaves about 37.4 - j12.8 ohm and S11 near -13.8 dB at f0, inside the row. The run gives -15.07 dB at tt over the band. The crossings with fast passives shift the match, as they do for the clean block, and there the fault takes S11 past the row. Halving M1 halves the mirror ratio of the replica as well, so the stack current halves and S21 falls most. With the constant-gm reference the clean block already missed s21 at ss_cold, ff_cold_rhigh and ss_hot and nf at ss_hot, so no row that the fault affects could turn from passing to failing, and the fault was not caught. With the flat reference the clean block meets s21 at every corner, and the fault turns it to failing at all ten. Neither the sizing nor the rows were changed to catch it.

`doc/figures/noise.py` at commit 649c2fb gave, with the couplings in and the constant-gm reference:

| Fault | Corner | S11 max (dB) | S21 min (dB) | NF max (dB) |
|---|---|---|---|---|
| none | tt | -19.57 | 12.65 | 4.68 |
| none | ss_hot | -13.12 | 9.59 | 6.08 |
| none | ff_cold | -14.01 | 14.49 | 3.71 |
| none | sf_hot | -19.75 | 14.15 | 4.95 |
| none | fs_cold | -15.87 | 11.11 | 4.47 |
| none | ss_cold | -10.85 | 7.49 | 5.40 |
| none | ff_hot_low | -11.26 | 17.36 | 4.24 |
| none | ss_hot_rlow | -11.19 | 16.03 | 4.40 |
| none | sf_hot_rlow | -10.44 | 17.61 | 4.24 |
| none | ff_cold_rhigh | -10.42 | 7.97 | 5.33 |
| ls_halved | tt | -15.07 | 13.13 | 4.61 |
| ls_halved | ss_hot | -16.97 | 10.09 | 5.94 |
| ls_halved | ff_cold | -10.16 | 14.95 | 3.74 |
| ls_halved | sf_hot | -13.79 | 14.66 | 4.90 |
| ls_halved | fs_cold | -16.89 | 11.58 | 4.40 |
| ls_halved | ss_cold | -13.05 | 7.99 | 5.25 |
| ls_halved | ff_hot_low | -8.46 | 17.87 | 4.32 |
| ls_halved | ss_hot_rlow | -8.42 | 16.40 | 4.49 |
| ls_halved | sf_hot_rlow | -7.86 | 18.09 | 4.32 |
| ls_halved | ff_cold_rhigh | -12.41 | 8.47 | 5.18 |
| input_width_halved | tt | -10.49 | 5.97 | 6.58 |
| input_width_halved | ss_hot | -18.49 | 3.23 | 8.08 |
| input_width_halved | ff_cold | -6.88 | 7.07 | 5.66 |
| input_width_halved | sf_hot | -9.61 | 7.50 | 6.81 |
| input_width_halved | fs_cold | -11.81 | 4.50 | 6.35 |
| input_width_halved | ss_cold | -17.12 | 0.89 | 7.57 |
| input_width_halved | ff_hot_low | -5.58 | 9.72 | 6.18 |
| input_width_halved | ss_hot_rlow | -5.44 | 8.61 | 6.46 |
| input_width_halved | sf_hot_rlow | -5.45 | 9.75 | 6.19 |
| input_width_halved | ff_cold_rhigh | -16.58 | 1.32 | 7.39 |

The benches are the ones that signoff runs, on netlists that the generator writes from the design with each fault's change. The whole `signoff run signoff/lna.toml` on the tree of commit fdda7fc, with Rd1 of 11 um, caught ls_halved and startup_removed and found input_width_halved unable to catch anything, since s21 fails without it.

## Open

The couplings in the benches are those of the floorplan until the own extraction writes those of the placed layout. The pad estimate stands until the `rf_pad` cell is drawn and extracted. With the flat reference S21 and NF meet their rows on the schematic at every corner of the limits file, and IIP3 misses at ss_hot_rlow and sf_hot_rlow, where the resistor corner lifts the stack 18 and 20 % above tt. With the drawn input pair extracted, S21 misses at ss_hot and ff_cold_rhigh, S11 at ff_cold_rhigh and ss_cold, and NF at ss_hot. On the schematic, S21 and NF miss where fast transistors meet wcs passives at 85 C. The flat reference leaves the envelope of section "Held-current study" at six corners, by up to 13.3 % at ff_cold_rhigh, since rppd's corner alone spans more than the envelope. M2 keeps less than the plan's 50 mV above saturation at ss_hot, ss_cold and ss_hot_rlow, the output mirror at ss_hot_rlow and MB2 at three hot corners, with M3 at 10 fingers and Rshift at 54 um, where the held-current study's envelope needs 18 fingers and 44 um. MCX takes about 17400 um² of the bias cell, which is not drawn yet. The DAC will scale the output mirror, and the register will drive pd.
