mc: transfer error at Ix = Iy = 7.5 uA, Iw = 10 uA, one mismatch sample
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* inputs through the upstream source impedance
Iix 0 ix dc 7.5u
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iy dc 7.5u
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

.control
op
let err_pct = (i(Vsense) - 7.5e-6*7.5e-6/10e-6)/22.5e-6*100
print err_pct
.endc
.end
