import math
import shutil

import numpy as np
import pytest

from make_cases import EXCURSION_TAU, POWERUP_STEP, POWERUP_TAU, IN_RANGE, powerup_record
from muldiv.recovery import BAND, excursions, main, powerup_figures, supply_up


# Edges fall on the 20 ns samples of the cases
SAMPLE_US = 0.02


def recovery_us(step, tau):
    return tau * math.log(abs(step) / BAND) * 1e6


@pytest.fixture
def figures(cases, tmp_path, monkeypatch, capsys):
    # Runs the script on one table and returns its printed figures, or None on failure
    def measure(bench, table=None):
        shutil.copy(table or cases / f"{bench}.txt", tmp_path / f"{bench}.txt")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        status = main([bench])
        output = capsys.readouterr()
        if status:
            assert output.out == ""
            assert len(output.err.strip().splitlines()) == 1
            return None
        return {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    return measure


def test_powerup_settles_from_end_of_ramp(figures):
    result = figures("powerup")
    assert result["settle_us"] == pytest.approx(recovery_us(POWERUP_STEP, POWERUP_TAU), rel=0.01)
    assert result["offset_ua"] == pytest.approx(0.05, abs=1e-3)
    assert result["final_ua"] == pytest.approx(5.6, abs=1e-3)
    assert result["ramp_peak_ua"] == pytest.approx(30, rel=0.01)


def test_powerup_ringing_to_the_end_fails(figures, cases):
    assert figures("powerup", cases / "powerup_ringing.txt") is None


def test_ramp_end_is_first_sample_at_full_supply():
    time, _, supply, _ = powerup_record()
    assert supply_up(time, supply) == pytest.approx(11e-6)


def test_supply_already_up_is_rejected():
    time, iout, supply, reference = powerup_record()
    with pytest.raises(ValueError, match="not from zero"):
        powerup_figures(time, iout, np.full_like(supply, 3.3), reference)


def test_iw_excursions_named_by_level(figures):
    result = figures("iwrange")
    assert result["iw0_peak_ua"] == pytest.approx(IN_RANGE * 1e6)
    assert result["iw0_overshoot_ua"] == pytest.approx((IN_RANGE + 30e-6 * math.exp(-SAMPLE_US / 0.5)) * 1e6, rel=1e-3)
    assert result["iw0_recover_us"] == pytest.approx(recovery_us(30e-6, EXCURSION_TAU), abs=SAMPLE_US)
    assert result["iw5_peak_ua"] == pytest.approx(30)
    assert result["iw5_recover_us"] == pytest.approx(recovery_us(15e-6, EXCURSION_TAU), abs=SAMPLE_US)


def test_overrange_recovers_before_next_input_leaves(figures):
    result = figures("overrange")
    assert result["ix30_peak_ua"] == pytest.approx(43)
    assert result["ix30_recover_us"] == pytest.approx(recovery_us(1e-6, EXCURSION_TAU), abs=SAMPLE_US)
    assert result["iy30_overshoot_ua"] == pytest.approx(IN_RANGE * 1e6)
    assert result["iy30_recover_us"] == pytest.approx(recovery_us(2e-6, EXCURSION_TAU), abs=SAMPLE_US)


def test_nobias_phases(figures):
    result = figures("nobias")
    assert result["iout_ua"] == pytest.approx(0.1)
    assert result["arrival_peak_ua"] == pytest.approx(IN_RANGE * 1e6, rel=1e-3)
    assert result["recover_us"] == pytest.approx(recovery_us(IN_RANGE, 1e-6), rel=0.01)
    assert result["lost_ua"] == pytest.approx(25 * math.exp(-0.01), rel=1e-3)


def test_truncated_table_fails(figures, cases):
    assert figures("iwrange", cases / "iwrange_truncated.txt") is None


def test_record_cut_during_excursion_fails(figures, cases, tmp_path):
    # whole rows up to 20 us, inside the excursion to 5 uA
    lines = (cases / "iwrange.txt").read_text().splitlines(keepends=True)
    (tmp_path / "cut.txt").write_text("".join(lines[:1000]))
    assert figures("iwrange", tmp_path / "cut.txt") is None


def test_output_that_stays_away_fails(figures, cases, tmp_path):
    text = (cases / "iwrange.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    # output stuck 1 uA high after the first excursion
    shifted = [
        f"{row[0]} {float(row[1]) + (1e-6 if float(row[0]) > 6e-6 else 0):.8e} {row[2]}" for row in rows
    ]
    (tmp_path / "stuck.txt").write_text("\n".join([text[0], *shifted]) + "\n")
    assert figures("iwrange", tmp_path / "stuck.txt") is None


def test_wrong_excursion_count_fails():
    time = np.linspace(0, 10e-6, 501)
    source = np.where((time > 2e-6) & (time < 4e-6), 0.0, 10e-6)
    assert len(excursions(time, source)) == 1
    with pytest.raises(ValueError, match="still out of range"):
        excursions(time, np.where(time > 2e-6, 0.0, 10e-6))


def test_unknown_bench_is_a_usage_error(capsys):
    assert main(["step"]) == 2
    assert "usage" in capsys.readouterr().err
