# OIP3 budget of the second stage

The IIP3 budget of the plan (grelna architecture, "Budgets of the design") rests on the figure that the second stage's OIP3 is near -12 dBm. Since the IIP3 of the LNA can't exceed its OIP3 minus S21, that figure would hold the IIP3 near -24.5 dBm at S21 of 12.5 dB, below the binding minimum of -20 dBm. The fix proposed against it is a higher-impedance M3 tank with source degeneration of M3. This study runs the second stage alone at the typical corner to find its OIP3 at rfout, with the plan's stage and with the proposed fix.

## Design

M3 is an sg13_lv_pmos of 20 um width, 0.13 um length and 10 fingers, with its source at vdd and its bulk tied to its source. It carries 250 uA. The plan gives no width for M3, so the width was chosen to put node x at 0.605 V, which leaves M1 and M2 about the headroom that the plan budgets for them. The load is an ideal parallel tank from the drain to node x. Ld2 is an ideal inductor whose loss at Q 10 is a parallel resistance Q ω0 Ld2. A capacitive divider, C2 from the drain to rfout and C1 from rfout to ground, transforms the 50 ohm load at rfout to that loss resistance. C1 and C2 come from the exact forms (5.3) and (5.4) of "CMOS Low Noise Amplifier Design for Wireless Sensor Networks", section 5.2.6, so that the divider, with 11 fF taken for the drain capacitance of M3, tunes the tank to 2.44 GHz.

| Case | Ld2 | Tank loss resistance | C1 | C2 | Source degeneration |
|---|---|---|---|---|---|
| plan | 9.8 nH | 1.50 kohm | 1933 fF | 504 fF | none |
| tank | 15 nH | 2.30 kohm | 1324 fF | 308 fF | none |
| fix | 15 nH | 2.30 kohm | 1324 fF | 308 fF | 100 ohm |
| fix, 200 ohm | 15 nH | 2.30 kohm | 1324 fF | 308 fF | 200 ohm |

The plan case is the stage as the plan writes it. The fix cases take the largest Ld2 that the proposal allows, with resistive degeneration. The tank case has the larger tank without degeneration, so that the two parts of the fix can be told apart.

Every element other than M3 is ideal. The bias is a diode-connected replica of M3, with the same degeneration, fed by an ideal 250 uA source. Ideal unity-gain buffers copy its voltage to node x, which is thereby an AC ground, and to the DC level of the gate. M3 therefore sits at the same bias as in the block, where its gate is fed from node x. The gate is driven by an ideal voltage source with two tones at 2.435 and 2.445 GHz. Only the typical corner was run, with mos_tt at 27 C and vdd of 1.2 V. No kit capacitor is used.

## Method

The deck `doc/studies/oip3_budget.sp` made every figure below. Its first line gives the command that runs it, and it runs in 41 s on one thread. Each case is simulated at three levels of -30, -25 and -20 dBm per tone, where the level is the power that the tone's gate voltage would deliver into 50 ohm. The twelve copies run in one transient with a maximum step of 2 ps. The window is one common period of 200 ns after 20 ns of settling, taken on a linear 2 ps grid. A discrete Fourier transform with a rectangular window reads the tones and the IM3 products at 2.425 and 2.455 GHz, all of which fall on bins of that window. The deck stops with an error if the transient ends early.

At each level the OIP3 is the lesser fundamental plus half its distance to the greater IM3 product. The deck prints the slopes of both against the input level between adjacent levels, and the table gives the least OIP3 of the three levels. The gain is 20 log |v(rfout)/v(gate)| at 2.44 GHz from an ac run, which is the power gain when the gate level is stated as power into 50 ohm as above. It is negative because the stage is driven by a voltage and loaded by 50 ohm. In the LNA the first stage gives the gain ahead of the M3 gate.

The same deck, with the step at 1 ps, moved no OIP3 by more than 0.001 dB. A DC sweep of a lone M3 at the same bias gives gm of 2.32 mS and a third derivative of the drain current of 8.29 mA/V³. With the drain at AC ground they predict a gate-referred IIP3 of 13.5 dBm. The plan case in the transient gives 11.3 dBm, its OIP3 minus its gain. The lone M3 differs from the plan case in its drain load and in being a DC figure, so the gap of 2.2 dB is what the swing across the tank and the device charges add.

## Results

| Case | Node x | Gain | IM3 slopes | OIP3 at rfout | LNA IIP3 at most, S21 10 dB | LNA IIP3 at most, S21 12.5 dB |
|---|---|---|---|---|---|---|
| plan | 0.605 V | -10.8 dB | 3.04, 3.12 | 0.5 dBm | -9.5 dBm | -12.0 dBm |
| tank | 0.605 V | -9.4 dB | 3.05, 3.15 | -1.7 dBm | -11.7 dBm | -14.2 dBm |
| fix | 0.580 V | -11.0 dB | 3.02, 3.05 | -3.4 dBm | -13.4 dBm | -15.9 dBm |
| fix, 200 ohm | 0.555 V | -12.4 dB | 3.01, 3.04 | -4.0 dBm | -14.0 dBm | -16.5 dBm |

The fundamental rises between 0.994 and 0.999 dB per dB in every case, and the OIP3 of the three levels lie within 0.6 dB of each other. The gain peaks between 2.4407 and 2.4462 GHz.

The third derivative of M3's current changes sign at 355 uA in the DC sweep. At 250 uA M3 sits below that point, where its third-order term is already small. In this region both the larger tank and the degeneration lower the OIP3 at rfout.

## Conclusion

The case does not hold at the typical corner. M3 alone reaches an OIP3 at rfout 12.5 dB above the -12 dBm that the plan's budget gives the second stage. The second stage then allows an LNA IIP3 between 8 and 10.5 dB above the -20 dBm row for S21 from 10 to 12.5 dB. The proposed budget row, OIP3 at rfout of at least S21 minus 20 dBm, is met by the plan's stage with about 8 dB to spare at S21 of 12.5 dB.

The proposed fix is not needed for this budget and works against it. Each part lowers the OIP3 at rfout, and resistive degeneration also takes 25 mV per 100 ohm from node x, which is headroom that M1 and M2 need.

The -12 dBm figure is consistent with the whole block instead. The run in "Design review of the LNA plan", R9, gave an IIP3 of -38.5 dBm at S21 of 24.5 to 28 dB, which is a block OIP3 of -14 to -10.5 dBm. This study can't say what limited that run, since M1, the cascode and the drive of the M3 gate from the M2 drain are not modelled here. The margin at the other corners is open too, since the current and threshold of M3 move with respect to the point where its third-order term changes sign. The ip3 bench on the whole schematic at all five corners settles both.
