* the grelna LNA, written by grelna netlist from {{ design.path.name }}
* The register is not drawn yet, so d[4], its pd bit, drives the bias's power-down directly, and nothing inside uses
* d[3:0], ld and rst_n.
.subckt lna rfin rfout vdd vss d[4] d[3] d[2] d[1] d[0] ld rst_n
XPAD rfin core vdd vss rf_pad
XLG core gate vss spiral_lg
XPAIR gate source cascode first vss input_pair
XLS source vss vss spiral_ls
XLD1 first x vss spiral_ld1
XSECOND first x gate3 drain rfout vdd vss second_stage
XLD2 drain x vss spiral_ld2
XBIAS gate source cascode x gate3 d[4] vdd vss bias
.ends lna
