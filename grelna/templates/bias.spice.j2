{% import "kit.j2" as kit %}
* stand-in bias of the grelna LNA, written by grelna netlist from {{ design.path.name }}
* The DAC and the register are not drawn yet, so Rref feeds the replica directly, and the cascode branch carries
* the current that the budget leaves the reference and the DAC.
.subckt bias gate source cascode x gate3 vdd vss
{{ kit.rppd("RREF", "vdd", "mirror", "vss", design.resistors.rref) }}
{{ kit.mos("MB2", "mirror", "bias_cascode", "replica", "vss", design.bias.mb2) }}
{{ kit.mos("MB1", "replica", "mirror", "vss", "vss", design.bias.mb1) }}
{{ kit.rppd("RC", "vdd", "bias_cascode", "vss", design.resistors.rc) }}
{{ kit.mos("MC", "bias_cascode", "bias_cascode", "vss", "vss", design.bias.mc) }}
{{ kit.rppd("RB1", "mirror", "gate", "vss", design.resistors.rb) }}
{{ kit.rppd("RB2", "bias_cascode", "cascode", "vss", design.resistors.rb) }}
{{ kit.rppd("RB3", "x", "gate3", "vss", design.resistors.rb) }}
{{ kit.cmim("CEX", "gate", "source", sides.cex) }}
{{ kit.cmim("CB", "cascode", "vss", sides.cb) }}
{{ kit.cmim("CX", "x", "vss", sides.cx) }}
.ends bias
