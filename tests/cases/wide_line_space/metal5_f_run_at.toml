# A Metal5 slab 10.005 um wide and a neighbour 0.2 um wide, 0.595 um apart over 10 um, the run at the M5.f run,
# so only M5.e applies.
code = 0
shapes = [
  { layer = "Metal5", box = [0.0, 0.0, 20.0, 10.005] },
  { layer = "Metal5", box = [2.0, 10.6, 12.0, 10.8] },
]

[report]
metal5_wide_lines = "1"
metal5_violations = "0"
metal5_worst_rule = "M5.e"
metal5_worst_space_um = "0.595"
metal5_worst_limit_um = "0.240"
metal5_worst_width_um = "10.005"
metal5_worst_run_um = "10.000"
metal5_worst_x_um = "7.0000"
metal5_worst_y_um = "10.3025"
verdict = "pass"
