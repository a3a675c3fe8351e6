# A ring round nothing.
expect = "fail"
words = ["guard ring", "the cell has 0"]

[[ring]]
box = [-0.6, -0.6, 4.6, 5.6]
