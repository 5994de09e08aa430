* muldiv_squarer: NMOS quadratic-translinear squarer with active sense mirror
.subckt muldiv_squarer vdd vss a f c s out vcp gr vbn

* translinear loop, unit W=10 L=16
* MA = MC = MD = 1 unit and MB = 3 times its W/L with IB = Iw, ID = 2 Iw gives I0 = 0.99 Iw
* and a signal overdrive near 0.6 V at tt, so MC keeps 0.15 V at u = 3 I0
XMA a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMD c c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMC x c s s sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.6 ps=20.6
* MB at a third of the current density of MA keeps s above the IS sink's saturation voltage
* MB units are a quarter of the area, because node a sets the second pole of the sense loop
XMB1 f a s s sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMB2 f a s s sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMB3 f a s s sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6

* follower shunt
XMS s f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCf f vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* sense mirror, unit W=50 L=4, 0.27 V overdrive at IC = 20 uA
* every unit has a cascode on vcp, so the diode and its copies share one drain voltage
XP0 p0 g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPC0 x vcp p0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPA pa g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPCA a vcp pa vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
* k = 4, repeated instances so each draws its own mismatch
XP1 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XP2 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XP3 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XP4 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPCO out vcp po vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=29 as=58 pd=200.6 ps=400.6   $ two fingers on a shared drain, which halves the drain junction at the subtractor

* gate-line driver, an NMOS follower in its own p-well and a PMOS level shift in its own n-well
* The shift puts x about 1.3 V below vdd, which leaves room for XP0 and its cascode
XMF vdd x m m sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XLS m m g g sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
* 16 uA through the shift from four replica units, 32 uA sink, 16 uA left in the follower
* The follower current and the 45 x 45 um MIM at x buy the sense loop its phase margin
XLB g gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=400.6 ps=400.6
XMT m vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
XCx x vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends muldiv_squarer
