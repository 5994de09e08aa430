* muldiv: current-mode multiplier/divider, Iout = Ix Iy / Iw
.subckt muldiv vdd vss ix iy iw ibias iout
Xsplit vdd vss ix iy hx hy vcn ibias muldiv_splitter
Xbias vdd vss ibias vcp gr vcn muldiv_bias
Xbank vdd vss iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn muldiv_iwbank
Xcore vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn ibias muldiv_core
Xout vdd vss n vcp vcn ibias iout muldiv_outmirror

* estimated route loads between blocks
Cwhx hx vdd 100f
Cwhy hy vdd 100f
Cwbf bf vss 50f
Cwbg bg vss 50f
Cwbh bh vss 50f
Cwbz bz vss 50f
Cwcf cf vss 50f
Cwcg cg vss 50f
Cwch ch vss 50f
Cwcz cz vss 50f
Cwsf sf vss 50f
Cwsg sg vss 50f
Cwsh sh vss 50f
Cwsz sz vss 50f
Cwn n vdd 100f
Cwvcp vcp vdd 150f
Cwgr gr vdd 150f
Cwvcn vcn vss 150f
Cwib ibias vss 150f
.ends muldiv
