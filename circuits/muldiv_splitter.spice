* muldiv_splitter: active input diodes for ix and iy, flipped into PMOS gate lines hx and hy
.subckt muldiv_splitter vdd vss ix iy hx hy vcn vbn

* ix input, cascoded NMOS diode, unit W=40 L=2 (0.13 V overdrive at 15 uA)
* each gate line has a weak-inversion follower at 10 uA, so the pin sees only its own capacitance
XNXC0 ix vcn nx0 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNX0 nx0 gx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XFX vdd ix gx gx sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XTX gx vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6

* x flip
XNX1 nx1 gx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNXC1 px vcn nx1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* x PMOS diode, the copies x_f and x_g are in the core
XPX0 px hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XFPX vdd px hx hx sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XTPX hx vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
* px follows vdd, so its compensation capacitor goes there
XCPX px vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* iy input
XNYC0 iy vcn ny0 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNY0 ny0 gy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XFY vdd iy gy gy sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XTY gy vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6

* y flip
XNY1 ny1 gy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNYC1 py vcn ny1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* y PMOS diode
XPY0 py hy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XFPY vdd py hy hy sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XTPY hy vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCPY py vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends muldiv_splitter
