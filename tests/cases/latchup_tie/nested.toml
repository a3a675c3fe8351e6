# The layout of strip_past_limit.toml placed at (20, 10) um in the cell lna.
parent = "lna"

[expect]
cell = "lna"
n_plus_areas = "1"
ties = "1"
worst_distance_um = "20.005"
worst_x_um = "39.505"
worst_y_um = "10.500"
verdict = "fail"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 19.505, 1.0]
