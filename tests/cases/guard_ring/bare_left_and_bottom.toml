# No contacts along the long left side and the short bottom side, the long one named.
expect = "fail"
words = ["guard ring", "contacts missing over 5.599 um at (-0.850, 2.500) um and at 1 other places"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
bare = ["left", "bottom"]
