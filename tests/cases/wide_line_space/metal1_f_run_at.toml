# A Metal1 slab 10.005 um wide and a neighbour 0.16 um wide, 0.595 um apart over 10 um, the run at the M1.f run,
# so only M1.e applies.
code = 0
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 20.0, 10.005] },
  { layer = "Metal1", box = [2.0, 10.6, 12.0, 10.76] },
]

[report]
metal1_wide_lines = "1"
metal1_violations = "0"
metal1_worst_rule = "M1.e"
metal1_worst_space_um = "0.595"
metal1_worst_limit_um = "0.220"
metal1_worst_width_um = "10.005"
metal1_worst_run_um = "10.000"
metal1_worst_x_um = "7.0000"
metal1_worst_y_um = "10.3025"
verdict = "pass"
