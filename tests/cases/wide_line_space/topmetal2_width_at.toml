# TopMetal2 lines 5 and 2 um wide, 4.995 um apart over 50.005 um, the width at the TM2.bR threshold, so the line
# is not wide.
code = 0
shapes = [
  { layer = "TopMetal2", box = [0.0, 0.0, 60.0, 5.0] },
  { layer = "TopMetal2", box = [4.0, 9.995, 54.005, 11.995] },
]

[report]
verdict = "pass"
note = "nothing to measure as no metal holds a wide line"
