# Contacts at 1.12 um pitch on a 0.44 um ring leave the outer edge midway between two of them
# 0.48 um along and 0.14 um across from each, which is exactly the 0.5 um reach.
# The ring's sides are whole pitches between the corner contacts, so every gap is a full pitch.
expect = "pass"
words = ["closed ptap ring round 2 transistor areas, 22 contacts"]

[[device]]
box = [0.0, 0.0, 4.0, 2.0]
gates = 4

[[device]]
box = [0.0, 3.0, 4.0, 5.0]
gates = 2

[[ring]]
box = [-0.6, -0.6, 4.56, 5.68]
width = 0.44
pitch = 1.12
