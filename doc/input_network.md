# Input network

## Design

The input of the LNA is the inductively degenerated stage of reference thesis 3.5 with all its parts on chip. The pad and its ESD diodes sit at rfin, on the 50 ohm side of Lg, and not at the gate as in the thesis's 5.2.2, whose Lg was off chip. A gate-source capacitor Cex sets the input Q, so that an Lg of a size that a spiral can give still resonates the input at f0. This is the fix of finding R1 of the plan's design review.

| Element | Place | Value from |
|---|---|---|
| Cp | rfin to ground | `cp_ff` of the design file, the plan's budget for the pad, the ESD diodes and the bottom plate of Cin |
| Cin | rfin to Lg, the DC block | `cin_ff` of the design file |
| Lg, Rlg | Cin to the gate | `lg_nh` of the design file, with Rlg = ω0 Lg / Q at `lg_q` |
| Cex | gate to source | solved |
| Rg | gate to the inner gate of M1 | (3.13) with salicided GatPoly of 7.0 ohm per square (SG13G2 Process Specification, section 2.7) and fingers contacted at one end, and 1/(5 gm) of (3.5) when `nqs_gate` is true |
| Cgs, Cgd, Cgb | inner gate to source, drain and ground | the device tables |
| gm, gmb, gds | M1's drain current | the device tables |
| Cdb | M1's drain to ground | the device tables, Cdd less Cgd |
| Zd | M1's drain to ground | M2 with its gate and drain at AC ground, 1/(gm + gmb + gds + jω Cgs) from the device tables |
| Ls, Rls | source to ground | solved, with Rls = ω0 Ls / Q at `ls_q` |

The figures of M1 and M2 are read from the device tables (`doc/devices.md`) at the design file's width, length and corner, at the stack current and the drain voltages `m1_vds_v` and `m2_vds_v`, with the body at the source. None is typed in. Each spiral is an inductance with a stated Q until the spiral model exists, and Cp, Cin and Cex are ideal capacitors.

`grelna.stage` solves the network by nodal analysis in complex arithmetic, without the approximations of chapter 3. Lg is the one free choice. For a given Lg the solver finds the Ls and Cex that give 50 ohm at f0, starting from the series form of (3.15) with Cgs and Cex as one capacitor. It refuses an Lg, a pad or a device for which the match would need Ls or Cex below zero, and says which and by how much.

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

`grelna input --design design/lna.toml --corner CORNER` prints every element of the solved network, the input impedance and S11 at f0, S11 at both band edges, the effective Gm as the current into the cascode per volt of source EMF, and the gate voltages of M1 and M2. `--write` writes the solved `ls_nh` and `cex_ff` into the design file and keeps every other line as it was. `--check FOLDER` adds the ngspice cross-check below. At commit ab0b6ba, with the tables of `make tables` at the same commit, the command gave

| Figure | tt | ss_hot |
|---|---|---|
| Cex | 244.1 fF | 245.5 fF |
| Ls | 1.636 nH | 1.704 nH |
| Rls | 2.95 ohm | 3.07 ohm |
| Rlg | 27.05 ohm | 27.05 ohm |
| Rg | 1.79 ohm | 1.79 ohm |
| Cgs, Cgd, Cgb of M1 | 27.71, 17.26 and 1.83 fF | 26.25, 16.53 and 1.78 fF |
| gm of M1 | 3.698 mS | 3.515 mS |
| Zd | 274.5 - j17.9 ohm | 289.4 - j18.9 ohm |
| Zin at f0 | 50 ohm, with less than 1e-12 ohm of reactance | 50 ohm, with less than 1e-12 ohm of reactance |
| S11 at 2.40 and 2.48 GHz | -21.7 and -21.9 dB | -21.7 and -21.8 dB |
| effective Gm | 7.45 mS | 7.09 mS |

The design file holds the tt solution. The ss_hot solution differs from it by 0.6 % in Cex and 4 % in Ls.

## Cross-check in ngspice

`--check` runs one `.ac` deck of the same network from 2.0 to 2.9 GHz in 2 MHz steps, with M1 and M2 as the kit's sg13_lv_nmos at their design sizes and the corner's model section and temperature. The pad, Cin, Cex, Lg and Ls are ideal elements with their series resistances, and Rg is a resistor ahead of M1's gate. M1's gate is fed from its tables' gate voltage through 1 Mohm, raised by the stack current's drop across Rls. M2's body effect would pull M1's drain below 0.3 V, so the deck raises the cascode gate in three operating-point passes until it is back. The resonance is where Im(Zin) crosses zero nearest f0. `doc/figures/input_network.py` at commit ab0b6ba made the table, with `taskset -c 0,1`.

| Corner | Resonance, equations | Resonance, ngspice | Re(Zin) at f0, equations | Re(Zin) at f0, ngspice | S11 at f0, ngspice | M1 current in ngspice | Run time on 2 cores |
|---|---|---|---|---|---|---|---|
| tt | 2.4400 GHz | 2.4407 GHz | 50.00 ohm | 50.45 ohm | -46.7 dB | 249.6 uA | 0.22 s |
| ss_hot | 2.4400 GHz | 2.4408 GHz | 50.00 ohm | 50.47 ohm | -46.2 dB | 249.6 uA | 0.20 s |

The resonance agrees within 0.04 % and the real part within 1 %, against the 2 % and 10 % that the test `test_ngspice_network_resonates_where_the_equations_do` holds. The whole command with `--check` took 1.1 s at tt and 0.9 s at ss_hot on 2 cores.

## Study

`doc/figures/input_network.py` at commit ab0b6ba made every table of this section from the tables of `make tables` at the same commit.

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

The on-chip form at the stack current of 250 uA, with Cp of 100 fF, Cin of 2 pF and Lg of 15 nH at Q 8.5:

| Corner | M1 width | Rg | Cgs | gm | Cex | Ls | Rls | Gm | S11 at 2.40 GHz | S11 at 2.48 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 um | 3.6 ohm | 15.4 fF | 3.01 mS | 266 fF | 1.97 nH | 3.55 ohm | 6.37 mS | -21.5 dB | -21.6 dB |
| tt | 40 um | 1.8 ohm | 27.7 fF | 3.70 mS | 244 fF | 1.64 nH | 2.95 ohm | 7.45 mS | -21.7 dB | -21.9 dB |
| tt | 40 um | 55.9 ohm with (3.5) | 27.7 fF | 3.70 mS | 248 fF | 1.50 nH | 2.70 ohm | 7.34 mS | -21.8 dB | -22.0 dB |
| tt | 80 um | 0.9 ohm | 49.3 fF | 4.43 mS | 196 fF | 1.12 nH | 2.03 ohm | 8.30 mS | -22.1 dB | -22.2 dB |
| ss_hot | 20 um | 3.6 ohm | 14.7 fF | 2.84 mS | 266 fF | 2.06 nH | 3.71 ohm | 6.04 mS | -21.5 dB | -21.6 dB |
| ss_hot | 40 um | 1.8 ohm | 26.2 fF | 3.52 mS | 246 fF | 1.70 nH | 3.07 ohm | 7.09 mS | -21.7 dB | -21.8 dB |
| ss_hot | 40 um | 58.7 ohm with (3.5) | 26.2 fF | 3.52 mS | 249 fF | 1.57 nH | 2.83 ohm | 6.98 mS | -21.8 dB | -21.9 dB |
| ss_hot | 80 um | 0.9 ohm | 46.5 fF | 4.22 mS | 201 fF | 1.18 nH | 2.12 ohm | 7.89 mS | -22.1 dB | -22.2 dB |

Cex, not M1, sets most of the input capacitance, from 200 to 270 fF against Cgs of 15 to 49 fF. All three widths leave S11 below -10 dB across 2.40 to 2.48 GHz at both corners, with about 11 dB to spare. Gm grows only 30 % from 20 to 80 um, against 47 % in gm. The non-quasi-static resistance of (3.5), 56 ohm in series with Cgs, costs only 1.5 % of Gm, since Cex bypasses it. Where the benches add it to the model, it will not break the match.

### The free choice of Lg

At tt with M1 at 40 um and the rest as above:

| Lg | Rlg | Cex | Ls | Rls | Gm | S11 at 2.40 GHz | S11 at 2.48 GHz |
|---|---|---|---|---|---|---|---|
| 5 nH | 9.0 ohm | 548 fF | 5.04 nH | 9.09 ohm | 4.27 mS | -26.4 dB | -26.6 dB |
| 10 nH | 18.0 ohm | 358 fF | 3.07 nH | 5.53 ohm | 5.68 mS | -24.0 dB | -24.1 dB |
| 15 nH | 27.1 ohm | 244 fF | 1.64 nH | 2.95 ohm | 7.45 mS | -21.7 dB | -21.9 dB |
| 20 nH | 36.1 ohm | 173 fF | 0.62 nH | 1.11 ohm | 9.49 mS | -19.8 dB | -19.9 dB |
| 25 nH | 45.1 ohm | no match | | | | | |

Gm rises with Lg, since the input Q rises, and so does the loss of Lg in series with the source, which adds Rlg/Rs to the noise factor. At 25 nH the losses of Lg and the gate exceed the 49.7 ohm that the pad leaves on the gate side, and the solver refuses. The design file takes 15 nH, for 1.75 times the Gm of 5 nH at 27 ohm of loss, until the optimiser weighs Gm against the noise rows.

## Open

The equations and the ngspice deck share the same ideal pad, Cin, Cex and spirals, so they check the solution and the device data, not the parts. The schematic-level sp bench with the kit's devices and the stated spiral model will judge S11 across the band and the corners (row R1 of the review table). M2's body effect is outside the device tables, which hold the body at the source, and its source junction capacitance is not in Zd.
