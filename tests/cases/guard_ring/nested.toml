# The closed ring of closed_ring.toml, placed as a child of the cell lna.
expect = "pass"
words = ["closed ptap ring round 2 transistor areas, 70 contacts"]
parent = "lna"

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
