# A Metal3 slab 10.005 um wide and a neighbour 0.2 um wide, 0.595 um apart over 10.005 um, each just past M3.f.
code = 1
shapes = [
  { layer = "Metal3", box = [0.0, 0.0, 20.0, 10.005] },
  { layer = "Metal3", box = [2.0, 10.6, 12.005, 10.8] },
]

[report]
metal3_wide_lines = "1"
metal3_violations = "1"
metal3_worst_rule = "M3.f"
metal3_worst_space_um = "0.595"
metal3_worst_limit_um = "0.600"
metal3_worst_width_um = "10.005"
metal3_worst_run_um = "10.005"
metal3_worst_x_um = "7.0025"
metal3_worst_y_um = "10.3025"
verdict = "fail"
failing = "metal3"
