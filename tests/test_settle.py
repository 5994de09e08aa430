import math
import shutil

import numpy as np
import pytest

from make_cases import step_record
from muldiv.settle import edge_times, settle_us

# 1% of the 22.5 uA full scale, and the 1.5 to 22.5 uA output step
BAND = 0.225e-6
STEP = 21e-6


def expected_us(tau):
    return tau * math.log(STEP / BAND) * 1e6


def test_exponential_settling_matches_time_constant():
    assert settle_us(*step_record(100e-9, 100e-9)) == pytest.approx(expected_us(100e-9), rel=0.01)


@pytest.mark.parametrize("rise, fall", [(150e-9, 40e-9), (40e-9, 150e-9)])
def test_slower_edge_wins_in_either_order(rise, fall):
    assert settle_us(*step_record(rise, fall)) == pytest.approx(expected_us(150e-9), rel=0.01)


def test_finds_both_edges_at_half_step():
    time, _, iy = step_record(100e-9, 100e-9)
    assert edge_times(time, iy) == pytest.approx([1.005e-6, 3.005e-6])


def test_output_already_final_settles_in_zero():
    time, _, iy = step_record(100e-9, 100e-9)
    # Switch between the 2 ns samples that follow each ramp start, so the
    # output is final at both 50% points and causal against iy.
    high = (time > 1.003e-6) & (time < 3.003e-6)
    iout = np.where(high, 22.5e-6, 1.5e-6)
    assert settle_us(time, iout, iy) == 0.0


def test_ringing_at_end_of_record_is_rejected():
    time, iout, iy = step_record(100e-9, 100e-9)
    iout = iout + 1e-6 * np.sin(2 * np.pi * time / 130e-9) * (time > 3e-6)
    with pytest.raises(ValueError, match="not settled"):
        settle_us(time, iout, iy)


def test_wrong_edge_count_is_rejected():
    time, iout, iy = step_record(100e-9, 100e-9)
    kept = time < 2e-6
    with pytest.raises(ValueError, match="edges"):
        settle_us(time[kept], iout[kept], iy[kept])

    repeated = np.concatenate((iy, iy))
    with pytest.raises(ValueError, match="edges"):
        settle_us(np.concatenate((time, time + 6e-6)), np.concatenate((iout, iout)), repeated)


def test_main_prints_slower_edge(run, cases, tmp_path):
    shutil.copy(cases / "step.txt", tmp_path / "step.txt")
    result = run("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(expected_us(100e-9), rel=0.01)


def test_main_fails_on_record_cut_after_first_edge(run, failed, cases, tmp_path):
    lines = (cases / "step.txt").read_text().splitlines(keepends=True)
    (tmp_path / "step.txt").write_text("".join(lines[:len(lines) // 2]))
    failed(run("settle", tmp_path))
