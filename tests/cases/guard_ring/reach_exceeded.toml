# Contacts at 1.125 um pitch, one grid step more than in reach_met.toml, leave the outer edge
# midway between two of them 0.5024 um from each, just past the 0.5 um reach.
# The ring's sides are whole pitches between the corner contacts, so every gap is a full pitch.
expect = "fail"
words = ["guard ring", "contacts missing"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.585, 5.71]
width = 0.44
pitch = 1.125
