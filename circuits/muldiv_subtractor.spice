* muldiv_subtractor: diode node n with standing current, and the regulated NMOS flip of f + z
.subckt muldiv_subtractor vdd vss nf n vcp vcn vbn

* f + z flip, 8 units a side, each two W=10 L=10.5 in series (210 um2 a unit)
* 0.5 V overdrive at 6.9 uA a unit (mid-scale, Iw = 10 uA), about 1 V at 20 uA (zero input, Iw = 20 uA)
XNF0a1 m0a gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0a2 nf0 gf m0a vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0b1 m0b gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0b2 nf0 gf m0b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0c1 m0c gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0c2 nf0 gf m0c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0d1 m0d gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0d2 nf0 gf m0d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0e1 m0e gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0e2 nf0 gf m0e vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0f1 m0f gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0f2 nf0 gf m0f vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0g1 m0g gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0g2 nf0 gf m0g vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0h1 m0h gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF0h2 nf0 gf m0h vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

XNF1a1 m1a gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1a2 nf1 gf m1a vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1b1 m1b gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1b2 nf1 gf m1b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1c1 m1c gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1c2 nf1 gf m1c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1d1 m1d gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1d2 nf1 gf m1d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1e1 m1e gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1e2 nf1 gf m1e vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1f1 m1f gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1f2 nf1 gf m1f vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1g1 m1g gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1g2 nf1 gf m1g vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1h1 m1h gf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNF1h2 nf1 gf m1h vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* wide-swing cascodes
XNFC0 nf vcf nf0 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=14.5 as=29 pd=100.6 ps=200.6   $ two fingers on a shared drain
XNFC1 n vcf nf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=14.5 as=29 pd=100.6 ps=200.6   $ two fingers, the drain junction at n couples the supply

* regulation of nf onto vrep, output on the flip's gate line gf (about 7 pF, the dominant pole)
* A symmetric OTA is used because gf runs from 1.25 to 1.95 V while nf sits at 1.7 to 2.6 V,
* below the output range of a five-transistor OTA at ff_hot
XOA1 oa nf ot vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOA2 ob vrep ot vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOP1 oa oa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOP2 ob ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOP3 gf oa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOP4 oc ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XON1 oc oc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XON2 gf oc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 8 uA tail, which slews gf across a step's 0.06 V in about 60 ns
XOT1 ot vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOT2 ot vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOT3 ot vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOT4 ot vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* zero at nf, 12 kOhm and 15 pF near 0.9 MHz, so nf is resistive at the 2 to 8 MHz crossover
* 20 pF settled 0.3 us slower at ss_hot and 10 pF left 39 degrees at ff_hot
* The resistor sits over an n-well on vdd and the capacitor goes to vdd, because nf follows vdd
XRZ nf z vdd sky130_fd_pr__res_high_po w=1 l=37
XCZ z vdd sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* replica of n at zero input, the n unit's W/L at Im, cascoded like n
XPR0 pr0 vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPRC vrep vcp pr0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNR vrep vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCR vrep vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* flip cascode bias, a copy of the replica current into two stacked diodes
* The upper diode is denser than the cascodes, so nf0 rises with the flip's overdrive when hot.
* The copy has no cascode, because vcf reaches 2.45 V at ss_cold.
XPB0 vcf vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNB1 vcf vcf vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.4 ad=0.5 as=0.5 pd=3.1 ps=3.1
XNB0 vb1 vb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=12 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCB vcf vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* diode node n, wide-swing cascoded PMOS, W/L = 4 keeps n above the flip's stack at ss_cold
* 400 um2 a unit for the output mirror's share of mismatch
XPN0 pn0 n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPNC0 n vcp pn0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* standing Im = 2 uA, one unit of the 2 Im removal sink, 250 um2 for matching
XNM0 nm0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=10 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNMC0 n vcn nm0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends muldiv_subtractor
