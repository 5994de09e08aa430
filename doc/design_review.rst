Design review
=============

The plan was reviewed before design work began, and a second reading of the plan found four more cases (C1 to C4). The first cut was then measured and the plan revised, and R10 to R21 are the cases from that measurement and from the review of the revision. Each row gives the failing case, how severe it is, what we did about it and which run covers it. Figures are from ``signoff run signoff/muldiv.toml`` on the schematic, or from ``signoff sim signoff/muldiv.toml BENCH --corner tt`` where the row says tt. R1 to R9 and C1 to C4 give the figures of the first cut. R10 to R21 give those of the second cut, from ``signoff run signoff/muldiv.toml`` on the schematic at the commit that adds them (ed73964 for the circuit), unless the row says extracted. The extracted figures are from .ci/run at commit 02e6421. R25, R26 and R30 to R33 come from the review of the third revision, and R34 and R35 are our own findings on the third cut. Their extracted figures are from .ci/run on a clean clone of commit 65c88c5, and their schematic figures from the runs that doc/notes.md (Third cut) names. R27 and R29 come from the same review and R36 to R41 from the review of the third cut. They and our own findings on the fourth cut, R42 to R44, give the extracted figures of the runs that doc/notes.md (Fourth cut) names, and of .ci/run on a clean clone of commit 120d83e where the row says CI.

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
     - The second cut regulated nf to a vdd-referenced replica of n, which passed f + z with too little bandwidth (7.58 uA/V at ss_hot with the core extracted). The third cut leaves nf vss-referenced under a diode flip and cancels the feedthrough of the output cascodes with a replica (R26, R30 to R33), 3.81 uA/V at worst with the core extracted
     - psrr_1mhz row
   * - R14
     - The loop bench can pass a loop that it doesn't see
     - High
     - The loop bench prints the least gain margin and the slowest and fastest sense crossovers, records the sign of each loop, breaks the n diode, vcp, vcn and the flip's gate line, and runs at both loads with Ix and Iy apart. A positive-feedback loop within 1 dB of one counts as 0 degrees. The least margin is 46.4 degrees at ff_hot with the estimated wire loads, and 50.0 degrees once the drawn blocks' schematics lost them (.ci/run at commit 02e6421)
     - loop row, tests/test_loop.py
   * - R15
     - The zero-input output grows with Iw, +0.55 uA at ff_hot with Iw = 20 uA
     - Medium
     - A row of our own holds the output at Iw = 20 uA to the same 0.4 uA. With the regulated flip it was 0.023 uA at ff_hot, and with the diode flip it is 0.158 uA there (R25)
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
     - The second cut made the flip's gate line the dominant pole with a 12 kOhm, 15 pF zero at nf, at the cost of a slow doublet in the step (1.22 us at ss_hot). The third cut makes the flip a diode again, so nf is the gate line itself and nothing sits between them
     - loop row (nf probe), step row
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
   * - R25
     - A diode flip sized at 0.5 V of overdrive at its largest current brings back R15, because nf sits far below n at zero input with Iw = 20 uA
     - Medium
     - The flip keeps the second cut's sizing (0.5 V at mid-scale, about 1 V at 20 uA a unit). The zero-input output at Iw = 20 uA is 0.138 uA at ff_hot with the diode alone on the schematic and 0.158 uA with the cancellation and the core extracted, against 0.4
     - zero_output_iw20 row at every corner
   * - R26
     - The supply reaches a vss-referenced nf through the f and z output cascodes, about twice the plan's figure
     - High
     - Decided on the schematic at ss_hot, ff_hot and ss_cold (doc/notes.md, Third cut). The diode flip alone settles in 0.85 us but gives 5.57 uA/V at 1 MHz at ss_hot, and the regulated flip settles in 1.17 us. The diode flip is kept with the cancellation of R30 to R33, and with the core extracted it gives 3.81 uA/V at worst (ff_hot) and settles in 0.84 us. XPCO stays at four times XPC0, and nf is routed with the vss-side nets
     - psrr_1mhz and settling rows, the comparison in doc/notes.md
   * - R30
     - A replica diode at 0.5 uA is too slow to cancel at 1 MHz
     - Medium
     - The diode XNK0 and its copy XNK1 are W = 10 um, L = 4 um at 2 uA. The pole at rc is 33 ns at ss_hot and 24 ns at tt on the schematic (nodes bench), slower than the plan's 10 to 20 ns because XCK (R33) sits on rc, and the row is met with it
     - psrr_1mhz row at every corner
   * - R31
     - Injecting the cancellation at n leaves the flip's delay uncancelled and makes 10 MHz worse
     - Medium
     - The copy sinks from nf, ahead of the flip, through a cascode on vcn, and no PMOS stage injects into n. The rejection at 10 MHz (a stretch row) is 34.6 to 37.6 uA/V with the core extracted, against 25 to 62 uA/V with the regulated flip
     - psrr_1mhz row, psrr_10mhz stretch row
   * - R32
     - Fast replica devices can't also match to a fraction of a percent
     - Medium
     - The cancellation runs at 2 uA in W = 10 um, L = 4 um units. Eight mismatch samples at tt on the schematic gave 1.25 to 1.45 uA/V at 1 MHz against 1.34 nominal, and a row of our own holds mean plus 3 sigma of 8 samples with the core extracted to 5 uA/V (3.45 uA/V)
     - psrr_1mhz_mismatch row
   * - R33
     - The replica covers only the cascodes, not n's wiring or XNFC1's overlap
     - Medium
     - XCK from rc to vdd takes the rest. Its side was swept from 4 to 24 um on the extracted core and 13 um (about 0.35 pF) gave the least, 3.72 uA/V at ss_hot against 6.02 with 4 um. It is larger than the plan's 95 fF because it also cancels part of the cells' own answer
     - psrr_1mhz row with the core extracted
   * - R34
     - The cancellation copy's 2 uA returned through one ibias unit in the Im sink offsets the output, because each device of the chain sits at another drain voltage
     - Medium
     - Found on the schematic: the zero-input output fell to -0.18 to -0.28 uA at ss_hot, ff_hot and ss_cold. The copy's DC current is now returned by a second chain of the same devices without the replicas, whose copy sits in the Im sink under the same cascode. The two copies agree within 5 nA at every corner
     - zero_output and zero_output_iw20 rows
   * - R35
     - Raising Im alone does not make n faster within the supply row, because the n diode leaves saturation at full scale when hot
     - Medium
     - With 400 um² units the n node took 74 ns at ss_hot at Im = 5 uA, 67 ns at 8 uA and 68 ns at 10 uA (Iy = 1 uA end of the step), and 82, 93 and 100 ns at Ix = Iy = 15 uA, while the supply at tt rose to 593 and 599 uA. The n diode and the two output units are now 156 um² units (W = 25 um, L = 6.25 um) at Im = 5 uA, and n takes 35 and 44 ns, below nf (53 and 58 ns)
     - settling row, nodes bench in make datasheet
   * - R27
     - A vcp cascode in the splitter diode's leg can't conduct at Ix = 1 uA, because XPX0 has 0.28 V across it and the cascode would get 0.21 V, so the hx loop would pull XPX0 into triode
     - Medium
     - Not built. The diode keeps no cascode, so the case does not arise in the circuit as it stands. The splitter's drain voltages, with a level shift in the follower first, wait for the work on the transfer's precision
     - grid at Ix = 1 uA at every corner, loop row
   * - R28
     - The macro's matched output group crossed blocks, and nf was placed beside vdd
     - High
     - The n diode (XPN0, XPNC0) moved from muldiv_subtractor into muldiv_outmirror, where it is drawn with the output units XPO1 and XPO2 as one common-centroid group of halves between dummies, the diode at the centre. In the core's hand-listed channels nf sits next to vss and n has vdd beside it. The core's rejection at 1 MHz went from 4.182 to 4.074 uA/V at ss_hot (core extracted, 2dafddc). The group's own row, the 1:2 at full scale, misses for a reason of the circuit (R45)
     - LVS of muldiv_core, muldiv_outmirror and muldiv (CI), psrr_1mhz row (CI), outmirror_ratio row
   * - R29
     - Holding each cell while unbiased still leaves the lag of the pw line, which starts 0.30 V away when Iw returns from 0
     - High
     - Each squarer holds f, a and its sense line while unbiased, and the second cut's pull-down on pw is back beside the hold, in its own n-well and with its path to vss through a switch on vcn. Nothing of it draws more than 7 pA from a signal node in range, and only a gate touches iw. With the core extracted the peak after Iw returns is 37.3 uA, the arrival peak 28.1 uA and the recovery 7.21 us, against 59.6 uA, 60.0 uA and 9.92 us
     - iw0_overshoot, nobias_arrival_peak and nobias_recovery rows (CI)
   * - R36
     - The mismatch row's out-of-reach records were text, which signoff reads as file names, so the row gave an error
     - Low
     - The records are four files of the project (doc/out_of_reach/, three attempts and the analysis), which the lock names, and the pending row lost its 'tool:' sentence
     - CI's report on the mismatch row
   * - R37
     - The diode flip gave up the subtractor's equal drain voltages: the zero-input output at Iw = 20 uA rose to 0.158 uA (Iy = 15 uA) at ff_hot, 3.5% of the reference's peak at light load
     - High
     - The zero_parts bench splits the output at Ix = 0 into the cells' sense currents and ratios, the flip, the cancellation chains and the output mirror. The cells' ratios (up to 0.098 uA), the flip (0.043 uA) and the Im removal (−0.032 to +0.047 uA, R42) were the large parts. R39 and R42 fix them, and the flip cascodes are W = 150 um, L = 1.5 um (R43). Every point is within −0.028 and +0.042 uA now
     - zero_output and zero_output_iw20 rows (CI), zero_parts bench
   * - R38
     - The model's agreement fell from 0.27 to 0.64% FS, with 20 of 136 nA explained
     - Medium
     - Block fixtures compared with the whole circuit node by node: the drawn splitter copies and Im sink run 0.3 to 0.6% away from their schematics (61 and 56 nA at ff_cold), and the 1:2 ratio bends with the current in n (17 nA). The fixtures now take the splitter copies and the subtractor from the simulated core, and the model has rslope and rcurve for the bend. Agreement 0.145% FS at worst (tt)
     - model_agreement row (CI)
   * - R39
     - The cells' outputs see unequal drain voltages on n and nf, and the sign flips across the corners
     - High
     - A second cascode XPCO2 on vcs2, 0.2 to 0.4 V under vcs, in every cell, with XPCO's size and fingers so that the replicas XPK1 and XPK2 still match. The cells' ratio part fell from 0.098 to 0.007 uA at worst (ff_cold). At ss_hot with Ix = Iy = 0 and Iw = 20 uA the model calls XPCO2 36 mV out of saturation, and the part there stays at −0.003 uA
     - zero_output and zero_output_iw20 rows (CI), zero_parts bench
   * - R40
     - The Iy step's falling edge makes the block sink current from the PFC input, −5.08 uA at ff_hot for 0.24 us, because the f cell answers later than the h cell
     - Medium
     - Not fixed. With the second cascode it is −5.11 uA at ff_hot and −3.48 uA at ss_hot (step bench, extracted). Bringing the f cell's falling edge in line with the h cell's is a change of the sense loop, and the row of our own on the least iout comes with it
     - step bench record
   * - R41
     - Every row is printed "on the schematic", and transfer_typical is judged on the extracted core, not on schematic transistors
     - Medium
     - Every drawn leaf (core, splitter, bank, bias, output mirror) is listed with its layout in signoff/muldiv.toml, so every row there runs on extracted blocks and signoff prints it as extracted. The wires between blocks are in the macro's own rows (signoff/muldiv_macro.toml). The loop row can't run on extracted blocks and stands on the schematics in signoff/schematic.toml. transfer_typical has no separate run on schematic transistors
     - the rows of signoff/muldiv.toml and signoff/muldiv_macro.toml (CI)
   * - R42
     - The drawn Im sink (three 25 um fingers) and the output mirror's 2 Im removal (single 75 um devices) sat in different places of the model's width bin, so the removal missed 2 Im by up to 0.5% and the extracted zero output moved by −0.032 to +0.047 uA against the schematic
     - High
     - XNM0 and both removal units are written as three 25 um devices each, as drawn, and the output part of the zero-input output is 0.002 to −0.016 uA on the schematic and the extraction alike. The splitter copies have the same cause against the undrawn splitter diodes (+0.8 to 1.1% of gain), which the model's fixtures now carry and the precision work must fix
     - zero_output rows (CI), zero_parts bench
   * - R43
     - Larger flip cascodes buy output resistance but delay f + z against g + h: W = 300 um, L = 2 um took the rejection at 1 MHz at ss_cold from 1.25 to 5.05 uA/V on the schematic
     - Medium
     - W = 150 um, L = 1.5 um, whose flip part is 0.026 uA and whose rejection at 1 MHz is 4.18 uA/V at worst with the core extracted and XCK at 14 um
     - psrr_1mhz row (CI)
   * - R44
     - The old positive zero-input offset at high Iw hid part of the negative gain error at full scale, so the grid error grows once it is gone
     - Low
     - No change. On the schematic the worst grid error went from 1.44 to 1.83% FS at tt and from 2.81 to 3.16% FS at ff_hot. The rows hold, and the gain error (square law, the splitter's compression and its fingers) is the next precision work
     - transfer_typical and transfer rows (CI)
   * - R45
     - The n diode and the output units run in triode at iout = 0.5 V, about 0.3 V across against a saturation voltage of 0.57 V at ff_hot, so XPOC's 1.6 V more of drain voltage moves the 1:2 ratio by 1.93% FS
     - Medium
     - The diode and the units went to W/L = 16 (50/3.125 um, the same gate area), which puts them in saturation at every corner. The ratio's worst error is 0.478% FS at ff_hot (extracted, `make signoff` at 2d9e107, the circuit of 1a46dad). Longer cascodes (6.8% FS) and W/L = 8 (1.29% FS) were tried first, on the schematic. The cost is in R48
     - outmirror_ratio row (CI)
   * - R46
     - The b and s lines between the bank and the cells are not static for the supply. Each carries about 250 fF to vdd, mostly in the core's channels and columns, and the four cells do not answer it alike, so the whole macro misses the 1 MHz rejection (5.40 uA/V at ff_hot) although the blocks alone meet it
     - High
     - The bank is mirrored beside the output mirror, which took the lines from about 1,000 to 200 um and the figure from 6.95 to 5.47 uA/V. Shields, XCK and a tighter floorplan moved the worst corner by 0.1 uA/V or less, and two other orders of the core's right-edge columns made it 0.3 to 0.4 uA/V worse. Balancing the lines inside the cells' channels is the next attempt, and the row stays in signoff/pending
     - psrr_1mhz_macro row (CI)
   * - R47
     - The core's vdd and vss leave through single metal4 columns 0.6 um wide and about 500 um long, so the rows see supply drops that the capacitance-only extraction does not show
     - Medium
     - Not fixed. Wider rail columns, or straps from the rings into the core, come with the next layout of the core. No run covers it, because the extraction has no resistance
     - none yet
   * - R48
     - With the output mirror at W/L = 16 (R45), its units have twice the transconductance, and at 10 MHz gn no longer follows vdd, so the supply reaches the output at twice the weight: psrr_10mhz rose from 36.7 to 65.3 uA/V (ss_hot) and psrr_1mhz_macro from 5.40 to 5.57 uA/V (ff_hot)
     - Medium
     - Not fixed. psrr_10mhz is a stretch row, already missed, and psrr_1mhz_macro stays in signoff/pending with its figure. Capacitance from gn to vdd, which makes gn follow the supply, is the next step
     - psrr_10mhz and psrr_1mhz_macro rows (CI)
