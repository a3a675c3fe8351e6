# Own layout rules

## Design

Three modules in `grelna/rules/` measure what the kit's KLayout deck, which signoff runs, does not measure or measures loosely. Each reads a GDS file, works on the flattened cell and judges one rule.

| Script | Rule | What it measures |
|---|---|---|
| `guard_ring.py` | the project's own | one closed ptap ring, contacted to Metal1 along its whole length, round every n-type transistor of the input pair |
| `latchup_tie.py` | LU.b, SG13G2 Layout Rules section 7.2.2 | the distance from every part of each N+ area outside NWell to the nearest contacted substrate tie, at most 20 um |
| `wide_line_space.py` | M1.e and M1.f (section 5.16), Mn.e and Mn.f (section 5.17), TM2.bR (section 5.25) | the space beside every line wider than a class's width over a parallel run longer than its run |

The guard-ring rule exists because neither DRC nor LVS notices a missing ring when the substrate is tied elsewhere. The other two are kit rules that the deck checks in a form that lets some layouts through, as the comparison below shows.

## Use

    python -m grelna.rules.latchup_tie GDS [--cell CELL] [--layers LYP]
    python -m grelna.rules.wide_line_space GDS [--cell CELL] [--layers LYP]
    python -m grelna.rules.guard_ring GDS ... [--cell CELL]

`--cell` defaults to the only top cell, and to `input_pair` for the guard-ring rule. `--layers` names a KLayout layer properties file and defaults to the kit's `sg13g2.lyp`, from which the two kit rules take their layer numbers by name. `make check-rules` runs the guard-ring rule on the input pair and the other two on every built layout, and `.ci/run` fails when any of them fails.

| Exit status | Meaning |
|---|---|
| 0 | the rule holds, or the cell holds nothing that the rule measures, which a `note` line says |
| 1 | the rule is broken |
| 2 | the script can't run: a missing or unreadable GDS, a GDS whose units record gives a database unit outside 1e-05 to 1 um, a missing cell, several top cells without `--cell`, or a layer map that can't be read or lacks a layer, named on stderr |

The two kit rules print one `name = value` a line, with `gds`, `cell` and `verdict` in every report.

## LU.b

An N+ area is Activ without pSD, outside NWell. A substrate tie is pSD Activ outside NWell that carries a contact. The script finds the point of N+ farthest from every tie, by the Euclidean distance to the nearest tie polygon, and judges it against 20 um. It grows the ties by a circle drawn as a 1024-sided polygon round the true circle on a grid of 0.1 nm, first at the limit and then at a halved distance 32 times at most. A point exactly 20 um from a tie passes, and one 1 nm past it fails.

| Name | Meaning |
|---|---|
| n_plus_areas, ties | the count of each |
| limit_um | 20 |
| worst_distance_um | the distance of the farthest point of N+ from any tie |
| worst_x_um, worst_y_um | that point |

The kit's deck grows every ptap by 20 um in steps of 0.5 um and flags only an N+ area that touches none of them. An area with one end near a tie passes however long it is. The deck also counts uncontacted pSD Activ as a tie, and leaves out N+ under nSD:block, which the script measures.

## Wide-line space

| Class | Metals | Wider than | Run more than | Space at least | The deck's rules |
|---|---|---|---|---|---|
| e | Metal1 | 0.3 um | 1 um | 0.22 um | M1.e |
| e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um | M2.e to M5.e |
| f | Metal1 to Metal5 | 10 um | 10 um | 0.6 um | M1.f to M5.f |
| bR | TopMetal2 | 5 um | 50 um | 5 um | TM2.bR |

Wide lines are found as the deck finds them, by shrinking and regrowing each metal by half the class's width, so a line exactly at the width is not wide. The run counts from one database unit past the class's run. TopMetal2 inside IND is left out of the wide lines, since section 6.12 of the rules exempts inductors from TM2.bR, but it still counts as a neighbour. The script measures spaces up to twice the metal's largest limit, 1.2 um for Metal1 to Metal5 and 10 um for TopMetal2, and reports for each metal the place of least margin, the space less its class's limit, over all its classes, whether or not that place breaks the rule.

| Name | Meaning |
|---|---|
| METAL_wide_lines | the count of wide lines, and for TopMetal2 also those under IND |
| METAL_violations | the places that break a class, each counted once |
| METAL_worst_rule, _space_um, _limit_um, _width_um, _run_um, _x_um, _y_um | the place of least margin, or `none within` the search distance |
| failing | the metals that break the rule |

The deck shields each space behind nearer metal, and with shielding on, two wide lines facing each other are not measured at all. The script turns shielding off, so it finds those too, and may count a far neighbour behind a nearer one.

## Results on the built layouts

`doc/figures/rules.py` at commit 7bf1ee9 ran both scripts on the layouts of `make layout` at the same commit, on 2 cores.

| Cell | LU.b | Time | Wide-line space | Time |
|---|---|---|---|---|
| input_pair | 6 N+ areas, worst 4.250 um at (6.360, 2.000) um | 0.34 s | Metal1 M1.e 0.340 um against 0.220 um, width 0.360 um, run 3.290 um, at (1.645, 6.370) um; Metal2 none within 1.2 um | 0.19 s |
| spiral_lg | no N+ area | 0.20 s | Metal1 none within 1.2 um, 6 wide TopMetal2 pieces under IND | 0.20 s |
| spiral_ls | no N+ area | 0.21 s | Metal1 none within 1.2 um, 2 under IND | 0.21 s |
| spiral_ld1 | no N+ area | 0.21 s | Metal1 none within 1.2 um | 0.26 s |
| spiral_ld2 | no N+ area | 0.25 s | Metal1 none within 1.2 um, 5 under IND | 0.25 s |

Every cell passes both rules. The worst LU.b place of the input pair lies on the top edge of M1's N+ area, 4.25 um above the inner edge of the ring's bottom side.

## Cross-checks

### Against a hand measurement

The LU.b case `tests/cases/latchup_tie/corner.toml` holds an N+ box from (3.3, 2.1) to (13.8, 7.6) um and a tie from (0, 0) to (0.5, 0.5) um. The farthest point is the box's far corner, √((13.8 − 0.5)² + (7.6 − 0.5)²) = 15.0765 um from the tie's corner. The script gives 15.076 um at (13.800, 7.600).

The wide-line case `tests/cases/wide_line_space/metal1_f_worse_than_e.toml` holds a Metal1 slab from (5.0, 0.0) to (25.0, 10.005) um and a line from (7.0, 10.555) to (17.005, 10.715) um. By hand the space is 10.555 − 10.005 = 0.550 um, the slab's width 10.005 um and the run 10.005 um, from x = 7.0 to 17.005 um, so M1.f is broken by 0.05 um, more than the M1.e pair of the same case at 0.04 um. The script reports M1.f with 0.550, 10.005 and 10.005 um at (12.0025, 10.2800) um.

### Against the kit's deck

`doc/figures/rules.py` at commit 7bf1ee9 drew every test case and ran the kit's `run_drc.py` on it, with the table `latchup` for LU.b and the tables `metal1`, `metaln` and `topmetal2` for the wide-line classes, in flat mode. The whole run took 2 min 48 s on 2 cores.

The deck's LU.b flagged one of the 17 LU.b cases, an N+ square beside a contacted pSD Activ inside NWell with the nearest substrate tie 24 um away, which the script fails as well at 25.000 um. The script fails seven more that the deck passes.

| Case | Script | Deck's LU.b items |
|---|---|---|
| an N+ strip 30 um long with a contacted tie at one end only | exit 1, 30.500 um | 0 |
| a strip whose far end lies 20.005 um from the tie | exit 1, 20.005 um | 0 |
| the same 20.001 um from it | exit 1, 20.001 um | 0 |
| a strip 40.01 um long between two ties | exit 1, 20.005 um at its middle | 0 |
| the 20.005 um strip in a nested cell | exit 1, 20.005 um | 0 |
| an N+ square beside pSD Activ without a contact, with the nearest contacted tie 25 um away | exit 1, 26.000 um | 0 |
| an N+ square whose only pSD Activ has no contact | exit 1, no tie | 0 |
| a strip whose far end lies exactly 20 um from the tie | exit 0, 20.000 um | 0 |

The deck passes the 30 um strip with a tie at one end, since the tie grown by 20 um reaches its near end, while the script reports it with exit 1.

Of the 34 wide-line cases, the deck and the script agree on 32 about whether the layout breaks a rule, each naming the same class. They differ on two, which the script fails and the deck passes. In `metal1_e_both_wide` two Metal1 lines, both 0.305 um wide, lie 0.215 um apart over 3 um. In `topmetal2_turns_outside_ind` two TopMetal2 lines, both 10 um wide, lie 2.1 um apart over 100 um. In both, both lines are wide, so the deck's shielding hides the space. The rule's text covers a space where at least one line is wide, so the script's reading stands.
