* inductor2, the stated Pi model of the kit's spiral, written by grelna inductor-model (grelna/spiral.py).
* Do not edit; doc/spiral_model.md gives the equations and constants.
* The resistors follow the temperature through their tc1 and tc2, and the resistor corner through
* rsh_rsil of the kit's cornerRES section, which must be loaded.
.subckt inductor2 p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 freq=2.44g

* geometry as the PCell draws it
.param ind_w = {floor(w * 1e6 / 2 / 0.005 + 1e-6) * 0.005 * 2}
.param ind_s = {floor(s * 1e6 / 0.005 + 1e-6) * 0.005}
.param ind_d = {floor(d * 1e6 / 2 / 0.005 + 1e-6) * 0.005 * 2}
.param ind_pitch = {ind_w + ind_s + 0.01}
.param ind_cross = {floor((ind_w / sqrt(2) + ind_s / 2) / 0.005 + 1e-6) * 0.005}
.param ind_via = {ind_cross + floor(ind_s * 0.4143 / 0.005 + 1e-6) * 0.005 + 0.02}
.param ind_diagonal = {(sqrt(2) - 1) * (ind_w + ind_s)}
.param ind_perimeters = {3.31370849898 * (nr_r * (ind_d + ind_w) + ind_pitch * nr_r * (nr_r - 1))}
.param ind_start = {nr_r <= 2 ? ind_s / 2 : ind_via + ind_s + ind_w}
.param ind_top = {ind_perimeters - 2 * ind_start - 2 * (nr_r - 1) * ind_via - 2 * nr_r * ind_via + (nr_r - 1) * (2 * ind_via + ind_diagonal) + 2 * ind_via + (nr_r == 1 ? 62.0 : 0)}
.param ind_lower = {nr_r == 1 ? 0 : 2 * (nr_r * ind_w + (nr_r - 1) * ind_s + 31.0) + (nr_r - 1) * (2 * (ind_via + ind_w) + ind_diagonal)}
.param ind_vias = {pow(max(1, floor((ind_w + 0.06) / 1.96)), 2)}
.param ind_arrays = {nr_r == 1 ? 0 : 2 * nr_r}
.param ind_outer = {ind_d + 2 * (nr_r - 1) * ind_pitch + 2 * ind_w}

* inductance by the current-sheet expression for an octagon
.param ind_average = {(ind_d + ind_outer) / 2 * 1e-6}
.param ind_fill = {(ind_outer - ind_d) / (ind_outer + ind_d)}
.param ind_l = {1.25663706144e-06 * nr_r * nr_r * ind_average * 1.07 / 2 * (ln(2.29 / ind_fill) + 0.0 * ind_fill + 0.19 * ind_fill * ind_fill)}

* sheet resistance at the corner, the skin effect at freq, and the series resistance at each temperature
* that the written resistor holds exactly
.param ind_via_ohm = {rsh_rsil > 7.49 ? 2.2 : (rsh_rsil < 6.51 ? 0.5 : 1.1)}
.param ind_rsh_tm2_cold = {(rsh_rsil > 7.49 ? 0.0145 : (rsh_rsil < 6.51 ? 0.0075 : 0.011)) * (1 + 0.0038 * (-20 - 27))}
.param ind_ratio_tm2_cold = {3e-06 / sqrt(2 * ind_rsh_tm2_cold * 3e-06 / (freq * 7.89568352087e-06))}
.param ind_skin_tm2_cold = {ind_ratio_tm2_cold / (1 - exp(-ind_ratio_tm2_cold))}
.param ind_rsh_tm1_cold = {(rsh_rsil > 7.49 ? 0.021 : (rsh_rsil < 6.51 ? 0.015 : 0.018)) * (1 + 0.0037 * (-20 - 27))}
.param ind_ratio_tm1_cold = {2e-06 / sqrt(2 * ind_rsh_tm1_cold * 2e-06 / (freq * 7.89568352087e-06))}
.param ind_skin_tm1_cold = {ind_ratio_tm1_cold / (1 - exp(-ind_ratio_tm1_cold))}
.param ind_rs_cold = {ind_rsh_tm2_cold * ind_top / ind_w * ind_skin_tm2_cold + ind_rsh_tm1_cold * ind_lower / ind_w * ind_skin_tm1_cold + ind_arrays * ind_via_ohm / ind_vias}
.param ind_rsh_tm2_room = {(rsh_rsil > 7.49 ? 0.0145 : (rsh_rsil < 6.51 ? 0.0075 : 0.011)) * (1 + 0.0038 * (27 - 27))}
.param ind_ratio_tm2_room = {3e-06 / sqrt(2 * ind_rsh_tm2_room * 3e-06 / (freq * 7.89568352087e-06))}
.param ind_skin_tm2_room = {ind_ratio_tm2_room / (1 - exp(-ind_ratio_tm2_room))}
.param ind_rsh_tm1_room = {(rsh_rsil > 7.49 ? 0.021 : (rsh_rsil < 6.51 ? 0.015 : 0.018)) * (1 + 0.0037 * (27 - 27))}
.param ind_ratio_tm1_room = {2e-06 / sqrt(2 * ind_rsh_tm1_room * 2e-06 / (freq * 7.89568352087e-06))}
.param ind_skin_tm1_room = {ind_ratio_tm1_room / (1 - exp(-ind_ratio_tm1_room))}
.param ind_rs_room = {ind_rsh_tm2_room * ind_top / ind_w * ind_skin_tm2_room + ind_rsh_tm1_room * ind_lower / ind_w * ind_skin_tm1_room + ind_arrays * ind_via_ohm / ind_vias}
.param ind_rsh_tm2_hot = {(rsh_rsil > 7.49 ? 0.0145 : (rsh_rsil < 6.51 ? 0.0075 : 0.011)) * (1 + 0.0038 * (85 - 27))}
.param ind_ratio_tm2_hot = {3e-06 / sqrt(2 * ind_rsh_tm2_hot * 3e-06 / (freq * 7.89568352087e-06))}
.param ind_skin_tm2_hot = {ind_ratio_tm2_hot / (1 - exp(-ind_ratio_tm2_hot))}
.param ind_rsh_tm1_hot = {(rsh_rsil > 7.49 ? 0.021 : (rsh_rsil < 6.51 ? 0.015 : 0.018)) * (1 + 0.0037 * (85 - 27))}
.param ind_ratio_tm1_hot = {2e-06 / sqrt(2 * ind_rsh_tm1_hot * 2e-06 / (freq * 7.89568352087e-06))}
.param ind_skin_tm1_hot = {ind_ratio_tm1_hot / (1 - exp(-ind_ratio_tm1_hot))}
.param ind_rs_hot = {ind_rsh_tm2_hot * ind_top / ind_w * ind_skin_tm2_hot + ind_rsh_tm1_hot * ind_lower / ind_w * ind_skin_tm1_hot + ind_arrays * ind_via_ohm / ind_vias}

* oxide under both metals, and the substrate as a disc on a uniform half-space, split between the sides,
* its resistivity rising as T to the 2.2 from 27 C
.param ind_cox = {3.630217003e-11 * ind_w * 1e-6 * (ind_top * 1e-6 / 1.123e-05 + ind_lower * 1e-6 / 6.43e-06)}
.param ind_rsub_cold = {0.343761384 / (4 * sqrt(0.26369654379 * ind_outer * ind_outer * 1e-12))}
.param ind_rsub_room = {0.5 / (4 * sqrt(0.26369654379 * ind_outer * ind_outer * 1e-12))}
.param ind_rsub_hot = {0.7375110667 / (4 * sqrt(0.26369654379 * ind_outer * ind_outer * 1e-12))}
.param ind_csub = {4 * sqrt(0.26369654379 * ind_outer * ind_outer * 1e-12) * 1.05364835e-10}

* A resistance written with temper turns into a noiseless behavioural resistor in ngspice, so each resistor
* is written at 27 C with the tc1 and tc2 that give it exactly at the other two temperatures.
.param ind_rs_tc2 = {((ind_rs_cold / ind_rs_room - 1) / (-47) - (ind_rs_hot / ind_rs_room - 1) / 58) / (-47 - 58)}
.param ind_rs_tc1 = {(ind_rs_cold / ind_rs_room - 1) / (-47) - ind_rs_tc2 * (-47)}
.param ind_rsub_tc2 = {((ind_rsub_cold / ind_rsub_room - 1) / (-47) - (ind_rsub_hot / ind_rsub_room - 1) / 58) / (-47 - 58)}
.param ind_rsub_tc1 = {(ind_rsub_cold / ind_rsub_room - 1) / (-47) - ind_rsub_tc2 * (-47)}

lseries p inner {ind_l}
rseries inner m {ind_rs_room} tc1={ind_rs_tc1} tc2={ind_rs_tc2}
coxide1 p branch1 {ind_cox / 2}
rsubstrate1 branch1 sub {2 * ind_rsub_room} tc1={ind_rsub_tc1} tc2={ind_rsub_tc2}
csubstrate1 branch1 sub {ind_csub / 2}
coxide2 m branch2 {ind_cox / 2}
rsubstrate2 branch2 sub {2 * ind_rsub_room} tc1={ind_rsub_tc1} tc2={ind_rsub_tc2}
csubstrate2 branch2 sub {ind_csub / 2}
.ends inductor2
