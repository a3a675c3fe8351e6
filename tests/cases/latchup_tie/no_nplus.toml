# A tie and no N+ area.
[expect]
n_plus_areas = "0"
ties = "1"
verdict = "pass"
note = "no N+ area, nothing to measure"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]
