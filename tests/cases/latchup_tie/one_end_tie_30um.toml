# An N+ strip 30 um long with a contacted tie 0.5 um from one end only, so its far end lies 30.5 um from the
# tie. The kit's deck passes it, since the tie grown by 20 um reaches the near end.
[expect]
n_plus_areas = "1"
ties = "1"
worst_distance_um = "30.500"
worst_x_um = "30.000"
worst_y_um = "0.500"
verdict = "fail"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 30.0, 1.0]
