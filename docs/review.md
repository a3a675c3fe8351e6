# Review table

This table follows the findings of the design review of the plan and the cases of the second review. Each row names the test or run that will show the finding mended and the step of the plan's order of work that brings it. A row is closed only when that test or run has passed in CI or in a recorded run.

## Design review

| Finding | Subject | Test or run that shows it mended | Step | Status |
|---|---|---|---|---|
| R1 | the input can't be matched with an on-chip Lg, so Cex sets the input Q | the `stage` input impedance against an ngspice `.ac` of the pad, Cin, Lg, Cex and M1 network, resonance within 2 %, and the schematic-level sp bench at tt with s11_max_db at most -10 dB | 4 and 7 | open |
| R2 | a 50 ohm port pulls the input gate to 0 V, so Cin blocks DC | the dc bench gives the same idd and M1 gate voltage, within 1 %, with the ports attached and open | 8 | open |
| R3 | KPEX leaves the spiral bodies out, so the extraction writes their shunt branches | `signoff run signoff/lna.toml --only pex,spec` passes pex with no pending row for the spiral cells and `lna`, and a unit test holds the Y parameters of the two spiral forms within 1 % from 0.1 to 10 GHz | 6 | open |
| R4 | the supply current leaves no room for the corner spread | `signoff sim signoff/lna.toml dc --schematic --corner ff_cold` with the real reference and DAC gives idd_ua of at most 400, and sp and noise at ss_hot meet their rows | 11 | open |
| R5 | the noise figure reads low at the hot corners | the noise bench on a 3 dB pad gives 3.49 dB at 85 C and 2.72 dB at -20 C, and a reading of 3.00 dB at 85 C fails the test | 7 | open |
| R6 | the power-up state of the register is unknown | the ramp bench at ss_hot and ff_cold over 10 mismatch seeds gives the power-down current 10 us after the ramp, and the pd step brings idd to its nominal value | 12 | open |
| R7 | whether the Ls and width faults are caught is known too late | `signoff run --only spec,faults` on the sized schematic at all corners, where each fault turns its row from passing to failing or stands as a pending row with its figures | 7 | open |
| R8 | the optimiser would size the block without its divider and bias | the last optimiser trial and `signoff sim ... --schematic` on the written design agree on every spec figure | 9 | open |
| R9 | S21 has no ceiling, so IIP3 falls below its row | the ip3 and sp benches at all five corners on the sized schematic meet both rows | 9 | open |
| R10 | nothing sets node x, so the stack collapses at the corners | the dc bench prints node x and each stack device's margin above saturation at all five corners, and a test holds each margin at 50 mV or more | 8 | open |
| R11 | several planned steps were far larger than one issue | each issue's closing note gives the measured times of its runs on 2 cores | every step | open |

## Second review

The second review of the plan raised three cases by reading alone. Each was taken to the shortest simulation or calculation that shows it.

| Case | Subject | Finding | Where the rule stands | Status |
|---|---|---|---|---|
| 1 | the second stage's OIP3 of -12 dBm leaves the IIP3 row out of reach | does not hold at tt: M3 alone gives +0.5 dBm at rfout in `docs/studies/oip3_budget.md`, and the proposed larger tank and degeneration lower it | the bound OIP3 at rfout of at least S21 minus 20 dBm at every corner, in the design notes under Second stage | open for the other corners until the ip3 bench runs, row `plan:cell:second_stage:oip3_budget` |
| 2 | no netlist holds the magnetic coupling between spirals, so S11 and K read better than silicon | holds by calculation: a coupling factor of 0.02 between Lg and Ld2 moves the input impedance by about 27 ohm | mutual inductance from the placed spirals in the extracted netlist, in the design notes under Extraction | open until step 6, row `plan:code:extraction:coupling` |
| 3 | spiral resistance ignores temperature and process, so the hot corners pass with cool metal | holds by calculation: TopMetal2 rises 3800 ppm/K, 22 % from 27 C to 85 C, and its sheet resistance spreads from 7.5 to 14.5 mohm per square | temperature coefficient and corner sheet resistance in the stated model, in the design notes under Spiral model | open until step 5, row `plan:code:spiral_model:temperature` |
