{% import "kit.j2" as kit %}
* second stage of the grelna LNA, written by grelna netlist from {{ design.path.name }}
.subckt second_stage first x gate drain rfout vdd vss
{{ kit.mos("M3", "drain", "gate", "vdd", "vdd", design.m3) }}
{{ kit.cmim("CC", "first", "gate", sides.cc) }}
{{ kit.rppd("RD1", "first", "x", "vss", design.resistors.rd1) }}
{{ kit.cmim("C2", "drain", "rfout", sides.c2) }}
{{ kit.cmim("C1", "rfout", "vss", sides.c1) }}
.ends second_stage
