* muldiv: current-mode multiplier/divider, Iout = Ix Iy / Iw
.subckt muldiv vdd vss ix iy iw ibias iout
Xsplit vdd vss ix iy hx hy vcn ibias muldiv_splitter
Xbias vdd vss ibias vcp gr vcn muldiv_bias
Xbank vdd vss iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn muldiv_iwbank
Xcore vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn ibias muldiv_core
Xout vdd vss n vcp vcn ibias iout muldiv_outmirror
.ends muldiv
