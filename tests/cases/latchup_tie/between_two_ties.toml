# An N+ strip 40.01 um long butts on a tie at each end, so every corner touches a tie and the farthest points
# lie on the middle line, 20.005 um from both ties.
[expect]
n_plus_areas = "1"
ties = "2"
worst_distance_um = "20.005"
worst_x_um = "20.005"
worst_y_um = "0.500"
verdict = "fail"

[[tie]]
box = [-0.5, 0.0, 0.0, 1.0]
implant = 0.0

[[nplus]]
box = [0.0, 0.0, 40.01, 1.0]

[[tie]]
box = [40.01, 0.0, 40.51, 1.0]
implant = 0.0
