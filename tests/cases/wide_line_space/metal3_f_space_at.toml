# A Metal3 slab 10.005 um wide and a neighbour 0.2 um wide, 0.6 um apart over 10.005 um, the space at the M3.f
# limit.
code = 0
shapes = [
  { layer = "Metal3", box = [0.0, 0.0, 20.0, 10.005] },
  { layer = "Metal3", box = [2.0, 10.605, 12.005, 10.805] },
]

[report]
metal3_wide_lines = "1"
metal3_violations = "0"
metal3_worst_rule = "M3.f"
metal3_worst_space_um = "0.600"
metal3_worst_limit_um = "0.600"
metal3_worst_width_um = "10.005"
metal3_worst_run_um = "10.005"
metal3_worst_x_um = "7.0025"
metal3_worst_y_um = "10.3050"
verdict = "pass"
