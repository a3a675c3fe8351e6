# The ring's pSD is cut by one grid step across its bottom side, so the Activ there is no ptap.
expect = "fail"
words = ["guard ring", "gap in pSD at (2.002, -0.850) um"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
cuts = [{ layer = "pSD", side = "bottom", length = 0.005 }]
