# The ring's Activ is cut by one grid step across its left side.
expect = "fail"
words = ["guard ring", "gap in Activ at (-0.850, 2.502) um"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
cuts = [{ layer = "Activ", side = "left", length = 0.005 }]
