import shutil

import numpy as np
import pytest

from muldiv.grid import FULL_SCALE, check_grid, worst_error_pct, worst_point
from muldiv.table import read_table

BUMP_PCT = 0.5e-6 / FULL_SCALE * 100


@pytest.fixture
def grid(cases):
    table = read_table(cases / "grid_bump.txt")
    return table["ix"], table["iy"], table["iw"], table["iout"]


def ideal(ix, iy, iw):
    return ix * iy / iw


def test_bump_gives_known_error(grid):
    assert worst_error_pct(*grid) == pytest.approx(BUMP_PCT, rel=1e-6)

    ix, iy, iw, _ = grid
    point = worst_point(*grid)
    assert (ix[point], iy[point], iw[point]) == pytest.approx((7e-6, 11e-6, 15e-6))


def test_case_file_is_a_full_grid(grid):
    check_grid(*grid[:3])


def test_factor_of_two_gives_full_scale(grid):
    # twice the product is off by the product itself, 22.5 uA at 15 x 15 / 10
    ix, iy, iw, iout = grid
    assert worst_error_pct(ix, iy, iw, 2 * ideal(ix, iy, iw)) == pytest.approx(100, rel=1e-6)


def test_swapped_sign_gives_twice_full_scale(grid):
    ix, iy, iw, iout = grid
    assert worst_error_pct(ix, iy, iw, -iout) == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("first, last", [(0.3e-6, 0.9e-6), (0.9e-6, 0.3e-6)])
def test_larger_error_wins_in_either_order(grid, first, last):
    ix, iy, iw, _ = grid
    iout = ideal(ix, iy, iw)
    iout[0] += first
    iout[-1] -= last
    assert worst_error_pct(ix, iy, iw, iout) == pytest.approx(0.9e-6 / FULL_SCALE * 100)
    assert worst_point(ix, iy, iw, iout) == (0 if first > last else len(iout) - 1)


def test_incomplete_grid_is_rejected(grid):
    ix, iy, iw, _ = grid
    with pytest.raises(ValueError):
        check_grid(ix[:-1], iy[:-1], iw[:-1])
    with pytest.raises(ValueError):
        check_grid(np.append(ix, ix[0]), np.append(iy, iy[0]), np.append(iw, iw[0]))

    repeated = ix.copy()
    repeated[5] = repeated[4]
    with pytest.raises(ValueError):
        check_grid(repeated, iy, iw)

    shifted = iw.copy()
    shifted[0] = 12e-6
    with pytest.raises(ValueError):
        check_grid(ix, iy, shifted)


def test_main_prints_error(run, cases, tmp_path):
    shutil.copy(cases / "grid_bump.txt", tmp_path / "grid.txt")
    result = run("grid", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "err_pct = 2.222\n"


def test_main_fails_on_cut_line(run, failed, cases, tmp_path):
    shutil.copy(cases / "grid_truncated.txt", tmp_path / "grid.txt")
    failed(run("grid", tmp_path))


def test_main_fails_on_missing_rows(run, failed, cases, tmp_path):
    lines = (cases / "grid_bump.txt").read_text().splitlines(keepends=True)
    (tmp_path / "grid.txt").write_text("".join(lines[:150]))
    failed(run("grid", tmp_path))


def test_main_fails_without_input(run, failed, tmp_path):
    failed(run("grid", tmp_path))
    failed(run("grid", None))
