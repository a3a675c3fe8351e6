# Metal1 lines 0.3 and 0.16 um wide, 0.215 um apart over 1.005 um, the width at the M1.e threshold, so the line
# is not wide.
code = 0
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.3] },
  { layer = "Metal1", box = [1.0, 0.515, 2.005, 0.675] },
]

[report]
verdict = "pass"
note = "nothing to measure as no metal holds a wide line"
