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

* IS = 2 Iw sinks, 4 units each, left uncascoded for headroom at s
XSF1 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSF2 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSF3 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSF4 sf iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG1 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG2 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG3 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSG4 sg iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH1 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH2 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH3 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSH4 sh iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ1 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ2 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ3 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSZ4 sz iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Iw PMOS line, plain diode of 2 units, each a stack of two W=58 L=16 at Iw/2
* Every PMOS unit runs near 0.7 V of overdrive at ss_hot with Iw = 20 uA and is a single long
* device without a cascode, because node c leaves only about 0.75 V there
XPW1u pw1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XPW1l pw pw pw1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XPW2u pw2 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XPW2l pw pw pw2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6

* pw pull-down while the line carries less than 85% of Iw
* A 1/20 copy of the pw diode against a cascoded copy of the iw line at 0.85 of that. The
* pull-down has its own n-well on pw, so it still turns on at ss_cold, and its path to vss
* waits for vcn, so it stays off while ibias is missing and the iw pin sits at its clamp.
XPWDu pwd1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.8 l=16 ad=1.682 as=1.682 pd=12.2 ps=12.2
XPWDl pwd pw pwd1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.8 l=16 ad=1.682 as=1.682 pd=12.2 ps=12.2
XNWDC pwd vcn nwd vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=1 ad=0.986 as=0.986 pd=7.4 ps=7.4
XNWD nwd iw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=2 ad=0.986 as=0.986 pd=7.4 ps=7.4
XPWP pwp pwd pw pw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XPWS pwp vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* IB = Iw/2, one unit for each cell, about 1,900 um2 for matching
XBFu bf1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XBFl bf pw bf1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XBGu bg1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XBGl bg pw bg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XBHu bh1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XBHl bh pw bh1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XBZu bz1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XBZl bz pw bz1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6

* ID = Iw, two units for each cell
XDF1u df1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDF1l cf pw df1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDF2u df2 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDF2l cf pw df2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDG1u dg1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDG1l cg pw dg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDG2u dg2 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDG2l cg pw dg2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDH1u dh1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDH1l ch pw dh1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDH2u dh2 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDH2l ch pw dh2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDZ1u dz1 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDZ1l cz pw dz1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDZ2u dz2 pw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
XDZ2l cz pw dz2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.6 ps=116.6
.ends muldiv_iwbank
