# bamvale-muldiv

bamvale-muldiv is a current-mode analog multiplier/divider hard block, Iout = Ix·Iy/Iw, for the average-current-mode PFC controller of a power-management chip. It runs on SKY130 5 V MOS (g5v0d10v5) from a 3.0 to 3.6 V rail over -40 to 125 C, with no logic and no trim. Full scale is 22.5 uA (Ix = Iy = 15 uA, Iw = 10 uA).

The circuit is a quadratic-translinear divider. Three NMOS squarer cells make (x+y)²/4Iw, x²/4Iw and y²/4Iw, and a fourth cell with no input (z) carries the standing current that the others leave after subtraction. The subtractor forms f + z − g − h at a PMOS diode node n that always carries a standing current Im, and a 1:2 output mirror sources the result into iout after a matched sink removes 2·Im. The f + z side reaches n through a cascoded NMOS diode flip. The supply reaches the flip's input nf through the drains of the f and z output cascodes, and a replica of those cascodes on a small diode, whose copy sinks from nf, cancels that current ahead of the flip. Each cell's output has two cascodes, so its current does not depend on whether it sits on n or on nf. While a cell is unbiased (Iw at 0 or ibias missing) it holds its f node, node a and its sense line, so that the four cells start again together.

```
 ix ──► splitter ──x──► squarer f (x+y) ──┐
 iy ──►          ──y──►                   ├─► subtractor, node n ──► 1:2 output mirror ──► iout
                 ──x──► squarer g (x)   ──┤   (f + z) − (g + h) + Im        − 2·Im
                 ──y──► squarer h (y)   ──┤
                        squarer z (0)   ──┘
 iw ──► Iw bank ──► IB = Iw/2, ID = Iw, IS = 2 Iw of each squarer
 ibias ─► bias: vcp, vcn, amplifier currents, Im and 2·Im
```

## Ports

| Port | Direction | Range |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | 0 V |
| ix, iy | current into the pin, pin at two gate-source drops above vss, highest at cold, slow corners | 0 to 15 uA |
| iw | current into the pin | 10 to 20 uA |
| ibias | current into the pin | 10 uA |
| iout | current sourced from the pin | 0 to 45 uA into 0.5 to 1.2 V |

Every row below was measured with ix, iy, iw and ibias each driven through 100 MOhm and 1 pF to vss. The input loops of ix and iy take their phase margin from the capacitance at the pin, so a source with much less or much more capacitance than 1 pF needs its own check of those loops. At 15 uA the ix and iy pins sit at 1.66 V at tt and 1.88 V at ss_cold, the highest of the five corners (the budget bench on the schematics, `signoff sim signoff/schematic.toml budget` at commit 0ab2bbb).

The top subcircuit is `muldiv vdd vss ix iy iw ibias iout` in circuits/muldiv.spice. Each block is one file under circuits/, and doc/notes.md explains the sizes and the failures met on the way.

## Results

These figures come from one run of `signoff run signoff/muldiv.toml` over the five corners and both loads, with every drawn block (the core, the splitter, the Iw bank, the bias and the output mirror) extracted and the top level as its schematic, so signoff prints every row on the configured netlists, none on a schematic, and that run has no wires between the blocks. The whole extracted macro, with those wires, is judged in signoff/muldiv_macro.toml on the zero-input output and the 1 MHz rejection, and the benches of the rejection under mismatch and of the four ibias rows were run on it once (doc/datasheet.md names the run). Where a row was run both ways, the table gives the worse figure, and it says "whole macro" where that one is the macro's. The loop bench opens loops at named devices, which an extraction renumbers, so its row runs on the blocks' schematics in signoff/schematic.toml, and the locked row stays open with a 'tool:' reason. The model row compares the Verilog-A model, fitted from block runs at each corner, with the whole circuit on the extracted blocks. The grid, psrr and model benches start every operating point from one solved point as nodesets (muldiv/seeded.py), and the loop runs at the 0.5 V load, which moves no margin (doc/notes.md, Run time). doc/datasheet.md, made by `make datasheet` from the same run, gives every row with its margin, the main curves, the node time constants (on the schematic), the supply current by branch, the out-of-range behaviour with the reasons for its limits, the model's own records, and the macro's size and pins.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Transfer error, typical | ≤ 3% FS | 1.860% FS | tt, vload = 1.2 V | met |
| Transfer error, every corner | ≤ 5% FS | 3.541% FS | ff_hot, vload = 1.2 V | met |
| Output at Ix = 0, Iy = 15 uA, Iw = 10 uA | within ±0.4 uA | 0.042 uA | ff_hot | met |
| Output at Ix = 0, Iy = 15 uA, Iw = 20 uA (our own row) | within ±0.4 uA | 0.045 uA | ff_hot | met |
| Mismatch, mean ± 3 sigma at mid-scale | within ±6% FS | +12.95% FS (−12.07) | tt, 100 samples | open, out of reach |
| Supply rejection at DC | ≤ 2 uA/V | 0.051 uA/V | ss_hot | met |
| Supply rejection at 1 MHz | ≤ 5 uA/V | 5.57 uA/V, whole macro (4.66 on the blocks) | ff_hot | open |
| Supply rejection at 1 MHz, mean + 3 sigma of 8 mismatch samples (our own row) | ≤ 5 uA/V | 5.02 uA/V, whole macro (4.29 on the blocks) | tt | open |
| Settling of the Iy step to 1% FS | ≤ 1 us | 0.849 us | ss_hot | met |
| Supply current at Ix = Iy = 15 uA, Iw = 10 uA | ≤ 600 uA | 590.9 uA | tt | met |
| Phase margin of every loop | ≥ 45 deg | 55.6 deg on the schematics | ss_cold | open ('tool:'), met in signoff/schematic.toml |
| Model against transistors | ≤ 1% FS | 0.167% FS | ss_cold | met |
| Power-up, settling after vdd ramps in 10 us (our own row) | ≤ 10 us | 0.29 us | ss_hot | met |
| Peak after Iw returns from 0 (our own row) | ≤ 46.1 uA | 40.5 uA | ff_hot | met |
| Peak when ibias arrives late (our own row) | ≤ 46.1 uA | 56.1 uA, whole macro (30.2 on the blocks) | ff_cold | open |
| Recovery after ibias arrives (our own row) | ≤ 10 us | 7.64 us, whole macro | ff_hot | met |
| Transfer error, every corner (stretch) | ≤ 1% FS | 3.541% FS | ff_hot, vload = 1.2 V | not met |
| Supply rejection at 10 MHz (stretch) | ≤ 5 uA/V | 65.3 uA/V | ss_hot | not met |

The other 16 out-of-range rows of our own (Iw at 0 and 5 uA, Ix or Iy at 30 uA, ibias missing or lost, and the power-up offset and final value) are met and listed in the datasheet. They were measured on the blocks, with no wires between them, and only the two ibias rows among them were also run on the whole macro. Their stretch row on the peak during the rail ramp is not met (388 uA at vload = 1.2 V, where the load forward-biases the output's drain junction into the unpowered well). The mismatch row is out of reach for this architecture, and its records, three attempts and the analysis, are in doc/out_of_reach/, which the locked limits name. Each drawn block also has a configuration of its own with DRC, LVS and one row on the block alone, and every one of them passes, the output mirror's 1:2 ratio since its units went to W/L = 16 (0.478% FS at ff_hot against 0.8, R45 in doc/design_review.rst). That change cost 0.4% FS of transfer error at ff_hot and doubled the 10 MHz supply gain (R48). Run: `make test` at commit 0ab2bbb (about 12.5 minutes on 8 cores, against 30 minutes allowed).

The open rows, with their reasons and the attempts made so far, are in signoff/pending and doc/notes.md. The whole macro misses the 1 MHz rejection by 0.57 uA/V, because the lines between the bank and the cells are not static for the supply (doc/notes.md, Macro), and its rejection under mismatch is 0.02 uA/V over, from the same rise of the nominal (3.995 to 4.773 uA/V at tt). Its peak when ibias arrives late is a spike of about 30 ns, 3.9 us after ibias arrives at ff_cold, whose cause is not found yet. `make budget` splits the systematic error into its lines at tt and ff_hot, beside the grid error there (doc/notes.md, Error budget, from the third cut). The crossings of signoff/crossings.toml are recorded in doc/notes.md, and their settling row is met.

## Layout

The block is one macro, muldiv, 1221.8 um by 606.6 um, drawn by layout/muldiv.tcl from the kit's generated devices. It places the core and the four blocks around it, each drawn by its own script under layout/ with the row procedures of layout/rows.tcl, joins them on one channel of tracks listed by hand, and surrounds them with vdd and vss rings over an n-well tap ring and a p+ tap ring. The seven pins are on metal4 at the top edge. `make layout` writes build/layout/muldiv.gds, from which every configuration signs off its own cell, and the LEF abstract build/layout/muldiv.lef, which signoff's lef check holds. The pictures below are made by `make picture` (the macro at commit 1a46dad, the core at commit 3197848).

![Layout of the macro with its pin names](doc/muldiv_layout.png)

![Layout of the core](doc/muldiv_core_layout.png)

## Commands

On a fresh machine the first `make typical` or `make test` creates a Python environment in .venv and installs requirements.txt into it. Nothing else needs installing by hand beyond the tools below.

| Command | What it does |
|---|---|
| `make typical` | the DC grid of Ix and Iy from 1 to 15 uA at Iw = 10, 15 and 20 uA at tt, and the worst error in % FS (about a minute, with the points done printed every 15 s) |
| `make test` | pytest on the measurement code, then the layout and `signoff run` on every configuration in signoff/, side by side, with the configurations done printed every 30 s (about 14 minutes on 8 cores) |
| `make corners` | grid, zero, psrr, step, idd, the squarer bench and the four out-of-range benches at every corner, then the loop bench on the blocks' schematics |
| `make loop-loads` | the loop bench at both loads at every corner, for the record behind CI's single load (muldiv/loop.py) |
| `make mismatch` | the fixed-seed mismatch run of 100 samples |
| `make budget` | each device's share of mismatch at the mc point, summed into the groups of the mismatch budget, beside the 100-sample mc row, then the systematic lines from the model's block fits at tt and ff_hot, beside the grid error there (about 7 minutes on 8 cores) |
| `make crossings` | grid, zero and step at the crossings of signoff/crossings.toml |
| `make model` | model/muldiv.va built by OpenVAF into build/muldiv.osdi, then the model bench at every corner: the fit from block runs, the comparison with the transistors and the model's own records |
| `make datasheet` | doc/datasheet.md and its plots from the last `signoff run signoff/muldiv.toml` (run `make signoff` first), with the node time constants and supply branches from the nodes bench at ss_hot and tt |
| `make layout` | the core, the four blocks and the macro drawn by layout/muldiv.tcl into build/layout/muldiv.gds, with the LEF abstract build/layout/muldiv.lef |
| `make picture` | the layout, then doc/muldiv_layout.png (the macro with its pin names) and doc/muldiv_core_layout.png rendered from build/layout/muldiv.gds by layout/render_png.py with KLayout's Python module ($PYTHON_EXE, or python3 where that has the module) |
| `make extract` | the core extracted by `signoff extract` (capacitance only) into build/extracted/muldiv_core.spice |
| `make squarer` | one squarer on the Iw bank, swept over u at tt |

`make test` is the test command, and .ci/run calls it on a clean clone.

## Configurations

| Configuration | What it judges |
|---|---|
| signoff/muldiv.toml | every locked row, with the drawn blocks extracted |
| signoff/muldiv_macro.toml | the macro muldiv: DRC, LVS, the LEF abstract, and the zero-input output and the 1 MHz rejection on the whole extraction, its wires between blocks among it |
| signoff/muldiv_core.toml | the core: DRC, LVS and its zero-input output |
| signoff/muldiv_splitter.toml, muldiv_iwbank.toml, muldiv_bias.toml, muldiv_outmirror.toml | each block: DRC, LVS and one row on the block alone (copy ratio, IB and ID error, vcp saturation window, 1:2 ratio) |
| signoff/schematic.toml | the loop row on the blocks' schematics, and the budget bench |
| signoff/crossings.toml | the settling row at crossings of the ranges that are not locked corners |

## Tools

The project needs ngspice, OpenVAF, Magic, Netgen and KLayout, the SKY130 PDK under $PDK_ROOT, Python 3 with its venv module (the Makefile installs numpy, pytest, matplotlib and pillow into .venv), and `signoff`, the sign-off command of this design flow. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds every unmet row with its figure and every part of the specification not built yet.
