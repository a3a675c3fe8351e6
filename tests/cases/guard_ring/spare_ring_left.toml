# A second ptap ring with nothing in it, left of the ring round M1 and M2.
expect = "pass"
words = ["closed ptap ring round 2 transistor areas, 70 contacts"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]

[[ring]]
box = [-7.0, -0.6, -2.6, 5.6]
