iwbank: IB and ID of every cell against Iw/2 and Iw at Iw = 20 uA
.include circuits/muldiv_bias.spice
.include circuits/muldiv_iwbank.spice

* inputs through the upstream source impedance
Iiw 0 iw dc 20u
Riw iw 0 100meg
Ciw iw 0 1p
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias vcp gr vcn muldiv_bias
Xdut vdd 0 iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn muldiv_iwbank

* f nodes a PMOS VSG below vdd and s nodes near their mid level, as the squarers hold them
Vbf vdd bf 1.45
Vbg vdd bg 1.45
Vbh vdd bh 1.45
Vbz vdd bz 1.45
Vsf sf 0 0.6
Vsg sg 0 0.6
Vsh sh 0 0.6
Vsz sz 0 0.6

* node c of each cell on a replica of its MD diode
Vcf cf mf 0
XMDF mf mf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
Vcg cg mg 0
XMDG mg mg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
Vch ch mh 0
XMDH mh mh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6
Vcz cz mz 0
XMDZ mz mz 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6

.control
op
let iw = 20e-6
let err = vector(8)
let err[0] = 100 * abs(i(Vbf)) / (iw / 2) - 100
let err[1] = 100 * abs(i(Vbg)) / (iw / 2) - 100
let err[2] = 100 * abs(i(Vbh)) / (iw / 2) - 100
let err[3] = 100 * abs(i(Vbz)) / (iw / 2) - 100
let err[4] = 100 * abs(i(Vcf)) / iw - 100
let err[5] = 100 * abs(i(Vcg)) / iw - 100
let err[6] = 100 * abs(i(Vch)) / iw - 100
let err[7] = 100 * abs(i(Vcz)) / iw - 100
let copy_err_pct = vecmax(abs(err))
print copy_err_pct
.endc
.end
