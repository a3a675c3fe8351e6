# Two N+ strips beside one tie, whose far ends lie 8 um and 3 um from it, the far one drawn first.
[expect]
n_plus_areas = "2"
ties = "1"
worst_distance_um = "8.000"
worst_x_um = "7.500"
worst_y_um = "3.500"
verdict = "pass"

[[tie]]
box = [-1.0, 0.0, -0.5, 5.0]

[[nplus]]
box = [0.0, 3.0, 7.5, 4.0]

[[nplus]]
box = [0.0, 0.0, 2.5, 1.0]
