# a finger off the 10 nm grid
[supply]
vdd = 1.2

[stack]
current_ua = 250

[m1]
model = "sg13_lv_nmos"
w_um = 42.105
finger_w_um = 2.005
fingers = 21
l_um = 0.13

[m2]
model = "sg13_lv_nmos"
w_um = 20.0
finger_w_um = 2.0
fingers = 10
l_um = 0.13
