# The layout of two_areas_far_first.toml with the near strip drawn first.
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
box = [0.0, 0.0, 2.5, 1.0]

[[nplus]]
box = [0.0, 3.0, 7.5, 4.0]
