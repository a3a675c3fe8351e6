# Two Metal2 spaces beside wide lines that hold M2.e, 0.35 um on the left and 0.3 um on the right, with the
# nearer second and right in the file.
code = 0
shapes = [
  { layer = "Metal2", box = [0.0, 0.0, 3.0, 0.395] },
  { layer = "Metal2", box = [1.0, 0.745, 2.005, 0.945] },
  { layer = "Metal2", box = [5.0, 0.0, 8.0, 0.395] },
  { layer = "Metal2", box = [6.0, 0.695, 7.005, 0.895] },
]

[report]
metal2_wide_lines = "2"
metal2_violations = "0"
metal2_worst_rule = "M2.e"
metal2_worst_space_um = "0.300"
metal2_worst_limit_um = "0.240"
metal2_worst_width_um = "0.395"
metal2_worst_run_um = "1.005"
metal2_worst_x_um = "6.5025"
metal2_worst_y_um = "0.5450"
verdict = "pass"
