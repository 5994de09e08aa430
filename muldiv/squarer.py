"""Square-law figures of one squarer cell from its u sweep."""

import sys

import numpy as np

from muldiv.table import column, input_path, read_table, run

FULL_SCALE = 22.5e-6
GRID = np.arange(1, 16, 2) * 1e-6
IW_LEVELS = (10e-6, 15e-6, 20e-6)


def deviation(u, ic):
    """IC less the ideal I0 (1 - u/(4 I0))^2, with I0 read at u = 0."""
    if u[0] != 0:
        raise ValueError("sweep does not start at u = 0")
    i0 = ic[0]
    return ic - i0 * (1 - u / (4 * i0)) ** 2


def gain_error_pct(u, ic):
    """Quadratic coefficient of IC against its ideal 1/(16 I0), as a percent error."""
    i0 = ic[0]
    coefficients = np.polyfit(u, ic - i0 + u / 2, 4)
    # the u^2 term of the least-squares quartic, which carries x y at the output
    return (coefficients[2] * 16 * i0 - 1) * 100


def law_error_fs_pct(u, ic):
    """Worst output error over the grid at this Iw, from the cell alone, in % FS."""
    error = deviation(u, ic)
    if u[-1] < 2 * GRID[-1]:
        raise ValueError("sweep stops below u = 30 uA")
    x, y = np.meshgrid(GRID, GRID)
    term = lambda value: np.interp(value, u, error)
    # f + z - g - h, doubled by the output mirror with k = 4
    output = 8 * (term(x + y) + term(0 * x) - term(x) - term(y))
    return np.max(np.abs(output)) / FULL_SCALE * 100


def measure():
    table = read_table(input_path("squarer.txt"))
    u, iw, ic = column(table, "u"), column(table, "iw"), column(table, "ic")
    figures = {}
    law = []
    for level in IW_LEVELS:
        rows = np.isclose(iw, level)
        if np.count_nonzero(rows) != 61:
            raise ValueError(f"expected 61 points at Iw = {level * 1e6:g} uA, found {np.count_nonzero(rows)}")
        name = f"{level * 1e6:.0f}"
        figures[f"beta{name}"] = ic[rows][0] / level
        figures[f"gain{name}_pct"] = gain_error_pct(u[rows], ic[rows])
        law.append(law_error_fs_pct(u[rows], ic[rows]))
    figures["law_fs_pct"] = max(law)
    return list(figures.items())


def main():
    return run(measure, "muldiv.squarer")


if __name__ == "__main__":
    sys.exit(main())
