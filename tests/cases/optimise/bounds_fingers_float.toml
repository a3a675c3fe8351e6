# m1_fingers with a low bound written as a float
[bounds]
m1_fingers = {low = 12.0, high = 40, step = 2}
m1_finger_w_um = {low = 1.0, high = 4.0, step = 0.1}
rs_l_um = {low = 15.0, high = 30.0, step = 0.5}
cex_ff = {low = 100.0, high = 400.0, step = 1.0}
lg_nh = {low = 8.0, high = 18.0, step = 0.1}
ls_nh = {low = 0.8, high = 3.0, step = 0.01}
m3_fingers = {low = 6, high = 20, step = 2}
rd1_l_um = {low = 5.0, high = 20.0, step = 0.5}
rshift_l_um = {low = 30.0, high = 110.0, step = 1.0}
cx_ff = {low = 5000.0, high = 30000.0, step = 500.0}
cb_ff = {low = 1000.0, high = 10000.0, step = 500.0}
