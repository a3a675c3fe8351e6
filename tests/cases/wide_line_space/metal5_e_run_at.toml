# Metal5 lines 0.395 and 0.2 um wide, 0.235 um apart over 1 um, the run at the M5.e run, so the space is not
# measured.
code = 0
shapes = [
  { layer = "Metal5", box = [0.0, 0.0, 3.0, 0.395] },
  { layer = "Metal5", box = [1.0, 0.63, 2.0, 0.83] },
]

[report]
metal5_wide_lines = "1"
metal5_violations = "0"
metal5_worst_space_um = "none within 1.200 um"
verdict = "pass"
