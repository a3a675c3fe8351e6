# An N+ box up and to the right of a small tie, whose far corner is the farthest point and is nearest to the
# tie's upper right corner.
[expect]
n_plus_areas = "1"
ties = "1"
worst_x_um = "13.800"
worst_y_um = "7.600"
verdict = "pass"

[[tie]]
box = [0.0, 0.0, 0.5, 0.5]

[[nplus]]
box = [3.3, 2.1, 13.8, 7.6]
