# TopMetal2 lines 5.005 and 2 um wide, 4.995 um apart over 50 um, the run at the TM2.bR run, so the space is not
# measured.
code = 0
shapes = [
  { layer = "TopMetal2", box = [0.0, 0.0, 60.0, 5.005] },
  { layer = "TopMetal2", box = [4.0, 10.0, 54.0, 12.0] },
]

[report]
topmetal2_wide_lines = "1"
topmetal2_violations = "0"
topmetal2_worst_space_um = "none within 10.000 um"
verdict = "pass"
