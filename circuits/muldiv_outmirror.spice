* muldiv_outmirror: 1:2 output mirror with standing-current removal
.subckt muldiv_outmirror vdd vss gn vcp vcn vbn iout

* 2 units of the diode in the subtractor, repeated instances so each draws its own mismatch
XPO1 po gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPO2 po gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPOC iout vcp po vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=14.5 as=29 pd=100.6 ps=200.6   $ two fingers on a shared drain

* 2 Im removal, wide-swing NMOS sink held in saturation down to iout = 0.5 V
XNO1 no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNO2 no vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNOC iout vcn no vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* estimated route loads
Cwpo po vdd 20f
Cwno no vss 10f
.ends muldiv_outmirror
