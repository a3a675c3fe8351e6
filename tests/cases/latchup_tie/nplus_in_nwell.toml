# An N+ area inside an NWell 40 um from the tie is an n-tap and is not measured, the strip outside it is.
[expect]
n_plus_areas = "1"
ties = "1"
worst_distance_um = "5.500"
worst_x_um = "5.000"
worst_y_um = "0.500"
verdict = "pass"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]

[[nplus]]
box = [0.0, 0.0, 5.0, 1.0]

[[nplus]]
box = [40.0, 0.0, 45.0, 1.0]

[[nwell]]
box = [35.0, -5.0, 50.0, 6.0]
