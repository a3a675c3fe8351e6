# A Metal1 slab 10.005 um wide and a neighbour 0.16 um wide, 0.595 um apart over 10.005 um, each just past M1.f.
code = 1
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 20.0, 10.005] },
  { layer = "Metal1", box = [2.0, 10.6, 12.005, 10.76] },
]

[report]
metal1_wide_lines = "1"
metal1_violations = "1"
metal1_worst_rule = "M1.f"
metal1_worst_space_um = "0.595"
metal1_worst_limit_um = "0.600"
metal1_worst_width_um = "10.005"
metal1_worst_run_um = "10.005"
metal1_worst_x_um = "7.0025"
metal1_worst_y_um = "10.3025"
verdict = "fail"
failing = "metal1"
