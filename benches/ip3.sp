* ip3 bench of the grelna LNA, two tones at {{ tones[0] }} and {{ tones[1] }} GHz with 50 ohm ports, written by grelna netlist from {{ design.path.name }}
* The available power of each tone, in dBm, which the control section raises for the second level.
.param level_dbm = -50
.param amplitude = {sqrt(8 * 50 * 1e-3 * pow(10, level_dbm / 10))}
vsupply vdd 0 {vdd}
vlower tone 0 dc 0 sin(0 {amplitude} {{ tones[0] }}e9)
vupper source tone dc 0 sin(0 {amplitude} {{ tones[1] }}e9)
rsource source rfin 50
rload rfout 0 50

* Estimate of the pad's plate capacitance, which only extraction finds, sized so that it and the ESD diodes'
* {{ "%.1f" | format(diodes_ff) }} fF at tt make up the {{ "%g" | format(budget_ff) }} fF budget at rfin.
cpad_estimate rfin 0 {{ "%.2f" | format(pad_ff) }}f

* the register's inputs at vss, which holds pd, its bit d[4], low and the block enabled
xlna rfin rfout vdd 0 0 0 0 0 0 0 0 lna

{% include "couplings.j2" %}

.control
pre_set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* The products at -50 dBm of a corner with a high IIP3 lie near -110 dBm, within the error that the default
* reltol of 1e-3 leaves, so the bench tightens it to 1e-5 for about 7 % more time.
option reltol=1e-5
echo "{{ tones[0] }}e9 {{ tones[1] }}e9" > ip3_tones.txt

* The bias comes from the operating point, but the tones' onset moves node x, which MCX holds and which settles
* over several hundred ns, so the window starts at 400 ns, where IIP3 at tt lay within 0.05 dB of its value
* after 800 ns. The 200 ns window is one common period of both tones and both third-order products, and
* benches/ip3.py takes the DFT over it.
tran 5p 600n 400n 5p
linearize v(source) v(rfout)
wrdata ip3_small.txt v(source) v(rfout)

* second level, 10 dB up
alterparam level_dbm = -40
reset
tran 5p 600n 400n 5p
linearize v(source) v(rfout)
wrdata ip3_large.txt v(source) v(rfout)
.endc
.end
