# Spiral model

## Design

The kit ships the inductor2 PCell but no model for it, and no field solver is installed. grelna therefore states its own narrowband model of the spiral, the Pi model of reference thesis Figure 4.3, with its elements computed from the PCell parameters w, s, d and nr_r. `grelna/spiral.py` holds the model in Python, and `grelna inductor-model` writes it as the subcircuit `inductor2` in `models/inductor2.lib`, so that the schematic, the extracted netlist and LVS all use the kit's device name. The file is committed, and a test fails when it differs from what the generator writes.

The model is meant for 2 to 3 GHz. Its Q has not been compared with a field solver or a measurement, and it has no self-resonance of its own, since its shunt branches hold no substrate capacitance and it holds no capacitance between the turns.

## Ports

| Port | Function |
|---|---|
| p | first end of the spiral, side 1 of the Pi |
| m | second end, side 2 |
| sub | substrate, where both shunt branches end |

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
| Cp, each side | half the oxide capacitance of both metals, ε0 εr area / height |
| Rp, each side | twice ρ / (4a), the spreading resistance of a disc of the spiral's outline, of radius a, on a uniform half-space |

Rs follows the corner and the temperature. The sheet resistance of each metal and the TopVia2 resistance take the specification's target at `typ`, its maximum at `wcs` and its minimum at `bcs`, and the metals follow their temperature coefficients from 27 C. The skin depth is taken at that sheet resistance, so a hotter or slower corner thins the skin effect's share a little. The subcircuit reads the temperature through `temper` when the netlist is parsed, and the corner through `rsh_rsil` of the kit's cornerRES section, whose values of 6.02, 7.0 and 7.98 ohm mark `bcs`, `typ` and `wcs`. Under the kit's statistical sections, whose `rsh_rsil` spreads a few percent about 7.0 ohm, the model takes the typical metal. A bench that loads the model must load a cornerRES section, and must set its temperature with `.temp` rather than inside a control loop. The subcircuit snaps d down to 10 nm but does not raise it to the PCell's minimum, so at that minimum its d can lie 5 nm below the drawn one.

## Constants

| Constant | Value | Source |
|---|---|---|
| TopMetal2 sheet resistance | 7.5, 11 and 14.5 mohm at bcs, typ and wcs | SG13G2 Process Specification, section 2.13 (RSTM2) |
| TopMetal1 sheet resistance | 15, 18 and 21 mohm | section 2.13 (RSTM1) |
| temperature coefficients | 3800 ppm/K for TopMetal2, 3700 ppm/K for TopMetal1 | section 2.13 |
| TopVia2 resistance | 0.5, 1.1 and 2.2 ohm a via | section 2.14 (RTV2) |
| substrate resistivity | 50 ohm cm | section 2.13 (RSBLK) |
| metal thicknesses | 3.0 um for TopMetal2, 2.0 um for TopMetal1 | section 2.16 |
| height above the substrate | 11.23 um for TopMetal2 and 6.43 um for TopMetal1, the sum of the layers of section 2.16 below each, with 400 nm of STI | section 2.16 |
| oxide permittivity | 4.1 | section 1.1, Figure 1.1.1 |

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
| the written subcircuit at w = 8 um, s = 2.1 um, d = 150 um and 6 turns, simulated by ngspice's `.sp` at 2.44 GHz at 27 C with `res_typ`, 85 C with `res_wcs` and -20 C with `res_bcs` | `test_written_model_gives_back_its_own_elements` | every element within 2 % of the Python model |
| a spiral de-embedded from raw, open and short files that ngspice wrote, with pads of 60 and 45 fF and leads of about 0.4 ohm and 0.1 nH | `test_spiral_deembedded_from_ngspice_raw_open_and_short` | L and Rs within 1 % |
| the same de-embedding, and unequal sides both ways round, on files of `tests/spiral_cases.py` | `test_deembedding_recovers_the_spiral` | every element within 1 % |
| Rs of one turn at w = 8 um and d = 150 um, at 85 C and `wcs`, against a hand calculation with the specification's 14.5 mohm and 3800 ppm/K, at DC and with the skin effect at 2.44 GHz | `test_series_resistance_at_85_c_and_wcs_matches_a_hand_calculation` | within 0.1 %, 1.29 ohm at DC and 1.609 times its value at 27 C and `typ` |

The tests of `tests/test_spiral.py`, with their three ngspice runs and the PCell instances, took 1.9 s on 2 cores at commit 8473779.

## Figures of the model

`doc/figures/spiral_model.py` at commit 8473779 made both tables. At 2.44 GHz:

| w, s, d (um) | Turns | L (nH) | Rs at tt (ohm) | Q at tt | Q at ss_hot | Q at ff_cold | Cp each side (fF) | Rp each side (ohm) | Q at tt, port 2 grounded |
|---|---|---|---|---|---|---|---|---|---|
| 8, 2.1, 150 | 3 | 2.89 | 5.86 | 7.6 | 5.2 | 11.3 | 26.4 | 2358 | 7.0 |
| 8, 2.1, 150 | 6 | 10.67 | 13.38 | 12.2 | 8.5 | 18.2 | 60.5 | 1823 | 6.5 |
| 10, 2.1, 200 | 5 | 10.10 | 10.76 | 14.4 | 10.1 | 21.3 | 77.6 | 1536 | 6.5 |
| 6, 2.5, 120 | 7 | 11.55 | 18.27 | 9.7 | 6.6 | 14.6 | 44.9 | 2079 | 6.0 |
| 12, 2.1, 250 | 6 | 17.98 | 13.54 | 20.4 | 14.3 | 30.0 | 142.1 | 1173 | 3.6 |

Q is ωL/Rs of the series branch. The last column is the Q of the one-port with port 2 and the substrate grounded, which counts the loss of the shunt branch on side 1. At ss_hot the series Q falls to about 0.7 times its tt value, the loss that case S3 of the design review warned of.

The model's oxide capacitance against the capacitance to substrate that Magic's extraction (`extract all` and `ext2spice` with the kit's magicrc) finds on the PCell's layout of the same spiral:

| w, s, d (um) | Turns | Model (fF) | Magic (fF) | Model over Magic |
|---|---|---|---|---|
| 8, 2.1, 150 | 3 | 52.9 | 50.7 | 1.044 |
| 8, 2.1, 150 | 6 | 121.0 | 114.9 | 1.053 |
| 10, 2.1, 200 | 5 | 155.2 | 147.5 | 1.052 |
| 6, 2.5, 120 | 7 | 89.7 | 85.7 | 1.047 |
| 12, 2.1, 250 | 6 | 284.2 | 270.1 | 1.052 |

Magic's TopMetal2 area capacitance to substrate is 3.233 aF/um², the same as the model's ε0 εr / height. The model is 4 to 5 % higher although Magic's figure also holds fringe terms, and the source of the difference was not looked into.

## Limits

The input network was sized with a series Q of 8.5 (`doc/input_network.md`). The table meets it at tt for every spiral of 10 nH and more, and at ss_hot for three of them. With the substrate's loss, the one-port Q of the larger spirals at tt lies between 3.6 and 7. How much of that loss is real depends on the substrate branch, a spreading-resistance estimate without the substrate's own capacitance, whose dielectric relaxation near 3 GHz at 50 ohm cm the Pi of Figure 4.3 can't hold. The spiral cells, which size Lg, Ls, Ld1 and Ld2 on this model, will settle the input network's Q with it.
