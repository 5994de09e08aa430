"""The deck handling of muldiv.seeded, without ngspice."""

import pytest

from muldiv import seeded

DECK = """\
grid: a deck
.include circuits/muldiv.spice
Iix 0 ix dc 7u
Vload load 0 {vload}
Vdd vdd 0 {vdd}
.control
dc Iix 1e-6 15e-6 2e-6
wrdata grid.txt i(Vload)
.endc
.end
"""


def test_seed_text_solves_one_point_and_keeps_the_circuit():
    text = seeded.seed_text(DECK, "run_seed_op.txt", ["alter Iix dc = 5u"])
    lines = text.splitlines()
    assert lines[:5] == DECK.splitlines()[:5]
    control = lines[lines.index(".control"):]
    assert control.index("alter Iix dc = 5u") < control.index("op")
    assert "wrdata run_seed_op.txt all" in control
    assert not any(line.startswith("dc ") for line in control)
    assert lines[-2:] == [".endc", ".end"]


def test_nodesets_go_before_the_control_section():
    text = seeded.with_nodesets(DECK, [".nodeset v(ix)=1.5"])
    lines = text.splitlines()
    assert lines.index(".nodeset v(ix)=1.5") == lines.index(".control") - 1
    assert "dc Iix 1e-6 15e-6 2e-6" in lines


def test_a_deck_needs_exactly_one_control_section():
    with pytest.raises(ValueError, match="0 .control"):
        seeded.seed_text("title\nR1 a 0 1k\n.end\n", "t.txt")
    with pytest.raises(ValueError, match="2 .control"):
        seeded.with_nodesets(DECK + ".control\n.endc\n", [])


def test_split_deck_takes_the_includes_out():
    title, includes, rest = seeded.split_deck(DECK)
    assert title == "grid: a deck"
    assert includes == ["circuits/muldiv.spice"]
    assert not any(line.lower().startswith(".include") for line in rest)


def test_parameters_come_from_signoff_but_vdd_from_its_header():
    _, _, rest = seeded.split_deck(DECK)
    assert seeded.deck_parameters(rest, {"SIGNOFF_VLOAD": "0.5"}) == [".param vload=0.5"]


def test_a_missing_parameter_fails():
    _, _, rest = seeded.split_deck(DECK)
    with pytest.raises(ValueError, match="SIGNOFF_VLOAD is not set"):
        seeded.deck_parameters(rest, {})


def test_the_command_needs_a_deck_and_a_module(run):
    result = run("seeded", None)
    assert result.returncode != 0
