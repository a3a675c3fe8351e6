# Design notes

These notes hold the rules that the parts of the LNA must follow beyond the plan, each with the case or run that set it. A rule for a part that is not built yet is carried by that part's pending row in `signoff/pending` until the part is built and the rule holds.

## Input device model

The kit's nmos model has an RF option, `rfmode=1`, which turns on PSP's non-quasi-static channel (`swnqs` of 5) and adds a gate network of 40 ohm (`rgo`) and 3 ohm per square of gate (`rshg`) that the kit's RF transistor PCell, rfnmos, is built for. A scratch run of M1 at 40 um and the bias of `design/device_run.sp` gave a gate resistance of 46 ohm and Cgg of 53.2 fF with it, against 2.5 ohm and 46.8 fF without it.

M1 is drawn with the plain nmos PCell and simulated at `rfmode` 0 in every view, and `[m1]` of the design file says so. The layout that LVS matches is the plain PCell, which the kit's LVS deck reads as a device at `rfmode` 0, and the extraction carries the same device, so the schematic, the layout and the extracted netlist hold the same device and the same gate resistance. The RF option's 40 ohm belongs to the rfnmos PCell's gate ring, not to the input pair's one-sided poly bar, whose gate resistance is near 1.8 ohm by (3.13). signoff's lvs, which extracts with Magic, passed a schematic of M1 at `rfmode=1` against the same plain layout in a scratch run, so it does not guard this choice, and the design file's line is the record of it.

The non-quasi-static part of (3.5) is then outside the benches, since the kit's model has it only in its RF form and a cell holds no ideal resistor. The benches at `rfmode=1` bound what it and the RF gate network would cost. They read NF 0.51 dB higher at tt and 0.58 dB higher at ss_hot, S21 0.7 dB lower and Gm 7.5 to 7.8 % lower (`doc/block.md`, "Input device model"). Cex bypasses most of any gate resistance, as the input network study found for (3.5) alone. Drawing M1 as rfnmos instead would change its layout, its gate network and its figures at once, and is left to a study of its own if the NF row asks for it.

## Second stage

The IIP3 of the LNA can't exceed the OIP3 at rfout minus S21. The second stage is therefore budgeted to give an OIP3 at rfout of at least S21 minus 20 dBm at every corner, which is -7.5 dBm at the planned S21 of 12.5 dB. The study `doc/studies/oip3_budget.md` ran M3 alone at tt with ideal tank, divider and bias, and found +0.5 dBm at rfout with the plan's 1.5 kohm tank. A larger tank and source degeneration each lowered that figure, so neither is part of the design. With the first sizing, most of the ip3 bench's products depended on node x at the tones' 10 MHz spacing, where Cx of 5 pF is about 3.2 kohm. Node x is therefore held to vdd by MCX, about 200 pF of thin-oxide PMOS gate, which a cap_cmim would need about 133000 um² for. Tied to vdd rather than vss, it also holds M3's source-gate voltage. With MCX, OIP3 at rfout lies between -7.85 and -1.63 dBm over the corners and meets the bound at seven of them, and the remaining products arise at M3's gate (`doc/block.md`, "Sources of the products").

## Budgets at the written point

The S21 spread of 3 dB binds the written point and bound every attempt of the optimiser (`doc/block.md`, "Sizing"). The plan's reason for it is OIP3 at rfout near -9 dBm, which allowed S21 of about 11 dB. With MCX, OIP3 at rfout lies 2.51 to 5.16 dB above S21 minus 20 dBm at seven corners and 0.32 to 3.11 dB below it at the three hot corners with fast passives. The supply budget holds at every corner, and M2's 50 mV above saturation misses at ss_hot and ss_hot_rlow.

## Stack current envelope

The next reference is built to the envelope of the held-current study (`doc/block.md`, "Held-current study", run I). With M3 at 18 fingers, Rshift at 44 um and a cascode level that does not follow the resistor corner, a current into the replica within 8.6 % either way of 13.96 uA at every corner meets every binding row and holds M1, M2 and M3 at least 50 mV above saturation at all ten corners. The stack then lies between 250.3 and 305.4 uA. Each edge was run at all ten corners, so the envelope bounds the sum of every term, the temperature from -20 to 85 C, the supply, the transistor corner and the resistor corner. The margins set both edges, M1 at ff_hot_low at the lower edge and M2 at ss_cold at the upper.

rppd's sheet resistance alone runs from 9.1 % under to 11.1 % over its typical value at 27 C, so a current of the form V/R in rppd leaves the envelope on that term alone. Where the current follows 1/R of rppd, Rshift's drop follows the current and the margins hold, but NF at ss_hot and IIP3 at ff_hot_low leave only 3.2 % either way of 13.67 uA for every other term (run H). The reference therefore needs a term that cancels the resistor corner, or the sizing must widen the rows that close run H's window. The cascode level must not follow the resistor corner either way, since with the flat current through Rshift that corner alone moves the level by 9 % of its drop and closes the window (runs D and E).

## Flat reference

The bias sums a PTAT and a CTAT current, the plan's form (`doc/block.md`, "Flat reference"). The beta multiplier runs near weak inversion, so that its current is close to n UT ln K over R and follows the resistor corner as 1/R, where a beta multiplier in strong inversion follows it as 1/R². The second loop holds a gate-source voltage across a resistor, and the output mirror's finger counts set the mix, about 41 % PTAT, at which the replica's current moves by at most 0.5 % from -20 to 85 C.

Both loops' resistors are rppd. rsil's tc1 of 3100 ppm/K nearly cancels the 3333 ppm/K of UT at 27 C, so a beta multiplier in rsil alone would move by about 2.5 % over the temperature range, by a hand estimate from the two coefficients, with no CTAT term and little of the transistor corner in it. It was not taken, since rsil's sheet resistance runs from 14 % under to 14 % over its typical value at the resistor corners, against 10 % for rppd in the kit's resistor corners, and the resistor corner already takes more than the envelope.

Every current of the form V/R follows 1/R, so the resistor corner alone moves this reference by -10.1 to +12.5 %, more than the envelope of 8.6 % either way, and the transistor corner adds -8.3 to +7.9 % through the CTAT loop's gate-source voltage. The reference therefore holds the envelope at only four of the ten corners. What it gains is the cascode level. Rshift carries the sum, whose 1/R cancels Rshift's own corner in its drop, which the held-current study found to close its window when the current is flat. A reference that holds the envelope needs a term that cancels rppd's corner, or the sizing must widen the window that a current following 1/R leaves (`doc/block.md`, "Held-current study", run H).

The sum of the two loops spreads the replica's current over signoff's 10 mismatch samples at tt by only -1.4 to +1.3 %, since each loop's devices are large. The stack spreads by -18 to +33 % over the same samples, from the mirror of MB1, one finger of 2 by 0.13 um, into the twenty of M1, so the replica's area, not the reference, sets the stack's mismatch.

## Spiral model

The series resistance of each spiral follows its metal's temperature coefficient, 3800 ppm/K for TopMetal2 and 3700 ppm/K for TopMetal1 (SG13G2 Process Specification, section 2.13). From 27 C this puts the resistance about 22 % higher at 85 C and 18 % lower at -20 C. The sheet resistance follows the corner's `res` setting, so that `wcs` takes the specification's maximum and `bcs` its minimum, which for TopMetal2 are 14.5 and 7.5 mohm per square against a target of 11. The model reads the corner from the kit's cornerRES parameters, so that sizing and sign-off load the same model and the same corner.

A 15 nH Lg at Q 8.5 has 27 ohm of series resistance at 27 C and about 33 ohm at 85 C. Since a series gate resistance adds R/Rs to the noise factor (reference thesis 3.6.2, (3.34)), this alone moves a noise figure of 6.0 dB to about 6.1 dB at ss_hot before the corner's sheet resistance is counted.

The input network takes Lg, Rlg, Rls and the shunt branches of the lg and ls spirals from the stated model at each corner, in place of a fixed Q, so that the match at ss_hot sees the hot, slow metal (`doc/input_network.md`).

## Drain tanks

The first estimates of Ld1 and Ld2 resonate their drain nodes at f0 at tt with the capacitances of the device tables. At the M2 drain these come to only 36.5 fF, so Ld1 is a 67 nH spiral that resonates mostly on its own shunt branch, 30.8 fF when folded at f0, and its self-resonance with the substrate shorted, 2.84 GHz, lies just above the band. Since that branch follows the substrate's resistivity, the stated model moves the Ld1 tank from 2.44 GHz at tt to 2.36 and 2.37 GHz at fs_cold and ff_cold and to 2.47 and 2.50 GHz at ss_hot and sf_hot. The Ld2 tank, which the divider's 423 fF dominates, stays within 2.42 to 2.45 GHz. Rd1 lowers the Q of the Ld1 tank. The optimiser judged S21 at every corner with the spirals tuned for each point, and no trial spread less than 6.18 dB (`doc/block.md`, "Sizing"). These resonances were computed with `grelna.spiral.resonance` on the design file of the commit that adds this section.

The first layout of the spirals, searched up to 400 um across, failed drc on GFil.i, since the PCell's filler exclusion reaches beyond the outer turn. The search and the design file now hold every spiral within the width that the rule leaves (Spiral model document, section Search).

## Extraction

Each spiral is a separate Pi model, and KPEX extracts only R and C, so no netlist holds the magnetic coupling between spirals. With Lg = 15 nH, Ld2 = 10 nH and a coupling factor of 0.02, the mutual inductance is 0.24 nH. At 1 uW available at rfin and S21 of 12 dB, Ld2 carries about 1.4 mA, which induces about 5.3 mV in Lg against a source EMF of 20 mV. That moves the input impedance by about 27 ohm, which turns a perfect match into about -9 dB of S11 in the worse phase, and the path from output to input also lowers K.

The extraction therefore computes the mutual inductance of every pair of placed spirals from their segments, writes it into the extracted netlist for the sp, noise and ip3 benches at every corner, and the placement sets the spacing and orientation of the spirals so that S11 and K hold with the coupling included. A test compares the computed coupling of two placed spirals with a second calculation. signoff's lvs compares devices, so whether it accepts a coupling element in the project's extracted netlist is found in step 14, and a refusal there is a `tool:` row with the smallest own check standing in. The benches carry the couplings of the floorplan from step 11 on (section Floorplan).

## Floorplan

The spirals sit in a square of four, Lg and Ld2 in opposite corners, and with the cells 2 um apart they fill 0.5995 of the 0.6 mm² of core area that the stretch row allows. Spreading them further would cost area that the row does not have, so the floorplan sets the couplings' signs rather than their sizes. Each spiral's winding sense is a choice of the floorplan, since a mirrored spiral couples with the other sign. Ls is mirrored, so that the output spiral Ld2 induces opposite voltages in Lg and Ls round the input loop. With Ls turned R180 instead, K falls to 0.74 at sf_hot_rlow (`doc/block.md`, "Couplings of the spirals"). Any later move of a spiral, in the optimiser or in the layout, keeps K judged at every corner with the couplings in.

The equations of the input network hold the coupling of Lg and Ls, but not the loop through the drain spirals, which moves the match by up to 3.9 dB of S11 over the corners. Cex is therefore set on the sp bench for the least worst S11 over the ten corners, after `grelna input` has solved Ls with the coupling in.
