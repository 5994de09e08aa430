* muldiv_outmirror: the diode of node n, its 1:2 output mirror and the standing-current removal
.subckt muldiv_outmirror vdd vss gn vcp vcn vbn iout

* diode of node n, wide-swing cascoded PMOS. W/L = 16 puts its saturation voltage under the
* 0.30 to 0.35 V that vcp leaves it and the output units, so the 1:2 ratio does not follow
* their drains; at W/L = 4 they ran in triode and the ratio missed by 1.9% FS.
* 156 um2 a unit, because n's gate line with the two output units must settle within 50 ns
* at ss_hot, where 400 um2 units gave 74 ns. It sits here, beside the output units, so that
* the three are drawn as one common-centroid group and the 1:2 ratio is matched in layout.
XPN0 pn0 gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=3.125 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPNC0 gn vcp pn0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 ad=7.25 as=7.25 pd=50.6 ps=50.6

* 2 units of the diode, repeated instances so each draws its own mismatch
XPO1 po gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=3.125 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPO2 po gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=3.125 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPOC iout vcp po vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=7.25 as=14.5 pd=50.6 ps=100.6   $ two fingers on a shared drain

* 2 Im removal, two units of the Im sink, each three devices of 25 um as XNM0
* wide-swing cascode holds saturation down to iout = 0.5 V
XNO1a no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNO1b no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNO1c no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNO2a no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNO2b no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNO2c no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNOC iout vcn no vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=7.25 as=14.5 pd=50.6 ps=100.6   $ two fingers on a shared drain
.ends muldiv_outmirror
