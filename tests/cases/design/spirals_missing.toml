# the input pair alone, with no [spirals] table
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

