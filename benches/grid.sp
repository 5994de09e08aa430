grid: Iout over the DC grid of Ix, Iy and Iw
.include circuits/muldiv_core.spice
.include circuits/muldiv.spice

* inputs through the upstream source impedance, each source read by a 0 V meter,
* written at the middle of the grid, whose operating point muldiv.seeded takes
Iix 0 ixs dc 7u
Vmix ixs ix 0
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iys dc 7u
Vmiy iys iy 0
Riy iy 0 100meg
Ciy iy 0 1p
Iiw 0 iws dc 15u
Vmiw iws iw 0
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
* Under the kit's HSPICE compatibility ngspice solves every point of a DC sweep
* afresh, which here falls back to gmin stepping at each point unless the deck
* has nodesets. muldiv.seeded gives it those of the grid's middle point.
shell rm -f grid.txt
set wr_singlescale
set wr_vecnames
set appendwrite
foreach iwv 10e-6 15e-6 20e-6
  alter Iiw dc = $iwv
  dc Iix 1e-6 15e-6 2e-6 Iiy 1e-6 15e-6 2e-6
  let ix = i(Vmix)
  let iy = i(Vmiy)
  let iw = i(Vmiw)
  let iout = i(Vsense)
  wrdata grid.txt ix iy iw iout
  destroy all
end
.endc
.end
