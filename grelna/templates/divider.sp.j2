* output divider and Ld2 tank of the grelna LNA at {{ corner.name }}, written by grelna divider
.lib {{ kit }}/libs.tech/ngspice/models/cornerRES.lib res_{{ corner.res }}
.include {{ model }}
.temp {{ corner.temp }}

* one ampere into the drain, so that v(drain) is the drain's impedance
idrive 0 drain dc 0 ac 1

* node x and the substrate are at AC ground
vx x 0 dc 0
xld2 drain x 0 inductor2 w={{ size.w_um }}e-6 s={{ size.s_um }}e-6 d={{ size.d_um }}e-6 nr_r={{ size.nr_r }} freq={{ f0 }}

* M3 with its source at vdd, an AC ground
rgds drain 0 {{ "%.6e" | format(1 / gds) }}
cdd drain 0 {{ "%.6e" | format(cdd) }}

c2 drain rfout {{ "%.6e" | format(c2) }}
c1 rfout 0 {{ "%.6e" | format(c1) }}
rload rfout 0 {{ "%.6e" | format(rl) }}

.control
pre_set num_threads=1
ac lin {{ points }} {{ start }} {{ stop }}
let zd_re = real(v(drain))
let zd_im = imag(v(drain))
set wr_singlescale
set wr_vecnames
wrdata zd.txt zd_re zd_im
.endc
.end
