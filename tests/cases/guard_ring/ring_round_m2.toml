# The ring closes round M2 and leaves M1 outside.
expect = "fail"
words = ["guard ring", "1 of 2 transistor areas outside, the first at (2.000, 1.000) um"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, 2.7, 4.6, 5.6]
