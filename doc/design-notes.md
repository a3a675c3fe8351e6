# Design notes

These notes hold the rules that the parts of the LNA must follow beyond the plan, each with the case or run that set it. A rule for a part that is not built yet is carried by that part's pending row in `signoff/pending` until the part is built and the rule holds.

## Input device model

The kit's nmos model has an RF option, `rfmode=1`. A scratch run of M1 at 40 um and the bias of `design/device_run.sp` gave a gate resistance of 46 ohm and Cgg of 53.2 fF with it, against 2.5 ohm and 46.8 fF without it. Most of the 46 ohm is a fixed term of the model that does not scale with the finger count. The non-quasi-static gate resistance 1/(5 gm) of reference thesis 3.3.2, (3.5), is 54 ohm at the gm of M1, and the default model leaves it out. The netlist template leaves `rfmode` at 0 for now. The schematic-level sp and noise benches (step 8 of the plan) must settle which form of the model they use before the input network is sized on them, since 46 ohm in series with the gate would take most of the 50 ohm match and add roughly 3 dB of noise figure.

## Second stage

The IIP3 of the LNA can't exceed the OIP3 at rfout minus S21. The second stage is therefore budgeted to give an OIP3 at rfout of at least S21 minus 20 dBm at every corner, which is -7.5 dBm at the planned S21 of 12.5 dB. The study `doc/studies/oip3_budget.md` ran M3 alone at tt with ideal tank, divider and bias, and found +0.5 dBm at rfout with the plan's 1.5 kohm tank. A larger tank and source degeneration each lowered that figure, so neither is part of the design. The other corners and the first stage's share of the distortion are judged by the ip3 bench on the whole schematic.

## Spiral model

The series resistance of each spiral follows its metal's temperature coefficient, 3800 ppm/K for TopMetal2 and 3700 ppm/K for TopMetal1 (SG13G2 Process Specification, section 2.13). From 27 C this puts the resistance about 22 % higher at 85 C and 18 % lower at -20 C. The sheet resistance follows the corner's `res` setting, so that `wcs` takes the specification's maximum and `bcs` its minimum, which for TopMetal2 are 14.5 and 7.5 mohm per square against a target of 11. The model reads the corner from the kit's cornerRES parameters, so that sizing and sign-off load the same model and the same corner.

A 15 nH Lg at Q 8.5 has 27 ohm of series resistance at 27 C and about 33 ohm at 85 C. Since a series gate resistance adds R/Rs to the noise factor (reference thesis 3.6.2, (3.34)), this alone moves a noise figure of 6.0 dB to about 6.1 dB at ss_hot before the corner's sheet resistance is counted.

The input network was sized with each spiral as an inductance at Q 8.5 (`doc/input_network.md`). On the stated model the spirals of 10 nH and more reach that series Q at tt but only some of them at ss_hot, and the substrate branch lowers the one-port Q of the larger ones well below it (`doc/spiral_model.md`). The spiral cells therefore size Lg and Ls on the stated model, and the input network is solved again with each spiral's series resistance and shunt branches from it before the benches judge the block.

## Extraction

Each spiral is a separate Pi model, and KPEX extracts only R and C, so no netlist holds the magnetic coupling between spirals. With Lg = 15 nH, Ld2 = 10 nH and a coupling factor of 0.02, the mutual inductance is 0.24 nH. At 1 uW available at rfin and S21 of 12 dB, Ld2 carries about 1.4 mA, which induces about 5.3 mV in Lg against a source EMF of 20 mV. That moves the input impedance by about 27 ohm, which turns a perfect match into about -9 dB of S11 in the worse phase, and the path from output to input also lowers K.

The extraction therefore computes the mutual inductance of every pair of placed spirals from their segments, writes it into the extracted netlist for the sp, noise and ip3 benches at every corner, and the placement sets the spacing and orientation of the spirals so that S11 and K hold with the coupling included. A test compares the computed coupling of two placed spirals with a second calculation. signoff's lvs compares devices, so whether it accepts a coupling element in the project's extracted netlist is found in step 7, and a refusal there is a `tool:` row with the smallest own check standing in.
