# Metal1 lines 0.305 and 0.16 um wide, 0.215 um apart over 1.005 um, each just past M1.e.
code = 1
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305] },
  { layer = "Metal1", box = [1.0, 0.52, 2.005, 0.68] },
]

[report]
metal1_wide_lines = "1"
metal1_violations = "1"
metal1_worst_rule = "M1.e"
metal1_worst_space_um = "0.215"
metal1_worst_limit_um = "0.220"
metal1_worst_width_um = "0.305"
metal1_worst_run_um = "1.005"
metal1_worst_x_um = "1.5025"
metal1_worst_y_um = "0.4125"
verdict = "fail"
failing = "metal1"
