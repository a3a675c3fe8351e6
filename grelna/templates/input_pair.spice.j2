{% import "kit.j2" as kit %}
* input pair of the grelna LNA, written by grelna netlist from {{ design.path.name }}
.subckt input_pair gate source cascode drain vss
{{ kit.mos("M1", "mid", "gate", "source", "vss", m1) }}
{{ kit.mos("M2", "drain", "cascode", "mid", "vss", m2) }}
.ends input_pair
