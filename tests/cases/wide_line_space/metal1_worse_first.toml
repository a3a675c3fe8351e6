# Two M1.e violations, 0.2 um on the left and 0.21 um on the right, with the worse first and left in the file.
code = 1
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305] },
  { layer = "Metal1", box = [1.0, 0.505, 2.005, 0.665] },
  { layer = "Metal1", box = [5.0, 0.0, 8.0, 0.305] },
  { layer = "Metal1", box = [6.0, 0.515, 7.005, 0.675] },
]

[report]
metal1_wide_lines = "2"
metal1_violations = "2"
metal1_worst_rule = "M1.e"
metal1_worst_space_um = "0.200"
metal1_worst_limit_um = "0.220"
metal1_worst_width_um = "0.305"
metal1_worst_run_um = "1.005"
metal1_worst_x_um = "1.5025"
metal1_worst_y_um = "0.4050"
verdict = "fail"
failing = "metal1"
