import pytest

from muldiv.nodes import Element
from muldiv.zero_parts import between, first_definitions, group_currents, local, split


def circuit(sense=None, ratio=None, flip=1.0, copy=2e-6, back=2e-6, im=5e-6, mirror=2.0, sink=10e-6):
    """Group currents of a subtractor with the given errors, consistent at every node."""
    sense = sense or {"f": 12e-6, "g": 20e-6, "h": 12e-6, "z": 20e-6}
    ratio = ratio or {cell: 4.0 for cell in "fghz"}
    currents = {f"sense_{cell}": sense[cell] for cell in "fghz"}
    currents.update({f"out_{cell}": ratio[cell] * sense[cell] for cell in "fghz"})
    currents["flip_diode"] = currents["out_f"] + currents["out_z"] - copy
    currents["flip_out"] = flip * currents["flip_diode"]
    currents.update({"copy": copy, "return": back, "im": im})
    currents["n_diode"] = currents["flip_out"] + im + back - currents["out_g"] - currents["out_h"]
    currents["out_source"] = mirror * currents["n_diode"]
    currents["out_sink"] = sink
    return currents


def test_balanced_subtractor_gives_nothing():
    iout, parts, residual = split(circuit())
    assert iout == pytest.approx(0, abs=1e-15)
    assert all(value == pytest.approx(0, abs=1e-15) for value in parts.values())
    assert residual == pytest.approx(0, abs=1e-15)


def test_flip_ratio_alone():
    # 1% on 2 x 4 x 32 uA less the 2 uA copy, doubled at iout
    iout, parts, residual = split(circuit(flip=1.01))
    assert parts["flip"] == pytest.approx(2 * 0.01 * 126e-6)
    assert iout == pytest.approx(parts["flip"])
    assert parts["cells_ratio"] == pytest.approx(0, abs=1e-15)
    assert residual == pytest.approx(0, abs=1e-15)


def test_cell_ratio_signs_differ_by_side():
    raised_f = split(circuit(ratio={"f": 4.01, "g": 4.0, "h": 4.0, "z": 4.0}))[1]["cells_ratio"]
    raised_g = split(circuit(ratio={"f": 4.0, "g": 4.01, "h": 4.0, "z": 4.0}))[1]["cells_ratio"]
    assert raised_f == pytest.approx(2 * 0.01 * 12e-6)
    assert raised_g == pytest.approx(-2 * 0.01 * 20e-6)


def test_unequal_sense_currents_and_chains():
    iout, parts, residual = split(circuit(sense={"f": 12.1e-6, "g": 20e-6, "h": 12e-6, "z": 20e-6}, back=2.05e-6))
    assert parts["cells_ic"] == pytest.approx(2 * 4 * 0.1e-6)
    assert parts["chains"] == pytest.approx(2 * 0.05e-6)
    assert iout == pytest.approx(parts["cells_ic"] + parts["chains"])
    assert residual == pytest.approx(0, abs=1e-15)


def test_output_mirror_and_sink():
    iout, parts, _ = split(circuit(mirror=2.01, sink=10.02e-6))
    n_diode = circuit()["n_diode"]
    assert parts["output"] == pytest.approx(0.01 * n_diode - 0.02e-6)
    assert iout == pytest.approx(parts["output"])


def test_missing_current_fails():
    device = Element("xdut.xcore.x1", "nfet", (("d", "nf"), ("g", "vcf"), ("s", "nf0"), ("b", "0")))
    with pytest.raises(ValueError, match="was not printed"):
        group_currents({"flip_diode": [device]}, {})


def test_net_names_agree_between_schematic_and_extraction():
    assert local("xdut.xcore.xf.p0") == local("xdut.xcore.xf_p0") == "xf_p0"
    assert local("xdut.xcore.xsub.nf0") == "xsub_nf0"
    assert local("xdut.n") == "n"
    assert local("0") == "0"


def test_between_needs_a_device():
    device = Element("xdut.xcore.x2", "pfet", (("d", "xdut.xcore.xf.p0"), ("g", "xdut.xcore.xf.g"),
                                               ("s", "vdd"), ("b", "vdd")))
    assert between([device], "vdd", "xf_p0") == [device]
    with pytest.raises(ValueError, match="no device"):
        between([device], "vdd", "xg_p0")


def test_repeated_subcircuit_is_dropped():
    text = ".subckt a x\nR1 x 0 1\n.ends\n.subckt b y\nXa y a\n.ends\n.subckt a x\nR2 x 0 2\n.ends\n"
    kept = first_definitions(text)
    assert "R1" in kept and "R2" not in kept
    assert kept.count(".subckt a") == 1
