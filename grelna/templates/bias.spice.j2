{% import "kit.j2" as kit %}
{% set bias = design.bias %}
{% set resistors = design.resistors %}
{% if bias.reference == "constant_gm" %}
* bias of the grelna LNA, a constant-gm reference with its start-up and power-down switches, written by grelna netlist from {{ design.path.name }}
* The DAC is not drawn yet, so MP1 feeds the replica at the ratio of the nominal code.
{% elif bias.reference == "flat" %}
* bias of the grelna LNA, a temperature-flat reference with a start-up on each loop and power-down switches, written by grelna netlist from {{ design.path.name }}
* The DAC is not drawn yet, so the output mirror feeds the replica at the ratio of the nominal code.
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
{% elif bias.reference == "flat" %}
{% set flat = bias.flat %}

* beta multiplier, whose current in weak inversion is n UT ln K over Rptat
{{ kit.mos("MPP1", "ptat_diode", "ptat_pgate", "vdd", "vdd", flat.devices.ptat_mirror) }}
{{ kit.mos("MPP2", "ptat_pgate", "ptat_pgate", "vdd", "vdd", flat.devices.ptat_mirror) }}
{{ kit.mos("MNP1", "ptat_diode", "ptat_diode", "vss", "vss", flat.devices.ptat_unit) }}
{{ kit.mos("MNP2", "ptat_pgate", "ptat_diode", "ptat_source", "vss", flat.ptat_wide) }}
{{ kit.rppd("RPTAT", "ptat_source", "ptat_foot", "vss", flat.resistors.rptat) }}

* the gate-source voltage of MNC1 across Rctat, which the follower MNC2 holds there
{{ kit.mos("MPC1", "ctat_drain", "ctat_pgate", "vdd", "vdd", flat.devices.ctat_mirror) }}
{{ kit.mos("MPC2", "ctat_pgate", "ctat_pgate", "vdd", "vdd", flat.devices.ctat_mirror) }}
{{ kit.mos("MNC1", "ctat_drain", "ctat_sense", "vss", "vss", flat.devices.ctat_gate) }}
{{ kit.mos("MNC2", "ctat_pgate", "ctat_drain", "ctat_sense", "vss", flat.devices.ctat_follower) }}
{{ kit.rppd("RCTAT", "ctat_sense", "ctat_foot", "vss", flat.resistors.rctat) }}

* output mirror, which sums both loops into the replica, whose cascode node sits Rshift's drop above the gate of MB1
{{ kit.mos("MOP", "bias_cascode", "ptat_pgate", "vdd", "vdd", flat.devices.ptat_out) }}
{{ kit.mos("MOC", "bias_cascode", "ctat_pgate", "vdd", "vdd", flat.devices.ctat_out) }}
{{ kit.rppd("RSHIFT", "bias_cascode", "mirror", "vss", resistors.rshift) }}
{{ kit.mos("MB2", "mirror", "bias_cascode", "replica", "vss", bias.devices.mb2) }}
{{ kit.mos("MB1", "replica", "mirror", "vss", "vss", bias.devices.mb1) }}

* Each loop has a start-up of its own, whose sense copies the loop's own NMOS, since a start-up on the sum would
* end once the other loop alone held the gate of M1 up. The pull-up wins only while its loop carries no current.
{{ kit.mos("MSP3", "ptat_start", "pd", "vdd", "vdd", flat.devices.startup_pull) }}
{{ kit.mos("MSP2", "ptat_start", "ptat_diode", "vss", "vss", flat.devices.ptat_sense) }}
{{ kit.mos("MSP1", "ptat_pgate", "ptat_start", "vss", "vss", flat.devices.startup_inject) }}
{{ kit.mos("MSC3", "ctat_start", "pd", "vdd", "vdd", flat.devices.startup_pull) }}
{{ kit.mos("MSC2", "ctat_start", "ctat_sense", "vss", "vss", flat.devices.ctat_sense) }}
{{ kit.mos("MSC1", "ctat_pgate", "ctat_start", "vss", "vss", flat.devices.startup_inject) }}

* power-down, which cuts both loops and the output mirror and pulls node x and through RB3 the gate of M3 to vdd
{{ kit.mos("MINVP", "enable", "pd", "vdd", "vdd", bias.devices.switch_p) }}
{{ kit.mos("MINVN", "enable", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFPP", "ptat_pgate", "enable", "vdd", "vdd", bias.devices.switch_p) }}
{{ kit.mos("MOFFPC", "ctat_pgate", "enable", "vdd", "vdd", bias.devices.switch_p) }}
{{ kit.mos("MOFFDP", "ptat_diode", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFDC", "ctat_drain", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFSP", "ptat_start", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFSC", "ctat_start", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFM", "mirror", "pd", "vss", "vss", bias.devices.switch_n) }}
{{ kit.mos("MOFFX", "x", "enable", "vdd", "vdd", bias.devices.switch_p) }}

* The resistors return to vss through switches, since MNP2 leaked 1.3 uA at ff_hot_low in power-down with its gate
* at vss and the supply across it.
{{ kit.mos("MCUTP", "ptat_foot", "enable", "vss", "vss", flat.devices.cut) }}
{{ kit.mos("MCUTC", "ctat_foot", "enable", "vss", "vss", flat.devices.cut) }}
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
