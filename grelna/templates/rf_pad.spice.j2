{% import "kit.j2" as kit %}
* input pad of the grelna LNA, its ESD diodes and the DC block Cin, written by grelna netlist from {{ design.path.name }}
.subckt rf_pad rfin core vdd vss
XESDVDD vdd rfin vss diodevdd_2kv
XESDVSS vdd rfin vss diodevss_2kv
{{ kit.cmim("CIN", "rfin", "core", sides.cin) }}
.ends rf_pad
