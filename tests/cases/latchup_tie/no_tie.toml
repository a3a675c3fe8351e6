# An N+ square whose only pSD Activ has no contact, so the cell has N+ and no tie.
[expect]
n_plus_areas = "1"
ties = "0"
verdict = "fail"
note = "no substrate tie, so no N+ area is within reach of one"

[[tie]]
box = [-1.0, 0.0, -0.5, 1.0]
contact = false

[[nplus]]
box = [0.0, 0.0, 1.0, 1.0]
