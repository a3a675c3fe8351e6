# no [spirals], so no ld2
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

[extra]
note = "kept"
