* muldiv_iwbank: Iw mirror bank
.subckt muldiv_iwbank vdd vss iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn

* iw input, wide-swing cascoded NMOS diode of 2 units W=40 L=2, Iw/2 a unit
* Iw never falls below 10 uA, so a plain diode connection is fast enough here
XNWC0 iw vcn nw0 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XNW0a nw0 iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNW0b nw0 iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Iw flip into the PMOS line
XNW1a nw1 iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNW1b nw1 iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNWC1 pw vcn nw1 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* IS = 2.5 Iw sinks, 5 units each, left uncascoded for headroom at s
XSF1 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSF2 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSF3 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSF4 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSF5 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG1 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG2 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG3 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG4 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG5 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH1 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH2 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH3 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH4 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH5 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ1 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ2 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ3 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ4 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ5 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Iw PMOS line, wide-swing cascoded diode, unit W=50 L=4 carries Iw
XPW0 pw0 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPWC0 pw vcp pw0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* IB = Iw, one unit and a cascode for each cell
XBF bf1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XBFC bf vcp bf1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XBG bg1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XBGC bg vcp bg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XBH bh1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XBHC bh vcp bh1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XBZ bz1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XBZC bz vcp bz1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* ID = 2 Iw, two units and a cascode for each cell
XDF1 cf1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDF2 cf1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDFC cf vcp cf1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XDG1 cg1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDG2 cg1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDGC cg vcp cg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XDH1 ch1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDH2 ch1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDHC ch vcp ch1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XDZ1 cz1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDZ2 cz1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XDZC cz vcp cz1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* estimated route loads
Cwnw0 nw0 vss 10f
Cwnw1 nw1 vss 10f
Cwgw iw vss 80f
Cwpw0 pw0 vdd 10f
Cwpw pw vdd 120f
Cwbf1 bf1 vdd 10f
Cwbg1 bg1 vdd 10f
Cwbh1 bh1 vdd 10f
Cwbz1 bz1 vdd 10f
Cwcf1 cf1 vdd 10f
Cwcg1 cg1 vdd 10f
Cwch1 ch1 vdd 10f
Cwcz1 cz1 vdd 10f
.ends muldiv_iwbank
