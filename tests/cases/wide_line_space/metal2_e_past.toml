# Metal2 lines 0.395 and 0.2 um wide, 0.235 um apart over 1.005 um, each just past M2.e.
code = 1
shapes = [
  { layer = "Metal2", box = [0.0, 0.0, 3.0, 0.395] },
  { layer = "Metal2", box = [1.0, 0.63, 2.005, 0.83] },
]

[report]
metal2_wide_lines = "1"
metal2_violations = "1"
metal2_worst_rule = "M2.e"
metal2_worst_space_um = "0.235"
metal2_worst_limit_um = "0.240"
metal2_worst_width_um = "0.395"
metal2_worst_run_um = "1.005"
metal2_worst_x_um = "1.5025"
metal2_worst_y_um = "0.5125"
verdict = "fail"
failing = "metal2"
