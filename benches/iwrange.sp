iwrange: Iw steps from 10 uA to 0 and back, then to 5 uA and back, at Ix = Iy = 15 uA
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* upstream rail, so a pin can rise only a diode above vdd
.model dclamp d(is=1e-15)
Vup up 0 {vdd}

* inputs through the upstream source impedance, Iw with 10 ns edges
Iix 0 ix dc 15u
Rix ix 0 100meg
Cix ix 0 1p
Dix ix up dclamp
Iiy 0 iy dc 15u
Riy iy 0 100meg
Ciy iy 0 1p
Diy iy up dclamp
Iiw 0 iws pwl(0 10u 2u 10u 2.01u 0 6u 0 6.01u 10u 18u 10u 18.01u 5u 22u 5u 22.01u 10u)
Viw iws iw 0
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
tran 5n 34u 0 5n
let iout = i(Vsense)
let iw_source = i(Viw)
wrdata iwrange.txt iout iw_source
.endc
.end
