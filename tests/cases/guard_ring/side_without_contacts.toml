# The right side of the ring has no contacts between its corners.
expect = "fail"
words = ["guard ring", "contacts missing over 5.599 um at (4.850, 2.500) um"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
bare = ["right"]
