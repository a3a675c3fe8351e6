Design review
=============

This table follows the findings R1 to R11 of "Design review of the LNA plan", the cases S1 to S3 of its second review, the cases T1 to T5 of its third review, the cases U1 to U4 and V1 to V3 of its fourth review and the cases W1, W2 and X1 to X5 of its fifth review. Each row names the test or run that shows the case mended and the step of the plan's order of work (grelna architecture, "Order of work") that brings it. A row is closed only when its test or run has passed in CI or in a recorded run.

A case is critical where the block can't work or no row of the specification could be judged, major where a row fails or reads wrong at some corner or in some mode, and minor where only the order or size of the work is affected.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 24 6 12

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Step
     - Status
   * - R1
     - With Lg on chip the pad capacitance sits at rfin, so M1 needs about 68 nH and S11 reaches only -3.5 to -7.6 dB.
     - critical
     - A gate-source capacitor Cex sets the input Q, which brings Lg to between 5 and 27 nH, and the ``stage`` module adds the on-chip form.
     - The ``stage`` input impedance against an ngspice ``.ac`` of the pad, Cin, Lg, Cex and M1 network with resonance within 2 %, and the schematic-level sp bench at tt with s11_max_db at most -10 dB.
     - 4 and 8
     - closed, the equation part by ``test_ngspice_network_resonates_where_the_equations_do`` and the run of ``doc/figures/input_network.py`` at ab0b6ba (resonance within 0.04 % at tt and ss_hot), the sp bench part by ``signoff run`` in CI, where s11/schematic holds at all five corners (worst -12.7 dB at ss_hot, ``doc/figures/block.py`` at b492a40)
   * - R2
     - A 50 ohm port at rfin pulls a 0.5 V gate down to 2.5 mV, so M1 is off in every RF bench.
     - critical
     - The DC block Cin in series between the rfin pad and Lg, with its bottom plate counted in the pad capacitance.
     - The dc bench gives the same idd and M1 gate voltage, within 1 %, with the ports attached and open.
     - 10
     - closed by ``test_ports_leave_the_supply_and_the_input_gate_as_they_are_open`` in CI, where both agree to every printed digit at tt (``doc/figures/dc_ip3.py`` at 5da8c29), and ``test_port_at_the_gate_without_cin_pulls_it_down`` shows the gate below 50 mV with Cin shorted
   * - R3
     - KPEX held 0.99 fF against Magic's 10.46 fF on one spiral, so the extracted netlist can't be built and no row is judged after extraction.
     - critical
     - The extraction writes each spiral's oxide and substrate branches as explicit elements, and the spiral instance keeps only its series branch. The spiral cells of step 6 draw the kit's PCell with its NoRCX marker, which is what makes KPEX skip each spiral.
     - ``signoff run signoff/lna.toml --only pex,spec`` passes pex with no pending row for the spiral cells and ``lna``, and a unit test holds the Y parameters of the two spiral forms within 1 % from 0.1 to 10 GHz.
     - 14
     - open, rows ``lna:pex:spiral_*`` and ``plan:code:extraction``
   * - R4
     - Every row is judged at nominal trim, so a 300 uA stack at tt draws 406 to 442 uA at ff_cold and falls to about 230 uA at ss_hot.
     - major
     - An rppd reference, a replica scaled from the M1 and M2 stack, at most 295 uA in all at tt, and NF, S21 and IIP3 sized at the ss_hot current.
     - ``signoff sim signoff/lna.toml dc --schematic --corner ff_cold`` with the real reference and DAC gives idd_ua of at most 400, and sp and noise at ss_hot meet their rows.
     - 12 and 15
     - open
   * - R5
     - ngspice heats the 50 ohm source to the circuit temperature, so a matched 3 dB pad reads 3.00 dB at 85 C against a standard 3.49 dB.
     - major
     - The noise bench holds the source at 290 K with ``dtemp`` and normalises to 4kT0R. A ``dtemp`` written as an expression of ``temper`` makes the resistor noiseless in ngspice, so the deck sets it after the operating point from the circuit temperature.
     - The noise bench on a 3 dB pad gives 3.49 dB at 85 C and 2.72 dB at -20 C, and a reading of 3.00 dB at 85 C fails the test.
     - 9
     - closed by ``test_noise_bench_on_a_3_db_pad_gives_the_standard_figure`` (3.4939 and 2.7261 dB) and ``test_pad_read_with_the_source_at_the_circuit_temperature_fails``, where ngspice's ``.sp`` reads 3.01 dB
   * - R6
     - Until ``rst_n`` is driven low each latch powers up as mismatch picks, and pd at 0 with trim at 1111 draws 15/8 of the nominal current, near 765 uA at ff_cold.
     - major
     - ``rst_n`` held low while vdd ramps, as the datasheet states, and a pd latch drawn skewed so that it powers up set.
     - The ramp bench at ss_hot and ff_cold over 10 mismatch seeds gives the power-down current 10 us after the ramp, and a pd step from 1 to 0 brings idd to its nominal value.
     - 16
     - open
   * - R7
     - Halving Ls left S11 at -18.1 dB and halving M1 moved NF by 0.2 to 1.3 dB, and the plan added these faults only with the finished layout.
     - minor
     - The two faults come with the schematic-level sp and noise benches, and a fault that isn't caught stays in as a listed miss, since a design is never weakened to catch a fault.
     - ``signoff run --only spec,faults`` on the sized schematic at all corners, where each fault turns its row from passing to failing or stands as a pending row with its figures.
     - 9
     - open; both faults are planted and neither is caught (``doc/block.md``, "Faults"). The hand estimate for ls_halved, a real part of 37.0 ohm and S11 near -13.5 dB at f0 at tt, agrees with the run, whose worst S11 over the corners is -12.38 dB. input_width_halved halves the stack current through the replica and S21 falls to 1.31 dB at ss_hot, but s21 and nf already miss at ss_hot without it. Rows ``lna:faults:ls_halved`` and ``lna:faults:input_width_halved``
   * - R8
     - The optimiser came before the output divider and the bias, so a tank of about 1.5 kohm sees 50 ohm and idd fails once the bias branches are added.
     - major
     - The divider and a stand-in bias come with the schematic-level benches, and the optimiser runs the bench templates that signoff runs.
     - The last optimiser trial and ``signoff sim ... --schematic`` on the written design agree on every spec figure.
     - 8 and 12
     - closed by the recorded run of ``doc/figures/optimise.py`` at 9899f49 on the design that ``grelna optimise --trials 20 --seed 1 --jobs 2 --write`` wrote into a copy, where the worst figure of every binding row and budget agrees with ``signoff sim ... --schematic`` at its corner to the digits that signoff prints (``doc/optimiser.md``, "Cross-check against signoff")
   * - R9
     - With both tanks tuned for peak gain, S21 was 24.5 to 28 dB and IIP3 was -38.5 dBm.
     - major
     - A gain-setting rppd Rd1 across Ld1 aims S21 at 12 to 13 dB at tt, and the optimiser holds IIP3 at ff_cold and fs_cold and the S21 floor at ss_hot and sf_hot.
     - The ip3 and sp benches at all five corners on the sized schematic meet both rows.
     - 10 and 12
     - open; on the first sizing IIP3 reads -21.7 dBm at tt and -24.74 dBm at ff_cold, and meets its row only at ss_hot (``doc/block.md``, "ip3 bench"), rows ``lna:spec:iip3/schematic`` and ``lna:spec:s21/schematic``
   * - R10
     - With M3's gate at its tt bias, node x fell to 0.16 V at ss_hot and 0.09 V at fs_cold and rose to about 1.1 V at sf_hot.
     - major
     - M3's gate is fed from node x, so that M3 is diode-connected at DC and M1 and M2 keep about 0.11 V of margin at ss_hot and 1.14 V.
     - The dc bench prints node x and each stack device's margin above saturation at all five corners, and a test holds each margin at 50 mV or more.
     - 10
     - open; with the constant-gm reference node x lies between 0.485 and 0.738 V over the ten corners, and ``test_stack_devices_keep_50_mv_above_saturation`` holds at eight corners and lists ss_hot and ss_hot_rlow as misses, where M2 keeps 22 mV and lies 10 mV into triode (``doc/block.md``, "dc bench")
   * - R11
     - Several planned steps were far larger than one issue, such as the spiral step with about eight deliverables.
     - minor
     - The order of work was split into single-deliverable steps, and each issue lists its runs timed on 2 cores.
     - Each issue's closing note gives the measured times of its runs with ``taskset -c 0,1``.
     - every step
     - open
   * - S1
     - A second-stage OIP3 near -12 dBm would hold IIP3 near -24.5 dBm at S21 of 12.5 dB.
     - major
     - The case does not hold at tt, where M3 alone gives +0.5 dBm at rfout in the study "OIP3 budget of the second stage", so the tank and degeneration are not changed, and the bound OIP3 at rfout of at least S21 minus 20 dBm at every corner stands as a rule of the second stage.
     - The ip3 bench on the whole schematic at all five corners.
     - 10
     - open; the ip3 bench on the whole schematic gives OIP3 at rfout between -9.75 and -8.43 dBm over the corners, which misses the bound by 1.3 to 4.6 dB at tt, ff_cold, sf_hot and fs_cold (``doc/block.md``, "ip3 bench"), row ``plan:cell:second_stage:oip3_budget``
   * - S2
     - A coupling factor of 0.02 between Lg and Ld2 moves the input impedance by about 27 ohm, and no netlist holds it.
     - major
     - The own extraction writes the mutual inductance of every pair of placed spirals, and the placement sets their spacing.
     - A test of the computed coupling against a second calculation, and sp at every corner with the coupling in.
     - 11 and 14
     - open for the extracted netlist, row ``plan:code:extraction:coupling``. The floorplan's couplings are in every schematic bench and their computation is held against Maxwell's formula within 0.013 % (``doc/block.md``, "Couplings of the spirals")
   * - S3
     - Spiral resistance held at 27 C makes a hot corner pass with about 1.3 dB more S21 than the block gives.
     - major
     - The stated model follows the metal's temperature coefficient and the corner's sheet resistance.
     - A test of the model's series resistance at 85 C and at ``wcs`` against a hand calculation, ``test_series_resistance_at_85_c_and_wcs_matches_a_hand_calculation``, and the written subcircuit at 85 C and ``res_wcs`` against the Python model, ``test_written_model_gives_back_its_own_elements``. From step 6 the input network takes Rlg and Rls from the model of the spiral cells at the corner, and the search judges Q at ss_hot.
     - 5 and 6
     - closed
   * - T1
     - With the extraction after the optimiser, the block is sized without the spirals' coupling, and a coupling factor of 0.02 between Lg and Ld2 moves Zin by about 27 ohm, so that S11 reads -8.6 dB and the loop from output to input can break K.
     - critical
     - A floorplan of the spirals in the design file, with their mutual inductances computed by the code that the extraction will use and written into every bench before the optimiser runs.
     - sp at every corner with the coupling in, and a test of the computed mutual inductance against a second calculation.
     - 11
     - closed for the schematic benches by ``signoff run`` in CI at commit 0ac3e3a, where every bench carries the floorplan's couplings and s11/schematic and k/schematic hold at all ten corners (worst -10.53 dB and 7.40), and by ``test_coaxial_polygons_match_maxwell`` and ``test_equal_parallel_filaments_match_closed_form``. The couplings of the placed layout wait for the own extraction, row ``plan:code:extraction:coupling``
   * - T2
     - An extracted spiral shunt of one capacitor and one resistor can't hold a substrate of resistance and capacitance in parallel within 1 % from 0.1 to 10 GHz.
     - major
     - The extraction writes Cox, Rsub and Csub at each port. The stated model holds the same three elements since step 6.
     - The 1 % test of all four Y entries of the schematic and extracted forms from 0.1 to 10 GHz at every corner. The schematic form alone against the Python model is ``test_written_model_matches_the_python_model_from_0_1_to_10_ghz``.
     - 14
     - open, row ``plan:code:extraction``
   * - T3
     - A stand-in bias of Rref straight into MB leaves out about 20 uA of reference and DAC current at tt and 25 uA at ff_cold, so the optimiser settles where the real block draws about 425 uA.
     - major
     - The stand-in carries the budgeted reference and DAC current in a real branch that follows Rref, and the optimiser's current is bound by the budget table.
     - The dc bench at ff_cold with the stand-in, and again with the DAC at transistor level.
     - 8, 10 and 15
     - open; the constant-gm reference now draws its own branches beside the stack, 35.3 uA at ff_cold and at most 16.2 % of the stack at any corner (``doc/figures/dc_ip3.py`` at e2b7ebd), and the run with the DAC at transistor level waits for step 15
   * - T4
     - The search sat on a self-resonance floor that rested on the substrate's capacitance, which nothing checks, and a 6 GHz floor costs Lg most of its Q.
     - major
     - The floor is judged with port 2 grounded and the substrate shorted, so it rests on the oxide capacitance, which is compared with Magic's. It is 5 GHz by default, and the optimiser takes each spiral's geometry as a variable with K judged on the full network.
     - ``test_self_resonance_just_above_and_just_below_the_floor``, ``test_self_resonance_matches_a_hand_calculation_from_l_and_cox`` and ``test_spiral_command_gives_15_nh_in_ngspice_above_the_floor``, with the trade of Q against the floor for Lg in the spiral document.
     - 6
     - closed
   * - T5
     - The substrate's resistivity was held at its 27 C value, so the cold corners read about 22 % less substrate loss than the real spiral.
     - minor
     - The resistivity, and with it the relaxation time, follows T to the 2.2, the temperature law of the hole mobility.
     - ``test_substrate_resistance_follows_the_mobility_law`` against a hand calculation at -20 and 85 C, and ``test_written_model_matches_the_python_model_from_0_1_to_10_ghz`` for the written subcircuit at both temperatures.
     - 6
     - closed
   * - U1
     - S21 must stay at least 10 dB and, with OIP3 at rfout near -9 dBm, at most about 11 dB for IIP3 to reach -20 dBm, but the Rref reference spreads S21 over 7.9 dB, so no sizing at one corner holds both rows.
     - critical
     - A constant-gm reference in rppd, so that the gm of M1 follows 1/Rs, and the S21 spread budget of 3 dB held by the optimiser.
     - Both references at every corner in one table, and the spread budget held by the optimiser.
     - 12 to 14
     - open; the reference is built and ``doc/figures/reference.py`` at ab57b8c gives both at the ten corners on the same block. The spread is 9.49 dB with the constant-gm reference and 8.51 dB with Rref, since the first stage's gain follows the passives and the temperature of its spirals, which no reference holds (``doc/block.md``, "Constant-gm reference"). Four attempts of ``grelna optimise`` in step 14 found no point below 6.18 dB in 259 completed trials, and the written point spreads over 10.12 dB (``doc/block.md``, "Sizing")
   * - U2
     - Most third-order products come from node x and the other low-frequency nodes at the 10 MHz tone spacing, which no budget named.
     - major
     - The impedance of node x, the M1 gate, the cascode gate and the M3 gate at the tone spacing is a budget, and Cx and the cascode bypass are optimiser variables.
     - The ip3 bench with each node held by an ideal 1 uF in a copy of the cells, at tt and ff_cold.
     - 14
     - open; MCX, 200 pF of thin-oxide gate from node x to vdd, lifts IIP3 at tt from -23.47 to -15.45 dBm, and with it in, holding M3's gate lowers the products by 13.0 to 19.5 dB at tt, holding node x by 8.3 to 9.9 dB and the cascode gate or M1's gate by at most 0.33 dB (``doc/figures/ip3_nodes.py`` at 73ca2f5). IIP3 still misses at the three hot corners with fast passives
   * - U3
     - M2's margin above saturation was 16 mV at ss_hot with Rref and 3 mV with the reviewer's beta multiplier, because node x falls with M3's source-gate voltage at 1.14 V.
     - major
     - The 50 mV margin of M1, M2 and M3 is a constraint of the optimiser at every corner, and M3's width a variable.
     - The dc bench's margins at every corner after the sizing.
     - 14
     - open; at the written point of step 14 M2 keeps 22 mV at ss_hot and lies 10 mV into triode at ss_hot_rlow, listed misses of ``test_stack_devices_keep_50_mv_above_saturation``. The optimiser's best points left M1 or M2 deeper in triode (``doc/block.md``, "Sizing")
   * - U4
     - The budget sized NF, S21 and IIP3 at the ss_hot current, but IIP3 is worst at ff_cold, so a sizing at one corner moves the miss.
     - major
     - The optimiser's objective is the least margin over every row and every corner at once.
     - The optimiser's cross-check against ``signoff sim`` at one point.
     - 13
     - closed by the recorded run of ``doc/figures/optimise.py`` at 9899f49 on the design that ``grelna optimise --trials 20 --seed 1 --jobs 2 --write`` wrote into a copy, where the worst figure of every binding row and budget agrees with ``signoff sim ... --schematic`` at its corner to the digits that signoff prints (``doc/optimiser.md``, "Cross-check against signoff"). The sizing that meets the rows is step 14
   * - V1
     - With a constant-gm reference the current follows 1/Rs and rises with temperature, so the five corners, which pair hot with high resistance, no longer bound the block.
     - major
     - Five crossing corners in the limits file, so that signoff and the optimiser judge every row there.
     - Every bench at the ten corners in CI.
     - 11 and 12
     - closed by ``signoff run`` in CI, which judges every bench at the ten corners since the lock was copied at 0ac3e3a. With the constant-gm reference the supply current is greatest at ff_hot_low, 374.9 uA, and S21 least at ss_cold, 7.82 dB, both at crossings (``doc/figures/reference.py`` at ab57b8c)
   * - V2
     - A vdd ramp can't see a dead reference, since the PMOS diode's node rises with vdd and the block never ramps with the reference enabled.
     - major
     - The reference comes with its power-down switches, and the startup bench releases pd at steady vdd from the state that the switches force, with and without the start-up branch.
     - The startup bench at the ten corners and at slow and cold at 1.14 V, within 5 % of the operating point 500 ns after the release with the start-up, and at the power-down level without it.
     - 12
     - closed by ``test_supply_current_settles_after_release`` and ``test_reference_without_startup_stays_dead_after_release`` in CI, with the current within 2.1 % of the operating point with the start-up and at most 0.0069 uA without it (``doc/figures/reference.py`` at ab57b8c), and by signoff's fault ``startup_removed``
   * - V3
     - Ten mismatch seeds pass a pd latch whose skew fails on one die in twenty with a probability of 0.6.
     - minor
     - The ramp bench puts a dc offset of six sigma of the threshold mismatch in series with one gate of the pd latch, opposing its skew, and holds the power-down current at most 1 uA 10 us after the ramp.
     - The ramp bench at ss_hot, ff_cold and slow and cold at 1.14 V.
     - 18
     - open, row ``plan:cell:trim_reg``
   * - W1
     - The constant-gm reference spreads S21 over the ten corners from 7.49 to 17.61 dB, since its stack current falls to 162 uA at ss_cold and rises to 325 uA at the hot corners with fast passives.
     - critical
     - A temperature-flat reference, a PTAT and a CTAT current summed, whose stack current the budget bounds, replaces the constant-gm reference.
     - The held-current study at the ten corners, and both references beside it in one table.
     - 15 and 16
     - closed by runs A to I of ``doc/figures/held_current.py`` and the run of ``doc/figures/reference.py`` at ea526a9, where the flat reference spreads S21 from 10.07 to 17.44 dB and meets the S21 row at all ten corners (``doc/block.md``, "Flat reference"); that the reference leaves the envelope at six corners stays on row ``plan:code:netlists:flat_reference``
   * - W2
     - The S21 spread budget of 3 dB bound every one of 259 trials, so the search ranked no point by the rows.
     - major
     - The spread is printed and never a term of the objective, which is the least normalised margin over the binding rows and the saturation margins.
     - The optimiser's test of a point that wins on the spread and loses on a row, in both orders.
     - 17
     - open, row ``plan:code:optimiser:objective``
   * - X1
     - A budget of 5 % over temperature and supply and 1/R across the resistor corners admits its own failure, since IIP3 misses at ff_hot_low at 1/R and S21 at ss_cold 5 % lower.
     - major
     - The budget is an envelope narrowed until held-current runs at its upper and lower edges, each at all ten corners, meet every row and saturation margin.
     - The held-current study at the envelope's edges with every bench at the ten corners.
     - 15
     - closed by run I of ``doc/figures/held_current.py`` at 1a3726e, whose edges at 8.6 % either way of 13.96 uA meet every binding row and margin at the ten corners with M3 at 18 fingers, Rshift at 44 um and a cascode level that does not follow the resistor corner
   * - X2
     - A gate-source voltage over a resistor moves about 15 % with the NMOS corner at 85 C, so a sum that is half CTAT moves the stack about 7 % with the transistor corner.
     - major
     - The envelope bounds the transistor corner too, and each term is shown by a run that moves it alone.
     - The single-term runs in the reference's table.
     - 16
     - closed by the run of ``doc/figures/reference.py`` at ea526a9, whose transistor corner alone moves the replica by -8.3 to +7.9 % at 27 C and the second loop's current from 1.803 to 2.562 uA
   * - X3
     - With the CTAT loop dead, the PTAT half alone holds the M1 gate above the start-up's trip point, so the block runs at about half its stack.
     - major
     - Each self-biased loop has a start-up that senses its own branch before the sum, the startup bench judges each loop's current, and one planted fault per loop removes its start-up.
     - The startup bench with a fault per loop at the eleven cases, and at codes 0001, 1000 and 1111 once the DAC exists.
     - 16 and 20
     - open, the codes by row ``plan:cell:dac``; the eleven cases closed by ``tests/test_startup.py``, where each loop settles within 0.32 % and signoff catches ``ptat_startup_removed`` and ``ctat_startup_removed`` (run at ea526a9)
   * - X4
     - Each trial judged IIP3 only at the two corners of highest S21, but IIP3 is worst at ss_hot_rlow, and the determinant's margin caps every trial's least margin near 0.33.
     - major
     - Every trial runs ip3 at all ten corners, and the determinant is a constraint that fails a trial past its limit, not a term.
     - The optimiser's tests of both, and a trial's ip3 corners in its report.
     - 17
     - open, row ``plan:code:optimiser:objective``
   * - X5
     - MP1 lies 25 mV into triode at ss_hot_rlow and feeds the replica 7.5 % short, and with a flat current its node climbs toward a 1.14 V supply at ss_cold.
     - major
     - The dc bench prints, and the sizing holds at 50 mV, the saturation margin of the reference's mirrors, its output mirror and every DAC branch at codes 1000 and 1111.
     - The dc bench's margins at the ten corners, and the held-current table beside the real reference's.
     - 16, 17 and 20
     - open, row ``plan:code:netlists:flat_reference``; the dc bench prints every margin, and the output mirror and MB2 miss at four corners
   * - rfmode
     - The kit's ``rfmode=1`` adds about 46 ohm of gate resistance to M1 against 2.5 ohm without it, and the benches had not settled which form of M1 they simulate (found while reviewing the first cell).
     - major
     - M1 is drawn with the plain nmos PCell and simulated at ``rfmode`` 0 in the schematic, the layout that LVS matches and the extracted netlist alike, since the RF form's gate network belongs to the rfnmos PCell. The benches at ``rfmode=1`` read NF 0.50 dB higher at tt and 0.57 dB at ss_hot, S11 -15.30 and -11.51 dB against -18.04 and -12.75 dB, and Gm 5.82 and 4.43 mS against 6.29 and 4.80 mS (``doc/design-notes.md``, "Input device model").
     - The runs of ``doc/figures/noise.py`` at 81496b3 under both forms.
     - 9
     - closed
   * - extracted
     - The extracted input pair misses S21, S11 and NF, and the schematic misses S21 and NF at fast transistors with wcs passives.
     - major
     - None yet, the pending reasons name each corner.
     - Runs outside the project.
     - 24 and 26
     - open
