* input pair of the grelna LNA, written by grelna netlist from {{ design.path.name }}
.subckt input_pair gate source cascode drain vss
XM1 mid gate source vss {{ m1.model }} w={{ "%.3f" | format(m1.w_um) }}u l={{ "%.3f" | format(m1.l_um) }}u ng={{ m1.fingers }} m=1
XM2 drain cascode mid vss {{ m2.model }} w={{ "%.3f" | format(m2.w_um) }}u l={{ "%.3f" | format(m2.l_um) }}u ng={{ m2.fingers }} m=1
.ends input_pair
