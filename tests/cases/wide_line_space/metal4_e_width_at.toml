# Metal4 lines 0.39 and 0.2 um wide, 0.235 um apart over 1.005 um, the width at the M4.e threshold, so the line
# is not wide.
code = 0
shapes = [
  { layer = "Metal4", box = [0.0, 0.0, 3.0, 0.39] },
  { layer = "Metal4", box = [1.0, 0.625, 2.005, 0.825] },
]

[report]
verdict = "pass"
note = "nothing to measure as no metal holds a wide line"
