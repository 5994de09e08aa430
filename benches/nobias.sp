nobias: vdd ramps with ibias missing, ibias arrives late and is lost again, at Ix = Iy = 15 uA, Iw = 10 uA
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* upstream rail, already up while vdd ramps
.model dclamp d(is=1e-15)
Vup up 0 {vdd}

* inputs through the upstream source impedance
Iix 0 ix dc 15u
Rix ix 0 100meg
Cix ix 0 1p
Dix ix up dclamp
Iiy 0 iy dc 15u
Riy iy 0 100meg
Ciy iy 0 1p
Diy iy up dclamp
Iiw 0 iw dc 10u
Riw iw 0 100meg
Ciw iw 0 1p
Diw iw up dclamp

* ibias absent through the ramp, present from 15 to 30 us
Iib 0 ibs dc 10u pwl(0 0 15u 0 15.01u 10u 30u 10u 30.01u 0)
Vib ibs ibias 0
Rib ibias 0 100meg
Cib ibias 0 1p
Dib ibias up dclamp

* PFC current-loop input
Vsense iout pin 0
Rload pin load 1k
Vload load 0 {vload}
Cload iout 0 5p

* operating points take the dc values, the transient starts from the pwl values
Vdd vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
Xdut vdd 0 ix iy iw ibias iout muldiv

.control
set wr_singlescale
set wr_vecnames
op
let iout_dc = i(Vsense)

tran 5n 38u 0 5n
let iout = i(Vsense)
let supply = v(vdd)
let ibias_source = i(Vib)
let reference = 0*iout + op1.iout_dc
wrdata nobias.txt iout supply ibias_source reference
.endc
.end
