import os
import subprocess

import numpy as np
import pytest

from muldiv import model
from muldiv.table import read_table

# a parameter set away from the defaults of model/muldiv.va
KNOWN = dict(
    rxf=0.99, rxg=1.01, ryf=0.98, ryh=1.02, sx=300.0, sy=-200.0,
    beta10=0.99, beta15=1.0, beta20=1.02, slope10=0.5, slope15=0.49, slope20=0.51,
    c2_10=0.0625, c2_15=0.06, c2_20=0.058, c4_10=1e-4, c4_15=2e-4, c4_20=3e-4,
    ksense=4.01, ipedestal=2.1e-6, **{"lambda": 0.01}, vnf=2.1, vn=1.95,
    rflip=1.002, rgh=0.999, im=2.05e-6, rout=2.01, isink=4.03e-6, gout=1e-7, tau=1e-7,
)


def test_splitter_fit_recovers_ratio_and_compression():
    sweep = np.arange(0, 15.01e-6, 0.5e-6)
    table = {"line": np.repeat([1.0, 2.0], len(sweep)), "i-sweep": np.tile(sweep, 2)}
    for name, ratio, compression, number in (("xf", 0.99, 500.0, 1), ("xg", 1.01, 500.0, 1),
                                             ("yf", 0.98, 400.0, 2), ("yh", 1.02, 400.0, 2)):
        values = ratio * sweep * (1 - compression * sweep)
        table[name] = np.where(table["line"] == number, np.tile(values, 2), 0.0)
    fitted = model.fit_splitter(table)
    assert fitted["rxf"] == pytest.approx(0.99, rel=1e-9)
    assert fitted["ryh"] == pytest.approx(1.02, rel=1e-9)
    assert fitted["sx"] == pytest.approx(500.0, rel=1e-6)
    assert fitted["sy"] == pytest.approx(400.0, rel=1e-6)


def squarer_table(vnf, vn, beta=0.99, slope=0.5, c2=0.0625, c4=2e-4, ksense=4.01, pedestal=2e-6, lam=0.01):
    columns = {name: [] for name in ("u", "iw", "held", "ic", "out")}
    for held in (vnf, vn):
        for iw in model.IW_LEVELS:
            u = np.linspace(0, 3 * iw, model.SQUARER_STEPS + 1)
            v = u / iw
            ic = iw * (beta - slope * v + c2 * v ** 2 + c4 * v ** 4)
            out = ksense * (ic + pedestal) * (1 - lam * (held - vn))
            for name, values in (("u", u), ("iw", u * 0 + iw), ("held", u * 0 + held), ("ic", ic), ("out", out)):
                columns[name].append(values)
    return {name: np.concatenate(values) for name, values in columns.items()}


def test_squarer_fit_recovers_the_cell():
    fitted, residual = model.fit_squarer(squarer_table(2.1, 1.95), 2.1, 1.95)
    assert fitted["beta10"] == pytest.approx(0.99, rel=1e-9)
    assert fitted["c2_15"] == pytest.approx(0.0625, rel=1e-9)
    assert fitted["c4_20"] == pytest.approx(2e-4, rel=1e-6)
    assert fitted["ksense"] == pytest.approx(4.01, rel=1e-9)
    assert fitted["ipedestal"] == pytest.approx(2e-6, rel=1e-9)
    assert fitted["lambda"] == pytest.approx(0.01, rel=1e-6)
    assert residual < 1e-15


def test_squarer_fit_needs_every_iw_level():
    table = squarer_table(2.1, 1.95)
    keep = np.abs(table["iw"] - 20e-6) > 1e-9
    with pytest.raises(ValueError, match="Iw = 20 uA"):
        model.fit_squarer({name: values[keep] for name, values in table.items()}, 2.1, 1.95)


def subtractor_table(rflip=1.002, rgh=0.999, im=2e-6, rout=2.01, isink=4e-6, gout=1e-7):
    rows = []
    for load in model.LOADS:
        for level in model.FLIP_LEVELS:
            for gh in np.arange(level - model.FLIP_SPAN, level + 1e-12, model.FLIP_STEP):
                ipn = max(rflip * level - rgh * gh + im, 0.0)
                vout = load + 1e3 * ipn
                vn = 2.2 - 0.02 * ipn * 1e6
                iout = rout * ipn - isink - gout * (ipn / 10e-6) ** 2 * (vout - 0.5)
                rows.append((gh, level, ipn, iout, vn, 2.12, vout))
    data = np.array(rows)
    names = ("i-sweep", "fz", "ipn", "iout", "vn", "vnf", "vout")
    return {name: data[:, index] for index, name in enumerate(names)}


def test_subtractor_fit_recovers_the_mirrors():
    fitted, residual = model.fit_subtractor(subtractor_table())
    assert fitted["rflip"] == pytest.approx(1.002, rel=1e-9)
    assert fitted["rgh"] == pytest.approx(0.999, rel=1e-9)
    assert fitted["im"] == pytest.approx(2e-6, rel=1e-6)
    assert fitted["rout"] == pytest.approx(2.01, rel=1e-9)
    assert fitted["isink"] == pytest.approx(4e-6, rel=1e-6)
    assert fitted["gout"] == pytest.approx(1e-7, rel=1e-5)
    assert residual < 1e-15


def test_subtractor_fit_fails_with_the_diode_off():
    table = subtractor_table(im=-30e-6)
    with pytest.raises(ValueError, match="n diode"):
        model.fit_subtractor(table)


def test_corner_of_one_pole():
    frequencies = model.ac_frequencies()
    gain = 4 / np.sqrt(1 + (frequencies / 2e6) ** 2)
    assert model.corner_frequency({"gain": gain}, frequencies) == pytest.approx(2e6, rel=0.01)


def test_corner_fails_on_a_flat_gain():
    frequencies = model.ac_frequencies()
    with pytest.raises(ValueError, match="never falls"):
        model.corner_frequency({"gain": frequencies * 0 + 4}, frequencies)


def test_surface_counts_its_points():
    table = {name: np.zeros(10) for name in ("ix", "iy", "iw", "iout")}
    table["iw"] += 10e-6
    with pytest.raises(ValueError, match="10 points"):
        model.surface_error_pct(table)


def line_table(periods=2.0, gain=1.0, third=0.0):
    time = np.linspace(0, periods / model.LINE_HZ, model.LINE_POINTS + 1)
    phase = 2 * np.pi * model.LINE_HZ * time
    ix = 15e-6 * np.abs(np.sin(phase))
    ideal = ix * model.LINE_IY / model.LINE_IW
    iout = gain * ideal + third * np.sin(3 * phase) * np.sign(np.sin(phase))
    return {"time": time, "ix": ix, "iout": iout}


def test_line_of_an_ideal_block():
    error, distortion = model.line_figures(line_table())
    assert error < 1e-9
    assert distortion < 1e-3


def test_line_distortion_of_a_third_harmonic():
    # 0.15 uA of third harmonic on a 15 uA fundamental
    _, distortion = model.line_figures(line_table(third=0.15e-6))
    assert distortion == pytest.approx(1.0, rel=0.02)


def test_line_fails_when_cut_short():
    with pytest.raises(ValueError, match="two line periods"):
        model.line_figures(line_table(periods=1.5))


def test_interpolation_passes_its_three_levels():
    values = (1.0, 2.0, 5.0)
    for level, value in zip(model.IW_LEVELS, values):
        assert model.interpolate(values, level) == pytest.approx(value)


# The compiled model against the Python equations, at a few points

def test_verilog_a_equals_the_equations(tmp_path):
    binary = tmp_path / "muldiv.osdi"
    subprocess.run(["openvaf", os.path.abspath(model.MODEL_SOURCE), "-o", str(binary)], check=True,
                   capture_output=True)
    points = ((7.5e-6, 7.5e-6, 10e-6), (15e-6, 1e-6, 12e-6), (0.0, 15e-6, 20e-6), (15e-6, 15e-6, 17e-6))
    for number, (ix, iy, iw) in enumerate(points):
        values = dict(ix=f"{ix:.6g}", iy=f"{iy:.6g}", iw=f"{iw:.6g}", ibias="10u", vdd="3.3")
        card = model.model_card(KNOWN) + "\nNmd vdd 0 ix iy iw ibias iout mmd"
        table = f"point{number}.txt"
        text = model.deck("model check", [], model.TOP.format(device=card, **values),
                          [f"pre_osdi {binary}"] + model.top_control(table))
        deck = tmp_path / f"point{number}.sp"
        deck.write_text(text)
        subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
        result = read_table(str(tmp_path / table))
        for load, iout in zip(result["load"], result["iout"]):
            # the 100 Mohm of each source takes its share from the pin's 50 kohm, and
            # the output pin sits 1 kohm above the load
            share = 100e6 / (100e6 + 50e3)
            expected = model.model_output(KNOWN, ix * share, iy * share, iw * share, load + 1e3 * iout)
            assert iout == pytest.approx(expected, abs=1e-12)
