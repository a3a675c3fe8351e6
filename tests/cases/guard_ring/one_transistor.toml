# A ring round M1 alone, one transistor area where M1 and M2 make two.
expect = "fail"
words = ["guard ring", "the cell has 1"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
