# Design notes

These notes keep the choices we made and each failure we met on the way, with its cause and fix. Figures come from `signoff sim signoff/muldiv.toml BENCH --corner CORNER` on the schematic, unless a note says otherwise. The first cut comes first, then the second cut, which sized the mirrors for matching and reworked the sense loop, the subtractor and the bias, then the third cut, which made the f + z flip a diode again and cancels its supply feedthrough, and then the fourth cut, which holds the subtractor's drain voltages again and restarts the cells together.

## First cut

### Squarer choice

We benched the squarer alone first (benches/squarer.sp, one cell on the real Iw bank, u swept from 0 to 3 I0). The loop is NMOS, with MB and MC in an isolated p-well tied to s. All loop devices are one unit (W = 10 um, L = 16 um) or a repeat of it, so that no width or length effect puts a systematic offset into the loop. The choice is:

| Quantity | Choice | Reason |
|---|---|---|
| MA, MC, MD | 1 unit each | MA = MC keeps IA + IC even in u |
| MB | 3 units | lower current density, so s sits about 0.3 V above vss at tt |
| IB, ID | Iw and 2 Iw | gives β = I0/Iw = 0.99 with unit devices only |
| IS | 2.5 Iw | covers IB + IC at u = 0 with half an Iw left for the shunt |
| Signal overdrive at u = 0 | about 0.6 V at Iw = 10 uA, tt | MC keeps about 0.15 V at u = 3 I0 |
| Sense mirror | PMOS unit W = 50 um, L = 4 um, k = 4 | 0.27 V overdrive at IC = 20 uA |

MB was later cut to a quarter of the area at the same W/L (see the sense loop below).

The squarer bench at tt (`make squarer`), after the fixes below, gives β = 0.992, 0.992 and 0.993 at Iw = 10, 15 and 20 uA. The u² coefficient is low by 0.15%, 0.23% and 0.72%, and the output error that the cell alone would give over the grid is at most 1.37% FS (law_fs_pct). The mobility term that the review feared (R1) is therefore inside its 1.2% FS line at tt, so we kept the NMOS loop with the isolated p-well and did not move to a fixed I0.

### Failures and fixes

**Deep n-well diode model hangs.** The kit's parasitic p-well to deep n-well diode stopped the operating point (time step too small) whenever it was reverse biased. We replaced it with an estimated plain capacitor of 0.4 fF/um², read from an AC run of the same model at 0 V. Leakage of that junction at 125 C is therefore not simulated yet.

**Copies out of saturation.** The first cascode bias put the PMOS copies at 0.26 V across while the diodes had 0.5 V, and the output at zero input was 1.25 uA at Iw = 20 uA. The replica's cascode diode was made narrower (W = 5 um), which lowers vcp by about 0.13 V.

**Oscillation at 5.3 MHz.** The step bench swung the output over 125 uA. The super-source-follower loop at node f and the sense-mirror follower loop were both too fast for the pole of their gate lines. We raised Cf to a 35 x 35 um MIM, put 20 uA into each sense follower and a 30 x 30 um MIM at x, and made the Iw input and the Iw PMOS line plain diodes (Iw never goes below 10 uA, so they do not need an amplifier).

**Supply rejection at 1 MHz.** It was 32 uA/V. The compensation capacitors at x, px, py and r went to vss, although those nodes must follow vdd. Moving them to vdd gave 5.8 uA/V. The rest came from the drain junctions of the big cascodes at n and at the subtractor, which see the supply through the substrate. These devices are now estimated as two fingers on a shared drain, which gave 4.4 uA/V at tt. The compensation that the sense loop needed later (below) slowed that loop and brought the figure back to 5.7 uA/V at tt and 8.6 uA/V at ss_hot, so the row is open after three attempts. A 45 x 45 um capacitor at x gives 5.7 uA/V and a 30 x 30 um one 5.0 uA/V, which says that the sense loop's bandwidth, not the capacitor's reference, now sets the figure.

**Gain error growing with Iw.** The grid had a gain error of -1.4% at Iw = 10 uA and -5.9% at Iw = 20 uA, far more than mobility alone. The follower set the sense diode's drain 0.14 V away from the drains of its copies, and both sat within 0.1 V of saturation, where the output conductance is high. We gave the diode its own cascode on vcp and added a PMOS level shift after the follower, so x sits about 1.3 V below vdd and every unit of the mirror has the same drain voltage. The squarer's u² error fell from -5.6% to -0.75% at Iw = 20 uA, and the grid error at tt from 2.9% to 1.5% FS.

**Offset from unequal output nodes.** The f and z outputs went into a wide-swing flip at 0.9 V while the g and h outputs went into n at 2.1 V. Their cascoded outputs still depend on the drain voltage, and the output at zero input was 0.41 uA at Iw = 20 uA, with an offset on the grid that grew with Iw. The flip is now a plain cascode stack, so nf sits at two VGS, close to n.

**Sense loop with 10 degrees of margin.** The loop bench (muldiv/loop.py) broke every amplifier loop and found the sense-mirror loop (node g) of every squarer at 10 degrees at Iw = 20 uA, crossing at 7 MHz. The step bench rang for a microsecond after each edge, and at ff_hot the margin was 7.6 degrees. The second pole is not the driver but node a. The copy XPA feeds a, and through MB, s and MC it returns to x in the same sense as XP0, so at u = 0 the path through a doubles the loop gain and adds the pole of a (about 1.3 pF on the diode MA). The attempts, all at tt, were:

| Attempt | Change | Phase margin | Step settling |
|---|---|---|---|
| 0 | 8 uA follower, 30 x 30 um MIM at x | 10.0 deg | 0.87 us |
| 1 | 16 uA follower, 45 x 45 um MIM at x | 30.7 deg | 1.05 us |
| 2 | as 1 with a 60 x 60 um MIM at x | 38.4 deg | 1.76 us |
| 3 | as 1 with MB units at a quarter of the area (W = 5 um, L = 8 um) | 31.9 deg | 0.93 us |

We kept attempt 3. A larger x capacitor buys margin only by slowing the f cell at IC = I0/16, and more driver current does not help because the driver is not the second pole. The loop_stability row stays open in signoff/pending. The way out is to take the copy into a off the sense gate line (for example a separate diode for the copy into a, or a lead resistor at a), which needs its own review.

**Settling after the Iy step.** After each edge the f cell, whose IC falls to I0/16, answers later than the h cell, and their difference overshoots (38 uA on the rising edge at ff_hot before the sense loop was compensated). On the falling edge the standing current at n was briefly lost and the output went to -3.9 uA. The attempts were a smaller capacitor at x (22 x 22 um, 1.47 us at ff_hot), a standing current Im of 6 uA (1.49 us at ff_hot, no gain), and the sense-loop compensation above (0.93 us at tt, 1.48 us at ss_hot and 1.04 us at ff_hot in the full run). The settling row stays open.

## Second cut

`make budget` sums (dIout/dVth)·Avt/sqrt(W·L) over every device at the mc point. On the first cut it gave 6.71% FS of sigma against 7.27% from the 100-sample mc row, and it put the error in the groups of the architecture's mismatch table. The second cut sized those groups for matching, moved the Iw bank to half current, put a pedestal under each sense line, regulated the f + z flip, and made vcp stiff. The table gives each group's sigma in % FS at Ix = Iy = 7.5 uA, Iw = 10 uA, tt, from `make budget` on each cut.

| Group | Target | First cut | Second cut |
|---|---|---|---|
| Subtractor f + z flip | 0.5 | 3.62 | 0.59 |
| Bank ID copies | 0.5 | 2.72 | 0.50 |
| Sense diodes XP0 | 0.5 | 2.57 | 2.06 |
| Sense output copies | 0.45 | 2.26 | 1.78 |
| Sense copies into a | 0.4 | 1.97 | 1.53 |
| Splitter copies and diodes | 0.4 | 1.75 | 1.78 |
| Bank IB copies | 0.35 | 1.54 | 0.29 |
| Loop devices | 0.35 | 1.53 | 1.27 |
| Everything else | 0.3 | 1.12 | 0.93 |
| Root-sum-square | 1.3 | 6.71 | 4.01 |

### Mismatch row out of reach with these sense lines

The sense lines and the splitter copies stay far over their lines, and the mismatch row stays open. Each cell sources k·(IC + Ip) into the subtractor and the output mirror doubles it, so at the mc point the z cell alone carries 8 × 12 uA = 96 uA of pedestal through its sense mirror. A ratio error ε of that mirror appears as 96 uA·ε at the output, so the group's line of 0.5% FS (0.11 uA over four cells) needs ε near 0.06%, which at 0.39 V of overdrive is a unit of about 6,000 um². The architecture's 630 um² assumed a lower gm/I. Units of that size put some 60 pF on each g line, and the driver can't move that at the 1 MHz crossover that settling needs within the supply budget. The attempts were:

| Attempt | Change | Result |
|---|---|---|
| 1 | bank copies as long uncascoded stacks at half current, sense pedestal of 2 uA | mc sigma 6.29% FS (100 samples, tt), with the first-cut subtractor |
| 2 | regulated f + z flip at 0.5 V of overdrive | flip share 3.62 to 0.52% FS, mc sigma 5.51% FS with the first-cut squarer |
| 3 | sense units from L = 4 to L = 6 um, single long loop devices, both merged | root-sum-square 3.70% FS with splitter copies of W = 100, L = 8 um, 4.01% FS with the first size |

Larger sense units were also tried. W = 80, L = 10 um went unstable (0 degrees at 3.2 MHz), W = 75, L = 6 um kept 41 degrees at ff_hot, and W = 50, L = 8 um kept 46 degrees but its slowest crossover fell to 1.19 MHz at tt, which is under 1 MHz at ss_hot. Splitter copies of W = 60, L = 13 um (0.55% FS) left saturation under vcp at ss_hot (grid 8.4% FS there), and W = 100, L = 8 um (0.88% FS) brought the hx and hy loops down to 35.6 degrees at tt with Ix and Iy apart at Iw = 20 uA. We went back to the first size. Closing the row needs a subtractor whose pedestals are not some fourteen times the product, which is a change of architecture.

### Squarer and Iw bank

The bank now runs at half current, IB = Iw/2 and ID = Iw, with IS = 2 Iw. Its PMOS copies are long stacks of two W = 58, L = 16 um devices with no cascode (about 1,860 um² a unit, with 0.72 V of VSG over Vth on the upper device at ss_hot with Iw = 20 uA, from an operating point of the model bench's squarer fixture), because a copy with more overdrive does not fit under vcp. MB and MD keep β at 0.993 by their W/L. The loop devices are single W = 6, L = 20 um units (MA and MC two each, MD one, MB three). Stacks of two W = 7, L = 11.2 um units raised the one-cell square-law error from 1.37 to 1.99% FS at tt, because the lower device of a stack carries little of dIout/dVth and the short units sit in another model bin. Single units of W = 5, L = 16 gave 1.34%, W = 4, L = 12.8 gave 1.24% and W = 6, L = 20 gives 1.15% FS.

Each sense line carries a pedestal Ip = 2 uA, drawn at x by XNP and removed at a by XNA, so the sense diode never runs below Ip + I0/16 and the slowest sense loop crosses at 1.1 MHz at ss_hot against 0.35 MHz before. The k·Ip that reaches the subtractor is the same in all four cells and cancels. The squarer bench subtracts the pedestal sink's own current from its reading of IC.

The sense loop's second pole was the g line, driven through the NMOS follower and the level shift in series (about 7.2 kOhm against 2.7 pF, 8 MHz). The level shift is now a PMOS source follower that drains to vss, so the g line sees only its 1/gm, and the NMOS follower runs at 4 uA and drives only that gate. A lead resistor of about 3.9 kOhm in series with Cx puts a zero near 10 MHz. The replica line gr had rung at 27 degrees and coupled into every cell through 800 um² of driver gates, so the drivers' current sources are now W = 44, L = 1 um. More driver current alone had made the margin worse (23 degrees), and a smaller Cf with smaller pedestal sinks went unstable (−63 degrees).

**Sensitivity steps that added up.** The first sum of dIout/dVth gave sensitivities that rose in a staircase along units in parallel. The value of delvto saved before a step lived in the plot of the previous operating point, so it was gone when the step was undone, and every step stayed in. muldiv/budget.py saves it before any plot exists and restores it after each run.

**Headroom.** The longer sense units dropped x by 0.16 V and left MC 2 mV out of saturation at ss_hot with Iw = 20 uA and Ix = Iy = 15 uA. A narrower follower (W = 10, L = 2 um) brought it to 0.22 V. The copy into a, XPCA, is the thinnest device of the cell at 0.055 V above saturation there, after vcs was raised by making XQB L = 8 um, which in turn leaves XP0 0.087 V at ss_cold with Iw = 20 uA.

### Subtractor, output mirror and bias

The f + z flip is a wide-swing cascode of 8 units a side, each unit two W = 10 um, L = 10.5 um devices in series (210 um²). It runs at 0.5 V of overdrive at the mid-scale point (6.9 uA a unit at Ix = Iy = 7.5 uA, Iw = 10 uA) and near 1 V at its largest current (20 uA a unit at zero input, Iw = 20 uA). Its gate line gf is not a diode. A symmetric OTA compares nf with vrep, a PMOS replica of n at zero input (the n unit's W/L at Im, cascoded on vcp like n), and drives gf, which is the dominant pole of that loop. The OTA's input is a gate, so nf takes no DC current from the regulation, and its offset only moves nf by a few millivolts. A series 12 kOhm and 15 pF from nf to vdd puts the loop's zero near 0.9 MHz and keeps nf resistive at the crossover, which moves from 2 MHz (ff_hot) to 8 MHz (ss_cold). Because vrep and the RC both follow vdd, nf follows the supply as n does.

The flip's cascode gate vcf comes from a copy of the replica current into two stacked NMOS diodes. The upper diode is denser than the cascodes, so the flip's drains rise when hot, where its overdrive is largest. Across the corners this leaves the flip's top devices at least 0.08 V above saturation at 20 uA a unit and the output cascode 0.11 V above saturation at its lowest n (ss_cold, Ix = Iy = 15 uA, Iw = 10 uA).

Node n is a wide-swing cascoded PMOS diode with W/L = 4 (W = 40 um, L = 10 um), which keeps n at 1.43 V or more at ss_cold while the output mirror's share of mismatch stays near 0.24% FS. The output mirror is two units of that diode. The Im sink at n and the two units of the 2·Im removal sink are W = 25 um, L = 10 um on the ibias line.

vcp now comes from four replica branches in parallel, each a sense unit at 4 uA with its narrow cascode diode, on a 40 x 40 um MIM to vdd. The branch shares node r, so the follower that sets gr sees all four units. With the old single branch the step at tt took 1.36 us with the new subtractor, and 1.07 us with the four branches (both with a 15 kOhm, 16 pF zero). The four units raise the gain of the gr follower loop, which keeps 45.2 degrees at ff_hot against 51.7 before. A larger capacitor at r lowered it to 44.1 degrees and a smaller one raised it to 46.2.

The mismatch shares at the mid-scale point (the delvto method, one 1 mV step per device at tt) are:

| Group | Sigma, % FS |
|---|---|
| f + z flip units | 0.52 |
| n diode and output mirror | 0.24 |
| Im and 2·Im sinks | 0.14 |
| Flip regulation, replica and vcf bias | 0.002 |
| Bias block (vcp, gr, vcn) | 0.008 |
| All three blocks | 0.59 |

**Output stage of the regulation.** A five-transistor OTA could not pull gf below its tail node, which sits one VGS under vrep. At ff_hot vrep is 2.6 V and gf must reach 1.26 V at Ix = Iy = 15 uA, Iw = 10 uA, so nf stayed 0.2 V under vrep. The symmetric OTA swings gf to either rail.

**Flip out of saturation when hot.** With the lower vcf diode alone, the flip's top devices had 0.69 V across against a saturation voltage of 0.69 V at ff_hot, Iw = 20 uA, zero input. A denser upper diode (W = 0.5 um, L = 1.4 um) raised the flip's drains by 0.15 V there, and the ss_cold output cascode kept 0.19 V across.

**Copy into vcf in triode.** The first vcf bias had a vcp cascode on its PMOS copy. At ss_cold vcf sits at 2.45 V, above the cascode's source, so the copy ran in triode. The copy now has no cascode.

**vcp branch beside the follower.** A separate vcp branch of self-biased PMOS diodes set vcp 0.37 V low, because the replica unit under the follower runs at about 0.4 V across, not at its VSG, and the supply current fell by 105 uA as the cells lost their bias. The four branches now share node r under the one follower.

**Regulation crossover and phase margin.** With a 4 pF zero capacitor the loop crossed at 4.5 MHz with 27 degrees at tt. A 50 kOhm resistor with an 8 pF capacitor and a weaker OTA input pair (W = 2 um, L = 11 um) gave 26 degrees at the same crossover and 1.42 us of settling, because the long flip devices add phase near their transit frequency of about 5 MHz. A 15 kOhm resistor with 16 pF gave 45 degrees at 5.7 MHz at tt but 42.8 at ff_cold. The 12 kOhm resistor with 20 pF gives at least 48 degrees at every corner (48.2 at ff_cold, 51.7 at tt), at the cost of settling (1.11 us against 1.07 at tt, 1.34 against 1.15 at ff_hot). With the second-cut squarer the trade moved again (see Settling below), and the capacitor is now 15 pF.

**Supply rejection above 1 MHz.** At 1 MHz the row is met at every corner (3.8 uA/V at ss_hot). Above it the regulated flip passes f + z with less bandwidth than the diode of the first cut, so the four cells' common response to the supply (their gate lines move by about 0.1 V/V at 4 MHz) no longer cancels, and the output peaks at 58 uA/V near 4 MHz at tt. At 10 MHz it is 21 to 44 uA/V against 8.4 before. Moving the route load of nf in the core to vdd did not change it, and a weaker OTA input pair made it worse (68 uA/V). Holding f + z and g + h to the same bandwidth above 1 MHz needs the flip to be fast there, for example a diode path for the AC current with the regulation acting on the DC level only, which has not been tried.

**Settling.** The slower regulated flip lags f + z behind g + h after each edge. With the first-cut squarer, settling was 1.11 us at tt (0.93 before), 1.47 us at ss_hot (1.48), 1.34 us at ff_hot (1.04), 1.07 us at ss_cold and 0.86 us at ff_cold.

### Settling

The regulated flip's zero at nf is a slow doublet, and its time constant RC sets the tail of every step, while the loop's margin at ff_hot, where it crosses lowest, needs the zero low. The step and loop benches with the second-cut squarer gave:

| Zero capacitor | Step, tt | Step, ss_hot | Step, ff_hot | Least loop margin, ff_hot |
|---|---|---|---|---|
| 15 pF | 0.83 us | 1.14 us | 1.13 us | 46.4 degrees (f cell's follower) |
| 10 pF | 0.69 us | 0.90 us | 1.28 us, ringing at 2.5 MHz | 39 degrees (regulation) |

With 20 pF, and the larger splitter copies that we later dropped, the step took 1.07, 1.41 and 1.08 us at tt, ss_hot and ff_hot. We kept 15 pF, so the loops hold 45 degrees everywhere and the settling row stays open at 1.14 us. The same capacitor sets the supply rejection at 1 MHz at the hot corners, through the bandwidth with which the flip passes f + z. At ss_hot it is 6.85, 6.51 and 5.39 uA/V with 20, 15 and 10 pF (2.84 uA/V at tt with 15 pF), so that row stays open too. Passing f + z through a fast diode path, with the regulation acting on its DC level only, would remove the doublet and has not been tried.

### Supply current

The bank at half current saved about 60 uA and the new driver about 32 uA, while the pedestal (48 uA over four cells), vcs (8 uA) and the four vcp branches with the flip's regulation (33 uA) cost about 90 uA. The supply current at tt with Ix = Iy = 15 uA and Iw = 10 uA is 589 uA against 600.

## Layout of the core

layout/muldiv_core.tcl draws the core in Magic from the kit's own device generators. Every size and unit count is a variable at the top of the script, and placement follows from the generated geometry. A row is a list of segments side by side, each of one well type (substrate, isolated p-well over deep n-well, n-well, passives, or a placed block), with tap rails along both edges. Drains join on a metal2 bar, sources on a metal1 bar, and every terminal that is not on the row's rail rises into the channel above the row, which holds one metal3 track per net. Nets that share no stretch of a channel share a track. Nets that span rows, and every port, get a metal4 column. Tracks and columns are ordered vss-side nets, vss, vdd, vdd-side nets, so that the rails sit between the PMOS and NMOS gate lines. The squarer is drawn once (185 x 181 um) and placed four times, h and z in one row and f and g above, so f and z share one diagonal. The flip takes two rows of eight series units, ABBA in one and BAAB in the next, and the sense units, the loop devices, the pedestal sinks and the splitter copies are drawn as mirrored halves between dummies. The core is 410 x 559 um. MB and MC sit in an isolated p-well over deep n-well, and Magic extracts the p-well to deep n-well junction as a capacitor (120 aF/um²), not as a diode.

**Supply rejection on the extracted core.** The first drawing, of the first-cut circuit, gave 10.8 uA/V at 1 MHz at tt against 6.1 on the schematic, because the wiring was several times the estimates (n 504 fF, vcp 559 fF with 93 fF of it to vss, nf 373 fF). Ordering the tracks by the rail that each net follows took it from 13.5 to 10.8 uA/V. The second drawing shares tracks and shortens vcp (189 fF, 39 fF to vss), and gives 4.47 uA/V at tt and 7.58 at ss_hot (`signoff sim signoff/muldiv_core.toml psrr`), against 2.84 and 6.51 on the schematic. n still has 55 fF to vss. Shielding vcp and moving n and nf away from the NMOS rows have not been tried.

**Fingers in other model bins.** Fingers of 12.5 um, and MC split into 5 um halves, cleared the latch-up rules (diffusion within 15 um of a tap) but fell into other model bins than the schematic's (W bins 10 to 15, 15 to 20 and 20 to 100 um). The extracted grid error rose from 1.38 to 2.13% FS. Taps on both edges of every row let the fingers stay at 25 um and MC whole, and the grid came back to 1.36%.

**Script and rule fixes.** A procedure named snap replaced Magic's own command that the generators call, so it was renamed. Generated cells saved under build/layout/cells needed `addpath` before getcell could read them. Integer division put fingers off the grid (licon and mcon errors). Metal3 needs 1.4 um above a MIM's bottom plate and MIMs 2.5 um between them (capm.2b_a, capm.11). Thick-oxide spacing (hvi.2a) needs 2.0 um from the content to the deep n-well's edge, and two high-voltage n-well segments side by side need 2.0 um (nwell.8). In Tcl `||` binds looser than `^`, which put the flip's sides in the wrong order until it was bracketed.

**Planted fault.** tests/faults/core_no_deep_nwell.patch draws the s p-well row as a plain substrate row, so the deep n-well under MB and MC is left out in all four cells. DRC still passes, and LVS fails because vss is shorted to sf, sg, sh and sz through the substrate.

## Crossings

`make crossings` ran grid, zero and step once, with the core extracted, at the crossings of signoff/crossings.toml (both loads, at the commit that adds this section). The grid and the zero-input output hold at every crossing. The step misses at every hot crossing, as it does at the locked hot corners, because of the flip's doublet (see Settling), so the crossings' settling row is listed.

| Crossing | Grid, % FS | Zero, uA (Iw = 10 / 20 uA) | Step, us |
|---|---|---|---|
| ff, 3.0 V, 125 C, passives low | 3.11 | 0.025 / 0.003 | 1.23 |
| ss, 3.6 V, 125 C, passives high | 3.02 | 0.020 / -0.002 | 1.21 |
| tt, 3.0 V, 125 C | 2.80 | 0.022 / -0.001 | 1.03 |
| ff, 3.6 V, 125 C, passives high | 3.35 | 0.026 / 0.003 | 1.25 |
| ss, 3.0 V, 125 C, passives low | 2.49 | 0.019 / -0.003 | 1.24 |
| tt, 3.6 V, -40 C | 0.88 | -0.022 / -0.024 | 0.83 |

## Model

model/muldiv.va is fitted by the model bench (muldiv/model.py) at each corner from four block fixtures: the squarer cell on the Iw bank with u swept at Iw = 10, 15 and 20 uA and its output held at the voltages of nf and n, the splitter with four copies of the core's splitter devices, the subtractor with the output mirror fed by ideal f + z and g + h currents, and an AC run of the squarer for the output pole. The whole circuit, with the extracted core, and the model then run at Ix = Iy = 7.5 uA and Iw = 10 uA at both loads. `signoff sim signoff/muldiv.toml model -j 5` gave, with the fit of the commit that records this table:

| Corner | Transistors, uA | Model, uA | Agreement, % FS | Model surface error, % FS | Model line error, % FS | Model line THD, % |
|---|---|---|---|---|---|---|
| tt | 5.583 | 5.528 | 0.26 | 1.60 | 0.44 | 0.42 |
| ss_cold | 5.653 | 5.603 | 0.22 | 0.83 | 0.26 | 0.20 |
| ss_hot | 5.477 | 5.431 | 0.23 | 3.56 | 1.08 | 0.60 |
| ff_cold | 5.633 | 5.573 | 0.27 | 0.89 | 0.22 | 0.26 |
| ff_hot | 5.451 | 5.395 | 0.27 | 3.41 | 1.28 | 0.69 |

The transistor and model currents are at vload = 0.5 V, and the agreement is the worse of the two loads. The model's surface error at ff_hot (3.41% FS over a 0.5 uA grid and 11 levels of Iw) is close to the transistor grid's 3.35% there. The line records take Ix as a 15 uA rectified 50 Hz sine with Iy = Iw = 10 uA, and the THD is that of the output unfolded into a sine.

The model reads 0.05 uA (0.2% FS) low at every corner. At tt we compared each block against the whole circuit on the schematic: the four cell outputs agree within 0.006 uA each, but their small errors add to 0.015 uA at n, and the output mirror's linear ratio reads 0.013 uA low at 4.8 uA in n. Neither was chased further, because the row has five times that margin.

**Output conductance as a constant.** The first fit took gout as one conductance over the whole output range. The output mirror loses headroom as its current grows, and its conductance at 40 uA is about 30 times that at 12 uA, so the constant fitted at 43 nA per 0.7 V where the whole circuit moves 2 nA at the mc point. The conductance now grows as the square of the current in n, which brought the agreement at vload = 1.2 V from 0.34 to 0.26% FS at tt.

**Splitter ratio as a slope.** The first fit took each splitter copy as a plain ratio. The copies compress, from 1.000 at 1.5 uA to 0.992 at 15 uA at tt, so the slope read x at the mc point 0.5% low and the agreement was 0.61% FS at tt. Each copy is now r·I·(1 − s·I), which gave 0.34.

**Lost u⁴ term.** The squarer polynomial was first fitted in amperes, where its columns span 18 decades, and the least-squares cutoff dropped the u⁴ column (a4 came out near 1e-20). Fitting in units of Iw cut the residual from 0.026 to 0.008 uA. With the term missing the agreement at tt had read 0.19%, only because the splitter error above cancelled it.

**Leak at node a.** The squarer fixture began as a copy of benches/squarer.sp, which has 100 Mohm from a to vdd. That puts about 17 nA into a that the 0 V meter does not see, and every cell output came out about 0.1% below the whole circuit's. The fixture now feeds a only through the meter.

**Bench reading slips.** The kit's PMOS reports a positive [id] in these runs, so the n diode's current first came out negative. A `let iout` before `v(iout)` made ngspice read the vector and not the node, so gout was fitted on currents. Both were found by the fit's residual check and fixed in the control lines.

## Planted circuit faults

Two [[fault]] entries in signoff/muldiv.toml apply a patch to a copy of the project and rerun one row at every corner. Before they were wired in, each patch was applied to a copy of the project and its row run with `signoff sim` at every corner.

| Patch | Slip | Row | Figure on the copy |
|---|---|---|---|
| tests/faults/squarer_short_md.patch | MD drawn at L = 10 um in the squarer schematic, while the drawn core keeps 20 um | model_agreement | 19.1 to 20.9% FS (β at Iw = 10 uA fitted as 0.63) |
| tests/faults/outmirror_cascode_on_vbn.patch | the 2 Im sink's cascode gate on vbn instead of vcn | zero_output | 0.85 to 1.38 uA at every corner and load |

The first shows that a schematic which has drifted from the layout is caught by the model, because the model is fitted from the schematic blocks and the whole circuit runs the extracted core.

## Power-up and inputs out of range

Four testbenches show what the block does outside its ranges. benches/powerup.sp ramps vdd from 0 to the corner's value in 10 us with Ix = Iy = 7.5 uA, Iw = 10 uA and ibias present. benches/iwrange.sp takes Iw from 10 uA to 0 and later to 5 uA for 4 us each, at Ix = Iy = 15 uA. benches/overrange.sp takes Ix and then Iy from 15 to 30 uA for 3 us each, at Iw = 10 uA. benches/nobias.sp ramps vdd with ibias missing, lets ibias arrive 4 us after the rail is up and removes it again 15 us later. muldiv/recovery.py reads each table and measures the largest |Iout| in each phase and the time until Iout is back within 1% FS (0.225 uA) for good. A recovery is measured against the level before the excursion (or the operating point at the same inputs), so an output that returns to some other level fails the script instead of giving a figure.

Every input pin in these benches has a diode to an upstream rail at the corner's vdd. While vdd or ibias is missing the input cascodes are off and nothing sinks the input currents, so an ideal source alone drove the pins to 138 V (ix) and 108 V (iw) in the first power-up run. A real upstream source runs out of compliance at its own rail, which the diode stands for.

The figures below come from `signoff sim signoff/muldiv.toml powerup iwrange overrange nobias -j 2`, with the core extracted, and each is the worse of the two loads. Peaks are in uA and times in us.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Power-up settling | 10 | 0.11 | 1.61 | 0.74 | 0.18 | 0.32 |
| Power-up, end less operating point | ±0.225 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| Power-up, final output (5.625 ideal) | 4.5 to 6.75 | 5.58 | 5.65 | 5.48 | 5.63 | 5.45 |
| Peak during the ramp (stretch) | 46.1 | 218 | 138 | 355 | 144 | 358 |
| Iw at 0, peak | 46.1 | 35.0 | 33.0 | 34.3 | 35.4 | 36.6 |
| Iw at 0, peak after return | 46.1 | 61.3 | 60.3 | 61.3 | 60.8 | 59.6 |
| Iw at 0, recovery | 10 | 5.44 | 4.91 | 6.23 | 4.80 | 6.10 |
| Iw at 5 uA, peak | 46.1 | 37.8 | 37.5 | 37.8 | 37.9 | 38.2 |
| Iw at 5 uA, peak after return | 46.1 | 44.1 | 42.1 | 43.1 | 44.6 | 45.2 |
| Iw at 5 uA, recovery | 10 | 4.35 | 3.89 | 5.03 | 3.80 | 4.94 |
| Ix at 30 uA, peak | 46.1 | 43.2 | 43.3 | 42.6 | 43.2 | 42.1 |
| Ix at 30 uA, peak after return | 46.1 | 43.3 | 43.4 | 42.8 | 43.3 | 42.3 |
| Ix at 30 uA, recovery | 10 | 0.73 | 0.34 | 0.98 | 0.57 | 0.88 |
| Iy at 30 uA (peak, after return, recovery) | as Ix | 43.2, 43.3, 0.73 | 43.3, 43.4, 0.33 | 42.6, 42.8, 0.98 | 43.2, 43.3, 0.57 | 42.1, 42.3, 0.88 |
| ibias missing, output | 0.4 | 0.010 | 0.009 | 0.009 | 0.010 | 0.010 |
| ibias arriving, peak | 46.1 | 114 | 130 | 82 | 146 | 93 |
| ibias arriving, recovery | 10 | 9.23 | 9.61 | 10.01 | 8.46 | 8.94 |
| ibias lost, peak in 8 us | 46.1 | 25.8 | 26.1 | 25.8 | 25.4 | 24.8 |

Every loop starts and no state stays. The power-up transient ends within 1 nA of the operating point at every corner, and an input at twice its range still multiplies (43 uA against 45 ideal) and recovers within 1 us. With ibias missing the output stays at 10 nA, and the operating point with ibias at 0 gives 5 pA.

**Peak after Iw returns from 0.** Iout reaches about 61 uA some 1.5 us after Iw comes back. The IS sinks hang on the iw line and return within 0.3 us, but IB and ID come from the PMOS line pw, a plain diode of two stacked W = 58, L = 16 um units that carries the gates of every bank copy (an estimated 50 pF). At Iw = 0 it drifts to 2.17 V against 1.87 V, and on return it settles with a time constant near 1.5 us, so for that time each cell's I0 is low and the gain Ix·Iy/I0 is high. The plain diode was chosen because Iw never falls below 10 uA in range (see First cut), and the same lag sets the 44 to 45 uA after Iw returns from 5 uA. The attempts in Iw line recovery below show that a faster pw line alone does not remove the peak, because the cells themselves restart from a dead state.

**Peak when ibias arrives late.** Iout reaches 82 to 146 uA. ibias first charges its own line, which holds the gates of the pedestal sinks and every other vbn device (an estimated 20 pF), for some 2 us. vcn then turns on the input cascodes, and the input pins, parked at the clamp, fall within 0.5 us, while pw still starts from 3.29 V and takes about 3 us to come within 0.1 V of its level. The cells run with full Ix and Iy on too little I0, so node n swings from 0.5 to 3.3 V. The pw lag is one cause, and Iw line recovery below shows the other, the cells restarting with their f nodes at vdd. The recovery of 10.01 us at ss_hot includes the 2 us of the ibias line.

**Rail ramp.** Below 3.0 V the output is not meant to be used, so its row is a stretch row. At vload = 1.2 V the load forward-biases the drain junction of the output cascode into the unpowered n-well, and the pin sinks 218 uA at tt and 358 uA at ff_hot while vdd is 0. The current-loop input must tolerate that, or its source must come up with vdd. At vload = 0.5 V the largest output during the ramp is 51 to 114 uA, near vdd = 2.6 V at tt.

**ibias lost in operation.** The ibias line holds its charge, so the bias fades slowly. An earlier 40 us version of the bench, with ibias removed 2 us into normal operation at tt, still gave 9.6 uA 38 us after the loss, with vcn at 0.71 V and the iw pin climbing to the clamp. The 8 us window of the row shows a bounded peak of 26 uA, not where the output ends up.

The transients use a fixed 5 ns step. At tt one run takes about 22 s (powerup), 24 s (iwrange), 13 s (overrange) and 27 s (nobias) on a shared machine.

## Error budget

`make budget` prints the mismatch groups at the mc point first (above), and then the systematic lines at tt and at ff_hot, the worst corner of the transfer rows. Every systematic line comes from block runs, never from the whole circuit. The model bench's fixtures and fits (muldiv/model.py) give the parameters of model/muldiv.va at each corner, its splitter fixture gives the current of each copy at zero input, and the budget bench adds a fixture of the splitter and the Iw bank alone that reads the voltage of the ix, iy and iw pins. Each line takes the model's static equations with every block ideal except for the deviations that the line names, and reports the worst of abs(Iout − Ix·Iy/Iw) over the grid bench's 192 points at vload = 0.5 and 1.2 V, with the pin 1 kOhm above vload. The ideal blocks keep the fitted pedestal, Im and the voltages of nf and n, so that the flip and the cell outputs see their real standing currents.

A few definitions need a word. The square-law group is split in two. The law line compares the fitted cell with IC = I0·(1 − u/(4·I0))² at the cell's own I0, as the squarer bench does, and the I0 line is the gain of 1/β that β = I0/Iw ≠ 1 gives while k stays at 4. The 1:2 line moves rout with the sink matched to rout·Im, and the Im line is the rest, rout·Im − Isink. The source line takes V(pin)/100 MOhm off each input, and the leakage line adds the copies' zero-input currents to u.

The grid error beside the lines is row transfer of a grid run made inside `make budget` (`signoff sim signoff/muldiv.toml grid --corner tt,ff_hot --at vload=0.5,1.2`), read from that run's values.csv. The report checks it against the worst point of the run's grid tables. Below the sum, the report adds the signed errors of the fitted lines (the first three groups) at each point and compares them with the grid point by point.

These lines were printed by `make budget JOBS="-j 8"` on a clean clone of commit 9854d25 with an empty HOME (7 minutes on 8 cores), with the core extracted for the grid.

| Line | tt | Allocation, typical | ff_hot | Allocation, every corner |
|---|---|---|---|---|
| Square-law deviation | 1.87 | 1.2 | 2.19 | 2.4 |
| Law, against I0·(1 − u/(4·I0))² | 1.20 | | 2.26 | |
| I0 against Iw | 0.68 | | 0.09 | |
| Channel-length modulation | 0.23 | 0.3 | 0.37 | 0.6 |
| Cell outputs at nf and n (lambda) | 0.11 | | 0.17 | |
| Output mirror gout | 0.19 | | 0.32 | |
| Systematic mirror ratio | 1.18 | 0.5 | 1.77 | 0.8 |
| k, ksense against 4 | 0.02 | | 0.02 | |
| Flip, rflip and rgh | 0.01 | | 0.04 | |
| 1:2, rout against 2 | 0.62 | | 1.35 | |
| Im removal, rout·Im − Isink | 0.18 | | 0.32 | |
| Splitter copies | 1.58 | | 2.72 | |
| Source impedance and leakage | 0.08 | 0.1 | 0.27 | 0.3 |
| 100 MOhm sources at the pins | 0.14 | | 0.11 | |
| Copies at zero input | 0.06 | | 0.38 | |
| p-well junctions into s, bounded | 0.00 | | 0.00 | |
| Sum of the four groups | 3.36 | 2.1 | 4.59 | 4.1 |
| Grid error | 1.499 | 3.0 | 3.352 | 5.0 |
| Gap, grid less the sum | −1.86 | 0.9 | −1.24 | 0.9 |
| Fitted lines added point by point | 1.66 | | 3.48 | |
| Grid less the added lines, worst point | 0.26 | | 0.44 | |

The p-well line takes the kit's p-well to deep n-well diode alone (its model stops the operating point inside the cell, see First cut), as large as the whole squarer cell, 33,455 um², reverse biased by the corner's vdd. At ff_hot it leaks 21.5 nA into s, and the squarer run again with that current fed into s moves each cell output by at most 0.08 nA, because s is held by the shunt and the current only changes the shunt's share. The line is below 0.001% FS at both corners.

### What the lines say

**The lines do not add up to the grid.** Their sum is over the grid error by 1.86% FS at tt and 1.24% FS at ff_hot, far outside a margin of 0.9. The lines peak at different points and with opposite signs. At Ix = Iy = 15 uA, Iw = 10 uA and vload = 1.2 V at ff_hot, the law line is +1.53, the 1:2 line +1.35, the Im removal −0.32, gout −0.32 and the splitter line −2.72% FS, and the grid has −0.46. At Iw = 20 uA the law line is −2.26, the splitter line −1.36 and the 1:2 line +0.68% FS, and the grid has its worst, −3.35. The law line changes sign between Iw = 10 and 20 uA because the u⁴ term at u = 3·I0 outweighs a u² coefficient that is 4.9% below 1/(16·I0) at Iw = 10 uA and 6.1% below at 20 uA (ff_hot). Point by point, the fitted lines add up to within 0.26% FS (tt) and 0.44% FS (ff_hot) of the grid, so each line agrees with the transistors. It is the table's worst-case addition that overstates the error, by about 1.2 to 1.9% FS.

**The splitter copies compress.** With the copies held at the mid-scale voltage of node a, x/Ix falls from 1.0007 at 2 uA to 0.992 at 15 uA at tt (sx = 722 /A, and 1482 /A at ff_hot). That line alone is 1.58% FS at tt and 2.72% FS at ff_hot, three times the allocation of the whole mirror group, which the architecture gives to k, 1:2 and the Im removal only. The 1:2 mirror (rout = 2.012 at tt and 2.027 at ff_hot with the current-dependent conductance) is over the group's 0.8 on its own at ff_hot. The two partly cancel the law line at Iw = 10 uA, which is why the grid stays inside its rows.

**Why the splitter compresses.** An operating point of the model bench's splitter fixture at tt shows the cause. The PMOS diode XPX0 has its drain at px, one VGS of the follower XFPX above hx, so its VSD is what is left of its VSG after that VGS: 0.28 V at Ix = 1 uA and 0.50 V at 15 uA. The copies sit under cascodes on vcp, with 0.49 V and 0.38 V across them at the same currents. The drain voltages of the diode and its copies move 0.33 V apart over the range, and channel-length modulation turns that into the compression. A fix must hold XPX0's drain at the copies' source voltage over the whole range, for example with a cascode on vcp in the diode's branch and a level shift in the follower that drives hx, and it changes the hx and hy loops, so it needs the loop bench again. We have not tried it.

**The gout line peaks where the grid does.** The first budget run took gout as one conductance (62 nA/V at tt) over the whole output range, so it overstated the load dependence at low outputs, where the grid moves by only a few nA/V. The model now lets the conductance grow as the square of the current in n. At full scale (Ix = Iy = 15 uA, Iw = 10 uA) the grid moves by −29 nA at tt and −68 nA at ff_hot from vload = 0.5 to 1.2 V, against 43 and 72 nA in the line, so the line holds where it peaks.

**Source impedance and leakage are also inside the fits.** The splitter and squarer fixtures feed their inputs through the same 100 MOhm, and the splitter fit has no constant term, so its ratios take up part of the copies' zero-input current (4.7 nA at tt, 28 nA at ff_hot). The point-by-point check therefore leaves this group out, and the sum counts it twice, by up to 0.27% FS at ff_hot. The zero-input current alone gives 0.38% FS at ff_hot, over the group's 0.3, but the pin losses (1.66 V on ix and iy and 0.86 V on iw at tt, 1.36 and 0.73 V at ff_hot) have the opposite sign. The p-well to deep n-well junctions are capacitors in our netlists, so their leakage has its own bounded line above.

The square-law law line is exactly at its typical allocation (1.20 against 1.2) and inside the corner one (2.26 against 2.4). The β of 0.993 at tt adds 0.68% FS of gain, which the allocation table has no line for.

## Iw line recovery

Three rows of the out-of-range benches miss: the peak after Iw returns from 0 (59.6 to 61.3 uA against 46.1), the peak when ibias arrives late (82 to 146 uA) and the recovery after it (10.01 us at ss_hot). We tried three changes to the Iw bank, and none met all three rows within the constraints, so the bank is unchanged. The figures below are from `signoff sim signoff/muldiv.toml BENCH --corner CORNER -j 2 --at vload=0.5` with the core extracted, unless the table says both loads. The node voltages and cell currents quoted in the text come from the same decks run with ngspice directly, with the schematic core and a 0 V meter in each cell output.

| Attempt | Change to muldiv_iwbank | iwrange, tt | nobias, tt |
|---|---|---|---|
| 0 | none | overshoot 61.31 uA, recovery 5.44 us, Iw at 5 uA overshoot 44.09 uA | peak 113.7 uA, recovery 9.23 us |
| 1 | pull-down on pw, enabled by a shortfall detector | overshoot 64.23 uA (the bench's deck run with ngspice directly) | peak 92.57 uA, recovery 6.32 us |
| 2 | as 1, with a floor on the iw line of 3.4 uA at Iw = 0 | overshoot 60.42 uA, recovery 1.47 us, Iw at 5 uA overshoot 41.61 uA | peak 92.57 uA, recovery 6.35 us |
| 3 | as 2, with the floor at 7.0 uA | overshoot 37.47 uA, recovery 3.73 us, Iw at 5 uA overshoot 32.92 uA | peak 92.9 uA, recovery 6.45 us |

The pull-down of attempt 1 is a PMOS (W = 4, L = 1 um) from pw to vss. Its gate is the node between a 1/20 copy of the pw diode and a cascoded NMOS copy of the iw line at 0.85 of that, so it conducts only while the line carries less than 85% of Iw and is off in range, with no current into the node that the diode compares. It brings pw back within about 0.7 us of Iw's return, and within 0.25 us of vcn when ibias arrives, where the plain diode settles with a time constant near 1.5 us.

The floor of attempts 2 and 3 compares a 1/20 (then 1/10) copy of the iw line with a reference from vcn and mirrors the shortfall into iw through a PMOS, so IS, IB and ID all keep a current while the pin has none. It costs twice the reference (0.7 and 1.9 uA at tt).

### Why the faster line did not help

The 61 uA hump of today is the lag of pw, as expected, but with pw back in 0.7 us a spike of 64 uA at tt remains. While Iw is 0 every cell loses IS, IB and ID. The z cell's f node drifts to vdd, and on return its shunt XMS stays off until MB's excess of about 2.5 uA has discharged Cf (0.6 V/us, so 2 us), and meanwhile the z cell carries IC = IS − IB (56 uA out of the cell against 48). The g and h cells, which sit at the edge of their range at a low I0, come back about 0.3 us after the z cell (12 against 52 uA at 6.8 us). The difference f + z − g − h overshoots whatever the speed of pw.

The floor keeps the cells alive. At 3.4 uA the g and h cells still leave their range and the overshoot stays at 60 uA. At 7.0 uA the row is met with room at every corner and load.

| Corner | Overshoot, uA (limit 46.1) | Recovery, us (limit 10) | Iw at 5 uA, overshoot, uA |
|---|---|---|---|
| tt | 37.47 | 3.73 | 32.92 |
| ss_cold | 35.71 | 3.38 | 31.42 |
| ss_hot | 34.19 | 3.94 | 30.28 |
| ff_cold | 40.55 | 3.48 | 35.54 |
| ff_hot | 38.19 | 4.11 | 33.59 |

These are the worse of the two loads (`signoff sim signoff/muldiv.toml iwrange -j 2`, attempt 3). Attempt 3 still fails the accuracy constraint, because its knee sits at about 9.3 uA at tt and higher when hot. At Iw = 10 uA the floor injects 4.0 nA at ss_hot and 6.6 nA at ff_hot (11 to 16 pA at the cold corners), against 1 nA allowed, read from the injector's drain current at the operating point. A lower knee gives a lower floor at Iw = 0, and attempt 2 shows where that leads.

### ibias arriving late

No change to the bank brings the arrival peak under 46.1 uA. With attempt 3 (`signoff sim signoff/muldiv.toml nobias -j 2`, worse load) the recovery is met at every corner, from 5.99 us (ss_hot) to 8.36 us (ff_hot), but the peak is 120.7 to 121.5 uA at ss_cold, 115.8 at ff_cold, 92.9 at tt and 73 to 74 uA when hot. Without ibias the whole core is unbiased, and the ramp of vdd couples every f node to vdd through Cf. When ibias arrives, pw is back within 0.25 us of vcn, but the z cell's f node is still at vdd, so z carries IS − IB again, while the f and g cells, whose a nodes are driven hard by the input pins coming down from their clamps, have their f nodes pulled to about 1 V and their sense currents at zero. At 18.1 us in the attempt 1 run at tt, z gives 33 uA while f, g and h give nothing, and the output reaches 84 uA. The bank cannot keep the cells biased while ibias is missing, so this row needs a change in the squarer (for example, holding each f node near its working level while the cell is unbiased), which we have not tried.

## Third cut

### Mismatch floor

The mismatch row is out of reach for this architecture, and the locked limits now carry that with the three attempts of the second cut (Second cut, Mismatch row out of reach with these sense lines). The reason is the size of the pedestals that the subtractor removes. At the mc point (Ix = Iy = 7.5 uA, Iw = 10 uA) each cell's sense mirror carries IC + Ip, and the cell delivers k times that into the subtractor, which the output mirror doubles. That is 47, 68, 68 and 95 uA at iout for the f, g, h and z cells, 143 uA root-sum-square, against a full scale of 22.5 uA. A ratio error of ε in one cell's sense mirror moves iout by that pedestal times ε, so each sense ratio must hold about 0.1% for the row to close.

The row needs a sigma near 1.6% FS, because the second cut's mean sat at −1.2% FS. The static groups (the bank, the flip and the bias) are at about 1.2% FS together, which leaves about 1% FS for the signal-line groups (sense diodes and copies, splitter copies, loop devices), whose variance today gives 3.8% FS. Their variance must therefore fall about fourteen times, and at today's overdrive that is fourteen times the gate area on every signal node. A sense unit would be near 6,000 um² at 0.4 V of overdrive, and every sense line, node a and the splitter lines would carry fourteen times their capacitance. The drivers would then need about fourteen times their current to keep the 1 MHz crossover that settling needs, against a supply row with 10 uA to spare, or the step would take fourteen times as long.

The other levers are closed too. A lower β shrinks the pedestals as β², but Ix + Iy = 30 uA at Iw = 10 uA needs β ≥ 0.75, and MC's 0.15 V of overdrive at full scale needs β near 1. An NMOS sense line (Avt of 8.2 against 12 mV·um) would need a PMOS loop, whose mobility term alone takes the typical transfer row (R1). The z cell has no input, so its sense line alone could be large and slow, which removes most of its 44% of the sense variance but still leaves a sigma near 3.4% FS, with a cell that answers the supply unlike the other three. The row therefore stays printed as unmet. The second cut gave −13.25 and +10.84% FS, and the third cut −11.68 and +13.28% FS (mean and 3 sigma, .ci/run at commit 65c88c5).

### Diode flip against the regulated flip

The second cut's regulated flip passed f + z to n through a loop whose zero sat near 0.9 MHz, and that doublet set both the settling tail and the bandwidth with which f + z follows g + h above 1 MHz. The third cut makes the flip a wide-swing cascoded diode again (the flip units' gates on nf, the second cut's sizing), drops the OTA, its replica and the zero, and raises Im from 2 to 5 uA. vcf now comes from a 2 uA copy on gr into the same two stacked diodes.

We decided between the flips on the schematic first, with `signoff sim signoff/muldiv.toml step psrr zero --corner ss_hot,ff_hot,ss_cold --schematic`. Each figure is the worse of the two loads.

| Flip | Corner | Step, us | Supply rejection at 1 MHz, uA/V | At 10 MHz, uA/V | Zero at Iw = 20 uA, uA |
|---|---|---|---|---|---|
| Regulated (second cut, Im = 2 uA) | ss_hot | 1.172 | 4.77 | 18.5 | 0.017 |
| | ff_hot | 1.119 | 3.37 | 17.3 | 0.023 |
| | ss_cold | 0.888 | 3.88 | 25.8 | −0.001 |
| Diode, Im = 5 uA | ss_hot | 0.854 | 5.57 | 14.6 | 0.006 |
| | ff_hot | 0.705 | 4.01 | 14.0 | 0.138 |
| | ss_cold | 0.577 | 5.41 | 15.0 | −0.010 |
| Diode with the feedthrough cancelled, DC returned by an ibias unit | ss_hot | 0.854 | 2.49 | 13.8 | −0.246 |
| | ff_hot | 0.705 | 1.55 | 13.4 | −0.186 |
| | ss_cold | 0.577 | 2.23 | 14.1 | −0.284 |
| Diode with the feedthrough cancelled, DC returned by a matched chain | ss_hot | 0.855 | 2.76 | 13.1 | −0.022 |
| | ff_hot | 0.707 | 1.75 | 12.7 | 0.118 |
| | ss_cold | 0.577 | 2.56 | 14.1 | −0.042 |

The diode alone meets settling at every corner but misses the supply rejection at 1 MHz at ss_hot and ss_cold. Its zero-input output at Iw = 20 uA grows to 0.14 uA at ff_hot, where nf sits about 0.85 V below n (R25), against 0.4. The cancellation takes the 1 MHz figure to half, so we kept the diode flip with the cancellation. The regulated flip misses settling at both hot corners.

### Cancelling the feedthrough into nf

nf now follows vss, while the drains of the f and z output cascodes XPCO sit on it with their n-wells and gates on the vdd side. The supply therefore pushes C·dVdd/dt into nf through their drain junctions and gate-drain overlaps, and the flip passes it to n. Two replicas of XPCO (the same W = 200 um, L = 1 um device, held off with gate and source on vdd) push the same current into rc, a W = 10 um, L = 4 um NMOS diode at 2 uA, and the diode's copy takes it out of nf again, ahead of the flip. The copy has a cascode on vcn, and its DC current is returned at n by a second chain of the same devices without the replicas, whose copy sits in the Im sink. The diode's pole at rc was 15 ns at tt and 20 ns at ss_hot with a 7 um XCK, and with the 13 um XCK (below) it is 24 and 33 ns (nodes bench, `make datasheet` at commit a72426f). That is slower than the 10 to 20 ns we aimed for, but the sweep of XCK already weighs the phase it costs at 1 MHz.

**DC of the cancellation.** The first version fed the diode from a PMOS flip of an ibias unit and returned the copy's 2 uA through one more ibias unit in the Im sink. The zero-input output fell to −0.18 to −0.28 uA at the three corners (table above). An operating point at tt showed why: the copy carried 2.080 uA and the return unit 1.949 uA, because each device of the chain sat at a different drain voltage (the PMOS copy 1.2 V lower than its diode, the NMOS copy 0.5 V above its diode, the return unit 0.7 V below the ibias diode). Doubled by the output mirror, that is −0.26 uA. With the matched return chain the two currents agree within 5 nA at every corner, and the zero rows are back where the diode flip alone had them. The price is a random error of the two chains, which the mismatch row carries.

**Supply rejection of the cancellation under mismatch.** A nominal run cannot see whether the replica and the copy still match, so 8 samples of the psrr bench ran at tt on the schematic (`signoff sim signoff/muldiv.toml psrr --corner tt --schematic --samples 8` with a trial row of samples). The figure at 1 MHz ranged from 1.25 to 1.45 uA/V, against 1.34 nominal, a sigma of 0.066 uA/V. The configuration now keeps this as a row of our own, psrr_1mhz_mismatch, at mean plus 3 sigma of 8 samples at tt with the core extracted. In the CI run below it is 3.45 uA/V against 3.17 nominal.

### Extracted figures and the size of XCK

With the core drawn and extracted, XCK still at 7 um and the n group still at 400 um² a unit, the three corners of the comparison gave 4.95, 3.73 and 3.91 uA/V at 1 MHz (ss_hot, ff_hot, ss_cold), so the extraction added 1.2 to 2.2 uA/V to the schematic's figures. We swept XCK's side on the extracted core at vload = 0.5 V, with the smaller n group of the next section (`signoff sim signoff/muldiv.toml psrr --corner ss_hot,ss_cold,ff_hot --at vload=0.5`):

| XCK side | ss_hot, uA/V | ss_cold, uA/V | ff_hot, uA/V |
|---|---|---|---|
| 4 um | 6.02 | 4.80 | |
| 7 um | 5.29 | 4.05 | |
| 10 um | 4.36 | 3.13 | 3.69 |
| 13 um | 3.72 | 2.73 | 3.81 |
| 16 um | 4.23 | 3.87 | 4.76 |
| 20 um | 6.87 | 7.16 | 7.16 |
| 24 um | 10.62 | 11.48 | 10.38 |

We kept 13 um (about 0.35 pF). It is far above the 95 fF that n's wiring and XNFC1's overlap alone would need, because it also cancels part of the cells' own answer to the supply, and beyond the minimum the cancellation overshoots. The rows that the diode flip was chosen for, from .ci/run on a clean clone of commit 65c88c5 with an empty HOME, worse load:

| Corner | Step, us | Supply rejection at 1 MHz, uA/V | At 10 MHz, uA/V | Zero at Iw = 10 / 20 uA, uA |
|---|---|---|---|---|
| tt | 0.661 | 3.17 | 37.6 | 0.023 / 0.039 |
| ss_cold | 0.584 | 2.73 | 36.4 | −0.040 / −0.057 |
| ss_hot | 0.841 | 3.72 | 36.1 | 0.014 / −0.040 |
| ff_cold | 0.543 | 2.66 | 36.8 | 0.066 / 0.127 |
| ff_hot | 0.754 | 3.81 | 34.8 | 0.106 / 0.157 |

The rejection at 10 MHz, a stretch row, is worse than the schematic's 13 to 14 uA/V and better than the regulated flip's 62 uA/V.

### Node n and Im

On the falling edge the current in n collapses and iout clipped at −2·Im in the second cut, so Im rose from 2 to 5 uA, and the Im sink and the two units of the 2·Im removal are now W = 75 um, L = 12 um. That alone did not make n fast enough. The nodes bench on the schematic (`signoff sim signoff/muldiv.toml nodes idd --corner ss_hot,tt --schematic`) gave, with the second cut's 400 um² units in the n diode and the output mirror:

| Im | n at Iy = 1 uA, ss_hot | n at Iy = 15 uA, ss_hot | Supply at tt |
|---|---|---|---|
| 5 uA | 74 ns | 82 ns | 584 uA |
| 8 uA | 67 ns | 93 ns | 593 uA |
| 10 uA | 68 ns | 100 ns | 599 uA |

n stayed the slowest node (nf is 53 and 58 ns), and at full scale it got slower with more Im, because the n diode, with its drain held by the cascode on vcp, leaves saturation as its VSG grows and loses gm while its capacitance grows. About 2.5 pF of n's 3 pF is the gates of the diode and the two output units, so the fix is their area. They are now W = 25 um, L = 6.25 um (the same W/L, 156 um²) with Im at 5 uA, and n takes 35 and 44 ns at ss_hot, below nf and nodes a and c (48 ns). The step at ss_hot on the schematic went from 0.855 to 0.798 us. The output mirror's mismatch grows by the square root of the area ratio, 1.6 times, which the mismatch row (out of reach) carries.

### Layout

layout/muldiv_core.tcl follows the new subtractor. The OTA, the replica of n and the zero are gone, the flip units have their gates on nf, the second NMOS row holds the cancellation diodes and copies (XNK0, XNK1, XNKB1, XNKB0 side by side between dummies, so each pair is adjacent) with XNKC1 and the vcf diodes, and the PMOS row holds XPB0, XPKA and XPKB on gr beside the two replicas XPK1 and XPK2, which are drawn by the same call as the cells' XPCO so that their drain junctions and overlaps match. XCK sits beside XCB. nf now takes the vss side of every channel, and n has a rank of its own, so its track sits alone directly above vdd. In the two lowest channels, which carry no vdd, n sits directly above vss. The core is 408 x 496 um. `signoff run signoff/muldiv_core.toml` passes DRC and LVS, and the extracted wiring of n is 105 fF to vdd and 56 fF to vss, of nf 12 fF to vdd and 204 fF to vss, and of rc 79 fF to vdd.

### Crossings

`make crossings` ran once on the third cut, with the core extracted, at the commit that records this table. Each figure is the worse of the two loads. The step now settles within 1 us at every crossing, where every hot crossing missed with the regulated flip (1.03 to 1.25 us), so the crossings' settling row is met.

| Crossing | Grid, % FS | Zero, uA (Iw = 10 / 20 uA) | Step, us |
|---|---|---|---|
| ff, 3.0 V, 125 C, passives low | 2.45 | 0.089 / 0.063 | 0.757 |
| ss, 3.6 V, 125 C, passives high | 2.51 | 0.031 / 0.057 | 0.832 |
| tt, 3.0 V, 125 C | 2.39 | 0.051 / 0.015 | 0.796 |
| ff, 3.6 V, 125 C, passives high | 2.25 | 0.106 / 0.158 | 0.850 |
| ss, 3.0 V, 125 C, passives low | 2.34 | 0.014 / −0.040 | 0.765 |
| tt, 3.6 V, −40 C | 1.54 | 0.026 / 0.078 | 0.570 |

### Model against the third cut

The model needs no new terms for the diode flip, because its subtractor fixture feeds ideal f + z and g + h currents into the real subtractor, cancellation included, and the copy's DC current cancels at n inside the fixture as in the circuit. The agreement moved from 0.27 to 0.64% FS at its worst corner (ff_cold, transistors 5.743 uA against 5.607 uA from the model), still inside the row's 1% FS. The subtractor fit's residual rose to 76 nA at ff_cold, because the 1:2 ratio of the smaller output units now curves with the current in n (the residual runs from +67 nA at 4.6 uA through −44 nA at 11.6 uA to +24 nA at 23.6 uA), which a linear rout cannot follow. That curvature explains about 20 nA of the 136 nA at the comparison point. We have not found the rest. These model figures are from the same CI run at commit 65c88c5.


## Fourth cut

The fourth cut gives the subtractor back its equal drain voltages, holds each cell while it is unbiased so that the four restart together, and fits the model on the core as it is drawn.

### Zero-input output by part

With the diode flip, the f and z outputs sit on nf and the g and h outputs on n. At zero input n is 2.48 V at ff_hot and nf 1.45 to 1.91 V, while at ss_hot and ss_cold n sits at 1.79 and 1.59 V, below nf at Iw = 20 uA. The zero-input output therefore grew at ff_hot and changed sign at the slow corners. The zero_parts bench (muldiv/zero_parts.py) splits it at Ix = 0 from the device currents of an operating point, in uA at iout:

| Part | What it holds |
|---|---|
| cells_ic | 8 (IC_f + IC_z − IC_g − IC_h), read at the sense diodes XP0 |
| cells_ratio | twice the sum of each cell's output less four times its sense diode, signed by side |
| flip | twice the flip's output less its diode side (XNFC1 against XNFC0) |
| chains | twice the cancellation's DC return less its copy from nf |
| output | iout less twice the n diode's current less Im, so the 1:2 ratio and the 2 Im removal |

The parts add up to iout within 5 nA, or the bench fails. It runs on the extracted core like every other bench (`signoff sim signoff/muldiv.toml zero_parts --corner CORNER`). Before the changes below, on the circuits of commit f18918e with the bench added, it gave:

| Corner | Iy, Iw (uA) | iout | cells_ic | cells_ratio | flip | chains | output |
|---|---|---|---|---|---|---|---|
| ff_hot | 5, 10 | 0.084 | 0.014 | 0.031 | 0.006 | −0.006 | 0.039 |
| | 15, 10 | 0.107 | 0.041 | 0.027 | 0.004 | −0.006 | 0.039 |
| | 5, 20 | 0.169 | 0.007 | 0.085 | 0.043 | −0.006 | 0.039 |
| | 15, 20 | 0.158 | 0.020 | 0.076 | 0.028 | −0.006 | 0.039 |
| ss_hot | 5, 10 | −0.009 | 0.011 | 0.008 | 0.002 | −0.007 | −0.023 |
| | 15, 10 | 0.014 | 0.033 | 0.009 | 0.002 | −0.007 | −0.023 |
| | 5, 20 | −0.069 | 0.005 | −0.032 | −0.012 | −0.008 | −0.023 |
| | 15, 20 | −0.032 | 0.016 | −0.014 | −0.004 | −0.008 | −0.023 |
| ss_cold | 5, 10 | −0.037 | 0.000 | 0.004 | 0.001 | −0.010 | −0.032 |
| | 15, 10 | −0.035 | 0.001 | 0.005 | 0.001 | −0.010 | −0.032 |
| | 5, 20 | −0.064 | 0.000 | −0.021 | −0.001 | −0.010 | −0.032 |
| | 15, 20 | −0.052 | 0.000 | −0.010 | −0.001 | −0.010 | −0.032 |

ff_cold was the worst at Iy = 5 uA and Iw = 20 uA, with 0.142 uA (cells_ratio 0.098, output 0.047). Three parts were large. The cells' outputs changed with their drain voltage (cells_ratio), the flip's output cascode XNFC1 sat on n and its diode side on nf (flip), and the output part moved from +0.039 uA at ff_hot to −0.032 uA at ss_cold, which the schematic core did not show at all (0.002 and −0.016 uA). cells_ic at the hot corners is the splitter copies' current at zero input, 26 nA at ff_hot, which reaches the f and g cells and not the h and z cells. It is no drain-voltage effect, and it is left to the work on the splitter.

### Second output cascode

Every cell now has a second cascode XPCO2 below XPCO, with its gate on vcs2, a line 0.2 to 0.4 V under vcs. XPCO still holds po at the sense diode's drain voltage, and XPCO2 takes up whatever voltage the output node has. The four cells keep identical devices, and XPCO2 has XPCO's size and fingers, so the replicas XPK1 and XPK2 of the cancellation are still replicas of the device that sits on nf. vcs2 comes from a W = 1 um, L = 15 um diode at 1 uA in each cell, with a 15 x 15 um MIM to vdd.

The headroom is thin at the slow hot corner. At ss_hot with Iw = 20 uA and zero input, nf reaches 1.95 V and p0 sits at 2.42 V, so the two cascodes share about 0.5 V at 60 to 88 uA. We swept the diode's length from 8 to 18 um with an operating point at Ix = Iy = 0, at Iy = 5 and 15 uA, and at full scale, at both Iw. L = 16 um left XPCO2 73 mV past the model's saturation voltage at ss_hot with Ix = Iy = 0 and Iw = 20 uA, and L = 12 um left XPCO 41 mV past it at ff_hot. L = 15 um leaves XPCO 30 mV in hand at worst (ff_cold) and XPCO2 36 mV past the model's saturation voltage at ss_hot with Ix = Iy = 0 and Iw = 20 uA (4 mV in hand at Iy = 5 uA). At Iy = 5 uA the cells' ratio part there is −0.003 uA against −0.032 uA before, so the cascode still works where the model calls it nearly out of saturation.

### Flip cascodes

XNFC1 sits on n and XNFC0 on nf, so the flip's ratio moves with n − nf as the cells' outputs did. We sized the two cascodes together, on the schematic with the second cascode in place. The flip part is at ff_hot with Iy = 5 uA and Iw = 20 uA, and the rejection at 1 MHz at ss_cold, vload = 0.5 V (`signoff sim signoff/muldiv.toml zero psrr --corner ff_hot,ss_cold --schematic`):

| XNFC0, XNFC1 | Flip part, uA | Rejection at 1 MHz, ss_cold, uA/V |
|---|---|---|
| W = 100, L = 1 um | 0.044 | 1.25 |
| W = 200, L = 1 um | | 1.72 |
| W = 150, L = 1.5 um | 0.026 | 1.59 |
| W = 200, L = 1.5 um | 0.020 | 2.27 |
| W = 200, L = 2 um | | 2.88 |
| W = 300, L = 2 um | 0.014 | 5.05 |

A longer cascode gains output resistance, but its gate-drain overlap and drain junction on n and its capacitance at nf1 delay f + z against g + h, which costs rejection more than the gain is worth. W = 200 um, L = 1.5 um kept the flip's top units 41 mV in saturation at ff_hot with Iw = 20 uA and zero input, as before, but on the extracted core it raised the rejection at 1 MHz to 4.85 uA/V at ss_hot with XCK at 13 um. We kept W = 150 um, L = 1.5 um, which gave 4.44 uA/V there against 4.00 with the old cascodes. We did not try L = 2 um at W/L = 50, because its higher VGS would take the flip's top units out of saturation at ff_hot with Iw = 20 uA, where they have 37 mV to spare.

### Im sinks as drawn

The output part moved between the schematic and the extraction because the drawn Im sink XNM0 is three fingers of W = 25 um, while the output mirror's 2 Im removal was two single W = 75 um devices. The kit's model puts a 25 um device elsewhere in its width bin than a 75 um one, and at ff_hot with Ix = 0, Iy = 15 uA and Iw = 20 uA the drawn sink carried 4.877 uA against 4.859 uA for the same device as a single 75 um gate, so the removal took 37 nA too little at iout. XNM0 and both units of the removal are now written as three 25 um devices each, so the schematic, the layout and the removal all agree, and the output part is the same on the schematic and the extraction.

### Zero-input output after the changes

`signoff sim signoff/muldiv.toml zero_parts --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit 9fe0728, with the core extracted:

| Corner | Iy, Iw (uA) | iout | cells_ic | cells_ratio | flip | chains | output |
|---|---|---|---|---|---|---|---|
| ff_hot | 5, 10 | 0.015 | 0.014 | 0.001 | 0.003 | −0.006 | 0.002 |
| | 15, 10 | 0.042 | 0.041 | 0.001 | 0.002 | −0.006 | 0.002 |
| | 5, 20 | 0.033 | 0.007 | 0.005 | 0.025 | −0.006 | 0.002 |
| | 15, 20 | 0.037 | 0.020 | 0.004 | 0.016 | −0.006 | 0.002 |
| ss_hot | 5, 10 | 0.002 | 0.011 | 0.000 | 0.001 | −0.007 | −0.004 |
| | 15, 10 | 0.024 | 0.033 | 0.000 | 0.001 | −0.007 | −0.004 |
| | 5, 20 | −0.015 | 0.005 | −0.003 | −0.007 | −0.008 | −0.004 |
| | 15, 20 | 0.002 | 0.016 | −0.001 | −0.002 | −0.008 | −0.004 |
| ss_cold | 5, 10 | −0.025 | 0.000 | 0.000 | 0.000 | −0.010 | −0.016 |
| | 15, 10 | −0.024 | 0.001 | 0.000 | 0.001 | −0.010 | −0.016 |
| | 5, 20 | −0.028 | 0.000 | −0.001 | −0.001 | −0.010 | −0.016 |
| | 15, 20 | −0.026 | 0.000 | −0.000 | −0.000 | −0.010 | −0.016 |

tt stays within −0.012 to −0.007 uA and ff_cold within −0.013 to −0.007 uA. Every point is now within ±0.05 uA, and the largest, 0.042 uA at ff_hot with Iy = 15 uA and Iw = 10 uA, is the splitter's zero-input current.

### What the grid shows now

The old offset was positive at ff_hot with Iw = 20 uA, and it hid part of the negative gain error at full scale. On the schematic (`signoff sim signoff/muldiv.toml grid --corner tt,ff_hot --schematic`) the worst grid error went from 1.44 to 1.83% FS at tt and from 2.81 to 3.16% FS at ff_hot with the second cascode and W = 200 um, L = 1.5 um flip cascodes, and at Ix = Iy = 1 uA, Iw = 20 uA the output fell by 0.115 uA at ff_hot. With the core extracted the worst grid error is 1.530% FS at tt and 2.841% FS at ff_hot (.ci/run at commit 120d83e), against 1.646% FS at tt and 2.341% FS at ss_hot in the third cut. The transfer rows keep their margins, and the gain error itself (square law, the splitter's compression and its fingers, Error budget and Model on the drawn core) is the next precision work.

### Supply rejection and XCK

The second cascode, the longer flip cascodes and the hold (below) changed the core's wiring. On the extracted core the rejection at 1 MHz was 4.35 uA/V at ss_hot with the old 13 um XCK, where the schematic gave 1.2 to 2.3 uA/V at every corner before the hold was added. Taking capacitors out of an intermediate extraction (W = 200 um, L = 1.5 um flip cascodes) and rerunning its psrr deck at ss_hot shows where the rest comes from. Without any extracted capacitor it was 1.24 uA/V, and without those outside the four cells 1.42 uA/V against 4.29 uA/V. The s lines alone (sf to sz, which run from the bank through the channels) took it to 2.59 uA/V, and n, nf and the bf to bz lines each took off 0.4 to 0.8 uA/V. Their order in the channels is the next layout work. We swept XCK on the final circuit (`signoff sim signoff/muldiv.toml psrr --corner ss_hot,ss_cold,ff_hot,tt,ff_cold --at vload=0.5`):

| XCK side | ss_hot | ss_cold | ff_hot | tt | ff_cold |
|---|---|---|---|---|---|
| 11 um | 4.92 | 4.49 | 4.09 | 3.19 | 2.53 |
| 13 um | 4.35 | 3.82 | 3.98 | 3.15 | 2.53 |
| 14 um | 4.18 | 3.61 | 4.04 | 3.33 | 2.72 |
| 15 um | 4.16 | 3.56 | 4.21 | 3.65 | 3.05 |
| 17 um | 4.60 | 4.05 | 4.87 | 4.67 | 4.03 |

We kept 14 um, whose worst corner (4.18 uA/V at ss_hot) is the lowest of the sweep. The row is met with less room than in the third cut (3.81 uA/V at ff_hot).

### Restart of the cells

While Iw is at 0 or ibias is missing, every cell loses IS, IB and ID. Its f node drifts up through Cf and the leak of its IB copy, and a of the z cell, which has no input, falls below threshold. With ibias missing every x node follows vdd too. When the bias returns, IS comes back within 0.3 us, well ahead of IB and ID on the pw line. The s nodes are pulled down first, which couples a of the z cell to vss through MB's gate, so the z cell's MC takes all of IS that the shunt leaves while its MB takes nothing. With ibias late, the x nodes come down from vdd at IC + Ip, so the z cell's sense loop starts first and the f cell's last. On the schematic at commit f18918e the output peaked at 57 to 59 uA in both cases (`signoff sim signoff/muldiv.toml iwrange nobias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2`).

Each squarer now holds itself while it is unbiased, and the Iw bank pulls pw down while the line lags Iw.

| Devices | W/L, um | Job |
|---|---|---|
| XHR, XHL | 1/2, 1.5/4 | XHR is a tenth of XMS and XHL sinks 0.26 uA, so k falls while the shunt carries less than about 2.5 uA |
| XHP | 2/1 | holds f where the shunt carries about 2.5 uA while k is low |
| XHC, XHB | 1/20, 3/4 | XHC is a sixth of MD and XHB sources 0.35 uA, so kc rises while ID is under about 2 uA |
| XHA, XHT | 10/1, 1/1 | 5 uA into a while kc is high |
| XHI, XHJ | 0.42/20, 15/4 | 3 uA out of x while kc is high |

The f hold is keyed to the shunt, because f is the node that drifts. It keeps f at 2.22 V at tt with Iw at 0, against 2.08 V in the z cell in range, so the follower loop takes IS back at once. The other two holds are keyed to ID, because IS and the shunt return well before it. The current into a gives the input of all four cells the same offset h, and since (x + y + h)² + h² − (x + h)² − (y + h)² = 2xy the outputs cancel while it flows and when it stops. It keeps a of the z cell at 1.30 V (1.39 V in range), so its MB still conducts when s falls. The sink at x holds each sense loop at Ip + 3 uA, so that when ibias arrives x comes down from vdd before ID returns and the four sense loops start near their working level.

The pull-down on pw is the second cut's first attempt (Iw line recovery), a 1/20 copy of the pw diode against a cascoded copy of the iw line at 0.85 of that, with two additions. XPWP sits in its own n-well on pw, because with its well on vdd the body effect left it nearly off at ss_cold, and pw crept from 1.82 to 1.53 V over 1.4 us against 1.46 V. Its path to vss runs through XPWS on vcn, because at ff_hot with ibias missing the cascode's leakage let pwd fall, the pull-down held pw at 2.57 V, and the bank fed cells that had no bias (85.6 uA when ibias arrived).

In range k sits within 0.08 V of vdd and kc at 0.05 to 0.11 V at every corner, so every switch is off. At ss_hot and ff_hot, at Ix = Iy = 15 uA and Ix = 0 with Iw = 10 and 20 uA, the new devices put at most 0.54 pA into f, 6.7 pA into a and 3.9 pA into x (junction and channel together). Their other connections to signal nodes are gates only, and nothing touches iw but a gate. On the schematic the zero rows moved by at most 0.15 pA and the tt grid by at most 7.6 pA, and the loop margin and the step were unchanged. The supply current rose by 2.9 uA at tt.

| Row | Before, worst (schematic) | After, worst (schematic) | After, worst (extracted) |
|---|---|---|---|
| Peak after Iw returns from 0 | 58.94 uA (tt) | 31.27 uA (ss_cold) | 37.30 uA (ff_hot) |
| Peak when ibias arrives late | 58.85 uA (ff_hot) | 27.41 uA (ss_cold) | 28.10 uA (ss_cold) |
| Recovery after ibias arrives | 9.90 us (ss_hot) | 7.11 us (ff_hot) | 7.21 us (ff_hot) |

The schematic figures are from the command above, and the extracted ones from `signoff sim signoff/muldiv.toml step iwrange nobias -j 6` with the hold drawn and the second cascode in place, each the worse of the two loads. The recovery after ibias arrives is now the ibias line's 2.5 us plus the pw diode's tail, because the pull-down lands about 0.07 V past the line's level.

**A hold keyed to the shunt alone.** IS brings the shunt back before ID returns, so a hold released by the shunt let go too early, and the z cell still led (52.9 uA after Iw returned, at tt). Raising the threshold from 1 to 3 uA gave 36.8 uA after Iw's return, but 74.7 uA when ibias arrived.

**An ID detector that pulled f down.** kc floated high during the rail ramp and pulled f and x to about 1.55 V, and when the bias arrived all four outputs jumped to 37 uA together (104.1 uA at the output).

**Holding f far down.** With f held where the shunt carries 40 uA, s charged to 2.6 V while Iw was 0, and its fall on return dragged a of the z cell to vss (49.7 uA).

**No sink at x.** With the injection into a and the f clamp alone, tt was met (26.6 and 22.9 uA) but the arrival peak was 69.4 uA at ss_cold, where the sense lines restarted in the order z, g, f from x near vdd, and 85.6 uA at ff_hot from the pull-down leak above.

**Leakage of the x switch.** XHI at W = 1, L = 4 um leaked 0.9 nA into x at ff_hot, because kc sat up to 0.35 V above vss with the first XHB. A narrow, long switch (W = 0.42, L = 20 um) and a weaker XHB (L = 4 um) bring it to 0.45 pA.

**Pull-down size.** W = 16 um made pw undershoot to 1.70 V against 1.87 V. W = 4 um, L = 1 um with a 1/20 detector gave the shortest recoveries at tt (3.66 us after Iw returned, 6.43 us after ibias arrived), against 3.77 and 6.70 us with a 1/10 detector.

### Model on the drawn core

The model had lost half its margin in the third cut (0.637% FS at ff_cold) because the block fixtures ran the splitter copies and the subtractor from their schematics, while the whole circuit ran the extracted core. The drawn core splits each splitter copy (W = 50 um) into two fingers of 25 um and the Im sink into three, and the kit's model puts a narrower finger elsewhere in its width bin. Against the same diode, a one-device check at ff_cold gave +0.53% for the copies and +0.61% for the sink. The splitter's diodes are not drawn, so the drawn copies carry 0.3 to 0.5% more than the schematic's, which adds 0.8 (tt) to 1.1% (ff_cold) of gain to Iout in the extracted circuit. That is a real error of the circuit and not only of the model, and matching the splitter's diodes to the drawn fingers is left to the work on the transfer's precision.

We compared each block with the whole circuit at Ix = Iy = 7.5 uA and Iw = 10 uA, with 0 V meters on the copies, the cell outputs, the n diode and the Im sink, on the fit of commit f18918e. At ff_cold the 140 nA gap at vload = 0.5 V split into 61 nA from the drawn copies, 56 nA from the drawn Im sink, 17 nA from the bend of the 1:2 ratio and 8 nA from the splitter fit. The four cells agreed with their fixture within 0.3 nA at n once the 34 nA that the drawn pedestal adds to each of them had cancelled. On the schematic core the whole gap was 23 nA.

The splitter and subtractor fixtures now take the core from the netlist that is simulated, with the copies moved off a and the cell outputs off nf and n, and the cells left out, so the copies, the flip, the cancellation and the Im sink in the fits are the drawn ones. The squarer fixture still runs the squarer's schematic, so a schematic that drifts from the drawn core still moves the row (the planted fault squarer_short_md.patch gives 19.3 to 21.1% FS). The output mirror's ratio bends with the current in n, because the n diode and the output units leave saturation under their cascodes as the current grows (the ratio runs from 1.9992 at 7.6 uA to 2.019 at 28.6 uA at ff_cold). The model now takes it as rout + rslope·m + rcurve·m² with m = I(n)/10 uA, fitted from the same fixture, which cut the subtractor fit's residual at ff_cold from 76 to 19 nA. `python3 -m muldiv.model nodes` on a model run prints each block's share of what is left.

| Corner | Third cut, % FS | Fourth cut, % FS |
|---|---|---|
| tt | 0.405 | 0.145 |
| ss_cold | 0.294 | 0.111 |
| ss_hot | 0.056 | 0.064 |
| ff_cold | 0.637 | 0.117 |
| ff_hot | 0.350 | 0.097 |

The third cut's figures are from `signoff sim signoff/muldiv.toml model -j 2` at commit f18918e, and the fourth cut's from the same command with `-j 5` at commit 90a38fd, each the worse of the two loads. The largest shares left are the squarer polynomial (up to 19 nA at n) and the subtractor fit at ss_hot (−20 nA), which is pulled by fixture points with f + z = 110 uA and 25 uA in n that the block never reaches, where the flip's cascode leaves saturation. A constant conductance for the 2 Im sink beside the bend fitted at −13 to −38 nS, and a conductance referred to V(n) left up to 118 nA at ff_hot, so neither was kept.

The systematic lines of `make budget` use the new fits, but the budget was not rerun in full for this cut, so the Error budget table above still gives the third cut's figures.

### Loop bench

The loop bench also breaks vcs2 at XQB2, the hold's node k at XHP and the pull-down's gate pwd at XPWP. The hold and the pull-down are off in range, so their loops never reach a gain of one and are reported with their gain margin (88 dB for pwd at tt). `signoff sim signoff/muldiv.toml loop -j 5` gave a least phase margin of 51.9 degrees (ss_cold), as in the third cut. The bench now has 34 probes against 25 before.

### Rows after the fourth cut

.ci/run on a clean clone of commit 120d83e with an empty HOME passed in 1214 s on 8 cores, against 626 s for the third cut. The spec check of muldiv took 924 s of it, because the loop bench has more probes and every bench has the larger cells. Each figure is the worst over the corners and loads.

| Row | Third cut | Fourth cut | Limit |
|---|---|---|---|
| Transfer error, tt / every corner | 1.646 / 2.341% FS | 1.530 / 2.841% FS | 3 / 5 |
| Zero-input output, Iw = 10 / 20 uA | 0.106 / 0.158 uA | 0.042 / 0.036 uA | ±0.4 |
| Supply rejection at 1 MHz | 3.81 uA/V (ff_hot) | 4.18 uA/V (ss_hot) | 5 |
| The same, mean + 3 sigma of 8 samples | 3.45 uA/V | 3.70 uA/V | 5 |
| Settling | 0.841 us | 0.866 us | 1 |
| Supply current at tt | 584.8 uA | 591.7 uA | 600 |
| Least phase margin | 51.9 deg | 51.9 deg | 45 |
| Model agreement | 0.637% FS | 0.145% FS | 1 |
| Peak after Iw returns from 0 | 59.6 uA | 37.3 uA | 46.1 |
| Peak when ibias arrives late | 60.0 uA | 28.1 uA | 46.1 |
| Recovery after ibias arrives | 9.92 us | 7.21 us | 10 |
| Mismatch, mean and 3 sigma | −11.68 / +13.28% FS | −12.19 / +12.96% FS | ±6 |

The crossings of signoff/crossings.toml ran in the same job, and their settling (0.870 us) and zero-input rows (0.042 uA) are met. The supply current has 8.3 uA left at tt. The second cascode's bias costs 4 uA and the hold and the pull-down 2.9 uA.


## Output mirror as drawn

The n diode (XPN0 with its cascode XPNC0) moved from the subtractor into the output mirror, so that the diode and the two output units XPO1 and XPO2 are drawn as one common-centroid group. Each of the three is split into two halves of W = 12.5 um, placed XPO1, XPO2, XPN0, XPN0, XPO2, XPO1 between dummies, so the diode sits at the centre and both sides share one centroid. The cascodes follow in the same n-well row, and the six units of the 2 Im sink are interleaved in the row below, with XNOC at its end. In the channel gn runs alone above vdd, and iout keeps vss between itself and vdd. The block is 134.2 um by 72.1 um.

Its own row (outmirror_ratio in signoff/muldiv_outmirror.toml) feeds the diode with 11.25 uA plus a copy of the core's Im sink, loads iout as the PFC input does, and compares the output with twice the fed current. `signoff run signoff/muldiv_outmirror.toml` gave, extracted, in % FS:

| Corner | vload 0.5 V | vload 1.2 V |
|---|---|---|
| tt | 0.858 | 0.433 |
| ss_cold | 0.245 | 0.054 |
| ss_hot | 1.058 | 0.318 |
| ff_cold | 0.560 | 0.346 |
| ff_hot | 1.929 | 1.240 |

The limit is the budget's 0.8% FS for the systematic mirror ratio at every corner, which this block shares with the cells' k, so the row misses at tt, ss_hot and ff_hot. The Im removal is not the cause. At ff_hot with vload = 0.5 V the sink removes 9.762 uA against twice the bench copy's 4.884 uA. The PMOS side is. vcp holds pn0 and po only about 0.3 V below vdd, so the diode and the output units run in triode (0.30 V across them at ff_hot against a saturation voltage of 0.57 V), each with about 33 uS of output conductance. XPOC has 1.6 V more across it than XPNC0 there, and its source sits 6 mV lower, which those conductances turn into 0.42 uA more output. With iout at 1.2 V the two cascodes are closer, and so is the ratio. This is the same kind of drain offset that cost the first cut 5.9% FS in the sense copies.

No device or size changed in the move, so the whole circuit had this error before, and the grid and model rows include it. The fix is in the circuit, not the layout. The units need saturation at every corner (a lower cascode gate for this mirror, or a W/L that brings the saturation voltage under the 0.3 V left to them), or a longer XPOC, whose source then follows iout less. The row stays in signoff/pending until then.

### Saturation for the mirror

Three changes were tried on the schematic with `signoff sim signoff/muldiv_outmirror.toml outmirror --schematic` at the five corners and both loads (worst value, % FS):

| Attempt | Worst ratio error |
|---|---|
| as drawn, W/L = 4 (25/6.25) | 1.820 (ff_hot, 0.5 V) |
| cascodes XPNC0 and XPOC at L = 2, twice as wide | 6.800 (ss_hot, 0.5 V) |
| units at W/L = 8 (35/4.375), same area | 1.289 (ff_hot, 0.5 V) |
| units at W/L = 16 (50/3.125), same area | 0.461 (ff_hot, 0.5 V) |

The longer cascodes need more gate voltage, which leaves the units even less. At W/L = 16 the diode's source-gate voltage falls from 1.47 to 1.08 V at ff_hot, so the units' saturation voltage comes under the 0.30 V across them and the ratio no longer follows their drains. The units keep their 156 um² of gate, so n's settling stays as it was. The drawn group keeps its order with halves 25 um wide. `make signoff` on a clone at 2d9e107 (the circuit and layout of 1a46dad) gave, extracted:

| Corner | vload 0.5 V | vload 1.2 V |
|---|---|---|
| tt | 0.146 | 0.087 |
| ss_cold | 0.081 | 0.031 |
| ss_hot | 0.249 | 0.134 |
| ff_cold | 0.125 | 0.080 |
| ff_hot | 0.478 | 0.353 |

so outmirror_ratio is met. The whole circuit pays for it elsewhere, in the same run against the CI run at b110aef:

- The transfer error at ff_hot rose from 3.107 to 3.541% FS (limit 5) and at tt from 1.808 to 1.860 (limit 3). The mirror's +1.4% FS at ff_hot had hidden part of a −3.5% FS error of the rest of the chain there, which is now in full view.
- psrr_1mhz rose from 4.526 to 4.664 uA/V (ff_hot) and the macro's row from 5.404 to 5.568. psrr_10mhz, a stretch row, rose from 36.7 to 65.3 uA/V (ss_hot), because the units' transconductance doubled and at 10 MHz gn no longer follows vdd (R48).
- The mismatch row's 3 sigma rose from 12.13 to 12.95% FS, because the mirror's current now follows its threshold mismatch twice as much.
- The largest output after Iw steps back from 0 rose from 33.0 to 40.5 uA (ff_hot, limit 46.1 uA).
- Settling went from 0.872 to 0.849 us, and the zero-input output moved by less than 0.01 uA.

.ci/run on a clean clone of 17db6c4 with an empty HOME passed in 750 s (5,320 s of user time) and gave every figure of that run again.

To see whether gn's lag behind vdd is all of R48, an ideal capacitor from n to vdd was added to the top schematic (a trial, not the product, which would use the kit's devices) and psrr run with the blocks extracted (`signoff sim signoff/muldiv.toml psrr --corner ff_hot,ss_hot,tt --at vload=0.5 --samples 0` on a clone at 351c1b6), in uA/V:

| n to vdd | ff_hot 1 MHz | ss_hot 1 MHz | tt 1 MHz | ff_hot 10 MHz | ss_hot 10 MHz | tt 10 MHz |
|---|---|---|---|---|---|---|
| none (the CI run at 17db6c4) | 4.664 | 4.461 | 3.995 | 62.73 | 65.2 | 58.82 |
| 0.5 pF | 4.623 | 4.415 | 3.962 | 52.62 | 54.77 | 50.58 |
| 1 pF | 4.576 | 4.364 | 3.925 | 44.89 | 46.73 | 43.75 |
| 2 pF | 4.468 | 4.247 | 3.841 | 34.42 | 35.8 | 33.94 |

2 pF takes the 10 MHz figure back to where it was before the change, but gains only 0.2 uA/V at 1 MHz, which would leave the whole macro near 5.4 uA/V. It is not drawn: the macro's row needs more than it gives, and it would add to n's settling.

## Macro

The whole block is now one drawn macro, muldiv, 1221.8 um by 606.6 um. The core sits at the left. Its ports leave at its top right edge, so the output mirror stands next to it, where n is shortest. The Iw bank follows, mirrored so that its port columns face the core, and the bias and the splitter stand on top of the bank, right of its ports. One channel of metal3 tracks above the blocks carries every net between them, in the order that layout/muldiv.tcl lists. The metal4 ports of the blocks rise to their tracks. vdd and vss run as two metal rings (metal4 at the sides and the bottom, metal5 at the top, where the pins cross on metal4), with a p+ tap ring under the vss ring and an n-well tap ring under the vdd ring, and the channel's vdd and vss tracks strap every block to them. The seven pins are labelled on metal4 at the top edge. Magic writes the LEF abstract beside the GDS.

Every block script sources layout/rows.tcl, which keeps the row procedures of the core's old script. The track packer is gone, so each channel's tracks are listed by hand in each script. A net with no riser in a channel leaves its track empty, and a port with no device keeps a stub at the block's top edge. A planted layout fault can then change a connection without the script refusing to draw it.

### Hand tracks in the core

The core's channels now follow the architecture's order. n has vdd beside it in every channel (a vdd shield in the flip's channel), nf sits next to vss, and the cells' lines keep the order a, c, b, s in both rows of cells. At the same time the n diode left the core for the output mirror (R28). Supply rejection at vload = 0.5 V with the core extracted (`signoff sim signoff/muldiv_core.toml psrr --at vload=0.5`, the rest as schematics with the old wire estimates of the top level), in uA/V:

| Layout | ss_hot 1 MHz | ss_cold 1 MHz | ff_hot 1 MHz | ss_hot 10 MHz | ss_cold 10 MHz | ff_hot 10 MHz |
|---|---|---|---|---|---|---|
| packed tracks, at c42fa43 | 4.182 | 3.614 | 4.044 | 32.7 | 27.19 | 31.62 |
| packed tracks, n diode moved out (working copy of c42fa43) | 4.112 | 3.543 | 4.027 | 34.49 | 28.73 | 33.40 |
| hand tracks and the move, at 2dafddc | 4.074 | 3.424 | 3.968 | 37.2 | 34.47 | 36.2 |

The hand tracks gain a little at 1 MHz and lose 3 to 6 uA/V at 10 MHz, where the stretch row already missed. XCK was swept again on the new wiring at 2dafddc. The worst of the three corners at 1 MHz was 4.894, 4.555, 4.269, 4.074, 4.123, 4.386 and 4.755 uA/V for sides of 11 to 17 um, so XCK stays at 14 um. Once the top schematic lost its wire estimates (2161b51), the same bench gave 3.400, 2.875 and 3.385 uA/V at 1 MHz and 39.2, 35.4 and 38.3 uA/V at 10 MHz.

### Supply rejection of the whole macro

The macro's own row (psrr_1mhz_macro in signoff/muldiv_macro.toml) runs the psrr bench on the whole extraction, the wires between blocks among them. It misses the 5 uA/V limit. With the blocks extracted and no wires between them, the locked row is met. Figures at 1 MHz, vload = 0.5 V, `signoff sim signoff/muldiv_macro.toml psrr` (ff_hot, ss_hot, ss_cold), in uA/V:

| Attempt | ff_hot | ss_hot | ss_cold |
|---|---|---|---|
| bank last in the row, lines about 1,000 um long (`signoff run` at bf77cde) | 6.947 | | |
| 1. vdd and vss shields between every line of the channel | 6.857 | 6.649 | 5.054 |
| 2. bank mirrored beside the output mirror, lines about 200 um (e95fabd) | 5.465 | 5.297 | 4.349 |
| 3. XCK 12 um on the macro (working copy of 265dafe) | 5.171 | 5.426 | 4.494 |
| 3. XCK 17 um | 6.493 | 5.990 | 5.200 |
| 4. bias and splitter on the bank, shorter hx, hy, vcp and gr | 5.430 | 5.271 | 4.331 |
| 5. no shields between the b and s lines (00e7085) | 5.404 | 5.181 | 4.361 |
| the output mirror at W/L = 16 (the CI run at 17db6c4) | 5.568 | 5.275 | 4.126 |
| 6. core's right-edge columns: b and s lines among vss-side lines, away from vdd, gr, hx, hy and vcp (working copy of c7e1fb9) | 5.949 | 5.600 | 4.497 |
| 6. the same columns with the b and s lines moved to the core's outer edge | 5.855 | 5.551 | 4.396 |

The first macro run gave 5.495 to 6.947 over the five corners. To find the cause we removed groups of extracted capacitors from the ff_hot deck of attempt 4 and reran it. Without the b and s lines' capacitance (1.8 and 2.3 pF) the figure fell from 5.99 to 3.94 and 3.56, and without their 2.0 pF to vdd alone to 4.65. Without the c lines it rose to 6.70. Removing one line at a time moves it both ways, because the f and z cells feed nf and the g and h cells feed n. The b and s lines are not static for the supply, then. Each carries about 250 fF to vdd, mostly inside the core, where the lines climb the metal4 columns at its right edge, and the four cells do not answer it alike. The sixth attempt moved the b and s columns at the core's right edge away from vdd and the vdd-side lines, in two orders, and both made the figure worse by 0.3 to 0.4 uA/V, so the columns keep the order of 00e7085. Balancing the lines inside the cells' channels, or a shorter way from the cells to the bank, is the next attempt. Until then the row stays in signoff/pending with its figure.

### Failures on the way

- The first LVS of the macro found vdd and vss cut off from every block. The via4 cuts of the rings were drawn 0.8 um square, and Magic makes a via4 cut only from a contact area of 1.18 um or more, so the GDS held none. DRC had nothing to flag. The vias are now 1.2 um areas.
- The next LVS found the squarer's XRx as a generic poly resistor. Each block had been written to its own GDS, and the second write of a cell in one Magic session drops the p+ poly implant (RPM) of the resistor cell. The blocks are now all signed off from the one GDS of the macro, which each configuration names, with the cell to check.
- vss shields in the channel shorted to vdd through the via stacks of the n-well tap ring, whose metal3 pads sat on the shields' height. The rings' via stacks now keep clear of the channel.
- The loop bench opens every loop at named devices. signoff numbers the devices of an extracted block afresh and takes a command bench's figures only from its own netlist, so the loop can't run once the blocks are drawn. Its row stands on the blocks' schematics in signoff/schematic.toml, and the locked row is open in signoff/pending with a 'tool:' reason. The budget bench moved there too. The nodes bench, which reads the datasheet's time constants from named devices, runs with --schematic in `make datasheet`.
- The outmirror_cascode_on_vbn fault was a change of the output mirror's schematic. With the block drawn, the simulation no longer reads that schematic, so the fault now changes the drawn XNOC's gate, and zero_output still catches it.
- The whole run outgrew its time. With every block extracted, `make test` took 1834 s on a clean clone of 075e128, against 30 minutes allowed. The loop bench (about 8,000 s of runs under load), the crossings' step runs and the grid take most of it. We tried the loop at 10 points a decade. The least margins at tt and ss_cold came out within 0.01 deg of those at 20, but the loop's tests against the closed form (121 points, 0.1 deg) failed, so the loop stays at 20. The configurations now run side by side, the others at a lower priority than muldiv.toml, whose faults start only after all its rows, and the run at 3197848 took 1656 s with 12,148 s of user time.
- `make layout` passed when a block script stopped on a Tcl error, because Magic then waits at its prompt and exits 0. The driver now prints a last line, and the Makefile fails without it.
- Once the core's schematic included the squarer and subtractor, the nodes bench could not find the cells' devices, because its walk reads files and not their includes. Its list of upper levels now names the two files.

## Run time

### Seeded operating points

The kit runs ngspice in HSPICE compatibility (ngbehavior=hsa in signoff's start-up file). There ngspice solves every point of a DC sweep afresh, as an op, and from its default guess each operating point of muldiv falls back to dynamic gmin stepping, about 740 Newton iterations. The grid therefore took 353 s at tt (one run of `signoff sim signoff/muldiv.toml grid --corner tt --at vload=0.5`), all but a few seconds of it in gmin stepping, and no ngspice option that leaves the solution alone helped: itl2 up to 1000, gminsteps, noopiter, KLU (25% faster, but it fails with "out of memory" once a deck has nodesets) and steps of 1 fA between points all still stepped gmin at each point. Without hsa a sweep continues from the previous point in a few iterations, but the kit's models are meant to be read with it.

A nodeset only sets the first guess. From the nodesets of one solved point an op near it takes about ten iterations. The first point of the grid (Ix = Iy = 1 uA, Iw = 10 uA) was a poor seed: with Iw = 10 uA every point with Ix or Iy of 9 uA or more still stepped gmin, although no node moved by more than 0.44 V between the grid's corners. The middle point (7, 7 and 15 uA) seeds all 192 points. muldiv/seeded.py now runs a plain bench deck in two passes, an op at the source values that the deck writes and then the whole deck with that point's nodesets, and the grid and psrr benches run through it. The model bench seeds its squarer, subtractor and splitter runs the same way, each from a point in the middle of its sweeps.

| Run at tt on the working copy after 66f2663 | Before | Seeded |
|---|---|---|
| `signoff sim ... grid --at vload=0.5`, user time with the extraction | 353 s | 63 s |
| the grid's own decks, wall time | about 335 s | 4 s seed, 39 s sweep |
| `signoff sim ... model`, user time with the extraction | 165 s | 33 s |
| model_squarer / model_subtractor / model_splitter decks, wall time | 107 / 28 / 7 s | 8 / 3 / 2 s with their seeds |

The solutions agree within ngspice's tolerances, not to the last digit. The grid's Iout moved by at most 1.9 nA (0.009% FS) and the transfer error stayed 1.724 to 1.725% FS at tt. psrr at 1 and 10 MHz kept every digit, psrr_dc moved from 0.0250 to 0.0260 uA/V. The squarer fixture's output moved by up to 0.1% of its range, which the model's fit turns into a model agreement of 0.177 against 0.150% FS at tt.

### The loop at one load

The loop bench spent two thirds of its time on the operating point that ngspice solves before each of its 2,992 AC runs a corner, so seeding could not shorten it. Its margins do not depend on the load: in the CI run at 1c54b2a, which ran both loads, the 1.2 V load moved no margin of any probe by more than 0.11 deg (bias vcn at ff_hot) and the least margin by 0.001 deg, at every corner, because the output is cascoded. CI now runs the loop at 0.5 V only. The least margin at tt stays 57.1 deg and the run takes 215 s against 467 s. Bench loop_loads in signoff/schematic.toml (`make loop-loads`) runs both loads at every corner for the record; no row uses it, so CI does not run it.

### The whole run

.ci/run on a clean clone of b110aef with an empty HOME passed in 811 s on 8 cores with 5,559 s of user time, against 1772 s and about 12,100 s at 1c54b2a. The longest parts are now the loop on the schematics (756 s), the macro's DRC (660 s) and the crossings (635 s). Every figure of the five configurations with rows came out as at 1c54b2a except psrr_dc (0.0425 against 0.0432 uA/V) and model_agreement (0.1766 against 0.1498% FS), the two that the seeded runs move within ngspice's tolerances.

### Failures on the way

- The landing at 66f2663 failed CI: at tt the loop bench of signoff/schematic.toml was still running when signoff's 30-minute time-out for a bench ran out, while it shared the machine with the other configurations. The run was bound by CPU, and the seeded runs and the single load above are the fix.
- The first seeded grid stopped at once: the simulate function fails a run whose log holds the word "error", and the grid deck's title, "DC transfer error", is echoed into the log. The title is now "Iout over the DC grid".
- The first seed of the grid, its corner point, left 144 of 192 points stepping gmin. The middle point seeds them all (Seeded operating points, above).
