# Input network

## Design

The input of the LNA is the inductively degenerated stage of reference thesis 3.5 with all its parts on chip. The pad and its ESD diodes sit at rfin, on the 50 ohm side of Lg, and not at the gate as in the thesis's 5.2.2, whose Lg was off chip. A gate-source capacitor Cex sets the input Q, so that an Lg of a size that a spiral can give still resonates the input at f0. This is the fix of finding R1 of the design review.

| Element | Place | Value from |
|---|---|---|
| Cp | rfin to ground | `cp_ff` of the design file, the plan's budget for the pad, the ESD diodes and the bottom plate of Cin |
| Cin | rfin to Lg, the DC block | `cin_ff` of the design file |
| Lg, Rlg | Cin to the gate | L and Rs of the `lg` spiral of `[spirals]` |
| substrate branches of Lg | Cin and the gate, each to ground | Cox, Rsub and Csub of the `lg` spiral |
| Cex | gate to source | solved |
| Rg | gate to the inner gate of M1 | (3.13) with salicided GatPoly of 7.0 ohm per square (SG13G2 Process Specification, section 2.7) and fingers contacted at one end, and 1/(5 gm) of (3.5) when `nqs_gate` is true |
| Cgs, Cgd, Cgb | inner gate to source, drain and ground | the device tables |
| gm, gmb, gds | M1's drain current | the device tables |
| Cdb | M1's drain to ground | the device tables, Cdd less Cgd |
| Zd | M1's drain to ground | M2 with its gate and drain at AC ground, 1/(gm + gmb + gds + jω Cgs) from the device tables |
| Ls, Rls | source to ground | Ls solved, with Rls = ω0 Ls / Q at the series Q of the `ls` spiral |
| substrate branch of Ls | source to ground | Cox, Rsub and Csub of the `ls` spiral |

The figures of M1 and M2 are read from the device tables (Device tables document, section Lookup) at the design file's width, length and corner, at the stack current and the drain voltages `m1_vds_v` and `m2_vds_v`, with the body at the source. None is typed in.

Lg and Ls are the stated model of the spirals whose sizes `[spirals]` holds (Spiral model document, section Equations), taken at f0, at the corner's temperature and at its resistor corner. At ss_hot the match therefore sees the metal at 85 C and at its worst-case sheet resistance. Each substrate branch is half of the spiral's Cox in series with twice its Rsub in parallel with half of its Csub, as in the model. Lg carries one at each end. Ls carries one at the source, since its other end is at ground and shorts its second branch. Cp, Cin and Cex are ideal capacitors.

`grelna.stage` solves the network by nodal analysis in complex arithmetic, without the approximations of chapter 3. `lg_nh` is the one free choice, and the `lg` spiral is searched for it with `grelna spiral --l`. For that Lg the solver finds the Ls and Cex that give 50 ohm at f0, starting from the series form of (3.15) with Cgs and Cex as one capacitor. It refuses an Lg, a pad or a device for which the match would need Ls or Cex below zero, and says which and by how much. Rls follows the solved Ls at the `ls` spiral's Q, so the `ls` spiral is searched again for the solved Ls when Ls moves.

`grelna input` refuses a design file without `[spirals]`. It also refuses one whose `lg` spiral has an L more than 0.5 % from `lg_nh`, the tolerance to which `grelna spiral` finds a spiral, and names both values.

## Thesis forms

The module also holds the forms of the thesis, for the case with Cp at the gate.

| Function | Form |
|---|---|
| `series_impedance` | input impedance with ideal inductors (3.15) |
| `match_ls` | Ls for a real part of Rs (3.16) |
| `resonance`, `lg_for_resonance` | the match frequency with Cp at the gate (5.2), which is (3.17) at Cp = 0 |
| `input_resistance` | the real part at the match frequency (5.1), which is the right side of (3.16) at Cp = 0 |
| `gain_peak` | the frequency of the greatest Gm (5.4) |
| `effective_gm` | Gm at that frequency (5.3), which is (3.21) at Cp = 0 |
| `voltage_gain` | the voltage gain of a matched stage (3.24) |
| `nqs_gate_resistance`, `poly_gate_resistance` | (3.5) and (3.13) |

## Command

`grelna input --design design/lna.toml --corner CORNER` prints every element of the solved network, the series Q of both spirals, the input impedance and S11 at f0, S11 at both band edges, the effective Gm as the current into the cascode per volt of source EMF, and the gate voltages of M1 and M2. `m1_drain_load_re_ohm` and `m1_drain_load_im_ohm` give Zd, the impedance that the source of M2 presents at the drain of M1. Where the design file holds a floorplan, Lg and Ls are a coupled pair in the network, with their mutual inductance there, which the command prints as `m_lg_ls_ph` and the cross-check writes as a K element (`doc/block.md`, "Couplings of the spirals"). The table below predates the floorplan. `--write` writes the solved `ls_nh` and `cex_ff` into the design file and keeps every other line as it was. `--check FOLDER` adds the ngspice cross-check below. At commit 6e515f9, with the tables of `make tables` at the same commit and the spirals of the design file, the command gave

| Figure | tt | ss_hot |
|---|---|---|
| Cex | 217.6 fF | 231.8 fF |
| Ls | 1.726 nH | 1.226 nH |
| Lg | 15.001 nH | 15.001 nH |
| Rlg | 18.71 ohm | 27.14 ohm |
| Rls | 1.90 ohm | 1.90 ohm |
| series Q of Lg and Ls | 12.3 and 13.9 | 8.5 and 9.9 |
| Cox, Rsub and Csub of Lg | 126.2 fF, 789 ohm and 66.8 fF | 126.2 fF, 1163 ohm and 66.8 fF |
| Cox, Rsub and Csub of Ls | 166.0 fF, 787 ohm and 66.9 fF | 166.0 fF, 1162 ohm and 66.9 fF |
| Rg | 1.79 ohm | 1.79 ohm |
| Cgs, Cgd, Cgb of M1 | 27.71, 17.26 and 1.83 fF | 26.25, 16.53 and 1.78 fF |
| gm of M1 | 3.698 mS | 3.515 mS |
| Zd | 274.5 - j17.9 ohm | 289.4 - j18.9 ohm |
| Zin at f0 | 50 ohm, with less than 1e-12 ohm of reactance | 50 ohm, with less than 1e-12 ohm of reactance |
| S11 at 2.40 and 2.48 GHz | -21.9 and -22.0 dB | -22.0 and -22.1 dB |
| effective Gm | 7.47 mS | 6.83 mS |

## Change from the fixed Q

At commit ab0b6ba each spiral was an ideal inductor at a series Q of 8.5, without substrate branches. `doc/figures/input_network.py` at commit 6e515f9 solved the match in three steps from that form to the stated model.

| Corner | Spirals | Rlg | Rls | Cex | Ls | Gm | S11 at 2.40 and 2.48 GHz |
|---|---|---|---|---|---|---|---|
| tt | Q of 8.5, no substrate branches | 27.05 ohm | 2.95 ohm | 244.1 fF | 1.636 nH | 7.45 mS | -21.7 and -21.9 dB |
| tt | stated L and Rs, no substrate branches | 18.71 ohm | 2.55 ohm | 232.2 fF | 2.311 nH | 7.85 mS | -21.4 and -21.6 dB |
| tt | stated model | 18.71 ohm | 1.90 ohm | 217.6 fF | 1.726 nH | 7.47 mS | -21.9 and -22.0 dB |
| ss_hot | Q of 8.5, no substrate branches | 27.05 ohm | 3.07 ohm | 245.5 fF | 1.704 nH | 7.09 mS | -21.7 and -21.8 dB |
| ss_hot | stated L and Rs, no substrate branches | 27.14 ohm | 2.67 ohm | 244.8 fF | 1.724 nH | 7.11 mS | -21.7 and -21.8 dB |
| ss_hot | stated model | 27.14 ohm | 1.90 ohm | 231.8 fF | 1.226 nH | 6.83 mS | -22.0 and -22.1 dB |

The first row of each corner gives back the figures of commit ab0b6ba, so the device tables did not move and the change comes from the spirals alone. Against those figures, Cex falls by 26.5 fF (10.9 %) at tt and by 13.7 fF (5.6 %) at ss_hot. Ls rises by 0.090 nH (5.5 %) at tt and falls by 0.478 nH (28.1 %) at ss_hot.

At tt the `lg` spiral is better than Q 8.5, and its lower Rlg leaves more of the 50 ohm to Ls. At ss_hot its series Q is close to 8.5, so the series elements alone move the match little. The substrate branches then lower both Ls and Cex at both corners by similar amounts. Their loss at the ends of Lg takes part of the real part that Ls would otherwise give, and their capacitance at the gate takes part of Cex's share. They also cost 5 % of Gm at tt and 4 % at ss_hot.

Only one Ls and one Cex are built, and the solutions of the two corners now differ by 30 % in Ls. The table gives each solution run at both corners, with the devices and spirals of the corner it runs at.

| Solved at | Run at | Zin at f0 | S11 at f0 | S11 at 2.40 GHz | S11 at 2.48 GHz | Gm |
|---|---|---|---|---|---|---|
| tt | ss_hot | 55.5 - j5.9 ohm | -22.4 dB | -17.3 dB | -23.3 dB | 6.75 mS |
| ss_hot | tt | 44.2 + j5.5 ohm | -21.5 dB | -22.0 dB | -16.7 dB | 7.58 mS |

Either solution keeps S11 below -10 dB at f0 and both band edges at both corners, with at least 6.7 dB to spare.

## Cross-check in ngspice

`--check` runs one `.ac` deck of the same network from 2.0 to 2.9 GHz in 2 MHz steps, with M1 and M2 as the kit's sg13_lv_nmos at their design sizes and the corner's model section and temperature. The pad, Cin, Cex, Lg and Ls are ideal elements with their series resistances, and Rg is a resistor ahead of M1's gate. Each substrate branch is written out as its three elements, between the same nodes as in the equations. M1's gate is fed from its tables' gate voltage through 1 Mohm, raised by the stack current's drop across Rls. M2's body effect would pull M1's drain below 0.3 V, so the deck raises the cascode gate in three operating-point passes until it is back. The resonance is where Im(Zin) crosses zero nearest f0. `doc/figures/input_network.py` at commit 6e515f9 made the table, with `taskset -c 0,1`.

| Corner | Resonance, equations | Resonance, ngspice | Re(Zin) at f0, equations | Re(Zin) at f0, ngspice | S11 at f0, ngspice | S11 at 2.40 and 2.48 GHz, ngspice | M1 current in ngspice | Run time on 2 cores |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4400 GHz | 2.4407 GHz | 50.00 ohm | 50.46 ohm | -46.4 dB | -21.9 and -22.1 dB | 249.7 uA | 0.19 s |
| ss_hot | 2.4400 GHz | 2.4406 GHz | 50.00 ohm | 50.43 ohm | -47.0 dB | -22.0 and -22.2 dB | 249.7 uA | 0.18 s |

The resonance agrees within 0.03 % and the real part within 1 %, against the 2 % and 10 % that the test `test_ngspice_network_resonates_where_the_equations_do` holds. Those limits can't see a missing substrate branch at Cin or at the source, so the test `test_deck_holds_the_network_with_its_substrate_branches` also reduces the resistors, capacitors and inductors of the written deck onto its named nodes and holds their admittance matrix at f0 within 1e-6 of the one built from the stage's elements. The whole command with `--check` took 1.1 s at tt and 1.2 s at ss_hot on 2 cores at the same commit.

## Study

`doc/figures/input_network.py` at commit 6e515f9 made every table of this section from the tables of `make tables` at the same commit.

### The thesis's case with Cp at the gate

M1 at its design size and the stack current at tt has gm of 3.698 mS and Cgg of 46.80 fF, all of which the thesis's forms count as Cgs. (3.16) and (3.17) then ask for Ls of 0.610 nH and an ideal Lg of 90.30 nH. The table shows, with the forms of 5.2.2, how a capacitance Cp at the gate moves that match, and what Ls and Lg would match again at 2.44 GHz.

| Cp | f0 by (5.2) | Re(Zin) by (5.1) | S11 at that f0 | Gain peak by (5.4) | Gm by (5.3) | Ls for a new match | Lg for a new match | Gm at the new match |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.440 GHz | 50.0 ohm | matched | 2.440 GHz | 51.5 mS | 0.61 nH | 90.30 nH | 51.5 mS |
| 50 fF | 1.700 GHz | 12.2 ohm | -4.3 dB | 1.699 GHz | 58.0 mS | 2.58 nH | 42.70 nH | 25.0 mS |
| 100 fF | 1.381 GHz | 5.5 ohm | -1.9 dB | 1.380 GHz | 52.7 mS | 5.45 nH | 27.24 nH | 16.4 mS |
| 200 fF | 1.065 GHz | 2.1 ohm | -0.7 dB | 1.065 GHz | 43.2 mS | 11.38 nH | 15.08 nH | 9.3 mS |

At the low current of the block, Cgs of M1 is of the order of Cp, so even 50 fF moves the match far off. Matching again costs half the Gm at 50 fF and over four fifths at 200 fF. The thesis's ideal off-chip Lg of 27 to 90 nH is also far beyond an on-chip spiral of useful Q.

### Cex against the width of M1

The on-chip form at the stack current of 250 uA, with Cp of 100 fF, Cin of 2 pF and the spirals of the design file:

| Corner | M1 width | Rg | Cgs | gm | Cex | Ls | Rls | Gm | S11 at 2.40 GHz | S11 at 2.48 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 um | 3.6 ohm | 15.4 fF | 3.01 mS | 240 fF | 2.09 nH | 2.31 ohm | 6.39 mS | -21.7 dB | -21.8 dB |
| tt | 40 um | 1.8 ohm | 27.7 fF | 3.70 mS | 218 fF | 1.73 nH | 1.90 ohm | 7.47 mS | -21.9 dB | -22.0 dB |
| tt | 40 um | 55.9 ohm with (3.5) | 27.7 fF | 3.70 mS | 221 fF | 1.57 nH | 1.73 ohm | 7.34 mS | -22.0 dB | -22.1 dB |
| tt | 80 um | 0.9 ohm | 49.3 fF | 4.43 mS | 169 fF | 1.15 nH | 1.27 ohm | 8.30 mS | -22.2 dB | -22.4 dB |
| ss_hot | 20 um | 3.6 ohm | 14.7 fF | 2.84 mS | 254 fF | 1.54 nH | 2.39 ohm | 5.79 mS | -21.8 dB | -21.9 dB |
| ss_hot | 40 um | 1.8 ohm | 26.2 fF | 3.52 mS | 232 fF | 1.23 nH | 1.90 ohm | 6.83 mS | -22.0 dB | -22.1 dB |
| ss_hot | 40 um | 58.7 ohm with (3.5) | 26.2 fF | 3.52 mS | 235 fF | 1.07 nH | 1.66 ohm | 6.71 mS | -22.1 dB | -22.2 dB |
| ss_hot | 80 um | 0.9 ohm | 46.5 fF | 4.22 mS | 186 fF | 0.68 nH | 1.05 ohm | 7.60 mS | -22.3 dB | -22.4 dB |

Cex, not M1, sets most of the input capacitance, from 169 to 254 fF against Cgs of 15 to 49 fF. All three widths leave S11 below -10 dB at both band edges at both corners, with more than 11 dB to spare. Gm grows about 30 % from 20 to 80 um, against 47 % in gm. The non-quasi-static resistance of (3.5), 56 to 59 ohm in series with Cgs, costs less than 2 % of Gm, since Cex bypasses it. Where the benches add it to the model, it will not break the match.

### The free choice of Lg

Each Lg on the spiral that `grelna spiral --l` finds for it at ss_hot, its default corner, with M1 at 40 um and the rest as above. Ls takes the Q and the substrate branch of the design file's `ls` spiral at every Lg.

| Lg | Spiral w, s, d, turns | Corner | Rlg | Q of Lg | Cex | Ls | Rls | Gm | S11 at 2.40 GHz | S11 at 2.48 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 nH | 12.5, 2.1, 254.29 um, 3 | tt | 5.8 ohm | 13.1 | 523 fF | 5.25 nH | 5.80 ohm | 4.38 mS | -26.3 dB | -26.5 dB |
| 5 nH | 12.5, 2.1, 254.29 um, 3 | ss_hot | 8.3 ohm | 9.2 | 540 fF | 5.07 nH | 7.87 ohm | 4.06 mS | -26.4 dB | -26.6 dB |
| 10 nH | 12, 2.1, 200.75 um, 5 | tt | 9.3 ohm | 16.4 | 320 fF | 3.57 nH | 3.94 ohm | 5.85 mS | -24.0 dB | -24.2 dB |
| 10 nH | 12, 2.1, 200.75 um, 5 | ss_hot | 13.3 ohm | 11.6 | 332 fF | 3.37 nH | 5.23 ohm | 5.46 mS | -24.0 dB | -24.1 dB |
| 15 nH | 7, 2.1, 203.53 um, 6 | tt | 18.7 ohm | 12.3 | 218 fF | 1.73 nH | 1.90 ohm | 7.47 mS | -21.9 dB | -22.0 dB |
| 15 nH | 7, 2.1, 203.53 um, 6 | ss_hot | 27.1 ohm | 8.5 | 232 fF | 1.23 nH | 1.90 ohm | 6.83 mS | -22.0 dB | -22.1 dB |
| 20 nH | 5, 2.1, 253.26 um, 6 | tt | 30.5 ohm | 10.1 | 151 fF | 0.03 nH | 0.03 ohm | 9.23 mS | -20.1 dB | -20.2 dB |
| 20 nH | 5, 2.1, 253.26 um, 6 | ss_hot | 44.8 ohm | | no match | | | | | |
| 25 nH | 3.5, 2.1, 232.52 um, 7 | tt | 56.8 ohm | | no match | | | | | |
| 25 nH | 3.5, 2.1, 232.52 um, 7 | ss_hot | 89.0 ohm | | no match | | | | | |

Gm rises with Lg, since the input Q rises, and so does the loss of Lg in series with the source, which adds Rlg/Rs to the noise factor. The narrower spirals of the larger Lg lose Q faster than their L grows, and the hot, slow metal of ss_hot raises Rlg by 1.4 to 1.6 times. At 20 nH the match holds at tt with almost no Ls left, and fails at ss_hot, where the losses of Lg and the gate exceed the 48.5 ohm that the pad and Lg's substrate branch at Cin leave. The 25 nH spiral matches at neither corner. The design file takes 15 nH, the largest Lg of the table that matches at both corners, for 1.71 times the Gm of 5 nH at tt and 1.68 times at ss_hot, until the optimiser weighs Gm against the noise rows.

## Open

The equations and the ngspice deck share the same ideal pad, Cin and Cex and the same stated spiral model, so they check the solution and the device data, not the parts. The spiral model has not been compared with a field solver or a measurement (Spiral model document, section Design). The schematic-level sp bench with the kit's devices and the stated spiral model will judge S11 across the band and the corners (row R1 of the review table). M2's body effect is outside the device tables, which hold the body at the source, and its source junction capacitance is not in Zd.
