# A pSD Activ without a contact 0.5 um from the N+ square is no tie, so the contacted tie 25 um to its right
# decides and the square's left edge lies 26 um from it.
[expect]
n_plus_areas = "1"
ties = "1"
worst_distance_um = "26.000"
worst_x_um = "0.000"
worst_y_um = "0.500"
verdict = "fail"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]
contact = false

[[tie]]
box = [26.0, 0.0, 26.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 1.0, 1.0]
