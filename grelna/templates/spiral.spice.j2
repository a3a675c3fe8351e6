* spiral {{ name }} of the grelna LNA, written by grelna netlist from {{ design.path.name }}
.subckt {{ cell }} p m vss
XL1 p m vss inductor2 w={{ "%.2f" | format(size.w_um) }}u s={{ "%.3f" | format(size.s_um) }}u d={{ "%.2f" | format(size.d_um) }}u nr_r={{ size.nr_r }}
.ends {{ cell }}
