# a file cut off in the middle of a table
[supply]
vdd = 1.2

[m1
model = "sg13_lv_nmos"
w_um = 
