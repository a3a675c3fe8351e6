# Spiral model

## Design

The kit ships the inductor2 PCell but no model for it, and no field solver is installed. grelna therefore states its own narrowband model of the spiral, the Pi model of reference thesis Figure 4.3 with the substrate's capacitance added to each shunt branch, with its elements computed from the PCell parameters w, s, d and nr_r. `grelna/spiral.py` holds the model in Python, and `grelna inductor-model` writes it as the subcircuit `inductor2` in `models/inductor2.lib`, so that the schematic, the extracted netlist and LVS all use the kit's device name. The file is committed, and a test fails when it differs from what the generator writes.

The model is meant for 2 to 3 GHz. Its series resistance holds the skin effect at one frequency, the parameter freq, while its shunt branches are right at every frequency. Its Q has not been compared with a field solver or a measurement, and it holds no capacitance between the turns.

## Ports

| Port | Function |
|---|---|
| p | first end of the spiral, side 1 of the Pi |
| m | second end, side 2 |
| sub | substrate, where both shunt branches end, tied to vss in the spiral cells |

| Parameter | Unit | Default | Allowed |
|---|---|---|---|
| w | m | 2e-6 | 2 to 30 um |
| s | m | 2.1e-6 | 2.1 to 30 um |
| d | m | 15.48e-6 | from the PCell's minimum for w, s and nr_r up to 500 um |
| nr_r | | 1 | 1 to 12 |
| freq | Hz | 2.44e9 | the frequency at which the skin effect is taken |

The lower limits are the kit's. The upper limits are those over which the drawn lengths were compared with the PCell. The Python model refuses a size outside them, and a diameter below the PCell's minimum, which the PCell would silently raise. The subcircuit computes without checks.

## Geometry

The PCell draws each turn as an octagon on TopMetal2 whose inner width across the flats is d for the first turn and grows by 2 (w + s + 0.01 um) a turn. It joins the turns by crossings of one TopMetal2 and one TopMetal1 piece, and brings both ends out on 31 um leads, on TopMetal2 for one turn and on TopMetal1 with TopVia2 arrays for more. The model takes the lengths of TopMetal2 and TopMetal1 along their centre lines from these rules, after snapping w, s and d as the PCell does. The test `test_drawn_lengths_match_the_pcell` instantiates the kit's PCell at eight sizes from 1 to 12 turns and 2 to 30 um of width and holds the drawn areas of both metals within 0.5 % of the model's lengths times w.

## Equations

| Element | Form |
|---|---|
| L | the current-sheet expression for an octagon, μ0 n² d_avg c1 / 2 (ln(c2/ρ) + c3 ρ + c4 ρ²), with c1 to c4 of 1.07, 2.29, 0 and 0.19 ("Simple Accurate Expressions for Planar Spiral Inductances", Table II), d_avg the mean of the inner and outer widths across the flats and ρ their fill ratio |
| Rs | each metal's sheet resistance times its length over w, raised by the skin effect, plus the TopVia2 arrays in the current's path |
| skin effect | R_ac / R_dc = (t/δ) / (1 - exp(-t/δ)) with δ of (4.1), the current held in one skin depth of a strip of thickness t |
| Cox | the oxide capacitance of both metals, ε0 εr area / height, half at each side |
| Rsub | ρ / (4a), the spreading resistance of a disc of the spiral's outline, of radius a, on a uniform half-space, twice at each side |
| Csub | 4a ε0 εSi, the capacitance of the same disc through the silicon, half at each side |
| ρ | the substrate's resistivity at 27 C times (T / 300.15 K) to the 2.2 |

Each side of the spiral holds Cox/2 from its port to an inner node, and from there 2 Rsub in parallel with Csub/2 to the substrate. The product Rsub Csub is the silicon's relaxation time ρ ε0 εSi, 52.7 ps at 50 ohm cm, which puts the substrate's corner near 3.0 GHz. At 2.44 GHz the branch therefore loses less than a bare resistor would. The lightly doped substrate conducts by holes, whose mobility falls as T to the -2.2 near room temperature, so ρ is about 74 ohm cm at 85 C and 34 ohm cm at -20 C, and a cold corner sees more substrate loss at 2.44 GHz than a warm one.

At one frequency each shunt branch folds into the series Cp and Rp of reference thesis Figure 4.3, which is what the Pi extraction below returns on the model's Y parameters. Far below the relaxation the branch is Cox/2 in series with 2 Rsub, and far above it is Cox/2 in series with Csub/2.

Rs follows the corner and the temperature. The sheet resistance of each metal and the TopVia2 resistance take the specification's target at `typ`, its maximum at `wcs` and its minimum at `bcs`, and the metals follow their temperature coefficients from 27 C. The skin depth is taken at that sheet resistance, so a hotter or slower corner thins the skin effect's share a little. The subcircuit reads the corner through `rsh_rsil` of the kit's cornerRES section, whose values of 6.02, 7.0 and 7.98 ohm mark `bcs`, `typ` and `wcs`. Under the kit's statistical sections, whose `rsh_rsil` spreads a few percent about 7.0 ohm, the model takes the typical metal. A bench that loads the model must load a cornerRES section. The subcircuit writes Rs and Rsub at 27 C with the tc1 and tc2 that give them exactly at -20 and 85 C, the specification's coldest and hottest corners, and a quadratic between. ngspice turns a resistor whose value is written with `temper` into a noiseless behavioural one, so the model does not use it. An earlier form of the model did, and its spirals made no noise in ngspice; `test_written_model_makes_the_thermal_noise_of_its_real_part` now holds the open-circuit noise of a spiral at 4kT Re(Z) within 1 %. The subcircuit snaps d down to 10 nm but does not raise it to the PCell's minimum, so at that minimum its d can lie 5 nm below the drawn one.

## Constants

| Constant | Value | Source |
|---|---|---|
| TopMetal2 sheet resistance | 7.5, 11 and 14.5 mohm at bcs, typ and wcs | SG13G2 Process Specification, section 2.13 (RSTM2) |
| TopMetal1 sheet resistance | 15, 18 and 21 mohm | section 2.13 (RSTM1) |
| temperature coefficients | 3800 ppm/K for TopMetal2, 3700 ppm/K for TopMetal1 | section 2.13 |
| TopVia2 resistance | 0.5, 1.1 and 2.2 ohm a via | section 2.14 (RTV2) |
| substrate resistivity | 50 ohm cm at 27 C | section 2.13 (RSBLK), section 1.2 for the temperature of the measurement |
| permittivity of the substrate | 11.9 | section 1.1, Figure 1.1.2 |
| temperature exponent of the resistivity | 2.2 | "A Review of Some Charge Transport Properties of Silicon" (Jacoboni, Canali, Ottaviani and Alberigi Quaranta), the low-field hole mobility of pure silicon near room temperature |
| metal thicknesses | 3.0 um for TopMetal2, 2.0 um for TopMetal1 | section 2.16 |
| height above the substrate | 11.23 um for TopMetal2 and 6.43 um for TopMetal1, the sum of the layers of section 2.16 below each, with 400 nm of STI | section 2.16 |
| oxide permittivity | 4.1 | section 1.1, Figure 1.1.1 |

## Search

`grelna spiral --l NH` inverts the model. It walks a grid of 3420 candidates, w from 2 to 30 um in steps of 0.5 um, s of 2.1, 3.1, 4.1, 5.1 and 6.1 um, and 1 to 12 turns. For each it halves its way to the d on the PCell's 10 nm grid that gives the target L, a fixed count of halvings and no time limit. It keeps the candidates whose L lies within 0.5 % of the target, whose outer width across the flats is at most `--max-outer`, and whose self-resonance lies above `--srf-min`, and returns the one of the highest series Q at `--corner`. A candidate whose self-resonance does not lie above `--freq` is refused whatever the floor, in the search and in the tune, and the command prints the frequency it judged at as `freq_ghz`. The PCell draws its filler exclusion 30.01 um beyond the outer turn, and GFil.i allows 400 um of it (SG13G2 Layout Rules, section 5.9), so no drawn spiral may be wider than 339.98 um, and the design file refuses one that is. Where several share that Q, the smallest outline wins. A target that no candidate reaches is refused with the nearest L that one reaches.

The self-resonance is that of the one-port with port 2 grounded and the substrate shorted, Cox/2 across L and Rs, so that it rests on the oxide capacitance alone, which is compared with Magic's below. The substrate's capacitance still counts in every loss and Q.

`--tune-ff FF` in place of `--l` asks for the spiral of the highest Q that resonates a load of FF at port 1 at the frequency, with port 2 grounded and the substrate in place. It halves the target L twenty times, each time with the search above. This sizes a first estimate of a drain tank whose capacitance comes from the device tables.

| Option | Default | Meaning |
|---|---|---|
| `--l` | | target L, nH |
| `--tune-ff` | | load to resonate, fF, in place of `--l` |
| `--freq` | 2.44e9 | frequency of use, Hz |
| `--max-outer` | 339.98 | greatest outer width, um, at most the default |
| `--srf-min` | 5e9 | least self-resonance, Hz, about twice the band's upper edge |
| `--corner` | ss_hot | corner of the limits file at which Q is judged |

The command prints one `name = value` a line.

| Name | Meaning |
|---|---|
| corner | the corner of `rs_ohm`, `cox_ff`, `cp1_ff`, `rp1_ohm` and `srf_ghz` |
| freq_ghz | the frequency of use, at which Rs, Q and the folded shunt branch are taken and which the self-resonance must exceed |
| w_um, s_um, d_um, nr_r | the PCell parameters |
| l_nh | L of the series branch |
| rs_ohm | Rs at the corner and the frequency |
| q_tt, q_ss_hot | series Q at tt and ss_hot, and at the judged corner where it is another |
| cox_ff | the whole oxide capacitance |
| cp1_ff, rp1_ohm | the shunt branch of side 1 folded at the frequency, as the Pi extraction returns it |
| srf_ghz | the self-resonance with port 2 grounded and the substrate shorted |
| outer_um | outer width across the flats |
| resonance_ghz | with `--tune-ff`, the resonance with the load |

## Pi extraction

`grelna pi DUT.s2p --freq F` takes the Y parameters of a two-port Touchstone file at one of its points and solves (4.4) to (4.13) for L, Rs and each side's Cp and Rp, with port 1 as side 1. (4.8) as written gives Q = Im(Y12)/Re(Y12), which is negative for a passive spiral, since Re(Y12) < 0 < Im(Y12). The command prints Q as the positive ωL/Rs. With `--open OPEN.s2p --short SHORT.s2p` it first de-embeds the file by the flow of Figure 4.2 (4.5.1). The open's Y is taken from both the DUT's and the short's, and then the short's remainder is taken from the DUT's in Z.

The command also carries the data's precision through. Each printed number of each file moves by half a unit in its last place, at least 1e-12 of an S parameter, and the spread that this gives each branch admittance sets its resolution. A branch whose admittance, or whose real or imaginary part, lies within ten times that spread is printed as not resolved, with its reason, and so is a series branch that is not inductive and lossy or a shunt branch that is not capacitive and lossy.

    $ grelna pi tests/cases/spiral/series_only.s2p --freq 2.4e9
    l_nh = 4.7
    rs_ohm = 3.9
    q = 18.1729
    cp1_ff = not resolved, Im(Y11 + Y12) = 1.73e-18 S lies within 10 times the data's precision of 2.9e-14 S
    ...

## Checks

| Check | Test | Result |
|---|---|---|
| a Pi network with unequal sides that ngspice solved and wrote with `wrs2p`, both ways round | `test_pi_network_that_ngspice_wrote_is_recovered` | every element within 1 % |
| the written subcircuit at w = 8 um, s = 2.1 um, d = 150 um and 6 turns, simulated by ngspice's `.sp` at 2.44 GHz at 27 C with `res_typ`, 85 C with `res_wcs` and -20 C with `res_bcs`, and extracted by `grelna pi` | `test_written_model_gives_back_its_own_elements` | L, Rs and each side's folded Cp and Rp within 2 % of the Python model |
| the same subcircuit from 0.1 to 10 GHz at 85 C with `res_wcs` and -20 C with `res_bcs` | `test_written_model_matches_the_python_model_from_0_1_to_10_ghz` | all four Y entries within 1 % of the Python model at 34 points |
| the same subcircuit at 50 C, between the temperatures that its resistors hold exactly | `test_written_model_holds_its_resistances_between_the_fitted_temperatures` | Rs and the folded Rp within 1 % |
| the open-circuit noise of the subcircuit's one-port at -20, 27, 50 and 85 C | `test_written_model_makes_the_thermal_noise_of_its_real_part` | 4kT Re(Z) within 1 % |
| a spiral de-embedded from raw, open and short files that ngspice wrote, with pads of 60 and 45 fF and leads of about 0.4 ohm and 0.1 nH | `test_spiral_deembedded_from_ngspice_raw_open_and_short` | L and Rs within 1 % |
| the same de-embedding, and unequal sides both ways round, on files of `tests/spiral_cases.py` | `test_deembedding_recovers_the_spiral` | every element within 1 % |
| Rs of one turn at w = 8 um and d = 150 um, at 85 C and `wcs`, against a hand calculation with the specification's 14.5 mohm and 3800 ppm/K, at DC and with the skin effect at 2.44 GHz | `test_series_resistance_at_85_c_and_wcs_matches_a_hand_calculation` | within 0.1 %, 1.29 ohm at DC and 1.609 times its value at 27 C and `typ` |
| the substrate branch folded at 10 MHz and at 10 THz | `test_substrate_branch_tends_to_the_bare_resistor_far_below_the_relaxation`, `test_substrate_branch_tends_to_cox_in_series_with_csub_far_above_the_relaxation` | 2 Rsub and Cox/2 within 0.1 % below, Cox/2 in series with Csub/2 within 0.01 % above |
| Rsub and Csub at -20 and 85 C against a hand calculation from the mobility law | `test_substrate_resistance_follows_the_mobility_law` | 34.37 and 73.75 ohm cm, and Rsub within 1e-9 |
| the self-resonance of the searched Lg against 1 / (2π √(L Cox/2)) | `test_self_resonance_matches_a_hand_calculation_from_l_and_cox` | within 1 %, and below it by the Rs term |
| `grelna spiral --l 15`, its geometry written into the subcircuit and simulated by ngspice at 85 C with `res_wcs` | `test_spiral_command_gives_15_nh_in_ngspice_above_the_floor` | L within 1 % of 15 nH, Rs within 1 % of the printed one, self-resonance above 5 GHz and within 1 % of the hand calculation |
| the search at a target just inside and just past the greatest and the least L that a small grid reaches | `test_target_just_inside_and_just_past_the_greatest_reachable_l`, `test_target_just_inside_and_just_past_the_least_reachable_l` | found within 0.5 %, and refused with the nearest L past it |
| the floor at 0.9999 and 1.0001 times a spiral's self-resonance, and at 1.02 times | `test_self_resonance_just_above_and_just_below_the_floor` | the same d below, a smaller d above, refused at 1.02 |
| two candidates of unequal Q, and two of equal Q and unequal outline, each both ways round | `test_best_takes_the_higher_q_in_both_orders`, `test_best_takes_the_smaller_outline_at_equal_q_in_both_orders` | the higher Q, then the smaller outline, in either order |
| an outer width of 339.98 and 339.99 um | `test_outer_width_just_within_and_just_past_the_filler_exclusion_rule` | searched within the first, refused past it |
| a missing, garbled, negative, zero and infinite target, and an unknown corner | `test_missing_or_garbled_target_fails`, `test_negative_target_fails_naming_it`, `test_bad_target_is_refused`, `test_unknown_corner_fails_naming_it` | each refused with a message naming it |
| a load resonated with the substrate shorted, against 1 / (2π √(L (Cox/2 + C))) | `test_resonance_with_a_load_matches_a_hand_calculation` | within 1 % |

The tests of `tests/test_spiral.py`, with their ngspice runs, the PCell instances and the searches, took 10.2 s on 2 cores at commit 6e515f9. At commit fb71d02 on 2 cores, `grelna spiral --l 15` took 0.9 s, and the two tunes of the design file took 2.1 and 6.4 s.

## Figures of the model

`doc/figures/spiral_model.py` at commit fb71d02 made every table of this section, in 3.8 s on 2 cores. At 2.44 GHz, with the one-port Q taken with port 2 and the substrate node grounded, before and after the substrate's capacitance and the temperature law of its resistivity:

At tt, 27 C and `typ`:

| w, s, d (um) | Turns | L (nH) | Rs (ohm) | Series Q | Cp each side (fF) | Rp each side (ohm) | One-port Q before | One-port Q |
|---|---|---|---|---|---|---|---|---|
| 8, 2.1, 150 | 3 | 2.89 | 5.86 | 7.6 | 18.0 | 1427 | 7.0 | 7.2 |
| 8, 2.1, 150 | 6 | 10.67 | 13.38 | 12.2 | 33.1 | 1103 | 6.5 | 8.0 |
| 10, 2.1, 200 | 5 | 10.10 | 10.76 | 14.4 | 41.0 | 930 | 6.5 | 8.3 |
| 6, 2.5, 120 | 7 | 11.55 | 18.27 | 9.7 | 26.4 | 1258 | 6.0 | 7.1 |
| 12, 2.1, 250 | 6 | 17.98 | 13.54 | 20.4 | 63.2 | 710 | 3.6 | 4.7 |

At ss_hot, 85 C and `wcs`:

| w, s, d (um) | Turns | L (nH) | Rs (ohm) | Series Q | Cp each side (fF) | Rp each side (ohm) | One-port Q before | One-port Q |
|---|---|---|---|---|---|---|---|---|
| 8, 2.1, 150 | 3 | 2.89 | 8.45 | 5.2 | 15.6 | 1438 | 4.9 | 5.1 |
| 8, 2.1, 150 | 6 | 10.67 | 19.24 | 8.5 | 27.2 | 1111 | 5.2 | 6.6 |
| 10, 2.1, 200 | 5 | 10.10 | 15.35 | 10.1 | 33.3 | 937 | 5.4 | 7.2 |
| 6, 2.5, 120 | 7 | 11.55 | 26.64 | 6.6 | 22.0 | 1268 | 4.6 | 5.5 |
| 12, 2.1, 250 | 6 | 17.98 | 19.21 | 14.3 | 49.8 | 715 | 3.4 | 5.3 |

At ff_cold, -20 C and `bcs`:

| w, s, d (um) | Turns | L (nH) | Rs (ohm) | Series Q | Cp each side (fF) | Rp each side (ohm) | One-port Q before | One-port Q |
|---|---|---|---|---|---|---|---|---|
| 8, 2.1, 150 | 3 | 2.89 | 3.93 | 11.3 | 20.7 | 1239 | 10.1 | 10.6 |
| 8, 2.1, 150 | 6 | 10.67 | 8.98 | 18.2 | 40.5 | 958 | 7.9 | 9.3 |
| 10, 2.1, 200 | 5 | 10.10 | 7.27 | 21.3 | 50.6 | 807 | 7.7 | 9.0 |
| 6, 2.5, 120 | 7 | 11.55 | 12.13 | 14.6 | 31.7 | 1093 | 7.6 | 8.9 |
| 12, 2.1, 250 | 6 | 17.98 | 9.18 | 30.0 | 81.4 | 616 | 3.9 | 3.9 |

Q is ωL/Rs of the series branch, and Cp and Rp are the substrate branch of each side folded at 2.44 GHz. The one-port Q counts the shunt branch on side 1. At ss_hot the series Q falls to about 0.7 times its tt value, the loss that case S3 of the design review warned of. The substrate's capacitance raises the one-port Q at tt by 3 to 31 %, and by more at ss_hot, where the warm substrate is both more resistive and slower to relax. At ff_cold the cold substrate, 34 ohm cm, loses more than the 50 ohm cm that the model held before, so the gain there is smaller and vanishes for the largest spiral. The last size, 415 um across, is wider than a drawn spiral may be and stays in the table as a point of the model.

### The self-resonance floor for Lg

The best 15 nH spiral at ss_hot for each floor, within the default outer width:

| Self-resonance floor | w, s, d (um) | Turns | Outer width (um) | Q at ss_hot | Q at tt | Self-resonance (GHz) |
|---|---|---|---|---|---|---|
| none | 10, 2.1, 155.69 | 7 | 321.0 | 11.5 | 16.4 | 4.08 |
| 4 GHz | 10, 2.1, 155.69 | 7 | 321.0 | 11.5 | 16.4 | 4.08 |
| 5 GHz | 7, 2.1, 203.53 | 6 | 308.6 | 8.5 | 12.3 | 5.17 |
| 6 GHz | 5.5, 2.1, 199.23 | 6 | 286.3 | 6.5 | 9.6 | 6.01 |

The floor trades Q directly. Above 4 GHz the outer width, not the floor, bounds the search. At 5 GHz the series Q at ss_hot is 8.5, the NF budget's Q of 8 to 9, and at 6 GHz it falls to 6.5. The design file takes the 5 GHz spiral. The optimiser takes each spiral's geometry as a variable and judges K from 0.1 to 10 GHz on the full network, so the floor is a default of the search and not a rule of the block.

### Oxide capacitance against Magic

The model's oxide capacitance against the capacitance to substrate that Magic's extraction (`extract all` and `ext2spice` with the kit's magicrc) finds on the PCell's layout of the same spiral:

| w, s, d (um) | Turns | Model (fF) | Magic (fF) | Model over Magic |
|---|---|---|---|---|
| 8, 2.1, 150 | 3 | 52.9 | 50.7 | 1.044 |
| 8, 2.1, 150 | 6 | 121.0 | 114.9 | 1.053 |
| 10, 2.1, 200 | 5 | 155.2 | 147.5 | 1.052 |
| 6, 2.5, 120 | 7 | 89.7 | 85.7 | 1.047 |
| 12, 2.1, 250 | 6 | 284.2 | 270.1 | 1.052 |

Magic's TopMetal2 area capacitance to substrate is 3.233 aF/um², the same as the model's ε0 εr / height. The model is 4 to 5 % higher although Magic's figure also holds fringe terms, and the source of the difference was not looked into. Since the self-resonance floor rests on this capacitance alone, the model's self-resonance lies about 2.5 % below the one that Magic's capacitance gives, so the floor errs on the safe side.

## Limits

The substrate branch takes the bulk as uniform at 50 ohm cm and leaves out the 3.75 um epitaxial layer of 20 ohm cm above it (SG13G2 Process Specification, section 1.1, Figure 1.1.2), and its disc spreads the current as if the substrate contact were at infinity. The spiral cells tie the substrate in a ring just outside the PCell's keep-out, about 30 um from the outer turn, which shortens that path, so the stated Rsub is an upper bound and the substrate loss at f0 is uncertain by a factor that no run here has measured. Since Rs holds the skin effect at freq only, a bench far from 2.44 GHz reads Rs too low above and too high below it.
