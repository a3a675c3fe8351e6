# The strip of strip_at_limit.toml one 5 nm grid step longer, so its far end lies 20.005 um from the tie.
[expect]
n_plus_areas = "1"
ties = "1"
worst_distance_um = "20.005"
worst_x_um = "19.505"
worst_y_um = "0.500"
verdict = "fail"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 19.505, 1.0]
