import shutil

import numpy as np
import pytest

from make_cases import SQUARER_BETA, SQUARER_EXCESS, squarer_record
from muldiv.squarer import deviation, gain_error_pct, law_error_fs_pct

# 1% of u^2 in every cell gives 8 x 0.01 x 2xy/16 I0 at the output, which at
# Ix = Iy = 15 uA and I0 = 9.9 uA is 0.2273 uA, or 1.010% of 22.5 uA
LAW_PCT = 8 * 0.01 * 2 * 15e-6 * 15e-6 / (16 * 9.9e-6) / 22.5e-6 * 100


def test_ideal_cell_has_no_error():
    u, _, ic = squarer_record(10e-6, excess=0)
    assert np.max(np.abs(deviation(u, ic))) < 1e-18
    assert gain_error_pct(u, ic) == pytest.approx(0, abs=1e-6)
    assert law_error_fs_pct(u, ic) == pytest.approx(0, abs=1e-6)


def test_known_excess_gives_gain_and_law():
    u, _, ic = squarer_record(10e-6)
    assert gain_error_pct(u, ic) == pytest.approx(SQUARER_EXCESS * 100, rel=1e-6)
    assert law_error_fs_pct(u, ic) == pytest.approx(LAW_PCT, rel=1e-6)


def test_doubled_and_negative_excess():
    u, _, ic = squarer_record(10e-6, excess=2 * SQUARER_EXCESS)
    assert gain_error_pct(u, ic) == pytest.approx(2.0, rel=1e-6)
    assert law_error_fs_pct(u, ic) == pytest.approx(2 * LAW_PCT, rel=1e-6)

    u, _, ic = squarer_record(10e-6, excess=-SQUARER_EXCESS)
    assert gain_error_pct(u, ic) == pytest.approx(-1.0, rel=1e-6)
    assert law_error_fs_pct(u, ic) == pytest.approx(LAW_PCT, rel=1e-6)


def test_short_sweep_is_rejected():
    u, _, ic = squarer_record(10e-6)
    with pytest.raises(ValueError):
        law_error_fs_pct(u[:40], ic[:40])
    with pytest.raises(ValueError):
        deviation(u[1:], ic[1:])


def test_main_prints_figures(run, cases, tmp_path):
    shutil.copy(cases / "squarer.txt", tmp_path / "squarer.txt")
    result = run("squarer", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["beta10", "gain10_pct", "beta15", "gain15_pct", "beta20", "gain20_pct", "law_fs_pct"]
    for level in ("10", "15", "20"):
        assert float(figures[f"beta{level}"]) == pytest.approx(SQUARER_BETA, rel=1e-3)
        assert float(figures[f"gain{level}_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["law_fs_pct"]) == pytest.approx(LAW_PCT, rel=1e-3)


def test_main_fails_on_cut_line(run, failed, cases, tmp_path):
    shutil.copy(cases / "squarer_truncated.txt", tmp_path / "squarer.txt")
    failed(run("squarer", tmp_path))


def test_main_fails_on_missing_divisor(run, failed, cases, tmp_path):
    lines = (cases / "squarer.txt").read_text().splitlines(keepends=True)
    (tmp_path / "squarer.txt").write_text("".join(lines[:124]))
    failed(run("squarer", tmp_path))


def test_main_fails_without_input(run, failed, tmp_path):
    failed(run("squarer", tmp_path))
