# the bypass of node x drawn as no instance at all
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
band_ghz = [2.40, 2.48]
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
# Solved by grelna input --corner tt --write for 50 ohm at f0, with Lg and Ls coupled by the mutual inductance of their places in [floorplan].
ls_nh = 1.6674
# Raised from the 216.93 fF of the same solution to where the sp bench gives the best worst S11 over the ten corners, since the solved value leaves the two hot corners with fast passives past the row (doc/block.md, "Couplings of the spirals").
cex_ff = 222.6

[spirals]
# Searched by grelna spiral --l 15 for the most Q at ss_hot with the self-resonance above 5 GHz, within the outer width that GFil.i allows.
lg = {w_um = 7.0, s_um = 2.1, d_um = 203.53, nr_r = 6}
# Searched by grelna spiral --l 1.6674 for the Ls that grelna input solves at tt with this spiral in place, and found again until the two agreed.
ls = {w_um = 23.0, s_um = 2.1, d_um = 201.65, nr_r = 2}
# Tunes 36.5 fF to f0 (grelna spiral --tune-ff 36.5 --srf-min 2.48e9 --corner tt), the tt tables' M2 drain of 13.0 fF and a 1 pF Cc in series with the gate of a 20 um M3, inductive through the band with its substrate shorted.
ld1 = {w_um = 2.5, s_um = 2.1, d_um = 224.43, nr_r = 12}
# Tunes 434 fF to f0 (grelna spiral --tune-ff 434 --corner tt), the tt tables' M3 drain of 11.0 fF and the 423 fF that the divider of [output] presents into 50 ohm.
ld2 = {w_um = 12.5, s_um = 2.1, d_um = 183.7, nr_r = 5}

[bias]
# A beta multiplier in rppd, so that the gm of MB1, and of M1 beside it, follows 1/Rs and the first stage's gain Rd1/Rs. "rref" builds the first sizing's stand-in of [rref] instead, for the study of doc/block.md.
reference = "constant_gm"
# The beta multiplier's ratio, at which gm times Rs is 1 in strong inversion and the drop across Rs stays near 50 mV, so that the wide device keeps its drain above saturation under its cascode.
k = 4
# The replica's copy of M1, one of its 20 fingers, so that M1 carries twenty times the current of each branch of the reference, and the reference and MB together draw less than a sixth of the stack.
mb1 = {model = "sg13_lv_nmos", w_um = 2.0, finger_w_um = 2.0, fingers = 1, l_um = 0.13}
# The beta multiplier's diode, and k of its fingers its wide device. Four times the length of MB1, since the kit's mismatch model draws each device's length with a sigma of 2 nm whatever its area, which moves the current of a 0.13 um pair far more than that of a 0.52 um one. At half the width over length of MB1 it runs at the gm/ID of MB1 at tt, so that gm of MB1 times Rs keeps the beta multiplier's closed form.
unit = {model = "sg13_lv_nmos", w_um = 4.0, finger_w_um = 2.0, fingers = 2, l_um = 0.52}
# The cascode of MB1 and of both sides of the beta multiplier, with its gate on the cascode node of M2. A fifth wider than a twentieth of M2, because it runs nearer triode than M2 at the fast corners, which holds the drain of MB1 within 10 mV of the drain of M1 at every corner.
mb2 = {model = "sg13_lv_nmos", w_um = 1.2, finger_w_um = 1.2, fingers = 1, l_um = 0.13}
# The PMOS mirror of the beta multiplier and its copy MP1 into the replica, long for a low output conductance. MP1 has the least drain voltage of the three, under the replica's cascode node, and this width keeps it above saturation at every corner but ss_hot_rlow, where it lies 25 mV into triode and feeds the replica 7.5 % less than each side. Twice the width keeps it there but raises the current at sf_hot_rlow past 380 uA.
mp = {model = "sg13_lv_pmos", w_um = 8.0, finger_w_um = 2.0, fingers = 4, l_um = 1.0}
# The start-up's pull-up, whose gate is pd, long so that it draws under 0.5 uA once the reference runs.
startup_pull = {model = "sg13_lv_pmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 20.0}
# The start-up's sense on the gate of M1, which ends the start-up only once the slowest node of the bias has risen. Its length sets the gate voltage at which it wins over the pull-up.
startup_sense = {model = "sg13_lv_nmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.18}
# The start-up's pull on the PMOS gates, whose length limits how far the start-up overdrives the mirror, and with it how far the cascode node overshoots before it settles.
startup_inject = {model = "sg13_lv_nmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.5}
# The power-down switches and the inverter of pd, least devices, since they carry no current once their nodes have settled.
switch_n = {model = "sg13_lv_nmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.13}
switch_p = {model = "sg13_lv_pmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.13}
bypass_x = {model = "sg13_lv_pmos", w_um = 870.0, finger_w_um = 2.0, fingers = 435, l_um = 2.0}
bypass_x_copies = 0

[rref]
# The first sizing's stand-in reference, Rref from vdd into the replica, kept buildable for the study of doc/block.md.
# The replica's copy of M1 at a tenth of its width, so that M1 carries ten times the reference current at every corner.
mb1 = {model = "sg13_lv_nmos", w_um = 4.0, finger_w_um = 2.0, fingers = 2, l_um = 0.13}
# The replica's copy of M2 at a tenth of its width, with its gate on the cascode voltage, so that the replica's M1 sits at the stack's drain voltage.
mb2 = {model = "sg13_lv_nmos", w_um = 2.0, finger_w_um = 2.0, fingers = 1, l_um = 0.13}
# A long diode that sets the cascode voltage near 0.92 V at tt, which puts the drain of M1 and of its copy near 0.3 V.
mc = {model = "sg13_lv_nmos", w_um = 0.5, finger_w_um = 0.5, fingers = 1, l_um = 2.5}

[resistors]
# The beta multiplier's resistor, about 5.6 kohm, which sets the stack near 227 uA at tt and holds the supply current at most 375 uA at ff_hot_low, the largest of the ten corners, since the current of a constant-gm reference rises with temperature.
rs = {w_um = 1.0, l_um = 21.5}
# The level shift of the cascode node above the gate of MB1, about 28 kohm, which puts the drain of M1 near 0.25 V at tt and at least 67 mV above saturation at every corner.
rshift = {w_um = 0.5, l_um = 54.0}
# The first sizing's reference, 25 uA from vdd into the replica at tt, with the 260 ohm per square of rppd (SG13G2 Process Specification, section 2.8).
rref = {w_um = 1.0, l_um = 104.0}
# The first sizing's cascode branch, 16 uA into the cascode diode, the rest of the 45 uA that the budget left the reference and the DAC beside the stack.
rc = {w_um = 1.0, l_um = 70.0}
# Across Ld1, about 2.9 kohm. Raised from the first sizing's 8 um to 11 um, which sets S21 at 12.9 dB at tt, since the constant-gm reference's current at tt is held lower than Rref's by the supply at the hot corners, and the mismatch row needs S21 above 10 dB over the samples at tt.
rd1 = {w_um = 1.0, l_um = 11.0}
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

[floorplan]
# Each spiral cell's centre in the block, from its lower left corner, with the cells 2 um apart where they face. The four cells fill 766.78 by 781.83 um, within the 0.6 mm2 of core area, and the rest of the block goes in the corners that their octagons leave inside the ties, most of it at the centre of the four.
# Top left, the farthest corner from Ld2, with the leads south into the 48.13 um channel above Ls, from which p runs west to the rfin pad and m east to the gate of M1 at the centre.
lg = {x_um = 185.165, y_um = 596.665, orientation = "R0"}
# Bottom left under Lg and 2 um from Ld2, so that Ls and Ld1 lie nearer each other than Lg and Ld2. Mirrored, so that Ld2 induces in it the opposite of what it induces in Lg round the input loop, which keeps K above 1 at the hot corners with fast passives, where it falls to 0.74 with Ls turned R180 (doc/block.md, "Couplings of the spirals"). The leads point north into the same channel, p to the source of M1 at the centre and m to vss.
ls = {x_um = 190.545, y_um = 179.785, orientation = "M0"}
# Top right, with the leads west towards the centre, p to the drain of M2 and m to node x, so that the right column is only as tall as the two drain spirals across their flats.
ld1 = {x_um = 570.505, y_um = 585.555, orientation = "R270"}
# Bottom right against the block's edge, the farthest corner from Lg, with the leads west towards M3 at the centre, p to its drain and m to node x.
ld2 = {x_um = 573.14, y_um = 193.64, orientation = "R270"}
