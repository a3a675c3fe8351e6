# An N+ strip 19.5 um long starts 0.5 um from a contacted tie, so its far end lies exactly 20 um from the tie.
[expect]
n_plus_areas = "1"
ties = "1"
worst_distance_um = "20.000"
worst_x_um = "19.500"
worst_y_um = "0.500"
verdict = "pass"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 19.5, 1.0]
