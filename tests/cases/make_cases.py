# Generates the synthetic ngspice tables in this folder: python3 tests/cases/make_cases.py

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DIGITS = 8

GRID_BUMP = 0.5e-6
BUMP_POINT = (7e-6, 11e-6, 15e-6)

IX_STEP = 15e-6
IW_STEP = 10e-6
TAU_RISE = 100e-9
TAU_FALL = 60e-9

# Power-up and out-of-range records, 1% FS band of 0.225 uA
RECOVERY_SAMPLE = 20e-9
RAMP = (1e-6, 11e-6)
POWERUP_FINAL = 5.6e-6
POWERUP_STEP = 2e-6
POWERUP_TAU = 300e-9
POWERUP_OFFSET = 0.05e-6
RAMP_PEAK = 30e-6
IN_RANGE = 22.5e-6
EXCURSION_TAU = 500e-9
BIAS_TAU = 1e-6
LOST_PEAK = 25e-6

# Squarer sweep with a known u^2 excess of 1% and I0 = 0.99 Iw
SQUARER_EXCESS = 0.01
SQUARER_BETA = 0.99


def table_text(names, columns):
    header = "".join(f" {name:<{DIGITS + 7}}" for name in names) + "\n"
    rows = np.column_stack(columns)
    body = "".join("".join(f"{value: .{DIGITS}e} " for value in row) + "\n" for row in rows)
    return header + body


def grid_text():
    # One block per Iw, appended with its own header as appendwrite does
    levels = np.arange(1, 16, 2) * 1e-6
    blocks = []
    for iw in (10e-6, 15e-6, 20e-6):
        iy, ix = (grid.ravel() for grid in np.meshgrid(levels, levels, indexing="ij"))
        iw_column = np.full_like(ix, iw)
        iout = ix * iy / iw
        bump = np.isclose(ix, BUMP_POINT[0]) & np.isclose(iy, BUMP_POINT[1]) & np.isclose(iw, BUMP_POINT[2])
        iout = iout + GRID_BUMP * bump
        blocks.append(table_text(["i-sweep", "ix", "iy", "iw", "iout"], [ix, ix, iy, iw_column, iout]))
    return "".join(blocks)


def truncated(text, row):
    # Cut in the middle of a row, as when the simulator is stopped while writing
    lines = text.splitlines(keepends=True)
    kept = "".join(lines[:row])
    return kept + lines[row][: len(lines[row]) // 2]


def psrr_dc_text():
    vdd = 3.3 + np.linspace(-0.05, 0.05, 11)
    iout = 10e-6 + 1.5e-6 * (vdd - 3.3)
    return table_text(["v-sweep", "vdd", "iout"], [vdd, vdd, iout])


def psrr_ac_text():
    frequency = 1e3 * 10 ** (np.arange(41) / 10)
    magnitude = 0.5e-6 * np.sqrt(1 + (frequency / 200e3) ** 2)
    return table_text(["frequency", "iout_mag"], [frequency, magnitude])


def step_record(tau_rise, tau_fall, stop=5e-6):
    rise, fall = 1e-6, 3e-6
    ramp = 10e-9
    edge_points = [np.arange(edge - 10e-9, edge + 60e-9, 2e-9) for edge in (rise, fall)]
    time = np.unique(np.concatenate([np.arange(0, stop, 25e-9), [stop], *edge_points]))
    iy = np.interp(time, [0, rise, rise + ramp, fall, fall + ramp, stop], [1e-6, 1e-6, 15e-6, 15e-6, 1e-6, 1e-6])

    low, high = IX_STEP * 1e-6 / IW_STEP, IX_STEP * 15e-6 / IW_STEP
    iout = np.full_like(time, low)
    after_rise = time > rise + ramp / 2
    after_fall = time > fall + ramp / 2
    iout[after_rise] = high + (low - high) * np.exp(-(time[after_rise] - rise - ramp / 2) / tau_rise)
    iout[after_fall] = low + (high - low) * np.exp(-(time[after_fall] - fall - ramp / 2) / tau_fall)
    return time, iout, iy


def step_text():
    return table_text(["time", "iout", "iy"], step_record(TAU_RISE, TAU_FALL))


def recovery_time(stop):
    return np.arange(0, stop + RECOVERY_SAMPLE / 2, RECOVERY_SAMPLE)


def relax(time, start, initial, final, tau):
    # Exponential from initial to final beginning at start, final before it
    after = time >= start
    values = np.full_like(time, final)
    values[after] = final + (initial - final) * np.exp(-(time[after] - start) / tau)
    return values, after


def powerup_record(tau=POWERUP_TAU, ringing=0.0, stop=26e-6):
    time = recovery_time(stop)
    supply = np.interp(time, [0, RAMP[0], RAMP[1], stop], [0, 0, 3.3, 3.3])
    iout = np.where(time > RAMP[0], RAMP_PEAK * np.sin(np.pi * (time - RAMP[0]) / (RAMP[1] - RAMP[0])), 0.0)
    settling, after = relax(time, RAMP[1], POWERUP_FINAL + POWERUP_STEP, POWERUP_FINAL, tau)
    iout[after] = settling[after] + ringing * np.sin(2 * np.pi * 1e6 * (time[after] - RAMP[1]))
    reference = np.full_like(time, POWERUP_FINAL - POWERUP_OFFSET)
    return time, iout, supply, reference


def powerup_text(ringing=0.0):
    return table_text(["time", "iout", "supply", "reference"], powerup_record(ringing=ringing))


def iwrange_text():
    # Iw to 0 and to 5 uA, each with its held output and the output step on return
    time = recovery_time(34e-6)
    iw = np.full_like(time, 10e-6)
    iout = np.full_like(time, IN_RANGE)
    for leave, back, level, held, step in ((2e-6, 6e-6, 0.0, 1e-6, 30e-6), (18e-6, 22e-6, 5e-6, 30e-6, 15e-6)):
        iw = iw + np.interp(time, [leave, leave + 10e-9, back, back + 10e-9], [0, level - 10e-6, level - 10e-6, 0])
        iout[(time > leave) & (time <= back)] = held
        returning, after = relax(time, back, IN_RANGE + step, IN_RANGE, EXCURSION_TAU)
        iout[after & (time > back)] = returning[after & (time > back)]
    return table_text(["time", "iout", "iw_source"], [time, iout, iw])


def overrange_text():
    # Ix and then Iy from 15 to 30 uA, the second return undershooting
    time = recovery_time(18e-6)
    ix = 15e-6 + np.interp(time, [0, 2e-6, 2.01e-6, 5e-6, 5.01e-6, 18e-6], [0, 0, 15e-6, 15e-6, 0, 0])
    iy = 15e-6 + np.interp(time, [0, 10e-6, 10.01e-6, 13e-6, 13.01e-6, 18e-6], [0, 0, 15e-6, 15e-6, 0, 0])
    iout = np.full_like(time, IN_RANGE)
    for leave, back, step in ((2e-6, 5e-6, 1e-6), (10e-6, 13e-6, -2e-6)):
        iout[(time > leave) & (time <= back)] = 43e-6
        returning, after = relax(time, back, IN_RANGE + step, IN_RANGE, EXCURSION_TAU)
        iout[after & (time > back)] = returning[after & (time > back)]
    return table_text(["time", "iout", "ix_source", "iy_source"], [time, iout, ix, iy])


def nobias_record(stop=38e-6):
    time = recovery_time(stop)
    supply = np.interp(time, [0, RAMP[0], RAMP[1], stop], [0, 0, 3.3, 3.3])
    arrival, loss = 15e-6, 30e-6
    ibias = np.interp(time, [0, arrival, arrival + 10e-9, loss, loss + 10e-9, stop], [0, 0, 10e-6, 10e-6, 0, 0])
    iout = np.where(time > RAMP[1], 0.1e-6, 0.0)
    arriving, after = relax(time, arrival, 0.0, IN_RANGE, BIAS_TAU)
    iout[after] = arriving[after]
    lost = time > loss
    iout[lost] = LOST_PEAK * np.exp(-(time[lost] - loss) / 2e-6)
    reference = np.full_like(time, IN_RANGE)
    return time, iout, supply, ibias, reference


def nobias_text():
    return table_text(["time", "iout", "supply", "ibias_source", "reference"], nobias_record())


def squarer_record(iw, excess=SQUARER_EXCESS, beta=SQUARER_BETA):
    i0 = beta * iw
    u = np.arange(61) * iw / 20
    ic = i0 * (1 - u / (4 * i0)) ** 2 + excess * u ** 2 / (16 * i0)
    return u, np.full_like(u, iw), ic


def squarer_text():
    blocks = []
    for iw in (10e-6, 15e-6, 20e-6):
        u, iw_column, ic = squarer_record(iw)
        blocks.append(table_text(["i-sweep", "u", "iw", "ic"], [u, u, iw_column, ic]))
    return "".join(blocks)


# A small signoff run for the datasheet: two corners, a few rows, four mismatch samples
DATASHEET = HERE / "datasheet"
MC_SAMPLES = (1.0, -2.0, 0.5, 3.0)

TWO_CORNERS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
"""

DATASHEET_LIMITS = 'kind = "models"\nkit = "sky130"\n\n' + TWO_CORNERS + """
[[spec]]
name = "transfer_typical"
figure = "grid.err_pct"
max = 3.0
unit = "%FS"
about = "Transfer error, typical corner"
corners = ["tt"]
at = {vload = [0.5]}

[[spec]]
name = "transfer"
figure = "grid.err_pct"
max = 5.0
unit = "%FS"
about = "Transfer error, every corner"
at = {vload = [0.5]}

[[spec]]
name = "mismatch"
figure = "mc.err_pct"
min = -6.0
max = 6.0
unit = "%FS"
about = "Mismatch, mean and 3 sigma"
samples = 4
statistic = "3sigma"

[[spec]]
name = "psrr_1mhz"
figure = "psrr.ac1m_ua_per_v"
max = 5.0
unit = "uA/V"
about = "Supply rejection at 1 MHz"
at = {vload = [0.5, 1.2]}

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 1.0
unit = "us"
about = "Settling to 1% FS"
at = {vload = [0.5]}

[[spec]]
name = "supply_current"
figure = "idd.idd_ua"
max = 600.0
unit = "uA"
about = "Supply current"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
max = 1.0
unit = "%FS"
about = "Model against transistors"

[[spec]]
name = "psrr_10mhz"
figure = "psrr.ac10m_ua_per_v"
max = 5.0
unit = "uA/V"
about = "Supply rejection at 10 MHz (stretch)"
stretch = true
at = {vload = [0.5, 1.2]}
"""

DATASHEET_CONFIG = """\
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "zero_output_iw20"
figure = "zero.iout20_ua"
min = -0.4
max = 0.4
unit = "uA"
about = "Output at Ix = 0, Iw = 20 uA"

[[spec]]
name = "powerup_settling"
figure = "powerup.settle_us"
max = 10.0
unit = "us"
about = "Settling after vdd ramps from 0"
reason = "ten times the settling row"
"""

DATASHEET_PENDING = """\
muldiv:spec:psrr_1mhz   7.5 uA/V against 5 at ss_hot
muldiv:spec:model_*     the model is not built yet
muldiv_macro:spec:psrr_1mhz_macro   8.25 uA/V against 5 at ss_hot on the whole macro
powerup_settling_macro  12 us against 10 at ss_hot on the whole macro
datasheet               not built yet
"""

# The whole macro's run: worse than the blocks on psrr_1mhz, better on settling
MACRO_CONFIG = 'kind = "analog"\nkit = "sky130"\n\n' + TWO_CORNERS + """
[[spec]]
name = "psrr_1mhz_macro"
figure = "psrr.ac1m_ua_per_v"
max = 5.0
unit = "uA/V"
about = "Supply rejection at 1 MHz, whole macro"
at = {vload = [0.5]}

[[spec]]
name = "settling_macro"
figure = "step.settle_us"
max = 1.0
unit = "us"
about = "Settling to 1% FS, whole macro"
at = {vload = [0.5]}
"""

MACRO_VALUES = """\
row,where,value,unit,netlist
psrr_1mhz_macro,tt vload=0.5,4.75,uA/V,muldiv
psrr_1mhz_macro,ss_hot vload=0.5,8.25,uA/V,muldiv
settling_macro,tt vload=0.5,0.5,us,muldiv
settling_macro,ss_hot vload=0.5,0.625,us,muldiv
"""


def macro_report():
    items = [
        {"name": "psrr_1mhz_macro", "status": "fail", "text": "8.25 uA/V (at most 5) at ss_hot vload=0.5"},
        {"name": "settling_macro", "status": "pass", "text": "0.625 us (at most 1) at ss_hot vload=0.5"},
        # signoff's own item of a configuration without the locked limits
        {"name": "corners", "status": "pass", "text": "tt, ss_hot"},
    ]
    return report_text(items)


def mc_spread(samples=MC_SAMPLES):
    values = np.array(samples)
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean - 3 * sigma, mean + 3 * sigma


def datasheet_values():
    low, high = mc_spread()
    # Worst values sit first in some rows and last in others
    rows = [
        ("transfer_typical", "tt vload=0.5", "1.25", "%FS"),
        ("transfer", "tt vload=0.5", "1.25", "%FS"),
        ("transfer", "ss_hot vload=0.5", "3.5", "%FS"),
        ("mismatch", "tt, 3sigma of 4 samples", repr(float(low)), "%FS"),
        ("mismatch", "tt, 3sigma of 4 samples", repr(float(high)), "%FS"),
        ("psrr_1mhz", "ss_hot vload=0.5", "7.5", "uA/V"),
        ("psrr_1mhz", "ss_hot vload=1.2", "7.25", "uA/V"),
        ("psrr_1mhz", "tt vload=0.5", "4.5", "uA/V"),
        ("psrr_1mhz", "tt vload=1.2", "4.25", "uA/V"),
        ("settling", "tt vload=0.5", "0.75", "us"),
        ("settling", "ss_hot vload=0.5", "0.875", "us"),
        ("supply_current", "tt", "589.5", "uA"),
        ("psrr_10mhz", "tt vload=0.5", "40", "uA/V"),
        ("psrr_10mhz", "ss_hot vload=1.2", "60", "uA/V"),
        ("zero_output_iw20", "tt", "0.125", "uA"),
        ("zero_output_iw20", "ss_hot", "-0.25", "uA"),
        ("powerup_settling", "tt", "0.5", "us"),
        ("powerup_settling", "ss_hot", "1.5", "us"),
    ]
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value},{unit},schematic' if "," in where else f"{row},{where},{value},{unit},schematic"
              for row, where, value, unit in rows]
    return "\n".join(lines) + "\n"


def datasheet_report():
    items = [
        {"name": "transfer_typical", "status": "pass", "text": "1.25 %FS (at most 3) at tt vload=0.5"},
        {"name": "transfer", "status": "pass", "text": "3.5 %FS (at most 5) at ss_hot vload=0.5"},
        {"name": "mismatch", "status": "fail", "text": "outside"},
        {"name": "psrr_1mhz", "status": "fail", "text": "7.5 uA/V (at most 5) at ss_hot vload=0.5"},
        {"name": "settling", "status": "pass", "text": "0.875 us (at most 1) at ss_hot vload=0.5"},
        {"name": "supply_current", "status": "pass", "text": "589.5 uA (at most 600) at tt"},
        {"name": "model_agreement", "status": "fail", "text": "there is no [[bench]] named model yet"},
        {"name": "zero_output_iw20", "status": "pass", "text": "-0.25 uA at ss_hot"},
        {"name": "powerup_settling", "status": "pass", "text": "1.5 us (at most 10) at ss_hot"},
    ]
    return report_text(items)


def report_text(items):
    report = {"verdict": "OPEN", "inputs": {"tests/cases/datasheet/none.sp": "0" * 64},
              "checks": {"spec": {"status": "open", "items": items}}}
    return json.dumps(report, indent=1) + "\n"


def nodes_text():
    lines = ["node,net,about,driver,point,c_pf,g_us,tau_ns"]
    for point, tau in (("iy_low", 102.0), ("idd", 72.0)):
        lines.append(f"n,xdut.n,subtractor node n,diode XPN0,{point},2.4,{2.4e3 / tau:.4f},{tau}")
    for point, tau in (("iy_low", 9.0), ("idd", 10.5)):
        lines.append(f"hy,xdut.hy,iy PMOS gate line,follower XFPY,{point},1.5,{1.5e3 / tau:.4f},{tau}")
    return "\n".join(lines) + "\n"


def branches_text(total=600.0):
    return f"branch,idd_ua\nsplitter,250.0\noutput mirror,350.0\ntotal,{total}\n"


# A macro of 1100 x 600 um with its pins on every edge. vss has a second
# port on the left edge, ix a shape inside as well, iy a mask number and iw a
# polygon, so the datasheet's table is known: name, direction, layers, edges.
MACRO_SIZE = (1100.0, 600.0)
MACRO_PINS = (
    ("vss", "INOUT", "GROUND", [("met4", "RECT", (23.0, 597.9, 25.0, 600.0)), None,
                                ("met3", "RECT", (0.0, 10.0, 5.0, 20.0))]),
    ("vdd", "INOUT", "POWER", [("met4", "RECT", (29.0, 591.0, 31.0, 600.0))]),
    ("ibias", "INPUT", "SIGNAL", [("met4", "RECT", (471.78, 540.0, 472.38, 600.0))]),
    ("ix", "INPUT", "SIGNAL", [("met4", "RECT", (933.0, 100.0, 933.6, 120.0)),
                               ("met4", "RECT", (933.0, 120.0, 933.6, 600.0))]),
    ("iy", "INPUT", "SIGNAL", [("met4", "MASK 1 RECT", (935.2, 106.69, 935.8, 600.0))]),
    ("iw", "INPUT", "SIGNAL", [("met2", "POLYGON", (600.0, 0.0, 601.0, 0.0, 601.0, 8.0, 600.0, 9.0))]),
    ("iout", "OUTPUT", "SIGNAL", [("met3", "RECT", (1090.0, 300.0, 1100.0, 302.0))]),
)
MACRO_TABLE = [
    ("vss", "inout", ["met4", "met3"], ["top", "left"]),
    ("vdd", "inout", ["met4"], ["top"]),
    ("ibias", "input", ["met4"], ["top"]),
    ("ix", "input", ["met4"], ["top"]),
    ("iy", "input", ["met4"], ["top"]),
    ("iw", "input", ["met2"], ["bottom"]),
    ("iout", "output", ["met3"], ["right"]),
]


def lef_shape(layer, kind, points, origin):
    shifted = [value - origin[index % 2] for index, value in enumerate(points)]
    mask, _, statement = kind.rpartition(" ")
    words = " ".join(f"{value:.3f}" for value in shifted)
    return f"      LAYER {layer} ;\n        {statement} {mask + ' ' if mask else ''}{words} ;\n"


def macro_lef(origin=(0.0, 0.0), pins=MACRO_PINS, size=MACRO_SIZE):
    lines = ['VERSION 5.7 ;\n', '  DIVIDERCHAR "/" ;\n', '  BUSBITCHARS "[]" ;\n',
             "PROPERTYDEFINITIONS\n", "  MACRO placement STRING ;\n", "END PROPERTYDEFINITIONS\n",
             "# written by tests/cases/make_cases.py\n",
             "MACRO muldiv\n", "  CLASS BLOCK ;\n", "  FOREIGN muldiv ;\n",
             f"  ORIGIN {origin[0]:.3f} {origin[1]:.3f} ;\n"]
    if size is not None:
        lines.append(f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;\n")
    for name, direction, use, shapes in pins:
        lines += [f"  PIN {name}\n", f"    DIRECTION {direction} ;\n", f"    USE {use} ;\n", "    PORT\n"]
        for shape in shapes:
            # None starts a second port of the same pin
            lines.append("    END\n    PORT\n" if shape is None else lef_shape(*shape, origin))
        lines += ["    END\n", f"  END {name}\n"]
    lines += ["  OBS\n", lef_shape("met1", "RECT", (2.2, 2.2, 1097.8, 597.8), origin), "  END\n",
              "END muldiv\n", "END LIBRARY\n"]
    return "".join(lines)


def macro_pin_inside():
    # iout stops 0.5 um short of the right edge
    pins = [pin if pin[0] != "iout" else ("iout", "OUTPUT", "SIGNAL", [("met3", "RECT", (1090.0, 300.0, 1099.5, 302.0))])
            for pin in MACRO_PINS]
    return macro_lef(pins=pins)


def datasheet_files():
    values = datasheet_values()
    lines = values.splitlines(keepends=True)
    return {
        "limits.toml": DATASHEET_LIMITS,
        "muldiv.toml": DATASHEET_CONFIG,
        "pending": DATASHEET_PENDING,
        "values.csv": values,
        "values_missing_row.csv": "".join(line for line in lines if not line.startswith("settling,")),
        "values_truncated.csv": truncated(values, 6),
        "values_garbled.csv": values.replace("0.875,us", "0.875us,us"),
        "report.json": datasheet_report(),
        "muldiv_macro.toml": MACRO_CONFIG,
        "macro_values.csv": MACRO_VALUES,
        "macro_report.json": macro_report(),
        "nodes.csv": nodes_text(),
        "nodes_truncated.csv": truncated(nodes_text(), 3),
        "branches.csv": branches_text(),
        "macro.lef": macro_lef(),
        "macro_pin_inside.lef": macro_pin_inside(),
    }


def main():
    grid = grid_text()
    files = {
        "grid_bump.txt": grid,
        "grid_truncated.txt": truncated(grid, 80),
        "psrr_dc.txt": psrr_dc_text(),
        "psrr_ac.txt": psrr_ac_text(),
        "step.txt": step_text(),
        "squarer.txt": squarer_text(),
        "squarer_truncated.txt": truncated(squarer_text(), 100),
        "powerup.txt": powerup_text(),
        "powerup_ringing.txt": powerup_text(ringing=1e-6),
        "iwrange.txt": iwrange_text(),
        "iwrange_truncated.txt": truncated(iwrange_text(), 1000),
        "overrange.txt": overrange_text(),
        "nobias.txt": nobias_text(),
    }
    for name, text in files.items():
        (HERE / name).write_text(text)
    DATASHEET.mkdir(exist_ok=True)
    for name, text in datasheet_files().items():
        (DATASHEET / name).write_text(text)


if __name__ == "__main__":
    main()
