# Metal3 lines 0.395 and 0.2 um wide, 0.24 um apart over 1.005 um, the space at the M3.e limit.
code = 0
shapes = [
  { layer = "Metal3", box = [0.0, 0.0, 3.0, 0.395] },
  { layer = "Metal3", box = [1.0, 0.635, 2.005, 0.835] },
]

[report]
metal3_wide_lines = "1"
metal3_violations = "0"
metal3_worst_rule = "M3.e"
metal3_worst_space_um = "0.240"
metal3_worst_limit_um = "0.240"
metal3_worst_width_um = "0.395"
metal3_worst_run_um = "1.005"
metal3_worst_x_um = "1.5025"
metal3_worst_y_um = "0.5150"
verdict = "pass"
