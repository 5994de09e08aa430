* muldiv_bias: cascode gates, replica gate line and NMOS bias from ibias
.subckt muldiv_bias vdd vss ibias vcp gr vcn

* ibias diode, 5 units of W=10 L=4 at 2 uA each
XBN1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XBN2 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XBN3 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XBN4 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XBN5 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCvbn ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vcp replica, four sense units and a follower set the copies' drains near the diodes'
* four units at 4 uA each put vcp on about 6 kOhm, because n and nf kick it in a step
XPR r gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPR2 r gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPR3 r gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPR4 r gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XFR vdd r gr gr sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTR1 gr ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XTR2 gr ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* narrow cascode diodes, so vcp sits low enough to keep every copy 0.35 V across
XPCR vcp vcp r vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPCR2 vcp vcp r vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPCR3 vcp vcp r vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPCR4 vcp vcp r vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XKR1 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKR2 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKR3 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKR4 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKR5 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKR6 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKR7 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKR8 vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCR r vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVP vcp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vcn, 4 uA from a replica copy into a W/L = 0.5 diode for about 1.2 V
XPN vcn gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XNCN vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XCvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends muldiv_bias
