Design review
=============

The plan was reviewed before design work began, and a second reading of the plan found four more cases (C1 to C4). The first cut was then measured and the plan revised, and R10 to R21 are the cases from that measurement and from the review of the revision. Each row gives the failing case, how severe it is, what we did about it and which run covers it. Figures are from ``signoff run signoff/muldiv.toml`` on the schematic, or from ``signoff sim signoff/muldiv.toml BENCH --corner tt`` where the row says tt. R1 to R9 and C1 to C4 give the figures of the first cut. R10 to R21 give those of the second cut, from ``signoff run signoff/muldiv.toml`` on the schematic at the commit that adds them (ed73964 for the circuit), unless the row says extracted. The extracted figures are from .ci/run at commit 02e6421.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - PMOS mobility reduction costs 3.4 to 4% FS at tt, Ix = Iy = 15 uA, Iw = 10 and 20 uA
     - High
     - NMOS loop with MB and MC in an isolated p-well tied to s. The squarer bench gives a u² error of -0.15%, -0.24% and -0.75% at Iw = 10, 15 and 20 uA at tt, and 1.37% FS at the output from the cell alone
     - squarer bench (tt), grid at every corner
   * - R2
     - Splitter copies enter the output linearly (4 x ε), so small copies give 3 sigma near 10% FS at mid-scale
     - High
     - Copies are cascoded and drawn from one gate line each. They are 200 um² units for now, and the mc row misses (mean and 3 sigma reach 21% FS), so it is listed in signoff/pending
     - mc row, 100 samples at tt
   * - R3
     - A cubic model term is zero by symmetry
     - Medium
     - The model is not built yet. Its description is I0 - u/2 + a2 u² + a4 u⁴ per cell, and the fit in muldiv/squarer.py already uses a quartic
     - model row, listed as pending
   * - R4
     - A flipped follower lets MB leave saturation at full scale when hot
     - High
     - Super source follower with a PMOS shunt and IS = 2.5 Iw, so f sits one VSG below vdd
     - grid at ss_hot and ff_hot (3.4% FS worst, ff_hot)
   * - R5
     - Nodes a and c run out of room at Iw = 20 uA when hot
     - High
     - Signal overdrive near 0.6 V at tt, MD one unit at 2 Iw, and the sources into f and c cascoded on vcp. The grid meets 5% FS at ss_hot
     - grid at ss_hot, Iw = 20 uA rows
   * - R6
     - The f cell's sense mirror cannot both match and settle
     - High
     - Active sense mirrors biased from ibias, identical in all four cells. The step settles in 0.93 us at tt but 1.48 us at ss_hot, where the f cell at IC = I0/16 lags the h cell, so the settling row is listed as pending. The sense loop has 26 to 37 degrees of margin over the corners, below the 45 of its row, and is listed too
     - step row, loop row
   * - R7
     - The iy line is either mismatched or slow
     - High
     - ix and iy lines have a follower biased at 10 uA, so the pin sees only its own capacitance. The iw line is a plain diode because Iw never goes below 10 uA
     - step row, loop row
   * - R8
     - The mismatch target had no margin for the estimate
     - Medium
     - The row takes 100 samples. It misses today, so the margin question waits for the sizing
     - mc row
   * - R9
     - A shared MD would slow node c and couple the cells
     - Medium
     - MD is not shared. Each cell has its own ID source
     - step row
   * - C1
     - Bank and sense mirrors cannot meet the mismatch, headroom and settling budgets together
     - High
     - The case holds. The mc row gives mean and 3 sigma of -21.2% and +20.6% FS against 6%. It stays open and listed until the three budgets are closed together
     - mc row
   * - C2
     - Rows that the specification marks as extracted are judged only on the schematic
     - High
     - The core is now drawn by layout/muldiv_core.tcl, DRC and LVS pass in signoff/muldiv_core.toml, and grid, zero, psrr, step and mc run with the extracted core inside the whole circuit. The loop and budget benches edit the schematic text, so they run on the schematic, and the report says so
     - signoff/muldiv_core.toml, signoff/muldiv.toml
   * - C3
     - The loop bench skips the low input currents where the active mirrors are least stable
     - High
     - The loop bench sweeps Ix = Iy over 0, 0.05, 0.15, 0.5, 1.5, 5 and 15 uA at Iw = 10 and 20 uA and reports the least margin of all 19 loop instances. The splitter loops keep 53 degrees or more at tt. The least margin is in the sense loop at Iw = 20 uA, and it barely moves with the input current
     - loop row
   * - C4
     - A negative supply slope of any size passes the DC rejection row
     - Medium
     - The DC figure is the absolute value of the slope, and a test with a slope of -6 uA/V checks that it exceeds the row's limit
     - tests/test_psrr.py
   * - R10
     - Precision mirrors run near weak inversion, so mc at tt gives a sigma of 6.96% FS
     - High
     - The f + z flip is regulated at 0.5 V of overdrive (0.59% FS of sigma against 3.62), the bank runs at half current with long copies (ID 0.50, IB 0.29) and the sense units are longer (diodes 2.06, output copies 1.78, copies into a 1.53). The sense lines and the splitter copies stay over their lines, because a unit that meets them puts about 60 pF on a line that must cross at 1 MHz. Mean and 3 sigma now reach -11.15% and +11.26% FS against 6% on the schematic, and -13.25% and +10.84% with the core extracted, and the row is listed
     - mc row (100 samples), make budget
   * - R11
     - The cells answer a step at different speeds, 1.48 us at ss_hot
     - High
     - A 2 uA sense pedestal and a source-follower gate driver bring the slowest sense loop to 1.1 MHz at ss_hot (0.35 before), and every loop keeps 45 degrees. Settling is now set by the zero of the flip's regulation, 1.14 us at ss_hot on the schematic and 1.22 us with the core extracted, and the row is listed
     - step row, loop row (slow_sense_mhz, fast_sense_mhz)
   * - R12
     - vcp is a weak line that n and nf kick during the step
     - Medium
     - vcp comes from four replica branches on one node under the follower, with a 40 x 40 um MIM to vdd. With the first-cut squarer this took the tt step from 1.36 to 1.07 us. The loop bench breaks the vcp diodes
     - step row, loop row
   * - R13
     - The f and z output wells couple the supply into nf, 5.2 uA/V at 1 MHz
     - High
     - nf is regulated to a vdd-referenced replica of n, and its zero goes to vdd, so nf follows the supply as n does. The 1 MHz figure is 2.84 uA/V at tt but 6.51 at ss_hot on the schematic, where the regulation passes f + z with too little bandwidth, and 4.47 and 7.58 uA/V with the core extracted. The row is listed
     - psrr_1mhz row
   * - R14
     - The loop bench can pass a loop that it doesn't see
     - High
     - The loop bench prints the least gain margin and the slowest and fastest sense crossovers, records the sign of each loop, breaks the n diode, vcp, vcn and the flip's gate line, and runs at both loads with Ix and Iy apart. A positive-feedback loop within 1 dB of one counts as 0 degrees. The least margin is 46.4 degrees at ff_hot with the estimated wire loads, and 50.0 degrees once the drawn blocks' schematics lost them (.ci/run at commit 02e6421)
     - loop row, tests/test_loop.py
   * - R15
     - The zero-input output grows with Iw, +0.55 uA at ff_hot with Iw = 20 uA
     - Medium
     - A row of our own holds the output at Iw = 20 uA to the same 0.4 uA. With the regulated flip it is 0.023 uA at ff_hot
     - zero_output_iw20 row
   * - R16
     - The worst settling is at a crossing, not a locked corner
     - Medium
     - signoff/crossings.toml holds six crossings with rows of our own for the step and the zero-input output, and ``make crossings`` runs the grid too
     - settling_crossings and zero_output_crossings rows
   * - R17
     - The sources into a and c can't run at 0.5 V of overdrive at ss_hot with Iw = 20 uA
     - High
     - The bank copies have no cascode and run with about 0.72 V of VSG over Vth on the upper device of each stack there, matched by area (about 1,860 um² a unit). The splitter copies keep their first size, because larger ones left saturation or cost the hx and hy loops their margin. The thinnest device is the copy into a, 0.055 V above saturation
     - grid row at ss_hot (2.06% FS)
   * - R18
     - Resistor degeneration can't narrow the sense loop's range
     - Medium
     - No degeneration is used. The pedestal narrows the range instead, and the slowest sense loop crosses at 1.1 MHz at ss_hot
     - loop row
   * - R19
     - A regulated flip has no room for a second pole
     - High
     - The flip's gate line is the dominant pole and a 12 kOhm, 15 pF zero keeps nf resistive at the crossover. The regulation keeps at least 46 degrees at every corner, at the cost of a slow doublet in the step
     - loop row (gf probe), step row
   * - R20
     - The supply table did not close
     - High
     - The bank at half current and the new driver saved about 90 uA, which pays for the pedestal, vcs, the vcp branches and the regulation. The supply current is 589 uA against 600
     - supply_current row
   * - R21
     - Wells tied to their own source only move the feedthrough
     - Medium
     - Every cell keeps its output cascode's well on vdd, and nf follows vdd. The drawn cells are one cell placed four times, so every well sees the same wiring
     - psrr_1mhz row on the extracted core
   * - R22
     - With Iw at 0 or ibias late, every cell loses its bias and the four restart unequally, so the output overshoots to 60 to 146 uA
     - Medium
     - Not fixed. Three attempts on the Iw bank (a pull-down on pw, a floor of 3.4 and of 7 uA on the iw line) either left the peak or leaked 4 to 6.6 nA into Iw when hot. Holding each cell's f node while it is unbiased is the next step
     - iw0_overshoot, nobias_arrival_peak and nobias_recovery rows (pending)
   * - R23
     - The splitter copies compress by 0.8% over the input range, which the budget's mirror line does not hold
     - Medium
     - Not fixed. The diode XPX0 and its copies sit at drain voltages that move 0.33 V apart over the range. The error partly cancels the square-law line at Iw = 10 uA, and the transfer rows hold
     - make budget (splitter line), transfer rows
   * - R24
     - A block schematic that drifts from the drawn core is simulated nowhere, because the whole circuit runs the extracted core
     - Medium
     - The model is fitted from the schematic blocks and compared with the whole circuit on the extracted core, so such a drift moves model_agreement
     - fault squarer_short_md.patch (model_agreement row)
