# The lines of topmetal2_turns_in_ind.toml without IND. The kit's deck, run on this layout in flat and deep
# mode, reports no TM2.bR here.
code = 1
shapes = [
  { layer = "TopMetal2", box = [0.0, 0.0, 100.0, 10.0] },
  { layer = "TopMetal2", box = [0.0, 12.1, 100.0, 22.1] },
]

[report]
topmetal2_wide_lines = "2"
topmetal2_violations = "1"
topmetal2_worst_rule = "TM2.bR"
topmetal2_worst_space_um = "2.100"
topmetal2_worst_limit_um = "5.000"
topmetal2_worst_width_um = "10.000"
topmetal2_worst_run_um = "100.000"
topmetal2_worst_x_um = "50.0000"
topmetal2_worst_y_um = "11.0500"
verdict = "fail"
failing = "topmetal2"
