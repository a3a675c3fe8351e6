* dc bench of the grelna LNA, operating point with 50 ohm ports, enabled and powered down, written by grelna netlist from {{ design.path.name }}
vsupply vdd 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* pd, the register's bit d[4], low; the other register inputs, which nothing inside uses yet, at vss
vpd pd 0 dc 0
xlna rfin rfout vdd 0 pd 0 0 0 0 0 0 lna

{% include "couplings.j2" %}

.control
pre_set num_threads=1
op

* supply and branches
let idd_ua = -i(vsupply) * 1e6
let stack_ua = @n.xlna.xpair.xm1.nsg13_lv_nmos[ids] * 1e6
let replica_ua = @n.xlna.xbias.xmb1.nsg13_lv_nmos[ids] * 1e6
{% if design.bias.reference == "constant_gm" %}
let reference_ua = (@n.xlna.xbias.xmr1.nsg13_lv_nmos[ids] + @n.xlna.xbias.xmk1.nsg13_lv_nmos[ids]) * 1e6
let startup_ua = @n.xlna.xbias.xms3.nsg13_lv_pmos[ids] * 1e6
print idd_ua stack_ua replica_ua reference_ua startup_ua
{% elif design.bias.reference == "flat" %}
let ptat_ua = @n.xlna.xbias.xmnp1.nsg13_lv_nmos[ids] * 1e6
let ctat_ua = @n.xlna.xbias.xmnc2.nsg13_lv_nmos[ids] * 1e6
let reference_ua = ptat_ua + @n.xlna.xbias.xmnp2.nsg13_lv_nmos[ids] * 1e6 + ctat_ua + @n.xlna.xbias.xmnc1.nsg13_lv_nmos[ids] * 1e6
let startup_ua = (@n.xlna.xbias.xmsp3.nsg13_lv_pmos[ids] + @n.xlna.xbias.xmsc3.nsg13_lv_pmos[ids]) * 1e6
print idd_ua stack_ua replica_ua reference_ua startup_ua ptat_ua ctat_ua
{% else %}
let reference_ua = (v(vdd) - v(xlna.xbias.mirror)) / @n.xlna.xbias.xrref.nr1[r_dc] * 1e6
let cascode_ua = @n.xlna.xbias.xmc.nsg13_lv_nmos[ids] * 1e6
print idd_ua stack_ua replica_ua reference_ua cascode_ua
{% endif %}

* nodes
let x_v = v(xlna.x)
let gate_v = v(xlna.gate)
let m1_vgs_v = @n.xlna.xpair.xm1.nsg13_lv_nmos[vgs]
let m1_vds_v = @n.xlna.xpair.xm1.nsg13_lv_nmos[vds]
let replica_vds_v = @n.xlna.xbias.xmb1.nsg13_lv_nmos[vds]
print x_v gate_v m1_vgs_v m1_vds_v replica_vds_v

* The kit's PSP model gives VDS and VDSAT of the PMOS M3 as positive numbers, as for the NMOS devices.
let m1_margin_mv = (@n.xlna.xpair.xm1.nsg13_lv_nmos[vds] - @n.xlna.xpair.xm1.nsg13_lv_nmos[vdss]) * 1e3
let m2_margin_mv = (@n.xlna.xpair.xm2.nsg13_lv_nmos[vds] - @n.xlna.xpair.xm2.nsg13_lv_nmos[vdss]) * 1e3
let m3_margin_mv = (@n.xlna.xsecond.xm3.nsg13_lv_pmos[vds] - @n.xlna.xsecond.xm3.nsg13_lv_pmos[vdss]) * 1e3
print m1_margin_mv m2_margin_mv m3_margin_mv
{% if design.bias.reference == "constant_gm" %}

* MB1 against the beta multiplier's closed form, with its slope factor from the body transconductance
let gm_rs = @n.xlna.xbias.xmb1.nsg13_lv_nmos[gm] * @n.xlna.xbias.xrs.nr1[r_dc]
let replica_gm_id = @n.xlna.xbias.xmb1.nsg13_lv_nmos[gm] / @n.xlna.xbias.xmb1.nsg13_lv_nmos[ids]
let replica_slope = 1 + @n.xlna.xbias.xmb1.nsg13_lv_nmos[gmb] / @n.xlna.xbias.xmb1.nsg13_lv_nmos[gm]
print gm_rs replica_gm_id replica_slope
{% elif design.bias.reference == "flat" %}

* each loop against its closed form, the beta multiplier's with the slope factor of MNP1 from its body transconductance
let rptat_ohm = @n.xlna.xbias.xrptat.nr1[r_dc]
let ptat_slope = 1 + @n.xlna.xbias.xmnp1.nsg13_lv_nmos[gmb] / @n.xlna.xbias.xmnp1.nsg13_lv_nmos[gm]
let ctat_vgs_v = v(xlna.xbias.ctat_sense)
let rctat_ohm = @n.xlna.xbias.xrctat.nr1[r_dc]
print rptat_ohm ptat_slope ctat_vgs_v rctat_ohm

* margins above saturation of the reference's mirrors, its output mirror and the replica
{% for device, model in (("mpp1", "pmos"), ("mpp2", "pmos"), ("mnp1", "nmos"), ("mnp2", "nmos"), ("mpc1", "pmos"), ("mpc2", "pmos"), ("mnc1", "nmos"), ("mnc2", "nmos"), ("mop", "pmos"), ("moc", "pmos"), ("mb1", "nmos"), ("mb2", "nmos")) %}
let {{ device }}_margin_mv = (@n.xlna.xbias.x{{ device }}.nsg13_lv_{{ model }}[vds] - @n.xlna.xbias.x{{ device }}.nsg13_lv_{{ model }}[vdss]) * 1e3
{% endfor %}
print mpp1_margin_mv mpp2_margin_mv mnp1_margin_mv mnp2_margin_mv mpc1_margin_mv mpc2_margin_mv
print mnc1_margin_mv mnc2_margin_mv mop_margin_mv moc_margin_mv mb1_margin_mv mb2_margin_mv
{% endif %}

* powered down, pd at the supply
let supply = v(vdd)
alter vpd dc = $&supply
op
let ipd_ua = -i(vsupply) * 1e6
print ipd_ua
.endc
.end
