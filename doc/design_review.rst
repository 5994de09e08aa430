Design review
=============

The plan was reviewed before design work began, and a second reading of the plan found four more cases (C1 to C4). Each row gives the failing case, how severe it is, what we did about it and which run covers it. Figures are from ``signoff run signoff/muldiv.toml`` on the schematic, or from ``signoff sim signoff/muldiv.toml BENCH --corner tt`` where the row says tt.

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
     - The case holds for the plan. The drawn core, its configuration of kind analog and the extracted reruns of grid, zero, psrr and step are not built yet and are listed
     - signoff/pending (extraction, extracted_rows)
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
