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
    rflip=1.002, rgh=0.999, im=2.05e-6, rout=2.01, rslope=0.004, rcurve=-0.001, isink=4.03e-6, gout=1e-7,
    tau=1e-7,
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


def subtractor_table(rflip=1.002, rgh=0.999, im=2e-6, rout=2.01, rslope=0.004, rcurve=-0.001, isink=4e-6,
                     gout=1e-7, loads=model.LOADS):
    rows = []
    for load in loads:
        for level in model.FLIP_LEVELS:
            for gh in np.arange(level - model.FLIP_SPAN, level + 1e-12, model.FLIP_STEP):
                ipn = max(rflip * level - rgh * gh + im, 0.0)
                vout = load + 1e3 * ipn
                vn = 2.2 - 0.02 * ipn * 1e6
                s = ipn / 10e-6
                iout = (rout + rslope * s + rcurve * s ** 2) * ipn - isink - gout * s ** 2 * (vout - 0.5)
                rows.append((gh, level, load, ipn, iout, vn, 2.12, vout))
    data = np.array(rows)
    names = ("i-sweep", "fz", "load", "ipn", "iout", "vn", "vnf", "vout")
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


def test_subtractor_fit_recovers_the_bend_of_the_ratio():
    # the ratio gains 0.004 per 10 uA in n and loses 0.001 per (10 uA)^2
    fitted, _ = model.fit_subtractor(subtractor_table())
    assert fitted["rslope"] == pytest.approx(0.004, rel=1e-6)
    assert fitted["rcurve"] == pytest.approx(-0.001, rel=1e-6)
    bent = model.mirror_ratio(fitted, np.array([0.0, 10e-6, 20e-6]))
    assert bent == pytest.approx([2.01, 2.013, 2.014], rel=1e-9)

    fitted, _ = model.fit_subtractor(subtractor_table(rslope=0.0, rcurve=0.0))
    assert abs(fitted["rslope"]) < 1e-9 and abs(fitted["rcurve"]) < 1e-9


def test_subtractor_fit_fails_with_the_diode_off():
    table = subtractor_table(im=-30e-6)
    with pytest.raises(ValueError, match="n diode"):
        model.fit_subtractor(table)


def test_subtractor_fit_needs_both_loads():
    # the conductance can't be told from the bend at one load
    with pytest.raises(ValueError, match="1.2 V"):
        model.fit_subtractor(subtractor_table(loads=model.LOADS[:1]))


# The core cut open, on a schematic netlist and on a flat one as extracted

SCHEMATIC_CORE = """.subckt muldiv_subtractor vdd vss nf n vcp gr vcn vbn
XNM0a nm0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNMC0 n vcn nm0 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=7.25 as=7.25 pd=50.6 ps=50.6
.ends muldiv_subtractor
.subckt muldiv_core vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn vbn
Xf vdd vss af bf cf sf nf vcp gr vbn muldiv_squarer
Xg vdd vss ag bg cg sg n vcp gr vbn muldiv_squarer
Xh vdd vss ah bh ch sh n vcp gr vbn muldiv_squarer
Xz vdd vss az bz cz sz nf vcp gr vbn muldiv_squarer
XCXF af vcp qxf vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCXG ag vcp qxg vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCYF af vcp qyf vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCYH ah vcp qyh vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
Xsub vdd vss nf n vcp gr vcn vbn muldiv_subtractor
.ends muldiv_core
"""

EXTRACTED_CORE = """.subckt muldiv_core vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn vbn
X0 nf xf_vcs xf_po vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X1 xz_po xz_vcs nf vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X2 xg_po xg_vcs n vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X3 n xh_vcs xh_po vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X4 qxf vcp af vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=7.25 ps=50.58 w=25 l=1
X5 af vcp qyf vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=7.25 ps=50.58 w=25 l=1
X6 ag vcp qxg vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=7.25 ps=50.58 w=25 l=1
X7 qyh vcp ah vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=7.25 ps=50.58 w=25 l=1
X8 af af vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=20
X9 n vcn xsub_nm0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=1
X10 xsub_nm0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=12
X11 vss nf net_200_125 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10.5
Cw1 nf xf_po 2.9e-14
Cw2 nf vss 2e-13
.ends muldiv_core
"""


def core_lines(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt muldiv_core"))
    return lines[start:]


def test_cut_of_the_schematic_core():
    lines = core_lines(model.cut_core(SCHEMATIC_CORE))
    ports = model.cut_ports()
    assert lines[0].split()[-len(ports):] == ports
    assert "Xf vdd vss af bf cf sf cut_f vcp gr vbn muldiv_squarer" in lines
    assert "Xg vdd vss ag bg cg sg cut_g vcp gr vbn muldiv_squarer" in lines
    assert "Xz vdd vss az bz cz sz cut_z vcp gr vbn muldiv_squarer" in lines
    assert any(line.startswith("XCXF cut_xf vcp qxf") for line in lines)
    assert any(line.startswith("XCYF cut_yf vcp qyf") for line in lines)
    assert "Xsub vdd vss nf n vcp gr vcn vbn muldiv_subtractor" in lines


def test_cut_of_the_extracted_core():
    lines = core_lines(model.cut_core(EXTRACTED_CORE))
    assert any(line.startswith("X0 cut_f xf_vcs xf_po") for line in lines)
    assert any(line.startswith("X1 xz_po xz_vcs cut_z") for line in lines)
    assert any(line.startswith("X3 cut_h xh_vcs xh_po") for line in lines)
    assert any(line.startswith("X4 qxf vcp cut_xf") for line in lines)
    assert any(line.startswith("X7 qyh vcp cut_yh") for line in lines)
    # a's own devices, the Im sink and the wiring stay where they were
    assert any(line.startswith("X8 af af vss vss") for line in lines)
    assert any(line.startswith("X9 n vcn xsub_nm0") for line in lines)
    assert "Cw1 nf xf_po 2.9e-14" in lines


def test_fixture_core_keeps_the_copies_and_the_subtractor():
    text, instance = model.core_fixture(SCHEMATIC_CORE)
    lines = core_lines(text)
    assert [line.split()[0] for line in lines[1:-1]] == ["XCXF", "XCXG", "XCYF", "XCYH", "Xsub"]
    assert instance == "Xcore vdd 0 n vcp gr vcn ibias cut_xf cut_yf cut_xg cut_yh nf muldiv_core"

    text, instance = model.core_fixture(EXTRACTED_CORE)
    names = [line.split()[0] for line in core_lines(text)[1:-1]]
    assert names == ["X4", "X5", "X6", "X7", "X9", "X10", "X11", "Cw2"]
    assert instance.split()[-6:-1] == ["cut_xf", "cut_yf", "cut_xg", "cut_yh", "nf"]


def test_cut_fails_without_a_cell_output():
    garbled = EXTRACTED_CORE.replace("X1 xz_po xz_vcs nf", "X1 xz_po xz_vcs xz_out")
    with pytest.raises(ValueError, match="cut for z"):
        model.cut_core(garbled)
    with pytest.raises(ValueError, match="defines muldiv_core 0 times"):
        model.cut_core(EXTRACTED_CORE.replace("muldiv_core", "muldiv_other"))


# The n diode and its output units in the output mirror, as the schematic has them
# and as extracted, where a diode half may have its diffusions either way round

SCHEMATIC_OUTMIRROR = """.subckt muldiv_outmirror vdd vss gn vcp vcn vbn iout
XPN0 pn0 gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=6.25 ad=7.25 as=7.25 pd=50.6 ps=50.6
XPNC0 gn vcp pn0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 ad=7.25 as=7.25 pd=50.6 ps=50.6
XPO1 po gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=6.25 ad=7.25 as=7.25 pd=50.6 ps=50.6
XPO2 po gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=6.25 ad=7.25 as=7.25 pd=50.6 ps=50.6
XPOC iout vcp po vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=7.25 as=14.5 pd=50.6 ps=100.6
.ends muldiv_outmirror
"""

EXTRACTED_OUTMIRROR = """.subckt muldiv_outmirror vdd vss gn vcp vcn vbn iout
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.58 as=36.25 ps=255.8 w=12.5 l=6.25
X1 vdd gn po vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.58 as=3.625 ps=25.58 w=12.5 l=6.25
X2 vdd gn pn0 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.58 as=3.625 ps=25.58 w=12.5 l=6.25
X4 po gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.58 as=3.625 ps=25.58 w=12.5 l=6.25
X13 pn0 gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.58 as=3.625 ps=25.58 w=12.5 l=6.25
X16 pn0 vcp gn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=1
.ends muldiv_outmirror
"""


def test_diode_units_in_either_netlist():
    pfet = "msky130_fd_pr__pfet_g5v0d10v5[id]"
    assert model.diode_units(SCHEMATIC_CORE + SCHEMATIC_OUTMIRROR) == [f"@m.xout.xpn0.{pfet}"]
    assert model.diode_units(EXTRACTED_CORE + EXTRACTED_OUTMIRROR, "xdut.xout") == [f"@m.xdut.xout.x2.{pfet}",
                                                                                     f"@m.xdut.xout.x13.{pfet}"]


def test_diode_units_fail_without_the_diode():
    with pytest.raises(ValueError, match="gate on gn"):
        model.diode_units(EXTRACTED_OUTMIRROR.replace(" pn0 ", " po ").replace(" pn0\n", " po\n"))
    with pytest.raises(ValueError, match="has no muldiv_outmirror"):
        model.diode_units(SCHEMATIC_CORE)


def test_nodes_need_a_model_run(tmp_path, capsys):
    assert model.main(["nodes", str(tmp_path)]) == 1
    assert "model_top.sp" in capsys.readouterr().err


def test_meter_on_every_cut():
    top = ".subckt muldiv vdd vss ix iy iw ibias iout\n" \
          "Xcore vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn ibias muldiv_core\n" \
          ".ends muldiv\n"
    lines = model.meter_top(top).splitlines()
    ports = model.cut_ports()
    assert lines[1].split()[-len(ports) - 1:-1] == ports
    assert "Vcut_yh cut_yh ah 0" in lines and "Vcut_z cut_z nf 0" in lines and "Vcut_g cut_g n 0" in lines
    assert lines[-1] == ".ends muldiv"
    with pytest.raises(ValueError, match="0 instances"):
        model.meter_top(top.replace(" muldiv_core", " muldiv_other"))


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
            share = model.PIN_SHARE
            expected = model.model_output(KNOWN, ix * share, iy * share, iw * share, load + 1e3 * iout)
            assert iout == pytest.approx(expected, abs=1e-12)
