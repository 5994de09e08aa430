overrange: Ix and then Iy step from 15 to 30 uA and back, at Iw = 10 uA
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* upstream rail, so a pin can rise only a diode above vdd
.model dclamp d(is=1e-15)
Vup up 0 {vdd}

* inputs through the upstream source impedance, Ix and Iy with 10 ns edges
Iix 0 ixs pwl(0 15u 2u 15u 2.01u 30u 5u 30u 5.01u 15u)
Vix ixs ix 0
Rix ix 0 100meg
Cix ix 0 1p
Dix ix up dclamp
Iiy 0 iys pwl(0 15u 10u 15u 10.01u 30u 13u 30u 13.01u 15u)
Viy iys iy 0
Riy iy 0 100meg
Ciy iy 0 1p
Diy iy up dclamp
Iiw 0 iw dc 10u
Riw iw 0 100meg
Ciw iw 0 1p
Diw iw up dclamp
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p
Dib ibias up dclamp

* PFC current-loop input
Vsense iout pin 0
Rload pin load 1k
Vload load 0 {vload}
Cload iout 0 5p

Vdd vdd 0 {vdd}
Xdut vdd 0 ix iy iw ibias iout muldiv

.control
set wr_singlescale
set wr_vecnames
tran 5n 18u 0 5n
let iout = i(Vsense)
let ix_source = i(Vix)
let iy_source = i(Viy)
wrdata overrange.txt iout ix_source iy_source
.endc
.end
