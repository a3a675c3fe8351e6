# Two TopMetal2 lines 10 um wide and 100 um long, 2.1 um apart like the turns of a spiral, inside IND and so out
# of TM2.bR.
code = 0
shapes = [
  { layer = "TopMetal2", box = [0.0, 0.0, 100.0, 10.0] },
  { layer = "TopMetal2", box = [0.0, 12.1, 100.0, 22.1] },
  { layer = "IND", box = [-5.0, -5.0, 105.0, 27.1] },
]

[report]
topmetal2_wide_lines_in_ind = "2"
verdict = "pass"
note = "nothing to measure as no metal holds a wide line but TopMetal2 under IND"
