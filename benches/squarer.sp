squarer: one squarer cell on the Iw bank, u swept from 0 to 3 I0
.include circuits/muldiv_squarer.spice

* bank inputs through the upstream source impedance
Iiw 0 iw dc 10u
Riw iw 0 100meg
Ciw iw 0 1p
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p

* u into node a, like a splitter copy, read by a 0 V meter
Iu vdd ua dc 0
Vmu ua a 0
Ru a vdd 100meg
Cu a vdd 1p

* k (IC + Ip) out into a flip diode voltage, less the pedestal that XNP draws at x
Vsense out nf 0
Vnf nf 0 0.9

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias vcp gr vcn muldiv_bias
Xbank vdd 0 iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn muldiv_iwbank
Xcell vdd 0 a bf cf sf out vcp gr ibias muldiv_squarer

.control
shell rm -f squarer.txt
set wr_singlescale
set wr_vecnames
set appendwrite
foreach iwv 10e-6 15e-6 20e-6
  alter Iiw dc = $iwv
  let stop = 3*$iwv
  let step = $iwv/20
  save i(Vmu) i(Vsense) @m.xcell.xnp.msky130_fd_pr__nfet_g5v0d10v5[id]
  dc Iu 0 $&stop $&step
  let u = i(Vmu)
  let iw = u*0 + $iwv
  let ic = i(Vsense)/4 - @m.xcell.xnp.msky130_fd_pr__nfet_g5v0d10v5[id]
  wrdata squarer.txt u iw ic
  destroy all
end
.endc
.end
