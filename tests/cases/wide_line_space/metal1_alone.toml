# A Metal1 line 0.305 um wide with nothing beside it.
code = 0
shapes = [
  { layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305] },
]

[report]
metal1_wide_lines = "1"
metal1_violations = "0"
metal1_worst_space_um = "none within 1.200 um"
verdict = "pass"
