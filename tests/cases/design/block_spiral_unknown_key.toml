# a Q beside the PCell parameters of ld2, which the design has no key for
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
rfmode = 0

[m2]
model = "sg13_lv_nmos"
w_um = 20.0
finger_w_um = 2.0
fingers = 10
l_um = 0.13

[m3]
model = "sg13_lv_pmos"
w_um = 20.0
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
ls_nh = 1.6674
cex_ff = 222.6

[spirals]
lg = {w_um = 7.0, s_um = 2.1, d_um = 203.53, nr_r = 6}
ls = {w_um = 23.0, s_um = 2.1, d_um = 201.65, nr_r = 2}
ld1 = {w_um = 2.5, s_um = 2.1, d_um = 224.43, nr_r = 12}
ld2 = {w_um = 12.5, s_um = 2.1, d_um = 183.7, nr_r = 5, q = 8}

[bias]
reference = "constant_gm"
k = 4
mb1 = {model = "sg13_lv_nmos", w_um = 2.0, finger_w_um = 2.0, fingers = 1, l_um = 0.13}
unit = {model = "sg13_lv_nmos", w_um = 4.0, finger_w_um = 2.0, fingers = 2, l_um = 0.52}
mb2 = {model = "sg13_lv_nmos", w_um = 1.2, finger_w_um = 1.2, fingers = 1, l_um = 0.13}
mp = {model = "sg13_lv_pmos", w_um = 8.0, finger_w_um = 2.0, fingers = 4, l_um = 1.0}
startup_pull = {model = "sg13_lv_pmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 20.0}
startup_sense = {model = "sg13_lv_nmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.18}
startup_inject = {model = "sg13_lv_nmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.5}
switch_n = {model = "sg13_lv_nmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.13}
switch_p = {model = "sg13_lv_pmos", w_um = 0.15, finger_w_um = 0.15, fingers = 1, l_um = 0.13}
bypass_x = {model = "sg13_lv_pmos", w_um = 870.0, finger_w_um = 2.0, fingers = 435, l_um = 2.0}
bypass_x_copies = 10

[rref]
mb1 = {model = "sg13_lv_nmos", w_um = 4.0, finger_w_um = 2.0, fingers = 2, l_um = 0.13}
mb2 = {model = "sg13_lv_nmos", w_um = 2.0, finger_w_um = 2.0, fingers = 1, l_um = 0.13}
mc = {model = "sg13_lv_nmos", w_um = 0.5, finger_w_um = 0.5, fingers = 1, l_um = 2.5}

[resistors]
rs = {w_um = 1.0, l_um = 21.5}
rshift = {w_um = 0.5, l_um = 54.0}
rref = {w_um = 1.0, l_um = 104.0}
rc = {w_um = 1.0, l_um = 70.0}
rd1 = {w_um = 1.0, l_um = 11.0}
rb = {w_um = 0.5, l_um = 38.0}

[capacitors]
cc_ff = 1000.0
cx_ff = 5000.0
cb_ff = 2000.0

[output]
c1_ff = 1522.4
c2_ff = 515.41

[floorplan]
lg = {x_um = 185.165, y_um = 596.665, orientation = "R0"}
ls = {x_um = 190.545, y_um = 179.785, orientation = "M0"}
ld1 = {x_um = 570.505, y_um = 585.555, orientation = "R270"}
ld2 = {x_um = 573.14, y_um = 193.64, orientation = "R270"}

[budget]
supply_ua = 380
saturation_mv = 50
s21_spread_db = 3
oip3_over_s21_db = -20

[bounds]
m1_fingers = {low = 12, high = 40, step = 2}
m1_finger_w_um = {low = 1.0, high = 4.0, step = 0.1}
rs_l_um = {low = 15.0, high = 30.0, step = 0.5}
cex_ff = {low = 100.0, high = 400.0, step = 1.0}
lg_nh = {low = 8.0, high = 18.0, step = 0.1}
ls_nh = {low = 0.8, high = 3.0, step = 0.01}
m3_fingers = {low = 6, high = 20, step = 2}
rd1_l_um = {low = 5.0, high = 20.0, step = 0.5}
cx_ff = {low = 5000.0, high = 30000.0, step = 500.0}
cb_ff = {low = 1000.0, high = 10000.0, step = 500.0}
