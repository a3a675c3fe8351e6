# grelna

grelna sizes inductively degenerated CMOS low-noise amplifiers on IHP SG13G2 and hands the result over as laid-out, signed-off IP. Its first product is a 2.40 to 2.48 GHz current-reuse LNA at 1.2 V and 400 uA for the wake-up receivers of sensor nodes. The method is the one of the reference thesis, CMOS Low Noise Amplifier Design for Wireless Sensor Networks, written as tested Python and checked in ngspice 45 against the kit's models.

The design file `design/lna.toml` holds every device size. The netlists, layouts and benches are built from it, and the sign-off command `signoff` judges them.

## Set-up

On a fresh machine with the tools below, one command installs the Python environment, builds the netlists and layouts, runs the guard-ring rule and runs sign-off:

    make all

and one command installs the Python environment and runs the tests:

    make test

Both create the virtual environment `.venv` with Python 3.11 and the packages of `pyproject.toml` on their first run.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 | the `grelna` package, the layout generators and the guard-ring rule |
| IHP SG13G2 under `PDK_ROOT` | models, KLayout PCells (library SG13_dev) and rule decks |
| ngspice 45 | device runs and benches |
| `signoff` | drc, lvs, extraction, the specification and the planted faults |
| make, patch | the flow, and the planted faults that signoff applies |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which lists every item of the plan that is not built or not met yet.

## Make targets

| Target | Result |
|---|---|
| `netlist` | `build/cells/*.spice` from the templates in `grelna/templates/` |
| `layout` | `build/gds/*.gds` from the generators in `layout/` |
| `check-rules` | the guard-ring rule `rules/guard_ring.py` on every built layout that holds the input pair |
| `signoff` | `signoff run signoff/lna.toml` after the three targets above |
| `test` | the pytest tests |
| `all` | `signoff` and everything before it |

Built files stay under `build/`. GDS, waveforms and extraction output are never committed.

## Cells

| Cell | Content | Ports |
|---|---|---|
| `input_pair` | M1 and its cascode M2, sg13_lv_nmos with dummies, inside a closed ptap guard ring | gate, source, cascode, drain, vss |

## Repository

| Folder | Content |
|---|---|
| `grelna/` | the Python package and its templates |
| `design/` | the design file and the device run behind its first sizing |
| `layout/` | KLayout Python generators, one file a cell, and the drawing helpers |
| `rules/` | the guard-ring rule |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml` and the pending list |
| `doc/` | the review table `design_review.rst`, studies and design notes |
| `tests/` | pytest tests, `tests/cases/` for inputs the tests write, `tests/fixtures/` for files from elsewhere, `tests/faults/` for planted faults |
