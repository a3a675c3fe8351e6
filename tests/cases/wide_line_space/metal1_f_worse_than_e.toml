# An M1.e violation 0.18 um apart, 0.04 um under its limit, and an M1.f violation 0.55 um apart, 0.05 um under
# its limit, so the M1.f one is the worse.
code = 1
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305] },
  { layer = "Metal1", box = [1.0, 0.485, 2.005, 0.645] },
  { layer = "Metal1", box = [5.0, 0.0, 25.0, 10.005] },
  { layer = "Metal1", box = [7.0, 10.555, 17.005, 10.715] },
]

[report]
metal1_wide_lines = "2"
metal1_violations = "2"
metal1_worst_rule = "M1.f"
metal1_worst_space_um = "0.550"
metal1_worst_limit_um = "0.600"
metal1_worst_width_um = "10.005"
metal1_worst_run_um = "10.005"
metal1_worst_x_um = "12.0025"
metal1_worst_y_um = "10.2800"
verdict = "fail"
failing = "metal1"
