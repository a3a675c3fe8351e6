* sp bench of the grelna LNA, S parameters with 50 ohm ports from 0.1 to 10 GHz, written by grelna netlist from {{ design.path.name }}
vsupply vdd 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* Estimate of the pad's plate capacitance, which only extraction finds, sized so that it and the ESD diodes'
* {{ "%.1f" | format(diodes_ff) }} fF at tt make up the {{ "%g" | format(budget_ff) }} fF budget at rfin.
cpad_estimate rfin 0 {{ "%.2f" | format(pad_ff) }}f

* the register's inputs at vss, which holds pd, its bit d[4], low and the block enabled
xlna rfin rfout vdd 0 0 0 0 0 0 0 0 lna

{% include "couplings.j2" %}

.control
pre_set num_threads=1
sp lin 991 0.1e9 10e9

* The frequency steps are 10 MHz, so the band edges fall on points. The band is picked by a mask, since ngspice's
* meas on sp data crashes in version 45.
let inband = (frequency ge {{ band[0] }}e9 - 1e6) * (frequency le {{ band[1] }}e9 + 1e6)
let s11db = db(s_1_1)
let s21db = db(s_2_1)
let s22db = db(s_2_2)
let s11_max_db = vecmax(s11db * inband - 1000 * (1 - inband))
let s21_min_db = -vecmax(-s21db * inband - 1000 * (1 - inband))
let s22_max_db = vecmax(s22db * inband - 1000 * (1 - inband))

* stability over the whole sweep, (2.64) and (2.65) of the reference thesis
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollet = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min = -vecmax(-rollet)
let delta_max = vecmax(mag(delta))
print s11_max_db s21_min_db k_min delta_max s22_max_db

let Rbase = 50
wrs2p sp.s2p
.endc
.end
