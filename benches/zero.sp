zero: output at Ix = 0, Iy = 15 uA, Iw = 10 and 20 uA
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* inputs through the upstream source impedance
Iix 0 ix dc 0
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iy dc 15u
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
op
let iout_ua = i(Vsense)*1e6
print iout_ua

* the f + z and g + h pedestals grow with Iw, so a ratio error shows first at 20 uA
alter Iiw dc = 20u
op
let iout20_ua = i(Vsense)*1e6
print iout20_ua
.endc
.end
