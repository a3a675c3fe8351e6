* one operating point of {{ model }} at {{ corner.name }}, written by grelna
.lib {{ kit }}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

vgate gate 0 {{ "%.9g" | format(sign * vgs) }} ac 1
vdrain drain 0 {{ "%.9g" | format(sign * vds) }} ac 0
vmeter drain drain_sense 0
* A noiseless milliohm carries the drain noise current into a voltage that the noise analysis can read.
rsense drain_sense drain_device 1m noisy=0
xdevice drain_device gate 0 0 {{ model }} w={{ width }}u l={{ l_um }}u ng={{ fingers }}

.control
pre_set num_threads=1
pre_osdi {{ kit }}/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {{ kit }}/libs.tech/ngspice/osdi/psp103_nqs.osdi
set numdgt = 10

op
let point_id = i(vmeter)
let point_gm = @n.xdevice.n{{ model }}[gm]
let point_gds = @n.xdevice.n{{ model }}[gds]
let point_cgg = @n.xdevice.n{{ model }}[cgg] + @n.xdevice.n{{ model }}[cgsol] + @n.xdevice.n{{ model }}[cgdol]
let point_cgd = @n.xdevice.n{{ model }}[cgd] + @n.xdevice.n{{ model }}[cgdol]
let point_sid = @n.xdevice.n{{ model }}[sid]
print point_id
print point_gm
print point_gds
print point_cgg
print point_cgd
print point_sid
{% if frequency %}

* gate driven, then drain driven
ac lin 1 {{ frequency }} {{ frequency }}
let omega = 2 * pi * real(frequency)
let ac_gm = real(i(vmeter))
let ac_cgg = imag(-i(vgate)) / omega
print ac_gm
print ac_cgg
alter vgate acmag = 0
alter vdrain acmag = 1
ac lin 1 {{ frequency }} {{ frequency }}
let omega = 2 * pi * real(frequency)
let ac_cgd = imag(i(vgate)) / omega
print ac_cgd

* drain noise with the gate held by its source, read from the spectrum plot that the analysis leaves current
noise v(drain_sense, drain_device) vgate lin 1 {{ frequency }} {{ frequency }}
let noise_sid = onoise_spectrum^2 / 1e-6
print noise_sid
{% endif %}
.endc
.end
