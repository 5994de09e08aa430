grid: DC transfer error over Ix, Iy and Iw
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* inputs through the upstream source impedance
Iix 0 ix dc 1u
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iy dc 1u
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
shell rm -f grid.txt
set wr_singlescale
set wr_vecnames
set appendwrite
foreach iwv 10e-6 15e-6 20e-6
  alter Iiw dc = $iwv
  foreach iyv 1e-6 3e-6 5e-6 7e-6 9e-6 11e-6 13e-6 15e-6
    alter Iiy dc = $iyv
    dc Iix 1e-6 15e-6 2e-6
    let ix = vector(8)*2e-6 + 1e-6
    let iy = ix*0 + $iyv
    let iw = ix*0 + $iwv
    let iout = i(Vsense)
    wrdata grid.txt ix iy iw iout
  end
end
.endc
.end
