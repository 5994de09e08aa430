psrr: supply rejection at Ix = Iy = Iw = 10 uA
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* inputs through the upstream source impedance
Iix 0 ix dc 10u
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iy dc 10u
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

* supply with a +-50 mV step source and 1 V of AC
Vdd vdd0 0 {vdd}
Vstep vdd vdd0 dc 0 ac 1
Xdut vdd 0 ix iy iw ibias iout muldiv

.control
* Under the kit's HSPICE compatibility ngspice solves every point of the DC sweep
* and the AC run's operating point afresh, with gmin stepping here unless the deck
* has nodesets. muldiv.seeded gives it those of the point as written, Vstep = 0.
set wr_singlescale
set wr_vecnames
dc Vstep -0.05 0.05 0.025
let vdd = v(vdd)
let iout = i(Vsense)
wrdata psrr_dc.txt vdd iout
ac dec 20 1k 100meg
let iout_mag = mag(i(Vsense))
wrdata psrr_ac.txt iout_mag
.endc
.end
