# spirals of other sizes than the design file's, one of a single turn on TopMetal2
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

[spirals]
lg = {w_um = 2.0, s_um = 2.1, d_um = 60.0, nr_r = 1}
ls = {w_um = 10.5, s_um = 3.15, d_um = 170.5, nr_r = 3}
ld1 = {w_um = 5.0, s_um = 2.5, d_um = 120.0, nr_r = 4}
ld2 = {w_um = 20.0, s_um = 2.1, d_um = 200.0, nr_r = 2}
