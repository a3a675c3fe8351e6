# grelna

grelna sizes inductively degenerated CMOS low-noise amplifiers on IHP SG13G2 and hands the result over as laid-out, signed-off IP. Its first product is a 2.40 to 2.48 GHz current-reuse LNA at 1.2 V and 400 uA for the wake-up receivers of sensor nodes. The method is the one of the reference thesis, CMOS Low Noise Amplifier Design for Wireless Sensor Networks, written as tested Python and checked in ngspice 45 against the kit's models.

The design file `design/lna.toml` holds every device size. The netlists, layouts and benches are built from it, and the sign-off command `signoff` judges them.

## Set-up

On a fresh machine with the tools below, one command installs the Python environment, builds the device tables, the netlists and the layouts, runs the project's own layout rules and runs sign-off:

    make all

and one command installs the Python environment and runs the tests:

    make test

Both create the virtual environment `.venv` with Python 3.11 and the packages of `pyproject.toml` on their first run. The command `grelna` lies in that environment and is not on PATH until the environment is activated:

    source .venv/bin/activate
    grelna --help

The examples below assume the activated environment. Without it, call `.venv/bin/grelna` or `.venv/bin/python -m grelna`.

While the pending list holds rows, a first `make all` ends with the line `SIGNOFF OPEN` after the pending rows it printed. Sign-off writes its figures and each check's items to `build/signoff/lna/report.json`, beside each tool's script, command line and log.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 | the `grelna` package, the layout generators and the own layout rules |
| scikit-rf | Touchstone files in and out, and the reference of the two-port tests |
| IHP SG13G2 under `PDK_ROOT` | models, KLayout PCells (library SG13_dev) and rule decks |
| ngspice 45 | the device tables, device runs and benches |
| `signoff` | drc, lvs, extraction, the specification and the planted faults |
| make, patch | the flow, and the planted faults that signoff applies |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which lists every item of the plan that is not built or not met yet.

## Make targets

| Target | Result |
|---|---|
| `tables` | `build/tables/*.tsv`, the operating-point tables of sg13_lv_nmos and sg13_lv_pmos at the ten corners of the limits file |
| `netlist` | `build/cells/*.spice` from the templates in `grelna/templates/`, and `build/benches/*.sp` from the bench templates in `benches/` |
| `layout` | `build/gds/*.gds` from the generators in `grelna/layout/` |
| `check-rules` | the guard-ring rule on the input pair, and the LU.b and wide-line space rules on every built layout (`doc/rules.md`) |
| `signoff` | `signoff run signoff/lna.toml` after the three targets above |
| `test` | the pytest tests |
| `all` | `tables`, then `signoff` and everything before it |

Built files stay under `build/`. GDS, waveforms and extraction output are never committed.

## Two-port figures

`grelna twoport` judges any two-port Touchstone file against the rows of the LNA. It prints the worst S11, S21 and S22 inside a band given in hertz, and the least K and mu and the greatest magnitude of the S determinant over the whole file, each with the frequency where it falls. The figures are taken at 50 ohm, and a file with another real reference is converted first. On the example file of scikit-rf, a passive two-port from 1 to 10 GHz, the command prints

    $ grelna twoport tests/fixtures/ntwk1.s2p --band 2.40e9 2.48e9
    s11_max_db = -9.455657608 at 2400000000 Hz
    s21_min_db = -0.9364209215 at 2400000000 Hz
    s22_max_db = -11.4779575 at 2400000000 Hz
    k_min = 0.9999999993 at 9000000000 Hz
    mu_min = 0.9999999928 at 9000000000 Hz
    delta_max = 0.9024297942 at 1000000000 Hz

K, mu and the determinant agree with scikit-rf within 1e-6 in the test `test_command_on_the_scikit_rf_example_matches_scikit_rf`. K of this file equals 1 at every point to nine decimal places, so its least value falls a rounding step below 1. `doc/twoport.md` gives the equations and conventions.

## Device tables

`make tables` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at the ten corners of the specification into `build/tables/`. `grelna device` reads one operating point from them by gate voltage, gm/ID or current density, such as

    grelna device sg13_lv_nmos --corner tt --l 0.13 --vds 0.6 --gm-id 15

and prints the current density, gm, the capacitances, fT, the saturation voltage and the noise figures of the point, per um of width. `doc/devices.md` gives the sweep, each figure's definition and the cross-checks against single-device runs.

## Input network

`grelna input --corner CORNER` solves the on-chip input network of the design file, the pad at rfin, Cin, Lg, Cex at the gate of M1 and Ls, for 50 ohm at f0, with M1 and its cascode read from the device tables and Lg and Ls on the stated model of the `lg` and `ls` spirals at the corner. It prints every element, the input impedance, S11 at f0 and at the band edges, and the effective Gm. Where the design file has a floorplan, Lg and Ls are coupled by their mutual inductance at it. `--write` puts the solved Ls and Cex into the design file, and `--check FOLDER` adds an ngspice `.ac` run of the same network. `doc/input_network.md` gives the network, the thesis's forms with the pad at the gate, the cross-check and the study of the match against the pad capacitance, the width of M1 and Lg.

## Floorplan and couplings

The `[floorplan]` table of the design file places each spiral cell by its centre and one of KLayout's eight orientations. `grelna coupling` sums the mutual inductance of every pair of placed spirals over the straight segments that the PCell draws, with Grover's segment-pair formulas, and prints it with the coupling factor over the stated model's inductances. For the design file it prints twelve lines, of which the first two are

    $ grelna coupling --design design/lna.toml
    m_lg_ls_ph = 44.1336
    k_lg_ls = 0.00882445

Every bench carries the couplings as ngspice K elements. `doc/block.md`, section "Couplings of the spirals", gives the floorplan, the cross-checks and the figures with and without the couplings.

## Block

`doc/block.md` gives the whole block at schematic level, its temperature-flat reference with a start-up on each loop and the power-down switches, its single-term runs against the stack current's envelope, the comparison with the constant-gm reference and the first sizing's Rref, its first sizing, the optimiser's four attempts at the ten corners and the choice of the written point, the held-current study that sets the stack current's envelope (`doc/figures/held_current.py`), the sp, noise, dc, ip3 and startup benches at the ten corners, the floorplan of the spirals with their couplings, the choice of M1's model and the faults on Ls and the input width. `grelna divider --corner CORNER` solves the capacitive divider that matches the Ld2 tank at the drain of M3 to 50 ohm at f0, with `--write` and an ngspice cross-check by `--check FOLDER`, as `grelna input` does for the input network.

## Optimiser

`grelna optimise --trials N --seed S` searches the variables of the design file's `[bounds]` table for the least margin over every binding row of the limits file and the design's `[budget]` at the ten corners, running the benches that signoff runs. The equations of the input network and the divider give its start point, and optuna's TPE sampler, seeded, takes it from there. `--jobs J` runs J trials at once, each in its own run folder under `build/optimise`, and the study lives in SQLite there, or in the optuna storage that `--storage URL` names, so that a stopped run resumes. It prints the best point's variables and every row's worst figure and corner, and `--write` puts the point into the design file. `doc/optimiser.md` gives the rows, the variables, the search and its benchmark against random search.

## Spiral model

The kit's inductor2 spiral has no model in the kit, so `models/inductor2.lib` holds the project's stated Pi model of it, a subcircuit `inductor2` with the PCell parameters w, s, d and nr_r that follows the temperature and the kit's cornerRES section. `grelna inductor-model` writes the file from `grelna/spiral.py`. `grelna spiral --l NH` searches the PCell parameters for the target L with the highest series Q at ss_hot, within an outer width (`--max-outer`) and with the self-resonance above a floor (`--srf-min`, 5 GHz by default), judged with the substrate shorted. `--tune-ff FF` in its place asks for the spiral that resonates a load at f0. `grelna pi DUT.s2p --freq F` extracts the Pi model of any spiral's Touchstone file at one of its points, with open-short de-embedding by `--open` and `--short`, and prints a branch that the data can't resolve as not resolved. `doc/spiral_model.md` gives the equations, the constants and their sources, and the model's limits.

## Cells

| Cell | Content | Ports |
|---|---|---|
| `input_pair` | M1 and its cascode M2, sg13_lv_nmos with dummies, inside a closed ptap guard ring | gate, source, cascode, drain, vss |
| `spiral_lg`, `spiral_ls`, `spiral_ld1`, `spiral_ld2` | the kit's inductor2 PCell at the geometry of `[spirals]` in the design file, with its leads brought out on their own metal, inside a ptap substrate tie that is open at one point | p, m, vss |
| `second_stage` | M3, Cc, Rd1 and the divider capacitors, schematic only | first, x, gate, drain, rfout, vdd, vss |
| `bias` | the temperature-flat reference with a start-up on each loop, the power-down switches that pd drives, the replica, the gate feeds, Cex and the bypass capacitors, schematic only | gate, source, cascode, x, gate3, pd, vdd, vss |
| `rf_pad` | the ESD diodes and Cin of rfin, schematic only | rfin, core, vdd, vss |
| `lna` | the whole block, schematic only | rfin, rfout, vdd, vss, d[4:0], ld, rst_n |

Port p of a spiral is the PCell's lead LA and side 1 of `models/inductor2.lib`, and m is LB and side 2. The leads run out past the ring on their own top metal. The ring keeps 0.24 um from the PCell's PWell:block (rule PWB.f) and is cut once, so that it carries no loop current. The kit's LVS deck extracts the spirals, and Magic can't, so their extraction waits for the project's own.

## Repository

| Folder | Content |
|---|---|
| `grelna/` | the Python package and its templates |
| `design/` | the design file and the device run behind its first sizing |
| `benches/` | the bench templates, which signoff runs once rendered but for the startup bench that `tests/test_startup.py` runs, and `ip3.py`, which signoff runs after the ip3 bench to take the tones and products from its waveforms |
| `models/` | the generated inductor2 subcircuit |
| `grelna/layout/` | KLayout Python generators, one module a cell, and the drawing helpers, run as `python -m grelna.layout.CELL` |
| `grelna/rules/` | the own layout rules, the guard ring, LU.b and the wide-line space, run as `python -m grelna.rules.RULE` |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml` and the pending list |
| `doc/` | the review table `design_review.rst`, studies and design notes |
| `tests/` | pytest tests, `tests/cases/` for inputs the tests write, `tests/fixtures/` for files from elsewhere, `tests/faults/` for planted faults, `tests/benchmarks/` for benchmark scripts that no test runs |
