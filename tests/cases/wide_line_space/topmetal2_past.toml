# TopMetal2 lines 5.005 and 2 um wide, 4.995 um apart over 50.005 um, each just past TM2.bR.
code = 1
shapes = [
  { layer = "TopMetal2", box = [0.0, 0.0, 60.0, 5.005] },
  { layer = "TopMetal2", box = [4.0, 10.0, 54.005, 12.0] },
]

[report]
topmetal2_wide_lines = "1"
topmetal2_violations = "1"
topmetal2_worst_rule = "TM2.bR"
topmetal2_worst_space_um = "4.995"
topmetal2_worst_limit_um = "5.000"
topmetal2_worst_width_um = "5.005"
topmetal2_worst_run_um = "50.005"
topmetal2_worst_x_um = "29.0025"
topmetal2_worst_y_um = "7.5025"
verdict = "fail"
failing = "topmetal2"
