* startup bench of the grelna LNA, pd released at steady vdd from the powered-down state, written by grelna netlist from {{ design.path.name }}
vsupply vdd 0 {vdd}
rport1 rfin 0 50
rport2 rfout 0 50

* pd, the register's bit d[4], held at the supply until it falls in 1 ns at 10 ns; the operating point before the
* transient takes the dc value, and the transient starts from the state that the power-down switches force
vpd pd 0 dc 0 pwl(0 {vdd} 10n {vdd} 11n 0)
xlna rfin rfout vdd 0 pd 0 0 0 0 0 0 lna

{% include "couplings.j2" %}

.control
pre_set num_threads=1

* The 200 pF of MCX, at zero bias while pd holds node x at vdd, stopped the transient on a time step too small at
* several corners with the default abstol of 1 pA. 100 pA lies four decades below the 1 uA that the bench tells
* the dead reference by.
option abstol=1e-10

* The operating point runs before the transient, since an op after the tran put node x several volts off in
* ngspice 45.
op
let idd_op_ua = -i(vsupply) * 1e6
print idd_op_ua
{% if design.bias.reference == "flat" %}

* Each loop's current is its resistor's voltage over its resistance at the operating point, which the transient
* reads the same way, since it saves no device currents.
let rptat_ohm = @n.xlna.xbias.xrptat.nr1[r_dc]
let rctat_ohm = @n.xlna.xbias.xrctat.nr1[r_dc]
let ptat_op_ua = (v(xlna.xbias.ptat_source) - v(xlna.xbias.ptat_foot)) / rptat_ohm * 1e6
let ctat_op_ua = (v(xlna.xbias.ctat_sense) - v(xlna.xbias.ctat_foot)) / rctat_ohm * 1e6
print ptat_op_ua ctat_op_ua
{% endif %}

tran 0.2n 520n
meas tran supply_pd find i(vsupply) at=9n
meas tran supply_release find i(vsupply) at=510n
let idd_pd_ua = -supply_pd * 1e6
let idd_release_ua = -supply_release * 1e6
let release_ratio = idd_release_ua / op1.idd_op_ua
print idd_pd_ua idd_release_ua release_ratio
{% if design.bias.reference == "flat" %}
meas tran ptat_top find v(xlna.xbias.ptat_source) at=510n
meas tran ptat_foot find v(xlna.xbias.ptat_foot) at=510n
meas tran ctat_top find v(xlna.xbias.ctat_sense) at=510n
meas tran ctat_foot find v(xlna.xbias.ctat_foot) at=510n
let ptat_release_ua = (ptat_top - ptat_foot) / op1.rptat_ohm * 1e6
let ctat_release_ua = (ctat_top - ctat_foot) / op1.rctat_ohm * 1e6
let ptat_ratio = ptat_release_ua / op1.ptat_op_ua
let ctat_ratio = ctat_release_ua / op1.ctat_op_ua
print ptat_release_ua ctat_release_ua ptat_ratio ctat_ratio
{% endif %}
.endc
.end
