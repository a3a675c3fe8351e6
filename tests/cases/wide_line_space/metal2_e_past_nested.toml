# The lines of metal2_e_past.toml in a cell placed at (20, 10) um in the top cell top.
code = 1
parent = "top"
shapes = [
  { layer = "Metal2", box = [0.0, 0.0, 3.0, 0.395] },
  { layer = "Metal2", box = [1.0, 0.63, 2.005, 0.83] },
]

[report]
cell = "top"
metal2_wide_lines = "1"
metal2_violations = "1"
metal2_worst_rule = "M2.e"
metal2_worst_space_um = "0.235"
metal2_worst_limit_um = "0.240"
metal2_worst_width_um = "0.395"
metal2_worst_run_um = "1.005"
metal2_worst_x_um = "21.5025"
metal2_worst_y_um = "10.5125"
verdict = "fail"
failing = "metal2"
