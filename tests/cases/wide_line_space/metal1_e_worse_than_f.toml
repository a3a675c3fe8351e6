# An M1.e violation 0.18 um apart, 0.04 um under its limit, and an M1.f violation 0.59 um apart, 0.01 um under
# its limit, so the M1.e one is the worse.
code = 1
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305] },
  { layer = "Metal1", box = [1.0, 0.485, 2.005, 0.645] },
  { layer = "Metal1", box = [5.0, 0.0, 25.0, 10.005] },
  { layer = "Metal1", box = [7.0, 10.595, 17.005, 10.755] },
]

[report]
metal1_wide_lines = "2"
metal1_violations = "2"
metal1_worst_rule = "M1.e"
metal1_worst_space_um = "0.180"
metal1_worst_limit_um = "0.220"
metal1_worst_width_um = "0.305"
metal1_worst_run_um = "1.005"
metal1_worst_x_um = "1.5025"
metal1_worst_y_um = "0.3950"
verdict = "fail"
failing = "metal1"
