bias: vcp level and the saturation margin of a copy under its cascode
.include circuits/muldiv_bias.spice

* ibias through the upstream source impedance
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p

Vdd vdd 0 {vdd}
Xdut vdd 0 ibias vcp gr vcn muldiv_bias

* Splitter copies x_f and y_f at full scale into node a of the f cell, with its MA
* diode. The sense copy adds IC = 7.8 uA at Iw = 20 uA, where node a peaks.
Ihx hx 0 dc 15u
XPD hx hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPX qx hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCX a vcp qx vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPY qy hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCY a vcp qy vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
Isense vdd a dc 7.8u
Rsense vdd a 100meg
XMA1 a a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMA2 a a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6

.control
op
let vcp_drop_v = v(vdd) - v(vcp)
let copy = abs(@m.xpx.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xpx.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode = abs(@m.xcx.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcx.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sat_margin_v = copy
if cascode lt copy
  let sat_margin_v = cascode
end
print vcp_drop_v sat_margin_v
.endc
.end
