# Metal1 lines 0.305 and 0.16 um wide, 0.215 um apart over 1 um, the run at the M1.e run, so the space is not
# measured.
code = 0
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305] },
  { layer = "Metal1", box = [1.0, 0.52, 2.0, 0.68] },
]

[report]
metal1_wide_lines = "1"
metal1_violations = "0"
metal1_worst_space_um = "none within 1.200 um"
verdict = "pass"
