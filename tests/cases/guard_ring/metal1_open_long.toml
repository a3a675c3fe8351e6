# The ring's Metal1 is cut over 1.5 um of its top side, which also leaves the contacts there unconnected.
expect = "fail"
words = ["guard ring", "Metal1 open over 1.500 by 0.500 um", "contacts missing over"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
cuts = [{ layer = "Metal1", side = "top", length = 1.5 }]
