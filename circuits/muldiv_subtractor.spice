* muldiv_subtractor: PMOS diode node n with standing current, and the NMOS flip of f + z
.subckt muldiv_subtractor vdd vss nf n vcp vcn vbn

* f + z flip, a plain cascode stack, 8 units of W=40 L=2 for 20 uA a unit at 160 uA
* The stack lifts nf to two VGS, near the voltage of n, so the f and z outputs
* see nearly the drain voltage that the g and h outputs see
XNF0a nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF0b nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF0c nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF0d nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF0e nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF0f nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF0g nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF0h nf0 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNFC0 nf nf nf0 vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=1 ad=92.8 as=92.8 pd=640.6 ps=640.6
XNF1a nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF1b nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF1c nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF1d nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF1e nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF1f nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF1g nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNF1h nf1 nf0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNFC1 n nf nf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=1 ad=46.4 as=92.8 pd=320.6 ps=640.6   $ two fingers on a shared drain, because the junction at n couples the supply

* diode node n, wide-swing cascoded PMOS, sense unit
XPN0 pn0 n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPNC0 n vcp pn0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* standing Im = 2 uA, matched with the 2 Im removal sink
XNM0 nm0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNMC0 n vcn nm0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends muldiv_subtractor
