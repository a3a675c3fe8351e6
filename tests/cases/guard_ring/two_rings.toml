# M1 and M2 each sit in a ring of their own, so neither ring holds both.
expect = "fail"
words = ["guard ring", "1 of 2 transistor areas outside", "2 separate rings", "the first at (2.000, 6.000) um"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 5.0, 4.0, 7.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.6, 2.6]

[[ring]]
box = [-0.6, 4.4, 4.6, 7.6]
