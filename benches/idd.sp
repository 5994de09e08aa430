idd: supply current at Ix = Iy = 15 uA, Iw = 10 uA
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* inputs through the upstream source impedance
Iix 0 ix dc 15u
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
Vload load 0 0.5
Cload iout 0 5p

Vdd vdd 0 {vdd}
Xdut vdd 0 ix iy iw ibias iout muldiv

* a transient, because a failed operating point would pass silently as one
.control
tran 10n 4u
meas tran idd_avg avg i(Vdd) from=2u to=4u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
