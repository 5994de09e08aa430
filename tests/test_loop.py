import shutil
from pathlib import Path

import numpy as np
import pytest

from muldiv import loop

CASES = Path(__file__).resolve().parent / "cases"


# Analytic loop of tests/cases/loop_cells.spice
R1, C1, R2 = 100e3, 10e-12, 20e3
GATE_C, GATE_R = 2e-12, 1e6
TRANSCONDUCTANCE = {"xdut.xa": 0.2e-3, "xdut.xb": 1e-3}
RC_BREAKS = (("loop_cell", "in", ("XM1",)),)

SOURCES = ("iiw", "iix", "iiy")
POINTS = [(10e-6, 0.0, 0.0), (10e-6, 1e-6, 0.0)]

# Only there for the control loop to alter
BENCH = """\
Iix 0 ix dc 0
Rix ix 0 1k
Iiy 0 iy dc 0
Riy iy 0 1k
Iiw 0 iw dc 0
Riw iw 0 1k
Xdut 0 loop_top
"""


def denominator(s):
    g1, g3 = 1 / R1, 1 / GATE_R
    constant = g1 * (1 + R2 * g3) + g3
    linear = C1 * (1 + R2 * g3) + g1 * R2 * GATE_C + GATE_C
    quadratic = C1 * R2 * GATE_C
    return constant, linear, quadratic, constant + linear * s + quadratic * s ** 2


def analytic_gain(frequency, gm):
    return gm / denominator(2j * np.pi * frequency)[3]


def analytic_margin(gm):
    # |c - q w^2 + j l w| = gm is a quadratic in w^2
    constant, linear, quadratic, _ = denominator(0)
    a, b, c = quadratic ** 2, linear ** 2 - 2 * quadratic * constant, constant ** 2 - gm ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = np.degrees(np.arctan2(linear * omega, constant - quadratic * omega ** 2))
    return omega / (2 * np.pi), 180 - phase


def one_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


# Double injection on a known loop

@pytest.fixture(scope="module")
def rc_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    leaves = (CASES / "loop_cells.spice").read_text()
    top = CASES / "loop_top.spice"
    probes = loop.probes_for(RC_BREAKS, loop.instances(leaves + top.read_text(), BENCH))

    cells = folder / "cells.spice"
    cells.write_text(loop.break_loops(leaves, RC_BREAKS))
    includes = [cells, top]
    deck = folder / "rc_op.sp"
    deck.write_text(loop.operating_point_text("rc: operating point", includes, BENCH, POINTS[0], SOURCES))
    loop.simulate(str(folder), str(deck), "rc_op.log")
    nodesets = loop.read_nodesets(folder / loop.OPERATING_POINT)

    deck = folder / "rc.sp"
    deck.write_text(loop.deck_text("rc: double injection on a two-pole loop", includes, BENCH, probes,
                                   nodesets, POINTS, SOURCES))
    loop.simulate(str(folder), str(deck), "rc.log")
    return probes, nodesets, *loop.read_runs(str(folder), probes, POINTS, SOURCES), folder


def test_probes_follow_port_nets():
    text = (CASES / "loop_cells.spice").read_text() + (CASES / "loop_top.spice").read_text()
    probes = loop.probes_for(RC_BREAKS, loop.instances(text, BENCH))
    assert [(probe.path, probe.driver) for probe in probes] == [
        ("xdut.xa", "xdut.ina"), ("xdut.xb", "xdut.inb")]
    assert probes[0].series == "v.xdut.xa.vlb_in"
    assert probes[0].shunt == "i.xdut.xa.ilb_in"
    assert probes[0].load == "xdut.xa.in_lb"


def test_double_injection_matches_closed_form(rc_loop):
    probes, _, frequency, gains, _ = rc_loop
    assert len(frequency) == 121
    assert len(gains) == len(probes) * len(POINTS)
    for (probe, _), gain in gains.items():
        expected = analytic_gain(frequency, TRANSCONDUCTANCE[probe.path])
        assert np.allclose(gain, expected, rtol=1e-5, atol=0)


def test_nodesets_cover_every_node(rc_loop):
    _, nodesets, _, _, _ = rc_loop
    names = {line.split("=")[0] for line in nodesets}
    assert {".nodeset v(xdut.ina)", ".nodeset v(xdut.xa.in_lb)", ".nodeset v(ix)"} <= names
    assert len(names) == len(nodesets)


def test_negative_feedback_is_positive_at_dc(rc_loop):
    _, _, _, gains, _ = rc_loop
    for gain in gains.values():
        assert gain[0].real > 1
        assert abs(gain[0].imag) < 0.01 * gain[0].real


def test_margins_match_closed_form(rc_loop):
    _, _, frequency, gains, _ = rc_loop
    for (probe, _), gain in gains.items():
        unity, margin = loop.phase_margin(frequency, gain)
        expected_unity, expected_margin = analytic_margin(TRANSCONDUCTANCE[probe.path])
        assert unity == pytest.approx(expected_unity, rel=2e-3)
        assert margin == pytest.approx(expected_margin, abs=0.1)


def test_least_margin_is_the_faster_loop(rc_loop):
    _, _, frequency, gains, _ = rc_loop
    rows = [(probe.name, point, loop.margins(frequency, gain)) for (probe, point), gain in gains.items()]
    name, _, worst = loop.least_margin(rows)
    assert name == "xb.in"
    assert worst.judged == pytest.approx(analytic_margin(TRANSCONDUCTANCE["xdut.xb"])[1], abs=0.1)
    assert not worst.positive


@pytest.mark.parametrize("table", [loop.VOLTAGE_TABLE, loop.CURRENT_TABLE])
def test_short_sweep_fails(rc_loop, tmp_path, table):
    probes, _, _, _, folder = rc_loop
    for name in (loop.VOLTAGE_TABLE, loop.CURRENT_TABLE):
        shutil.copy(folder / name, tmp_path / name)
    lines = (tmp_path / table).read_text().splitlines(keepends=True)
    (tmp_path / table).write_text("".join(lines[:-1]))
    with pytest.raises(ValueError, match="rows"):
        loop.read_runs(str(tmp_path), probes, POINTS, SOURCES)


def test_missing_alter_target_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nR1 a 0 1k\nI1 0 a dc 1m ac 0\n.control\nalter v.xnone.vlb_a acmag = 1\n"
                    "ac dec 2 1k 10k\n.endc\n.end\n")
    with pytest.raises(ValueError, match="no such device"):
        loop.simulate(str(tmp_path), str(deck), "bad.log")


# Phase-margin picker

FREQUENCY = loop.sweep_frequencies()


def test_sweep_has_twenty_points_a_decade():
    assert len(FREQUENCY) == 121
    assert FREQUENCY[0] == pytest.approx(1e3)
    assert FREQUENCY[-1] == pytest.approx(1e9)


def test_one_pole_crossing_is_interpolated():
    dc_gain, pole = 1000.0, 10e3
    unity, margin = loop.phase_margin(FREQUENCY, one_pole(FREQUENCY, dc_gain, pole))
    crossing = pole * np.sqrt(dc_gain ** 2 - 1)
    assert unity == pytest.approx(crossing, rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(crossing / pole)), abs=0.05)


def test_phase_is_unwrapped_past_180():
    # Three poles at 10 kHz and a gain of 100 cross at 45 kHz with 233 degrees of lag
    gain = one_pole(FREQUENCY, 100.0, 10e3) * one_pole(FREQUENCY, 1.0, 10e3) ** 2
    crossing = 10e3 * np.sqrt(100 ** (2 / 3) - 1)
    unity, margin = loop.phase_margin(FREQUENCY, gain)
    assert unity == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(crossing / 10e3)), abs=0.5)
    assert margin < 0


def test_phase_is_referenced_at_dc():
    gain = one_pole(FREQUENCY, 1000.0, 10e3)
    reference = loop.phase_margin(FREQUENCY, gain)
    assert loop.phase_margin(FREQUENCY, gain * np.exp(2j * np.pi)) == pytest.approx(reference)
    assert loop.phase_margin(FREQUENCY, -gain)[1] == pytest.approx(reference[1] - 180, abs=1e-9)


def test_several_crossings_take_the_least_margin():
    # Unity crossings at 10 kHz, 1 MHz and 10 MHz with margins of 80, 40 and 60 degrees
    logarithm = np.log10(FREQUENCY)
    level = np.interp(logarithm, [3, 4, 5, 6, 6.5, 7, 9], [1, 0, -0.5, 0, 0.3, 0, -2])
    phase = np.interp(logarithm, [3, 4, 6, 7, 9], [0, -100, -140, -120, -200])
    unity, margin = loop.phase_margin(FREQUENCY, 10 ** level * np.exp(1j * np.radians(phase)))
    assert unity == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(40, abs=1e-6)


def test_negative_feedback_below_one_is_not_judged():
    found = loop.margins(FREQUENCY, one_pole(FREQUENCY, 0.9, 1e5))
    assert not found.positive
    assert found.phase is None and found.gain is None and found.judged is None
    assert loop.phase_margin(FREQUENCY, one_pole(FREQUENCY, 0.9, 1e5)) == (0.0, None)


def test_positive_feedback_within_one_db_is_a_miss():
    # 0.9 is 0.92 dB below one, 0.5 is 6.02 dB below
    near = loop.margins(FREQUENCY, -one_pole(FREQUENCY, 0.9, 1e5))
    assert near.positive
    assert near.gain == pytest.approx(-20 * np.log10(0.9), abs=1e-3)
    assert near.judged == 0.0

    far = loop.margins(FREQUENCY, -one_pole(FREQUENCY, 0.5, 1e5))
    assert far.gain == pytest.approx(6.02, abs=0.01)
    assert far.judged is None


@pytest.mark.parametrize("dc_gain, expected_db", [(5.0, 4.08), (100.0, -21.94)])
def test_gain_margin_where_phase_reaches_180(dc_gain, expected_db):
    # Three poles at 10 kHz reach 180 degrees at 10 kHz x tan 60, where the gain has fallen by 8
    gain = one_pole(FREQUENCY, dc_gain, 10e3) * one_pole(FREQUENCY, 1.0, 10e3) ** 2
    found = loop.margins(FREQUENCY, gain)
    assert found.gain == pytest.approx(expected_db, abs=0.05)
    assert found.gain == pytest.approx(-20 * np.log10(dc_gain / 8), abs=0.05)


def test_gain_above_one_at_the_top_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, one_pole(FREQUENCY, 1e9, 1e3))


@pytest.mark.parametrize("first, last", [(50.0, 30.0), (30.0, 50.0)])
def test_smaller_margin_wins_in_either_order(first, last):
    rows = [("one.g", (0.5, 10e-6, 0.0, 0.0), loop.Margins(False, 1e6, first, None)),
            ("two.g", (1.2, 20e-6, 5e-6, 5e-6), loop.Margins(False, 2e6, last, None)),
            ("three.a", (0.5, 10e-6, 0.0, 0.0), loop.Margins(False, 0.0, None, None))]
    assert loop.least_margin(rows)[2].judged == 30.0
    assert loop.least_margin(rows)[0] == ("two.g" if last < first else "one.g")


@pytest.mark.parametrize("first, last", [(3e6, 0.4e6), (0.4e6, 3e6)])
def test_sense_crossovers_in_either_order(first, last):
    rows = [("xcore.xf.g", (), loop.Margins(False, first, 60.0, None)),
            ("xcore.xz.g", (), loop.Margins(False, last, 50.0, None)),
            ("xcore.xz.a", (), loop.Margins(False, 9e6, 50.0, None)),
            ("xcore.xh.g", (), loop.Margins(False, 0.0, None, None))]
    assert loop.sense_crossovers(rows) == (0.4e6, 3e6)


def test_no_judged_loop_fails():
    with pytest.raises(ValueError):
        loop.least_margin([("one.g", (), loop.Margins(False, 0.0, None, None))])


# Netlist edits

def test_break_moves_only_the_listed_gates():
    text = ".subckt cell vdd a\nXM1 d a vdd vdd pmos\nXM2 e a vdd vdd pmos\n.ends cell\n"
    edited = loop.break_loops(text, (("cell", "a", ("XM1",)),)).splitlines()
    assert edited == [
        ".subckt cell vdd a",
        "XM1 d a_lb vdd vdd pmos",
        "XM2 e a vdd vdd pmos",
        "Vlb_a a_lb a dc 0 ac 0",
        "Ilb_a 0 a_lb dc 0 ac 0",
        ".ends cell",
    ]


@pytest.mark.parametrize("breaks", [
    (("other", "a", ("XM1",)),),
    (("cell", "a", ("XM3",)),),
    (("cell", "b", ("XM1",)),),
])
def test_break_fails_on_missing_cell_instance_or_node(breaks):
    text = ".subckt cell vdd a\nXM1 d a vdd vdd pmos\n.ends cell\n"
    with pytest.raises(ValueError):
        loop.break_loops(text, breaks)


def test_hierarchy_of_the_ip(repo):
    names = ("muldiv_squarer", "muldiv_splitter", "muldiv_iwbank", "muldiv_bias", "muldiv_subtractor",
             "muldiv_outmirror", "muldiv_core", "muldiv")
    text = "".join((repo / "circuits" / f"{name}.spice").read_text() for name in names)
    found = loop.instances(text, loop.BENCH.format(vdd=3.3))
    squarers = [path for path, _ in found["muldiv_squarer"]]
    assert squarers == ["xdut.xcore.xf", "xdut.xcore.xg", "xdut.xcore.xh", "xdut.xcore.xz"]
    assert [path for path, _ in found["muldiv_splitter"]] == ["xdut.xsplit"]
    assert [path for path, _ in found["muldiv_iwbank"]] == ["xdut.xbank"]
    assert [path for path, _ in found["muldiv_bias"]] == ["xdut.xbias"]

    probes = {probe.name: probe for probe in loop.probes_for(loop.BREAKS, found)}
    assert len(probes) == 34
    assert probes["xcore.xsub.nf"].driver == "xdut.xcore.nf"
    assert probes["xout.gn"].driver == "xdut.n"
    assert probes["xcore.xh.k"].driver == "xdut.xcore.xh.k"
    assert probes["xbank.pwd"].driver == "xdut.xbank.pwd"
    assert probes["xcore.xsub.rc"].driver == "xdut.xcore.xsub.rc"
    assert probes["xcore.xf.a"].driver == "xdut.xcore.af"
    assert probes["xcore.xz.f"].driver == "xdut.bz"
    assert probes["xcore.xg.g"].driver == "xdut.xcore.xg.g"
    assert probes["xsplit.hx"].driver == "xdut.hx"
    assert probes["xbank.iw"].driver == "iw"


def test_main_fails_without_settings(run, failed, tmp_path):
    failed(run("loop", tmp_path))


def test_ci_runs_one_load_and_the_record_both():
    assert {point[0] for point in loop.operating_points()} == {0.5}
    both = loop.operating_points(loop.BOTH_LOADS)
    assert {point[0] for point in both} == {0.5, 1.2}
    assert len(both) == 2 * len(loop.operating_points())


def test_an_unknown_argument_is_refused():
    assert loop.main(["--all-loads"]) == 2
