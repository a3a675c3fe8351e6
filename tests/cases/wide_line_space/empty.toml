# A cell without shapes.
code = 0
shapes = []

[report]
verdict = "pass, nothing to measure as the cell holds no metal"
