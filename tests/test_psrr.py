import shutil
import tomllib

import numpy as np
import pytest

from muldiv.psrr import ac_ua_per_v, dc_ua_per_v


def supply_sweep(slope):
    vdd = 3.3 + np.linspace(-0.05, 0.05, 11)
    return vdd, 10e-6 + slope * (vdd - 3.3)


def dc_limit(repo):
    with open(repo / "signoff" / "muldiv.limits.toml", "rb") as file:
        limits = tomllib.load(file)
    (row,) = [spec for spec in limits["spec"] if spec["name"] == "psrr_dc"]
    return row["max"]


def test_positive_slope():
    assert dc_ua_per_v(*supply_sweep(1.5e-6)) == pytest.approx(1.5)


def test_negative_slope_fails_limit(repo):
    figure = dc_ua_per_v(*supply_sweep(-6e-6))
    assert figure == pytest.approx(6.0)
    assert figure > dc_limit(repo)


def test_short_or_narrow_sweep_is_rejected():
    vdd, iout = supply_sweep(1e-6)
    with pytest.raises(ValueError):
        dc_ua_per_v(vdd[:2], iout[:2])
    with pytest.raises(ValueError):
        dc_ua_per_v(vdd[:6], iout[:6])


def test_ac_interpolates_log_log():
    frequency = 10 ** np.arange(3.05, 7.5, 0.3)
    assert 1e6 not in frequency and 10e6 not in frequency
    magnitude = 2e-12 * frequency ** 0.7
    assert ac_ua_per_v(frequency, magnitude, 1e6) == pytest.approx(2e-6 * 1e6 ** 0.7, rel=1e-9)
    assert ac_ua_per_v(frequency, magnitude, 10e6) == pytest.approx(2e-6 * 10e6 ** 0.7, rel=1e-9)


def test_ac_outside_sweep_is_rejected():
    frequency = 10 ** np.linspace(3, 6.7, 38)
    with pytest.raises(ValueError):
        ac_ua_per_v(frequency, np.full_like(frequency, 1e-6), 10e6)


def test_ac_accepts_end_point_rounding():
    frequency = np.array([1e6, 3e6, 9.9999999e6])
    assert ac_ua_per_v(frequency, np.array([1e-6, 2e-6, 4e-6]), 10e6) == pytest.approx(4.0)


def test_main_prints_figures(run, cases, tmp_path):
    for name in ("psrr_dc.txt", "psrr_ac.txt"):
        shutil.copy(cases / name, tmp_path / name)
    result = run("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "dc_ua_per_v = 1.5",
        "ac1m_ua_per_v = 2.55",
        "ac10m_ua_per_v = 25",
    ]


def test_main_fails_without_ac_table(run, failed, cases, tmp_path):
    shutil.copy(cases / "psrr_dc.txt", tmp_path / "psrr_dc.txt")
    failed(run("psrr", tmp_path))


def test_main_fails_on_cut_ac_table(run, failed, cases, tmp_path):
    shutil.copy(cases / "psrr_dc.txt", tmp_path / "psrr_dc.txt")
    text = (cases / "psrr_ac.txt").read_text()
    (tmp_path / "psrr_ac.txt").write_text(text[: len(text) * 2 // 3])
    failed(run("psrr", tmp_path))


def test_main_fails_on_cut_dc_table(run, failed, cases, tmp_path):
    shutil.copy(cases / "psrr_ac.txt", tmp_path / "psrr_ac.txt")
    text = (cases / "psrr_dc.txt").read_text()
    (tmp_path / "psrr_dc.txt").write_text(text[: len(text) // 2])
    failed(run("psrr", tmp_path))
