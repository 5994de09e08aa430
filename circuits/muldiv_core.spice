* muldiv_core: four squarers, the splitter's matched copies and the subtractor
* the blocks drawn inside the core, so that LVS and a plain deck find them
.include muldiv_squarer.spice
.include muldiv_subtractor.spice

.subckt muldiv_core vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn vbn

* squarers, f sums x + y, z is the zero-input replica
Xf vdd vss af bf cf sf nf vcp gr vbn muldiv_squarer
Xg vdd vss ag bg cg sg n vcp gr vbn muldiv_squarer
Xh vdd vss ah bh ch sh n vcp gr vbn muldiv_squarer
Xz vdd vss az bz cz sz nf vcp gr vbn muldiv_squarer

* splitter copies x_f, x_g, y_f, y_h, cascoded so that a_f and a_g may differ
XPXF qxf hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCXF af vcp qxf vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPXG qxg hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCXG ag vcp qxg vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPYF qyf hy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCYF af vcp qyf vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPYH qyh hy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCYH ah vcp qyh vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* subtractor
Xsub vdd vss nf n vcp gr vcn vbn muldiv_subtractor
.ends muldiv_core
