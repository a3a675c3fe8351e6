# an [output] table that holds comments and an earlier solution
[supply]
vdd = 1.2

[stack]
current_ua = 250

[m1]
model = "sg13_lv_nmos"
w_um = 40.0
finger_w_um = 2.0
fingers = 20
l_um = 0.13

[m2]
model = "sg13_lv_nmos"
w_um = 20.0
finger_w_um = 2.0
fingers = 10
l_um = 0.13

[m3]
# the second stage
model = "sg13_lv_pmos"
w_um = 20.0  # um, as in the OIP3 study
finger_w_um = 2.0
fingers = 10
l_um = 0.13

[input]
f0_ghz = 2.44
band_ghz = [2.40, 2.48]
cp_ff = 100.0
cin_ff = 2000.0
lg_nh = 15.0
m1_vds_v = 0.3
m2_vds_v = 0.3
nqs_gate = false

[spirals]
lg = {w_um = 7.0, s_um = 2.1, d_um = 203.53, nr_r = 6}
ls = {w_um = 24.0, s_um = 2.1, d_um = 208.9, nr_r = 2}
ld1 = {w_um = 2.5, s_um = 2.1, d_um = 224.43, nr_r = 12}
# the tank of M3
ld2 = {w_um = 12.5, s_um = 2.1, d_um = 183.7, nr_r = 5}

[output]
# the divider into the 50 ohm at rfout
c1_ff = 1.0  # fF, from C1 to vss
c2_ff = 2.0

[extra]
note = "kept"
