# Generates the synthetic ngspice tables in this folder: python3 tests/cases/make_cases.py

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
    }
    for name, text in files.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
