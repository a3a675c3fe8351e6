# Two Metal1 lines, both 0.305 um wide and so both wide for M1.e, 0.215 um apart over 3 um. The kit's deck, run
# on this layout in flat and deep mode, reports no M1.e here.
code = 1
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305] },
  { layer = "Metal1", box = [0.0, 0.52, 3.0, 0.825] },
]

[report]
metal1_wide_lines = "2"
metal1_violations = "1"
metal1_worst_rule = "M1.e"
metal1_worst_space_um = "0.215"
metal1_worst_limit_um = "0.220"
metal1_worst_width_um = "0.305"
metal1_worst_run_um = "3.000"
metal1_worst_x_um = "1.5000"
metal1_worst_y_um = "0.4125"
verdict = "fail"
failing = "metal1"
