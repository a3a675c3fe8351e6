* the grelna LNA, written by grelna netlist from {{ design.path.name }}
* d[4:0], ld and rst_n reach the register, which is not drawn yet, so nothing inside uses them.
.subckt lna rfin rfout vdd vss d[4] d[3] d[2] d[1] d[0] ld rst_n
XPAD rfin core vdd vss rf_pad
XLG core gate vss spiral_lg
XPAIR gate source cascode first vss input_pair
XLS source vss vss spiral_ls
XLD1 first x vss spiral_ld1
XSECOND first x gate3 drain rfout vdd vss second_stage
XLD2 drain x vss spiral_ld2
XBIAS gate source cascode x gate3 vdd vss bias
.ends lna
