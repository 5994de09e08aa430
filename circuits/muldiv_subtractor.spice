* muldiv_subtractor: diode node n with standing current, and the NMOS diode flip of f + z
.subckt muldiv_subtractor vdd vss nf n vcp gr vcn vbn

* f + z flip, a wide-swing cascoded diode on nf, 8 units a side, each two W=10 L=10.5 in series (210 um2 a unit)
* 0.5 V overdrive at 6.9 uA a unit (mid-scale, Iw = 10 uA), about 1 V at 20 uA (zero input, Iw = 20 uA)
XNF0a1 m0a nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0a2 nf0 nf m0a vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0b1 m0b nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0b2 nf0 nf m0b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0c1 m0c nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0c2 nf0 nf m0c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0d1 m0d nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0d2 nf0 nf m0d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0e1 m0e nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0e2 nf0 nf m0e vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0f1 m0f nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0f2 nf0 nf m0f vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0g1 m0g nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0g2 nf0 nf m0g vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0h1 m0h nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0h2 nf0 nf m0h vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

XNF1a1 m1a nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1a2 nf1 nf m1a vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1b1 m1b nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1b2 nf1 nf m1b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1c1 m1c nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1c2 nf1 nf m1c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1d1 m1d nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1d2 nf1 nf m1d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1e1 m1e nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1e2 nf1 nf m1e vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1f1 m1f nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1f2 nf1 nf m1f vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1g1 m1g nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1g2 nf1 nf m1g vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1h1 m1h nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1h2 nf1 nf m1h vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* wide-swing cascodes
* XNFC1's drain sits on n and XNFC0's on nf. L = 1.5 um cuts the ratio error that this leaves by
* a third against L = 1 um, and larger cascodes slowed f + z enough to cost supply rejection at 1 MHz.
XNFC0 nf vcf nf0 vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1.5 ad=21.75 as=43.5 pd=150.6 ps=301.2   $ two fingers on a shared drain
XNFC1 n vcf nf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1.5 ad=21.75 as=43.5 pd=150.6 ps=301.2   $ two fingers, the drain junction at n couples the supply

* flip cascode bias, 2 uA from half a gr unit (W=50 L=4 at 4 uA) into two stacked diodes
* The upper diode is denser than the cascodes, so nf0 rises with the flip's overdrive when hot.
XPB0 vcf gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNB1 vcf vcf vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.4 ad=0.5 as=0.5 pd=3.1 ps=3.1
XNB0 vb1 vb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=12 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCB vcf vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* supply feedthrough into nf, cancelled ahead of the flip
* The f and z output cascodes XPCO2 put C dVdd/dt into nf through their drain junctions and
* overlaps. Two replicas of XPCO2, held off, put the same current into rc, and the copy of the
* rc diode takes it out of nf again.
XPK1 rc vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=29 as=58 pd=200.6 ps=400.6
XPK2 rc vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=29 as=58 pd=200.6 ps=400.6
* XCK takes the rest, n's wiring and the cells' own answer among it. Its side was swept from
* 11 to 17 um on the extracted core, and 14 um gave the least rejection at 1 MHz over the corners.
XCK rc vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* diode and copy at 2 uA near weak inversion, a 10 to 20 ns pole at rc
XPKA rc gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNK0 rc rc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNK1 k1 rc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNKC1 nf vcn k1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ holds k1 near nm0, where XNKB1 drains
* the same chain without replicas adds the copy's DC current to the Im sink, so that the
* 2 uA taken from nf cancels at n whatever the corner
XPKB rb gr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNKB0 rb rb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNKB1 nm0 rb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* The diode node n's PMOS diode is in muldiv_outmirror, drawn in one group with the
* output units.

* standing Im = 5 uA, one unit of the 2 Im removal sink
* W/L of 2.5 ibias units, three devices of 25 um as drawn, and the 2 Im sink the same
* A single 75 um device sits elsewhere in the model's bin, and the removal missed 2 Im by up to 0.5%.
XNM0a nm0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNM0b nm0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNM0c nm0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNMC0 n vcn nm0 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=7.25 as=7.25 pd=50.6 ps=50.6   $ the old cascode's density at 2.5 times the current
.ends muldiv_subtractor
