* noise bench of the grelna LNA, noise figure with a 50 ohm source at 290 K over the band, written by grelna netlist from {{ design.path.name }}
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50

* Estimate of the pad's plate capacitance, which only extraction finds, sized so that it and the ESD diodes'
* {{ "%.1f" | format(diodes_ff) }} fF at tt make up the {{ "%g" | format(budget_ff) }} fF budget at rfin.
cpad_estimate rfin 0 {{ "%.2f" | format(pad_ff) }}f

* The 50 ohm load belongs to the measurement, not to the block, so it is a noiseless controlled source.
gload rfout 0 rfout 0 20m

* the register's inputs at vss, which holds pd, its bit d[4], low and the block enabled
xlna rfin rfout vdd 0 0 0 0 0 0 0 0 lna

{% include "couplings.j2" %}

.control
pre_set num_threads=1
op

* ngspice heats the source to the circuit temperature, and a dtemp written as an expression of temper turns the
* resistor into a noiseless behavioural one, so the deck reads the circuit temperature and holds the source at
* 290 K here.
let hold = 290 - 273.15 - @rsource[temp]
alter rsource dtemp = hold

* 10 MHz steps put the band edges and f0 on points
noise v(rfout) vsource lin {{ points }} {{ band[0] }}e9 {{ band[1] }}e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf_db)
let nf_f0_db = nf_db[{{ centre }}]
print nf_max_db nf_f0_db
.endc
.end
