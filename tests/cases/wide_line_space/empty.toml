# A cell without shapes.
code = 0
shapes = []

[report]
verdict = "pass"
note = "nothing to measure as the cell holds no metal"
