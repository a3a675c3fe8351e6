# A contacted pSD Activ inside an NWell next to the N+ square is no substrate tie, so the tie 24 um to its right
# decides and the square's left edge lies 25 um from it.
[expect]
n_plus_areas = "1"
ties = "1"
worst_distance_um = "25.000"
worst_x_um = "0.000"
worst_y_um = "0.500"
verdict = "fail"

[[tie]]
box = [-3.0, 0.0, -2.5, 1.0]

[[nwell]]
box = [-5.0, -2.0, -1.0, 3.0]

[[tie]]
box = [25.0, 0.0, 25.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 1.0, 1.0]
