# A cell without shapes.
[expect]
n_plus_areas = "0"
ties = "0"
verdict = "pass"
note = "empty cell, nothing to measure"
