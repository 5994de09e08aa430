step: Iy steps 1 to 15 uA and back at Ix = 15 uA, Iw = 10 uA
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* inputs through the upstream source impedance, Iy with 10 ns edges
Iix 0 ix dc 15u
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iys pwl(0 1u 2u 1u 2.01u 15u 6u 15u 6.01u 1u)
Viy iys iy 0
Riy iy 0 100meg
Ciy iy 0 1p
Iiw 0 iw dc 10u
Riw iw 0 100meg
Ciw iw 0 1p
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p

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
tran 2n 10u 0 2n
let iout = i(Vsense)
let iy = i(Viy)
wrdata step.txt iout iy
.endc
.end
