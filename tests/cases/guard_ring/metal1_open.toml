# The ring's Metal1 is cut by one grid step across its top side.
expect = "fail"
words = ["guard ring", "Metal1 open over 0.005 by 0.500 um at (2.002, 5.850) um"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
cuts = [{ layer = "Metal1", side = "top", length = 0.005 }]
