powerup: vdd ramps from 0 in 10 us with Ix = Iy = 7.5 uA, Iw = 10 uA and ibias present
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* The upstream sources sit on their own rail, already up, so a pin can rise only a diode
* above it while vdd is low. An ideal source alone would park the pins near 100 V.
.model dclamp d(is=1e-15)
Vup up 0 {vdd}

* inputs through the upstream source impedance
Iix 0 ix dc 7.5u
Rix ix 0 100meg
Cix ix 0 1p
Dix ix up dclamp
Iiy 0 iy dc 7.5u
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

* The operating point takes the dc value and the transient starts from the ramp,
* so op1 holds the output that the ramp must reach
Vdd vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
Xdut vdd 0 ix iy iw ibias iout muldiv

.control
set wr_singlescale
set wr_vecnames
op
let iout_dc = i(Vsense)

tran 5n 26u 0 5n
let iout = i(Vsense)
let supply = v(vdd)
let reference = 0*iout + op1.iout_dc
wrdata powerup.txt iout supply reference
.endc
.end
