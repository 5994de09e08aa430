* muldiv_squarer: NMOS quadratic-translinear squarer with active sense mirror
.subckt muldiv_squarer vdd vss a f c s out vcp gr vbn

* translinear loop, parallel units of one NMOS device
* Single devices at the kit's longest bin gave the least square-law error. MA = MC are 2 units,
* MD 1 unit with ID = Iw and MB 3 units with IB = Iw/2, so I0 = 0.99 Iw
XMA1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMA2 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMD c c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
* MC and MB sit in an isolated p-well tied to s
XMC1 x c s s sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMC2 x c s s sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
* MB at a third of the current density of MA keeps s above the IS sink's saturation voltage
XMB1 f a s s sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMB2 f a s s sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMB3 f a s s sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6

* follower shunt
XMS s f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCf f vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* restart hold
* While the cell has no bias, f is held where the shunt carries about 2.5 uA, and while ID is
* missing a takes 5 uA and the sense line 3 uA over Ip, so the four cells start again together.
* In range k sits near vdd and kc near vss, so every switch is off and none of it draws current
* from f, a or x.
XHR k f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ a tenth of XMS
XHL k vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.6 ps=3.6   $ 0.26 uA, against the 0.5 uA that XHR copies from the z shunt at Iw = 10 uA
XHP vss k f vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* ID detector, kc high while ID is under about 2 uA
XHC kc c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ a sixth of MD
XHB kc gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.6 ps=6.6

* a and sense line hold while ID is missing
* The same current into a of all four cells cancels in f + z - g - h, and it keeps a of the
* z cell, which has no input, from collapsing when IS returns ahead of ID.
XHA ha gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XHT ha kc a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XHI x kc hs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.44 ps=1.44   $ narrow and long, because kc sits up to 0.11 V above hs in range
XHJ hs vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=4.35 as=4.35 pd=30.6 ps=30.6

* sense mirror, unit W=50 L=6 at 0.39 V of overdrive with IC + Ip = 22 uA
* The length is as long as the fastest sense loop allows, because the g line's capacitance
* sets its second pole
* every unit has a cascode on vcs, so the diode and its copies share one drain voltage
XP0 p0 g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPC0 x vcs p0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPA pa g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPCA a vcs pa vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
* k = 4, repeated instances so each draws its own mismatch
XP1 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XP2 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XP3 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XP4 po g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPCO oc vcs po vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=29 as=58 pd=200.6 ps=400.6

* second output cascode, so the output current no longer depends on whether it sits on n or nf
* XPCO's size and fingers, so that the replicas XPK1 and XPK2 still match its drain at the subtractor
XPCO2 out vcs2 oc vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=29 as=58 pd=200.6 ps=400.6   $ two fingers on a shared drain, which halves the drain junction

* cascode gate of the sense mirror
* splits the headroom between XP0 at Iw = 20 uA (ss_cold) and XPCA at the f cell's full scale (ss_hot)
XQB vcs vcs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XQN vcs vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCvcs vcs vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* gate of the second cascode, 0.2 to 0.4 V under vcs
* W/L of 1/15 at 1 uA splits what is left above nf at ss_hot with Iw = 20 uA between both cascodes
XQB2 vcs2 vcs2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XQN2 vcs2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ 1 uA
XCvcs2 vcs2 vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* sense pedestal Ip = 2 uA, drawn at x and removed again at a
XNP x vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
XNA a vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6

* gate-line driver, an NMOS follower in its own p-well into a PMOS follower in its own n-well
* XLS drains to vss, so the g line sees only its 1/gm and XMF drives nothing but the gate of XLS
XMF vdd x m m sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ narrow, so x sits high enough for MC at ss_hot
XMT m vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 4 uA
XLS vss m g g sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XLB g gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 ad=12.76 as=12.76 pd=88.6 ps=88.6   $ 16 to 23 uA over the corners, short to keep the gr line light

* dominant pole at x, with a lead
* The resistor puts a zero near 10 MHz, which holds the fastest sense loop (Iw = 20 uA, u = 0)
* at 45 degrees without slowing the f cell at full scale
XCx x xr sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRx xr vdd vss sky130_fd_pr__res_high_po_1p41 l=15
.ends muldiv_squarer
