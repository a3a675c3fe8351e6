# The strip of strip_at_limit.toml one 1 nm database unit longer, so its far end lies 20.001 um from the tie.
[expect]
n_plus_areas = "1"
ties = "1"
worst_distance_um = "20.001"
worst_x_um = "19.501"
worst_y_um = "0.500"
verdict = "fail"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 19.501, 1.0]
