"""Transfer error of Iout = Ix*Iy/Iw over the DC grid."""

import sys

import numpy as np

from muldiv.table import column, input_path, read_table, run

FULL_SCALE = 22.5e-6
INPUT_LEVELS = np.arange(1, 16, 2) * 1e-6
DIVISOR_LEVELS = np.array([10, 15, 20]) * 1e-6
GRID_ROWS = len(INPUT_LEVELS) ** 2 * len(DIVISOR_LEVELS)

# Matching tolerance for grid currents, far below the 1 uA step and far
# above the rounding of an 8-digit wrdata number.
LEVEL_TOLERANCE = 1e-9


def errors(ix, iy, iw, iout):
    return iout - ix * iy / iw


def worst_error_pct(ix, iy, iw, iout, full_scale=FULL_SCALE):
    return float(np.max(np.abs(errors(ix, iy, iw, iout)))) / full_scale * 100


def worst_point(ix, iy, iw, iout):
    return int(np.argmax(np.abs(errors(ix, iy, iw, iout))))


def level_index(values, levels, name):
    distance = np.abs(values[:, None] - levels[None, :])
    nearest = np.argmin(distance, axis=1)
    off_grid = distance[np.arange(len(values)), nearest] > LEVEL_TOLERANCE
    if np.any(off_grid):
        row = int(np.argmax(off_grid))
        raise ValueError(f"row {row + 1}: {name} = {values[row]:.6g} A is not a grid level")
    return nearest


def check_grid(ix, iy, iw):
    if len(ix) != GRID_ROWS:
        raise ValueError(f"grid has {len(ix)} rows, expected {GRID_ROWS}")

    x = level_index(ix, INPUT_LEVELS, "ix")
    y = level_index(iy, INPUT_LEVELS, "iy")
    w = level_index(iw, DIVISOR_LEVELS, "iw")

    points = (w * len(INPUT_LEVELS) + y) * len(INPUT_LEVELS) + x
    counts = np.bincount(points, minlength=GRID_ROWS)
    if np.any(counts != 1):
        missing = int(np.sum(counts == 0))
        raise ValueError(f"grid has {missing} missing points and repeats others")


def measure():
    table = read_table(input_path("grid.txt"))
    ix, iy, iw, iout = (column(table, name) for name in ("ix", "iy", "iw", "iout"))
    check_grid(ix, iy, iw)
    return [("err_pct", worst_error_pct(ix, iy, iw, iout))]


def main():
    return run(measure, "muldiv.grid")


if __name__ == "__main__":
    sys.exit(main())
