import json
import shutil
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

import make_cases
from muldiv import datasheet, lef, nodes

CONFIG = "tests/cases/datasheet/muldiv.toml"


@pytest.fixture
def folder(cases):
    return cases / "datasheet"


@pytest.fixture
def config(monkeypatch, repo):
    monkeypatch.chdir(repo)
    return datasheet.load_config(CONFIG)


@pytest.fixture
def report(folder):
    return json.loads((folder / "report.json").read_text())


@pytest.fixture
def results(config, folder, report):
    values = datasheet.read_values(str(folder / "values.csv"))
    return {result["row"]["name"]: result
            for result in datasheet.row_results(config, values, datasheet.read_pending(str(folder / "pending")),
                                                report)}


# The small run's rows that the whole macro runs too
MACRO_ROWS = {"psrr_1mhz": "psrr_1mhz_macro", "settling": "settling_macro"}
MACRO_RECORDS = {"powerup_settling": {"value": 12.0, "where": "ss_hot", "pending": "powerup_settling_macro"},
                 "supply_current": {"value": 580.0, "where": "tt"}}


@pytest.fixture
def small_macro(monkeypatch):
    monkeypatch.setattr(datasheet, "MACRO_ROWS", MACRO_ROWS)
    monkeypatch.setattr(datasheet, "MACRO_RECORDS", MACRO_RECORDS)
    monkeypatch.setattr(datasheet, "MACRO_RECORDS_RUN", "a test run")


@pytest.fixture
def macro_run(monkeypatch, repo, folder):
    """The whole macro's configuration, values and report."""
    monkeypatch.chdir(repo)
    return (datasheet.load_config(str(folder / "muldiv_macro.toml")),
            datasheet.read_values(str(folder / "macro_values.csv")),
            json.loads((folder / "macro_report.json").read_text()))


@pytest.fixture
def macro_results(macro_run, folder):
    config, values, report = macro_run
    return datasheet.row_results(config, values, datasheet.read_pending(str(folder / "pending")), report)


# Configuration and values

def test_rows_of_the_specification_come_first(config):
    names = [row["name"] for row in config["rows"]]
    assert names[0] == "transfer_typical" and names[-2:] == ["zero_output_iw20", "powerup_settling"]
    assert config["rows"][-1]["source"] == "own"
    assert config["name"] == "muldiv"
    assert config["corners"] == ["tt", "ss_hot"]


def test_worst_is_the_least_margin_in_either_order(results):
    assert (results["transfer"]["value"], results["transfer"]["where"]) == (3.5, "ss_hot vload=0.5")
    assert (results["psrr_1mhz"]["value"], results["psrr_1mhz"]["where"]) == (7.5, "ss_hot vload=0.5")
    assert results["zero_output_iw20"]["value"] == -0.25
    assert results["zero_output_iw20"]["margin"] == pytest.approx(0.15)
    assert results["settling"]["margin"] == pytest.approx(0.125)


def test_two_sided_margin():
    row = {"min": -0.4, "max": 0.4}
    assert datasheet.margin(row, -0.25) == pytest.approx(0.15)
    assert datasheet.margin(row, 0.3) == pytest.approx(0.1)
    assert datasheet.margin({"max": 1.0}, 1.5) == pytest.approx(-0.5)
    assert datasheet.margin({"min": 45.0}, 50.0) == pytest.approx(5.0)


def test_statuses_and_reasons(results):
    assert results["transfer"]["status"] == "met"
    assert results["mismatch"]["status"] == "not met"
    assert results["psrr_1mhz"]["status"] == "not met, pending"
    assert results["psrr_1mhz"]["reason"] == "7.5 uA/V against 5 at ss_hot"
    assert results["psrr_10mhz"]["status"] == "not met (stretch)"
    assert results["model_agreement"]["status"] == "not measured"
    assert results["model_agreement"]["reason"] == "the model is not built yet"


def test_unmet_rows_are_stated_with_their_figure(results):
    lines = datasheet.unmet_lines(list(results.values()))
    assert len(lines) == 4
    assert any("7.5 uA/V at ss_hot, vload = 0.5 V" in line and "Pending: 7.5 uA/V" in line for line in lines)
    assert any("is not measured, because there is no [[bench]] named model yet" in line for line in lines)


def test_missing_row_fails(config, folder, report):
    values = datasheet.read_values(str(folder / "values_missing_row.csv"))
    with pytest.raises(ValueError, match="no value of row settling"):
        datasheet.row_results(config, values, [], report)


def test_row_unknown_to_the_configuration_fails(config, folder, report, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((folder / "values.csv").read_text() + "power_up,tt,1.0,us,schematic\n")
    with pytest.raises(ValueError, match="power_up"):
        datasheet.row_results(config, datasheet.read_values(str(path)), [], report)


def test_report_that_disagrees_fails(config, folder, report):
    # A swapped sign would turn a met row into a missed one
    report["checks"]["spec"]["items"][1]["status"] = "fail"
    values = datasheet.read_values(str(folder / "values.csv"))
    with pytest.raises(ValueError, match="report says fail"):
        datasheet.row_results(config, values, [], report)


def test_truncated_values_fail(folder):
    with pytest.raises(ValueError, match="cut off"):
        datasheet.read_values(str(folder / "values_truncated.csv"))


def test_garbled_value_fails(folder):
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_values(str(folder / "values_garbled.csv"))


def test_missing_values_name_make_signoff(tmp_path):
    with pytest.raises(datasheet.Missing, match="make signoff"):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_pending_entry_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("muldiv:spec:settling   too slow\nmuldiv:spec:mismatch\n")
    with pytest.raises(ValueError, match=":2:"):
        datasheet.read_pending(str(path))


def test_pending_patterns(folder):
    entries = datasheet.read_pending(str(folder / "pending"))
    assert datasheet.pending_reason(entries, "muldiv", "model_agreement") == "the model is not built yet"
    assert datasheet.pending_reason(entries, "muldiv", "settling") is None
    assert datasheet.pending_reason(entries, "crossings", "psrr_1mhz") is None


# The whole macro

def test_the_worse_of_blocks_and_whole_macro_stands(results, macro_results, folder, small_macro):
    pending = datasheet.read_pending(str(folder / "pending"))
    datasheet.on_whole_macro(list(results.values()), macro_results, pending)

    # the whole macro is worse: its figure, place and pending reason, the blocks' in brackets
    psrr = results["psrr_1mhz"]
    assert (psrr["value"], psrr["where"], psrr["macro"]) == (8.25, "ss_hot vload=0.5", True)
    assert psrr["margin"] == pytest.approx(-3.25)
    assert psrr["reason"] == "8.25 uA/V against 5 at ss_hot on the whole macro"
    assert datasheet.worst_text(psrr) == "8.25 uA/V (7.5 on the blocks without the wires between them)"
    assert datasheet.where_text(psrr["where"], psrr["macro"]) == "ss_hot, vload = 0.5 V, whole macro"

    # the blocks are worse: their figure stands, with the whole macro's in brackets
    settling = results["settling"]
    assert (settling["value"], settling["macro"], settling["status"]) == (0.875, False, "met")
    assert datasheet.worst_text(settling) == "0.875 us (0.625 on the whole macro)"

    # a record that misses turns a met row into a pending one, and one that passes changes nothing
    powerup = results["powerup_settling"]
    assert (powerup["value"], powerup["status"]) == (12.0, "not met, pending")
    assert powerup["reason"] == "12 us against 10 at ss_hot on the whole macro"
    assert results["supply_current"]["status"] == "met"
    assert results["supply_current"]["value"] == 589.5

    lines = datasheet.unmet_lines(list(results.values()))
    assert any("8.25 uA/V (7.5 on the blocks without the wires between them) at ss_hot, vload = 0.5 V, whole macro"
               in line for line in lines)
    assert any("(row powerup_settling) is not met" in line for line in lines)


def test_a_row_missing_on_either_side_fails(results, macro_results, small_macro, monkeypatch):
    monkeypatch.setattr(datasheet, "MACRO_ROWS", {"psrr_1mhz": "psrr_10mhz_macro"})
    with pytest.raises(ValueError, match="no row psrr_10mhz_macro"):
        datasheet.on_whole_macro(list(results.values()), macro_results, [])
    monkeypatch.setattr(datasheet, "MACRO_ROWS", {"zero_output": "psrr_1mhz_macro"})
    with pytest.raises(ValueError, match="rows zero_output are set beside"):
        datasheet.on_whole_macro(list(results.values()), macro_results, [])


def test_a_failed_item_of_signoff_stops_the_whole_macro(macro_run):
    config, values, report = macro_run
    assert len(datasheet.row_results(config, values, [], report)) == 2
    report["checks"]["spec"]["items"][-1]["status"] = "fail"
    with pytest.raises(ValueError, match="rows corners"):
        datasheet.row_results(config, values, [], report)


def test_a_record_without_its_figure_fails(results, macro_results, small_macro, monkeypatch):
    monkeypatch.setattr(datasheet, "MACRO_RECORDS",
                        {"powerup_settling": {"value": None, "where": "ss_hot", "pending": "powerup_settling_macro"}})
    with pytest.raises(ValueError, match="record of row powerup_settling has no figure"):
        datasheet.on_whole_macro(list(results.values()), macro_results, [])


# Text

def test_limits_in_words():
    assert datasheet.limit_text({"min": -0.4, "max": 0.4, "unit": "uA"}) == "within ±0.4 uA"
    assert datasheet.limit_text({"min": 0.1, "max": 0.4, "unit": "uA"}) == "0.1 to 0.4 uA"
    assert datasheet.limit_text({"max": 3.0, "unit": "%FS"}) == "≤ 3 % FS"
    assert datasheet.limit_text({"min": 45.0, "unit": "deg"}) == "≥ 45 deg"


def test_places():
    assert datasheet.parse_where("ss_hot vload=0.5") == ("ss_hot", {"vload": "0.5"})
    assert datasheet.parse_where("tt, 3sigma of 100 samples") == ("tt", {})
    assert datasheet.where_text("ff_hot vload=1.2") == "ff_hot, vload = 1.2 V"
    with pytest.raises(ValueError):
        datasheet.parse_where("vload=0.5")
    with pytest.raises(ValueError):
        datasheet.parse_where("tt vload")


def test_results_table_has_a_line_per_row(results):
    lines = datasheet.results_table(list(results.values()))
    assert len(lines) == 2 + len(results)
    assert "| Mismatch, mean and 3 sigma | within ±6 % FS |" in "\n".join(lines)
    assert any(line.startswith("| Output at Ix = 0, Iw = 20 uA (our own row) |") for line in lines)


def test_out_of_range_rows_carry_their_reasons(config):
    lines = datasheet.out_of_range_lines(config)
    assert lines[-1] == "| powerup_settling | Settling after vdd ramps from 0 | ≤ 10 us | ten times the settling row |"
    with pytest.raises(ValueError, match="no row of the benches"):
        datasheet.out_of_range_lines(config, ("nobench",))
    rows = [dict(row) for row in config["rows"]]
    for row in rows:
        row.pop("reason", None)
    with pytest.raises(ValueError, match="lacks the about or reason"):
        datasheet.out_of_range_lines({**config, "rows": rows})


def test_model_figures_must_all_be_printed(tmp_path):
    place = tmp_path / "spec" / "model" / "tt"
    place.mkdir(parents=True)
    (place / "command.log").write_text("agree_pct = 0.25\n")
    with pytest.raises(datasheet.Missing, match="model_iout_ua"):
        datasheet.model_lines(str(tmp_path), ["tt"])


# Nodes bench tables

def test_nodes_take_the_slower_point(folder):
    found = datasheet.read_nodes(str(folder / "nodes.csv"))
    assert (found["n"]["point"], found["n"]["tau_ns"]) == ("iy_low", 102.0)
    assert (found["hy"]["point"], found["hy"]["tau_ns"]) == ("idd", 10.5)


def test_truncated_nodes_fail(folder):
    with pytest.raises(ValueError, match="cut off"):
        datasheet.read_nodes(str(folder / "nodes_truncated.csv"))


def test_branches_without_total_fail(folder, tmp_path):
    assert datasheet.read_branches(str(folder / "branches.csv"))["total"] == 600.0
    path = tmp_path / "branches.csv"
    path.write_text("branch,idd_ua\nsplitter,250.0\n")
    with pytest.raises(ValueError, match="no total"):
        datasheet.read_branches(str(path))


def test_spread_must_match_the_run(results):
    datasheet.check_spread(list(make_cases.MC_SAMPLES), results["mismatch"])
    with pytest.raises(ValueError, match="3 sigma"):
        datasheet.check_spread(list(make_cases.MC_SAMPLES[:3]), results["mismatch"])


# Whole datasheet from a small run

def write_run(root, folder):
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(folder / "values.csv", run / "spec" / "values.csv")
    shutil.copy(folder / "report.json", run / "report.json")
    (run / "netlists").mkdir()
    (run / "netlists" / "muldiv_core.spice").write_text("")
    (run / "netlists" / "muldiv_bias.schematic.spice").write_text("")

    tables = {"grid": ("grid.txt", make_cases.grid_text()), "step": ("step.txt", make_cases.step_text()),
              "psrr": ("psrr_ac.txt", make_cases.psrr_ac_text())}
    for bench, (name, text) in tables.items():
        for corner in ("tt", "ss_hot"):
            for load in ("0.5", "1.2"):
                place = run / "spec" / bench / f"{corner}_vload_{load}"
                place.mkdir(parents=True)
                (place / name).write_text(text)
    for index, value in enumerate(make_cases.MC_SAMPLES, start=1):
        place = run / "spec" / "mc" / f"tt_sample_{index}"
        place.mkdir(parents=True)
        (place / "run.log").write_text(f"No. of Data Rows : 1\nerr_pct = {value!r}\n")

    for corner in ("tt", "ss_hot"):
        place = run / "spec" / "model" / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text("".join(f"{name} = 0.5\n" for name, _ in datasheet.MODEL_FIGURES))

    for corner in datasheet.NODE_CORNERS:
        place = root / "nodes" / corner / "spec" / "nodes" / corner
        place.mkdir(parents=True)
        shutil.copy(folder / "nodes.csv", place / "nodes.csv")
        shutil.copy(folder / "branches.csv", place / "branches.csv")

    macro = root / "macro_run"
    (macro / "spec").mkdir(parents=True)
    shutil.copy(folder / "macro_values.csv", macro / "spec" / "values.csv")
    shutil.copy(folder / "macro_report.json", macro / "report.json")

    doc = root / "doc"
    doc.mkdir()
    Image.new("RGB", (4, 4)).save(doc / datasheet.LAYOUT_PNG)
    Image.new("RGB", (4, 4)).save(doc / datasheet.MACRO_PNG)
    return run, root / "nodes", doc


def generate(folder, run, nodes_root, doc, lef_name="macro.lef"):
    return datasheet.generate(CONFIG, str(run), str(nodes_root), str(folder / "pending"), str(doc),
                              str(folder / lef_name), str(folder / "muldiv_macro.toml"),
                              str(run.parent / "macro_run"))


def test_whole_datasheet(config, folder, tmp_path, small_macro):
    run, nodes_root, doc = write_run(tmp_path, folder)
    results = generate(folder, run, nodes_root, doc)
    assert len(results) == len(config["rows"])

    text = (doc / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by make datasheet")
    assert "muldiv_core extracted from the layout" in text
    assert "match none of the last" in text
    assert "| Total, from the supply source | 600.0 | 600.0 |" in text
    for name in ("transfer_error.png", "step_response.png", "supply_rejection.png", "mismatch.png"):
        assert f"]({name})" in text
        assert 0 < (doc / name).stat().st_size < 100_000
    assert "measures 1100 x 600 um (width x height)" in text
    assert f"abstract {folder / 'macro.lef'}." in text
    assert "| iout | output | met3 | right |" in text
    assert f"]({datasheet.MACRO_PNG})" in text

    # rows of the whole macro, and the source that every row was measured with
    assert ("judges rows psrr_1mhz and settling again on the whole macro, extracted with those wires, "
            "as psrr_1mhz_macro and settling_macro.") in text
    assert "Rows powerup_settling and supply_current were run on the whole macro once, by a test run." in text
    assert ("| Supply rejection at 1 MHz | ≤ 5 uA/V | 8.25 uA/V (7.5 on the blocks without the wires between "
            "them) | ss_hot, vload = 0.5 V, whole macro | -3.25 uA/V | not met, pending |") in text
    assert "through 100 MOhm and 1 pF to vss" in text
    assert "pin below 1.5 V" not in text.split("| iw |")[0]


def test_missing_mismatch_sample_fails(config, folder, tmp_path, small_macro):
    run, nodes_root, doc = write_run(tmp_path, folder)
    (run / "spec" / "mc" / "tt_sample_2" / "run.log").write_text("No. of Data Rows : 1\n")
    with pytest.raises(ValueError, match="0 values of err_pct"):
        generate(folder, run, nodes_root, doc)


def test_truncated_grid_fails(config, folder, cases, tmp_path, small_macro):
    run, nodes_root, doc = write_run(tmp_path, folder)
    shutil.copy(cases / "grid_truncated.txt", run / "spec" / "grid" / "ss_hot_vload_0.5" / "grid.txt")
    with pytest.raises(ValueError, match="cut off"):
        generate(folder, run, nodes_root, doc)


def test_missing_run_fails(config, folder, tmp_path):
    with pytest.raises(datasheet.Missing, match="make signoff"):
        generate(folder, tmp_path / "run", tmp_path, tmp_path)


def test_missing_macro_run_fails(config, folder, tmp_path, small_macro):
    run, nodes_root, doc = write_run(tmp_path, folder)
    shutil.rmtree(tmp_path / "macro_run")
    with pytest.raises(datasheet.Missing, match="macro_run/report.json, so run make signoff first"):
        generate(folder, run, nodes_root, doc)
    assert not (doc / "datasheet.md").exists()


def test_command_fails_on_a_missing_run(repo, tmp_path):
    result = subprocess.run([sys.executable, "-m", "muldiv.datasheet", "--run", str(tmp_path / "none"),
                             "--doc", str(tmp_path)], cwd=repo, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "make signoff" in result.stderr


def test_broken_lef_stops_the_datasheet(config, folder, tmp_path, small_macro):
    run, nodes_root, doc = write_run(tmp_path, folder)
    with pytest.raises(lef.LefError, match="pin iout of MACRO muldiv has no rectangle on the outline"):
        generate(folder, run, nodes_root, doc, "macro_pin_inside.lef")
    assert not (doc / "datasheet.md").exists()


def test_command_reads_the_lef_it_is_given(config, folder, tmp_path, capsys, small_macro):
    run, nodes_root, doc = write_run(tmp_path, folder)
    arguments = ["--config", CONFIG, "--run", str(run), "--nodes", str(nodes_root), "--pending",
                 str(folder / "pending"), "--doc", str(doc), "--macro-config", str(folder / "muldiv_macro.toml"),
                 "--macro-run", str(tmp_path / "macro_run")]
    assert datasheet.main(arguments + ["--lef", str(folder / "macro.lef")]) == 0
    assert f"abstract {folder / 'macro.lef'}." in (doc / "datasheet.md").read_text()

    (doc / "datasheet.md").unlink()
    assert datasheet.main(arguments + ["--lef", str(folder / "macro_pin_inside.lef")]) == 1
    assert "pin iout of MACRO muldiv has no rectangle on the outline" in capsys.readouterr().err
    assert not (doc / "datasheet.md").exists()


# Macro from its LEF abstract

def pin_rows(macro):
    return [(pin["name"], pin["direction"], pin["layers"], pin["edges"]) for pin in lef.pin_table(macro)]


def test_macro_size_and_pins(folder):
    macro = lef.read_macro(str(folder / "macro.lef"), "muldiv")
    assert macro.size == (1100.0, 600.0)
    assert pin_rows(macro) == make_cases.MACRO_TABLE


def test_macro_section(folder):
    path = str(folder / "macro.lef")
    lines = datasheet.macro_lines(path)
    assert lines[0].startswith(f"The macro measures 1100 x 600 um (width x height), as read from the SIZE of "
                               f"its LEF abstract {path}.")
    table = lines[lines.index("| Pin | Direction | Layer | Edge |"):]
    assert table[2:] == ["| vss | inout | met4, met3 | top, left |", "| vdd | inout | met4 | top |",
                         "| ibias | input | met4 | top |", "| ix | input | met4 | top |",
                         "| iy | input | met4 | top |", "| iw | input | met2 | bottom |",
                         "| iout | output | met3 | right |"]


def test_origin_moves_the_outline(tmp_path):
    path = tmp_path / "shifted.lef"
    path.write_text(make_cases.macro_lef(origin=(-10.0, 25.0)))
    macro = lef.read_macro(str(path))
    assert macro.outline() == (10.0, -25.0, 1110.0, 575.0)
    assert pin_rows(macro) == make_cases.MACRO_TABLE


def test_pin_inside_the_outline_fails(folder):
    macro = lef.read_macro(str(folder / "macro_pin_inside.lef"))
    with pytest.raises(lef.LefError, match="pin iout of MACRO muldiv has no rectangle on the outline"):
        lef.pin_table(macro)


def test_lef_without_macro_fails(tmp_path):
    path = tmp_path / "library.lef"
    path.write_text('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nPROPERTYDEFINITIONS\n  MACRO placement STRING ;\n'
                    'END PROPERTYDEFINITIONS\nEND LIBRARY\n')
    with pytest.raises(lef.LefError, match="no MACRO"):
        lef.read_macro(str(path))


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "nosize.lef"
    path.write_text(make_cases.macro_lef(size=None))
    with pytest.raises(lef.LefError, match="MACRO muldiv has no SIZE"):
        lef.read_macro(str(path))


def test_cut_off_lef_fails(folder, tmp_path):
    text = (folder / "macro.lef").read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[:text.index("  END iy")])
    with pytest.raises(lef.LefError, match="ends inside PIN iy of MACRO muldiv"):
        lef.read_macro(str(path))


def test_malformed_statements_fail(folder, tmp_path):
    text = (folder / "macro.lef").read_text()
    path = tmp_path / "bad.lef"
    cases = [("SIZE 1100.000 BY 600.000", "SIZE 1100.000 600.000", "not written as W BY H"),
             ("SIZE 1100.000 BY 600.000", "SIZE 0 BY 600.000", "not positive"),
             ("RECT 29.000 591.000 31.000 600.000", "RECT 29.000 591.000 31.000", "RECT has 3 numbers"),
             ("RECT 29.000 591.000 31.000 600.000", "RECT 29.000 591.000 31.000 6OO", "is not 4 numbers"),
             ("  END vdd\n", "  END vss\n", "END of PIN vdd of MACRO muldiv does not name it"),
             ("    DIRECTION OUTPUT ;\n", "", "pin iout of MACRO muldiv has no DIRECTION")]
    for old, new, message in cases:
        assert old in text
        path.write_text(text.replace(old, new, 1))
        with pytest.raises(lef.LefError, match=message):
            lef.pin_table(lef.read_macro(str(path)))


def test_macro_must_be_named_when_there_are_several(folder, tmp_path):
    text = (folder / "macro.lef").read_text()
    path = tmp_path / "two.lef"
    second = text[text.index("MACRO muldiv"):text.index("END LIBRARY")].replace("muldiv", "spare")
    path.write_text(text.replace("END LIBRARY", second + "END LIBRARY"))
    assert lef.read_macro(str(path), "spare").name == "spare"
    with pytest.raises(lef.LefError, match="2 macros"):
        lef.read_macro(str(path))
    with pytest.raises(lef.LefError, match="no MACRO other"):
        lef.read_macro(str(path), "other")


def test_missing_lef_names_make_layout(tmp_path):
    with pytest.raises(datasheet.Missing, match="make layout"):
        datasheet.macro_lines(str(tmp_path / "muldiv.lef"))


# Nodes bench

DIODE = {**{name: 0.0 for name in nodes.MOS_QUANTITIES},
         "cgg": 10.0, "cgd": -1.0, "cdg": -2.0, "cdd": 3.0, "css": 4.0, "cgs": -5.0, "csg": -6.0,
         "cgso": 0.5, "cgdo": 0.25, "cgbo": 0.125, "capbd": 2.0, "capbs": 8.0,
         "gm": 100e-6, "gds": 1e-6, "gmbs": 20e-6, "id": 5e-6}


def test_capacitance_of_a_gate_and_of_a_diode():
    assert nodes.mos_capacitance(DIODE, ["g"]) == pytest.approx(10.0 + 0.5 + 0.25 + 0.125)
    assert nodes.mos_capacitance(DIODE, ["g", "d"]) == pytest.approx(10.0 - 1.0 - 2.0 + 3.0 + 0.5 + 0.125 + 2.0)
    # a source tied to its own bulk shorts that junction, and the drain's still counts
    assert nodes.mos_capacitance(DIODE, ["s", "b"]) == pytest.approx(4.0 + 0.5 + 0.125 + 2.0)


def test_conductance_of_a_series_stack():
    lower = {"gm": 10e-6, "gds": 100e-6, "gmbs": 0.0}
    upper = {"gm": 50e-6, "gds": 1e-6, "gmbs": 5e-6}
    # 10 + 100 * (50 - 10) / (50 + 5 + 1 + 100) uS
    assert nodes.stack_conductance(lower, upper) == pytest.approx(35.641e-6, rel=1e-4)
    # the device in triode must be the lower one
    assert nodes.stack_conductance(upper, lower) == pytest.approx(50e-6 + 1e-6 * (10 - 50) / 111, rel=1e-4)


def test_conductance_of_diodes_followers_and_resistors():
    follower = nodes.Element("xdut.xf", "nfet", (("d", "vdd"), ("g", "x"), ("s", "y"), ("b", "y")))
    assert nodes.driver_conductance(follower, DIODE, "y") == pytest.approx(100e-6)
    body = nodes.Element("xdut.xf", "nfet", (("d", "vdd"), ("g", "x"), ("s", "y"), ("b", "0")))
    assert nodes.driver_conductance(body, DIODE, "y") == pytest.approx(120e-6)
    resistor = nodes.Element("xdut.xr", "poly", (("1", "y"), ("2", "z"), ("b", "vdd")))
    assert nodes.driver_conductance(resistor, {"rhead": 1e3, "rbody": 9e3}, "y") == pytest.approx(1e-4)
    capacitor = nodes.Element("xdut.xc", "mim", (("1", "y"), ("2", "vdd")))
    with pytest.raises(ValueError):
        nodes.driver_conductance(capacitor, {"c": 1e-12}, "y")


def test_supply_branches_of_both_device_types():
    found = [nodes.Element("xdut.xsplit.xfx", "nfet", (("d", "vdd"), ("g", "a"), ("s", "b"), ("b", "b"))),
             nodes.Element("xdut.xout.xpo1", "pfet", (("d", "c"), ("g", "d"), ("s", "vdd"), ("b", "vdd"))),
             nodes.Element("xdut.xbias.xbn1", "nfet", (("d", "e"), ("g", "e"), ("s", "0"), ("b", "0")))]
    values = {"xdut.xsplit.xfx": {"id": 10e-6}, "xdut.xout.xpo1": {"id": 4e-6}, "xdut.xbias.xbn1": {"id": 3e-6}}
    branches = nodes.supply_branches(found, values)
    assert branches["splitter"] == pytest.approx(10e-6)
    assert branches["output mirror"] == pytest.approx(4e-6)
    assert branches["bias"] == 0


def test_elements_walk_the_hierarchy():
    text = """\
.subckt cell vdd vss a
XM1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XC1 a vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw a vss 10f
.ends cell
.subckt muldiv vdd vss ix iy iw ibias iout
Xf vdd vss ix cell
.ends muldiv
"""
    found = nodes.elements(text, "Xdut vdd 0 ix iy iw ibias iout muldiv\n")
    assert [(element.path, element.kind) for element in found] == [
        ("xdut.xf.xm1", "nfet"), ("xdut.xf.xc1", "mim"), ("xdut.xf.cw", "cap")]
    assert found[0].on("ix") == ["d", "g"]
    assert nodes.vectors(found[2]) == {"c": "@c.xdut.xf.cw[capacitance]"}


def test_values_file(tmp_path):
    path = tmp_path / "values.txt"
    good = "nodes_point iy_low\n@m.x[gm] = 1e-05\nsupply_total = 5e-04\nnodes_point idd\n@m.x[gm] = 2e-05\n"
    path.write_text(good)
    printed = nodes.read_values(str(path))
    assert printed["idd"]["@m.x[gm]"] == pytest.approx(2e-5)
    assert nodes.supply_current(printed["iy_low"]) == pytest.approx(5e-4)

    path.write_text(good[:-3])
    with pytest.raises(ValueError, match="cut off"):
        nodes.read_values(str(path))
    path.write_text(good.replace("@m.x[gm] = 2e-05", "ut.x[gm] = 2e-05"))
    with pytest.raises(ValueError, match="not a printed value"):
        nodes.read_values(str(path))
    path.write_text(good.split("nodes_point idd")[0])
    with pytest.raises(ValueError, match="no values at idd"):
        nodes.read_values(str(path))


def test_node_time_constant_needs_its_driver():
    found = [nodes.Element("xdut.xm", "nfet", (("d", "a"), ("g", "a"), ("s", "0"), ("b", "0")))]
    values = {"xdut.xm": DIODE}
    capacitance, conductance = nodes.node_figures("a", ["xdut.xm"], found, values)
    assert capacitance == pytest.approx(nodes.mos_capacitance(DIODE, ["d", "g"]))
    assert conductance == pytest.approx(100e-6)
    with pytest.raises(ValueError, match="no device xdut.xn"):
        nodes.node_figures("a", ["xdut.xn"], found, values)
    with pytest.raises(ValueError, match="no device is connected"):
        nodes.node_figures("b", ["xdut.xm"], found, values)
    assert np.isfinite(capacitance / conductance)
