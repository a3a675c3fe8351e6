# a band whose lower edge falls between the benches' 10 MHz steps
# Figures in the reasons of [m1] and [m2] come from the device run design/device_run.sp at tt and 27 C, VDS = 0.3 V and ID = 250 uA.

[supply]
# The product's supply, which both stages of the current-reuse stack share (reference thesis 5.2.1).
vdd = 1.2

[stack]
# The plan's stack budget, at which M1 runs at gm/ID = 14.8 for the low power of reference thesis 5.2.
current_ua = 250

[m1]
# Thin-oxide NMOS for the highest fT at 1.2 V (reference thesis 5.2.3).
model = "sg13_lv_nmos"
# Cex sets most of the input capacitance, so Gm follows gm (3.21), and 80 um buys only 20 % more gm for 78 % more Cgs.
w_um = 40.0
# Short fingers contacted at one end keep the poly gate resistance near 2 ohm, below the source's 50 ohm (reference thesis 3.4.3).
finger_w_um = 2.0
# An even count puts sources at both ends of the row, with Cgg = 46.8 fF including overlap.
fingers = 20
# Minimum length for the highest fT (5.2.3), 12.6 GHz here, so that (3.16) asks only about 0.6 nH of Ls before Cex.
l_um = 0.13
# The plain nmos PCell draws M1, which the kit's LVS deck reads as rfmode 0, so every view simulates it so (doc/design-notes.md, "Input device model").
rfmode = 0

[m2]
# Same device as M1, so that the replica of the stack tracks both.
model = "sg13_lv_nmos"
# Half of M1 puts only 13 fF of drain capacitance on the first load (3.6), and VDSAT of 0.173 V fits the stack's 0.55 V.
w_um = 20.0
# The finger width of M1, so that the run's figures per width hold for M2 too.
finger_w_um = 2.0
# An even count keeps the drains, the node of the first load, inside the row.
fingers = 10
# Minimum length, fT = 19.1 GHz at 20 um, keeps the drain of M1 a low-impedance node that tames its Cgd (reference thesis 3.6).
l_um = 0.13

[m3]
# Thin-oxide PMOS with its source at vdd and its bulk at its source, the second stage as "OIP3 budget of the second stage", section Design, runs it.
model = "sg13_lv_pmos"
# The width that puts node x at 0.605 V at tt, which leaves M1 and M2 the headroom that the plan budgets for them (same study and section).
w_um = 20.0
# The finger width of the device tables, so that their figures per width hold for M3.
finger_w_um = 2.0
# The study's 10 fingers, an even count that keeps the drain, the node of Ld2, inside the row.
fingers = 10
# Minimum length, at which the study found the stage's OIP3 at rfout 12.5 dB above the plan's budget for it (section Conclusion).
l_um = 0.13

[input]
# The centre of the specification's band.
f0_ghz = 2.44
# The band over which S11 must stay below -10 dB.
band_ghz = [2.405, 2.48]
# The plan's budget at rfin for the pad, its ESD diodes and the bottom plate of Cin.
cp_ff = 100.0
# A cap_cmim of about 1330 um2 at 1.5 fF/um2 (SG13G2 Process Specification, section 2.12), whose 33 ohm at f0 Lg takes up.
cin_ff = 2000.0
# The free choice of the match, the largest Lg that matches at tt and ss_hot, with 1.71 times the Gm of 5 nH at tt (doc/input_network.md).
lg_nh = 15.0
# The cascode holds the drain of M1 here, on the 50 mV grid of the device tables.
m1_vds_v = 0.3
# The drain voltage of M2 above its source, until the dc bench gives the real one.
m2_vds_v = 0.3
# The kit's model leaves out the gate resistance of (3.5), and the benches settle whether it is added.
nqs_gate = false
# Solved by grelna input --corner tt --write for 50 ohm at f0.
ls_nh = 1.7262
cex_ff = 217.62

[spirals]
# Searched by grelna spiral --l 15 for the most Q at ss_hot with the self-resonance above 5 GHz, within the outer width that GFil.i allows.
lg = {w_um = 7.0, s_um = 2.1, d_um = 203.53, nr_r = 6}
# Searched by grelna spiral --l 1.7262 for the Ls that grelna input solves at tt with this spiral in place.
ls = {w_um = 24.0, s_um = 2.1, d_um = 208.9, nr_r = 2}
# Tunes 36.5 fF to f0 (grelna spiral --tune-ff 36.5 --srf-min 2.48e9 --corner tt), the tt tables' M2 drain of 13.0 fF and a 1 pF Cc in series with the gate of a 20 um M3, inductive through the band with its substrate shorted.
ld1 = {w_um = 2.5, s_um = 2.1, d_um = 224.43, nr_r = 12}
# Tunes 434 fF to f0 (grelna spiral --tune-ff 434 --corner tt), the tt tables' M3 drain of 11.0 fF and the 423 fF that the divider of [output] presents into 50 ohm.
ld2 = {w_um = 12.5, s_um = 2.1, d_um = 183.7, nr_r = 5}

[bias]
# The replica's copy of M1 at a tenth of its width, so that M1 carries ten times the reference current at every corner.
mb1 = {model = "sg13_lv_nmos", w_um = 4.0, finger_w_um = 2.0, fingers = 2, l_um = 0.13}
# The replica's copy of M2 at a tenth of its width, with its gate on the cascode voltage, so that the replica's M1 sits at the stack's drain voltage.
mb2 = {model = "sg13_lv_nmos", w_um = 2.0, finger_w_um = 2.0, fingers = 1, l_um = 0.13}
# A long diode that sets the cascode voltage near 0.92 V at tt, which puts the drain of M1 and of its copy near 0.3 V.
mc = {model = "sg13_lv_nmos", w_um = 0.5, finger_w_um = 0.5, fingers = 1, l_um = 2.5}

[resistors]
# 25 uA from vdd into the replica at tt, with the 260 ohm per square of rppd (SG13G2 Process Specification, section 2.8).
rref = {w_um = 1.0, l_um = 104.0}
# 16 uA into the cascode diode, the rest of the 45 uA that the budget leaves the reference and the DAC beside the stack.
rc = {w_um = 1.0, l_um = 70.0}
# Across Ld1, about 2.1 kohm, which sets S21 at 12.7 dB or more over the band at tt on the sp bench with the divider of [output].
rd1 = {w_um = 1.0, l_um = 8.0}
# The gate feeds of M1, M2 and M3, about 20 kohm, large beside the impedances of the nodes they feed at f0.
rb = {w_um = 0.5, l_um = 38.0}

[capacitors]
# The coupling from the M2 drain to the M3 gate, forty times the 24 fF gate of M3, so that the divider costs 0.2 dB.
cc_ff = 1000.0
# The bypass of node x, 13 ohm at f0, small against the tanks' 2 kohm.
cx_ff = 5000.0
# The bypass of the cascode gates, 33 ohm at f0.
cb_ff = 2000.0

[output]
# Solved by grelna divider --corner tt --write, which matches the ld2 tank to 50 ohm at f0.
c1_ff = 1522.4
c2_ff = 515.41
