{% import "kit.j2" as kit %}
{% set bias = design.bias %}
{% set resistors = design.resistors %}
{% if bias.reference == "constant_gm" %}
* bias of the grelna LNA, a constant-gm reference with its start-up and power-down switches, written by grelna netlist from {{ design.path.name }}
* The DAC is not drawn yet, so MP1 feeds the replica at the ratio of the nominal code.
{% else %}
* bias of the grelna LNA, the first sizing's stand-in with Rref, written by grelna netlist from {{ design.path.name }}
* Rref feeds the replica directly, and the cascode branch carries the current that the first sizing's budget left
* the reference and the DAC. This stand-in has no power-down, so pd reaches nothing.
{% endif %}
.subckt bias gate source cascode x gate3 pd vdd vss
{% if bias.reference == "constant_gm" %}

* beta multiplier
{{ kit.mos("MP2", "diode", "pgate", "vdd", "vdd", bias.devices.mp) }}
{{ kit.mos("MR2", "diode", "bias_cascode", "diode_source", "vss", bias.devices.mb2) }}
{{ kit.mos("MR1", "diode_source", "diode", "vss", "vss", bias.devices.unit) }}
{{ kit.mos("MP3", "pgate", "pgate", "vdd", "vdd", bias.devices.mp) }}
{{ kit.mos("MK2", "pgate", "bias_cascode", "wide_drain", "vss", bias.devices.mb2) }}
{{ kit.mos("MK1", "wide_drain", "diode", "wide_source", "vss", bias.degenerated) }}
{{ kit.rppd("RS", "wide_source", "vss", "vss", resistors.rs) }}

* replica, whose cascode node sits Rshift's drop above the gate of MB1
{{ kit.mos("MP1", "bias_cascode", "pgate", "vdd", "vdd", bias.devices.mp) }}
{{ kit.rppd("RSHIFT", "bias_cascode", "mirror", "vss", resistors.rshift) }}
{{ kit.mos("MB2", "mirror", "bias_cascode", "replica", "vss", bias.devices.mb2) }}
{{ kit.mos("MB1", "replica", "mirror", "vss", "vss", bias.devices.mb1) }}

* The start-up pulls the PMOS gates down until the gate of M1 has risen, so that it charges the gate feeds and
* their bypasses too, which the reference's own current takes longer than 500 ns to do at the slow corners.
{{ kit.mos("MS3", "start", "pd", "vdd", "vdd", bias.devices.startup_pull) }}
{{ kit.mos("MS2", "start", "gate", "vss", "vss", bias.devices.startup_sense) }}
{{ kit.mos("MS1", "pgate", "start", "vss", "vss", bias.devices.startup_inject) }}

* power-down, which pulls node x and through RB3 the gate of M3 to vdd
{{ kit.mos("MINVP", "enable", "pd", "vdd", "vdd", bias.devices.switch_p) }}
{{ kit.mos("MINVN", "enable", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFP", "pgate", "enable", "vdd", "vdd", bias.devices.switch_p) }}
{{ kit.mos("MOFFD", "diode", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFM", "mirror", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFS", "start", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFX", "x", "enable", "vdd", "vdd", bias.devices.switch_p) }}
{% else %}
{{ kit.rppd("RREF", "vdd", "mirror", "vss", resistors.rref) }}
{{ kit.mos("MB2", "mirror", "bias_cascode", "replica", "vss", bias.rref.mb2) }}
{{ kit.mos("MB1", "replica", "mirror", "vss", "vss", bias.rref.mb1) }}
{{ kit.rppd("RC", "vdd", "bias_cascode", "vss", resistors.rc) }}
{{ kit.mos("MC", "bias_cascode", "bias_cascode", "vss", "vss", bias.rref.mc) }}
{% endif %}

* gate feeds and bypasses
{{ kit.rppd("RB1", "mirror", "gate", "vss", resistors.rb) }}
{{ kit.rppd("RB2", "bias_cascode", "cascode", "vss", resistors.rb) }}
{{ kit.rppd("RB3", "x", "gate3", "vss", resistors.rb) }}
{{ kit.cmim("CEX", "gate", "source", sides.cex) }}
{{ kit.cmim("CB", "cascode", "vss", sides.cb) }}
{{ kit.cmim("CX", "x", "vss", sides.cx) }}
{% for copy in range(bias.bypass_x_copies) %}
{{ kit.mos("MCX" ~ (copy + 1), "vdd", "x", "vdd", "vdd", bias.devices.bypass_x) }}
{% endfor %}
.ends bias
