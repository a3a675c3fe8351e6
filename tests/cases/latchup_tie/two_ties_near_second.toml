# The layout of two_ties_near_first.toml with the far tie drawn first.
[expect]
n_plus_areas = "1"
ties = "2"
worst_distance_um = "6.000"
worst_x_um = "1.000"
worst_y_um = "0.500"
verdict = "pass"

[[tie]]
box = [13.0, 0.0, 13.5, 1.0]

[[tie]]
box = [-5.5, 0.0, -5.0, 1.0]

[[nplus]]
box = [0.0, 0.0, 1.0, 1.0]
