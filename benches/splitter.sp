splitter: copy ratio of the x and y lines at 15 uA
.include circuits/muldiv_bias.spice

* inputs through the upstream source impedance, each read at the pin by a 0 V meter
Iix 0 ixs dc 15u
Vmix ixs ix 0
Rix ixs 0 100meg
Cix ixs 0 1p
Iiy 0 iys dc 15u
Vmiy iys iy 0
Riy iys 0 100meg
Ciy iys 0 1p
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias vcp gr vcn muldiv_bias
Xdut vdd 0 ix iy hx hy vcn ibias muldiv_splitter

* one copy of each line as the core draws it, two 25 um halves under a cascode on vcp
XPXa qx hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.6 ps=50.6
XPXb qx hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.6 ps=50.6
XCX ax vcp qx vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPYa qy hy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.6 ps=50.6
XPYb qy hy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.6 ps=50.6
XCY ay vcp qy vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* copy drains held near a squarer's node a
Vmx ax held 0
Vmy ay held 0
Vheld held 0 1.5

.control
op
let copy_x_pct = 100*i(Vmx)/i(Vmix)
let copy_y_pct = 100*i(Vmy)/i(Vmiy)
print copy_x_pct copy_y_pct
.endc
.end
