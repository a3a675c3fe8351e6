* operating-point sweep of the thin-oxide devices at {{ corner.name }}, written by grelna tables
.lib {{ kit }}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

vgate gate 0 0
vdrain drain 0 0
* The PMOS gate and drain follow the NMOS ones with the opposite sign, so that one sweep covers both.
egate gate_p 0 gate 0 -1
edrain drain_p 0 drain 0 -1
{% for device in devices %}
v{{ device.name }} {{ device.drain }} d_{{ device.name }} 0
x{{ device.name }} d_{{ device.name }} {{ device.gate }} 0 0 {{ device.model }} w={{ device.width }}u l={{ device.l_um }}u ng={{ device.fingers }}
{% endfor %}

.control
pre_set num_threads=1
pre_osdi {{ kit }}/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {{ kit }}/libs.tech/ngspice/osdi/psp103_nqs.osdi

save v(gate) v(drain)
{% for device in devices %}
save i(v{{ device.name }}){% for name in parameters %} @n.x{{ device.name }}.n{{ device.model }}[{{ name }}]{% endfor %}

{% endfor %}
dc vgate 0 {{ grid.vgs_max }} {{ grid.vgs_step }} vdrain 0 {{ grid.vds_max }} {{ grid.vds_step }}

set wr_singlescale
set wr_vecnames
{% for device in devices %}
wrdata {{ device.name }}.txt v(gate) v(drain) i(v{{ device.name }}){% for name in parameters %} @n.x{{ device.name }}.n{{ device.model }}[{{ name }}]{% endfor %}

{% endfor %}
.endc
.end
