# Design notes

These notes keep the choices we made and each failure we met on the way, with its cause and fix. Figures come from `signoff sim signoff/muldiv.toml BENCH --corner CORNER` on the schematic, unless a note says otherwise.

## Squarer choice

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

## Failures and fixes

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
