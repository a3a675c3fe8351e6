# Optimiser

## Design

`grelna optimise` sizes the block against every binding row of the specification and the design's own budgets at the ten corners at once (grelna architecture, "The tool" and "Budgets of the design"). It scores a point by its least margin, the distance of the worst row at its worst corner to the limit over the row's scale, so that one number says how far the block is from passing. A point passes every row and budget where that number is 0 or more.

Each point is written as a design file, rendered by the templates and benches that signoff runs, with the floorplan's couplings in, and simulated with one ngspice thread a run. The equations of `grelna.stage` and `grelna.divider` give the start point, and optuna's TPE sampler searches from there.

## Rows

The binding rows come from the locked limits file, so no limit is typed twice. A row that the file adds without a scale in `grelna.optimise` stops the command, so that no row goes unjudged. The budgets come from the `[budget]` table of the design file, whose reasons give their sources.

| Row | Figure | Source of the limit | Scale |
|---|---|---|---|
| s11 | `sp.s11_max_db` | limits file | 1 dB |
| s21 | `sp.s21_min_db` | limits file | 1 dB |
| nf | `noise.nf_max_db` | limits file | 1 dB |
| k | `sp.k_min` | limits file | 0.1 |
| delta | `sp.delta_max` | limits file | 0.01 |
| idd | `dc.idd_ua` | limits file | 40 uA |
| iip3 | `ip3.iip3_dbm` | limits file | 1 dB |
| supply | `dc.idd_ua` | `[budget] supply_ua` | 40 uA |
| m1_saturation, m2_saturation, m3_saturation | `dc.m1_margin_mv` and the same for M2 and M3 | `[budget] saturation_mv` | 50 mV |
| s21_spread | greatest less least `sp.s21_min_db` over the ten corners | `[budget] s21_spread_db` | 1 dB |
| oip3_over_s21 | `ip3.oip3_dbm` less `sp.s21_min_db` at the same corner | `[budget] oip3_over_s21_db` | 1 dB |

The sp, noise and dc benches run at every corner of every trial. The ip3 bench takes far longer than the other three together (`doc/block.md`, "ip3 bench"), so a trial runs it only at the corners of highest S21 (two by default, `--ip3-corners`), where the same products at rfout give the least IIP3. The iip3 and oip3_over_s21 rows are judged at those corners only. At the best point the ip3 bench runs again at the corners that its trial left out, and every row is judged at all ten corners.

## Variables

Each variable has its bounds and step in the `[bounds]` table of the design file, with a reason. A variable whose low and high bounds are equal is held at that value, and the first sizing leaves it out of its search. An unknown variable, a missing one, a low bound above the high one, a step that does not divide the range or a value off its grid is refused with a line naming the file.

| Variable | Sets | Follows it |
|---|---|---|
| `m1_fingers` | M1's finger count, even | M1's width, and the stack current through the replica's ratio |
| `m1_finger_w_um` | M1's finger width | MB1, one finger of M1 |
| `rs_l_um` | Rs of the beta multiplier | the current of the reference and the stack |
| `cex_ff` | Cex | |
| `lg_nh` | Lg | its spiral, searched by `grelna spiral` at ss_hot |
| `ls_nh` | Ls | its spiral, searched the same way |
| `m3_fingers` | M3's finger count, even | the load of Ld1 and Ld2 |
| `rd1_l_um` | Rd1 | |
| `rshift_l_um` | Rshift of the replica | the drain voltage of M1 and MB1, and the headroom of M2 |
| `cx_ff` | Cx, the bypass of node x | |
| `cb_ff` | CB, the bypass of the cascode gates | |

The rest follows from the variables in each trial. Ld1 is tuned at tt to its load, M2's drain and Cc in series with M3's gate from the device tables, with its self-resonance above the band as in the first sizing. Ld2 is tuned to M3's drain and the capacitance that the divider presents, and the divider is solved again for Ld2's tank until Ld2 no longer changes. The four spiral cells are then arranged again by `grelna.floorplan.arrange` in the design file's orientations, Lg over Ls at the left and Ld1 over Ld2 at the right, 2 um apart where they face, which gives back the design file's own floorplan for its own spirals. A point whose spiral can't be found or tuned within the outer width fails as a trial.

## First sizing

A new study starts from a point that the equations choose without ngspice. scipy's Nelder-Mead varies M1's width, Rs, Lg, Rd1 and M3's width, with Ls and Cex solved for the match at tt by `grelna.stage` and the device tables at tt and ss_hot. The stack current at each corner is the one at which one finger of M1 has the gm that the beta multiplier's closed form gives for Rs, with Rs and Rd1 at the typical 260 ohm per square of rppd. The score is the least margin of S11 over the band, S21 and NF at f0 at both corners, with the stack at tt held to the `[stack]` budget of the design file.

S21 is the current of M1 into the M2 drain's node over Rd1 and the real part of Ld1's admittance, taken as tuned, through Cc into M3's gate, and M3's drain current into the divider's match. NF is (3.35) of the reference thesis with Cgs and Cex as the input capacitance, as in `doc/block.md`, "Noise bench". The point is rounded onto the grid of `[bounds]` and runs as the study's first trial, and the command prints the equations' figures beside that trial's benches at tt and ss_hot.

## Search

The TPE sampler (multivariate, with optuna's defaults otherwise) draws `--jobs` points at a time and the trials of a batch run at once, each in its own run folder `trial_NNNN` under `--runs`. The sampler of each batch is seeded from `--seed` and the count of trials already run, and the results are told in trial order, so the same command gives the same points whatever the machine's load. A different `--jobs` gives a different sequence.

The study is kept in optuna's storage, SQLite in the run folder unless `--storage` names another URL that optuna takes. A stopped run resumes where it stopped: `--trials` counts the trials the study already holds, and a trial that a stopped run left running is told failed and its point runs again. A storage URL that can't be opened, or one whose database driver is not installed, is refused with a line naming it. The environment installs no PostgreSQL driver, so sharing a study between machines needs one installed beside optuna.

A trial whose design can't be built or whose ngspice run fails is told failed, and the study goes on and prints the reason. A progress line after each batch gives the count of trials and the best margin so far.

## Command

    grelna optimise --trials N --seed S [--jobs J] [--storage URL] [--write]

prints the best trial's number and least margin, its variables, and for every row its worst figure, corner and margin, as `name = value`, `name_corner = corner` and `name_margin = margin`. It then prints each row that misses as `miss = ...`, and the first sizing's predictions beside its benches. Where the ip3 bench fails at a corner that the best trial left out, that corner's line is a `miss` naming the bench's reason, and the iip3 and oip3_over_s21 rows are judged at the other corners. `--write` builds the best point again and writes every value that differs into the design file through a temporary file, with one reason line above each, and names the command in the file's first line.

## Results

### A trial run

`grelna optimise --trials 20 --seed 1 --jobs 2` at commit 9899f49, pinned to two cores, ran to its end in 14 min 31 s. Two earlier runs of the same command into fresh run folders, on the working tree just before that commit, printed the same lines. The first sizing took 48 s for 47 evaluations of the equations. Each trial ran on one core in 59 to 77 s, two at a time, with the ip3 bench at two corners, and the ip3 bench at the best point's eight other corners took about 2 min. Three trials failed and the study went on, each because M3 of 6 fingers leaves Ld1 27.6 fF to tune, which no spiral within the outer width resonates at f0.

The best point is trial 2, one of TPE's ten random start-up trials, with a least margin of -3.98 in the S21 spread. Its variables were M1 of 20 fingers of 3.4 um, Rs of 16.5 um, Cex of 170 fF, Lg of 13 nH, Ls of 1.46 nH, M3 of 10 fingers, Rd1 of 7 um, Cx of 18.5 pF and CB of 7 pF.

| Row | Worst figure | Corner | Margin |
|---|---|---|---|
| s11 | -6.245 dB | sf_hot_rlow | -3.76 |
| s21 | 10.45 dB | ss_cold | 0.45 |
| nf | 5.207 dB | ss_hot | 0.79 |
| k | 10.77 | ff_hot_low | 97.7 |
| delta | 0.9965 | ss_cold | 0.35 |
| idd | 510.4 uA | sf_hot_rlow | -2.76 |
| iip3 | -23.98 dBm | ff_hot_low | -3.98 |
| supply | 510.4 uA | sf_hot_rlow | -3.26 |
| m1_saturation | 113.4 mV | ss_cold | 1.27 |
| m2_saturation | -76.5 mV | ss_hot_rlow | -2.53 |
| m3_saturation | 289.5 mV | ff_hot_low | 4.79 |
| s21_spread | 6.98 dB | all | -3.98 |
| oip3_over_s21 | -23.83 dB | ff_hot_low | -3.83 |

S21 and NF hold at every corner at this point, but the supply draws 510 uA at sf_hot_rlow, S11 reaches -6.25 dB there, and M2 lies 77 mV into triode at ss_hot_rlow. Twenty trials over ten variables are a trial run of the tool, and sizing the block is the next step of the plan.

### First sizing against the benches

The start point of the same run against its first trial's benches:

| Corner | S11, equations (dB) | S11, sp bench (dB) | S21, equations (dB) | S21, sp bench (dB) | NF, equations (dB) | NF, noise bench (dB) |
|---|---|---|---|---|---|---|
| tt | -21.78 | -20.39 | 15.08 | 12.68 | 5.086 | 4.705 |
| ss_hot | -17.34 | -14.23 | 13.57 | 9.904 | 5.304 | 6.061 |

The equations judge S21 and NF at f0 and the benches over the band. The equations' S21 lies 2.4 dB above the bench at tt and 3.7 dB at ss_hot. The split by stage at the design file's own point, from `doc/figures/optimise.py --stages` at commit 82071a3, against the ac run's stage gains and the dc bench's stack in `doc/block.md`, sections "Both references" and "dc bench":

| Corner | Stack, equations (uA) | Stack, dc bench (uA) | First stage, equations (dB) | First stage, ac run (dB) | Second stage, equations (dB) | Second stage, ac run (dB) |
|---|---|---|---|---|---|---|
| tt | 238.8 | 227.4 | 20.83 | 19.77 | -11.52 | -12.52 |
| ss_hot | 256.2 | 227.7 | 20.06 | 17.54 | -12.26 | -13.02 |

Each stage lies about 1 dB above the ac run at tt. At ss_hot the equations' current rises where the bench's holds, and their first stage lies 2.5 dB above. Their NF at ss_hot lies 0.76 dB below the bench, since (3.35) leaves out the second stage, which takes a sixth of the output noise at tt and a fifth at ss_hot (`doc/block.md`, "Noise bench"). The equations set the start, and the benches judge every trial.

### TPE against random search

`tests/benchmarks/optimiser.py` at commit 9899f49 ran TPE and optuna's random sampler on the same variables, bounds and start point, three seeds each, 30 trials a study with the ip3 bench at two corners, six studies at once on six cores, in 32 min 53 s. A run of the same script before that commit gave the same tables. For the same seed both samplers run the same points until ten trials have completed, the start point and the draws of TPE's start-up, which is random search from the same seed. They part from trial 10, 11 and 12 for seeds 1, 2 and 3, where failed trials lengthened the start-up.

| Sampler | Seed | Trials | ngspice runs | Runs to the first feasible point | Runs to a margin of -5.344 | Best margin |
|---|---|---|---|---|---|---|
| tpe | 1 | 30 | 864 | none | 96 | -3.984 |
| tpe | 2 | 30 | 928 | none | 480 | -5.019 |
| tpe | 3 | 30 | 864 | none | 384 | -4.613 |
| random | 1 | 30 | 864 | none | 96 | -3.984 |
| random | 2 | 30 | 831 | none | 448 | -5.344 |
| random | 3 | 30 | 832 | none | 832 | -4.999 |

| Sampler | Mean runs to the common margin | Mean best margin |
|---|---|---|
| tpe | 320.0 | -4.539 |
| random | 458.7 | -4.775 |

No study reached a feasible point in 30 trials, so the comparison is by the ngspice runs to a margin that every study reached, the least of their best margins. TPE needed 320 runs on the mean against 458.7 for random search, a ratio of 1.43, and its best margins were higher on the mean by 0.24. Three seeds are a small sample, and with seed 1 both samplers found their best point among the shared trials.

### Cross-check against signoff

`grelna optimise --trials 20 --seed 1 --jobs 2 --write` at commit 9899f49 wrote the best point above into a copy of the design file, and `doc/figures/optimise.py` at the same commit evaluated that design file by the objective and ran `signoff sim signoff/lna.toml BENCH --schematic --corner CORNER` for the worst corner of every row. The objective's figure, rounded to the significant digits that signoff prints, equals signoff's in every row. For the spread the table gives S21 at the corners of its highest and lowest value, and for oip3_over_s21 both figures at its corner.

| Row | Corner | Figure | Objective | signoff sim | Agree |
|---|---|---|---|---|---|
| s11 | sf_hot_rlow | sp.s11_max_db | -6.2452 | -6.2452 | yes |
| s21 | ss_cold | sp.s21_min_db | 10.446 | 10.446 | yes |
| nf | ss_hot | noise.nf_max_db | 5.2069 | 5.2069 | yes |
| k | ff_hot_low | sp.k_min | 10.769 | 10.769 | yes |
| delta | ss_cold | sp.delta_max | 0.99653 | 0.99653 | yes |
| idd | sf_hot_rlow | dc.idd_ua | 510.42 | 510.42 | yes |
| iip3 | ff_hot_low | ip3.iip3_dbm | -23.976 | -23.976 | yes |
| supply | sf_hot_rlow | dc.idd_ua | 510.42 | 510.42 | yes |
| m1_saturation | ss_cold | dc.m1_margin_mv | 113.4 | 113.4 | yes |
| m2_saturation | ss_hot_rlow | dc.m2_margin_mv | -76.549 | -76.549 | yes |
| m3_saturation | ff_hot_low | dc.m3_margin_mv | 289.55 | 289.55 | yes |
| s21_spread | sf_hot_rlow | sp.s21_min_db | 17.43 | 17.43 | yes |
| s21_spread | ss_cold | sp.s21_min_db | 10.446 | 10.446 | yes |
| oip3_over_s21 | ff_hot_low | ip3.oip3_dbm | -7.1921 | -7.1921 | yes |
| oip3_over_s21 | ff_hot_low | sp.s21_min_db | 16.633 | 16.633 | yes |

## Known limits

A trial judges IIP3 only at the corners of highest S21. Where the products at rfout change between corners more than the gain, the least IIP3 can fall at a corner that the trial left out, and only the best point's judgement at all ten corners shows it. At the best point of the trial run, the least IIP3 fell at one of its trial's two corners.

A lower bound of 6 fingers of M3 let a trial ask for an Ld1 that no spiral within the outer width can be, and such trials failed. The sizing raised the bound to 8 fingers (`doc/block.md`, "Sizing").

The search varies Ls and Cex apart from each other and from M1 and Lg, while the match asks them to move together, so that few trials of a wide box meet S11 at every corner. The sizing's last attempt held M1 and Lg and searched Ls and Cex near the first sizing's match.
