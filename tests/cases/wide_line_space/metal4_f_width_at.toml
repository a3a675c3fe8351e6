# A Metal4 slab 10 um wide and a neighbour 0.2 um wide, 0.595 um apart over 10.005 um, the width at the M4.f
# threshold, so only M4.e applies.
code = 0
shapes = [
  { layer = "Metal4", box = [0.0, 0.0, 20.0, 10.0] },
  { layer = "Metal4", box = [2.0, 10.595, 12.005, 10.795] },
]

[report]
metal4_wide_lines = "1"
metal4_violations = "0"
metal4_worst_rule = "M4.e"
metal4_worst_space_um = "0.595"
metal4_worst_limit_um = "0.240"
metal4_worst_width_um = "10.000"
metal4_worst_run_um = "10.005"
metal4_worst_x_um = "7.0025"
metal4_worst_y_um = "10.2975"
verdict = "pass"
