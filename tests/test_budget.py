import pytest

from muldiv.budget import (GROUPS, device_sigma_pct, devices, group_of, group_shares, mc_sigma, read_groups,
                           read_results, report_lines)

CELLS = """\
.subckt pair vdd vss a b
XMA a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.2 l=8.2 ad=1 as=1 pd=1 ps=1
XP0 b b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=1 as=1 pd=1 ps=1
Cw a vss 10f
.ends pair
.subckt muldiv vdd vss ix iy iw ibias iout
Xf vdd vss ix iy pair
Xg vdd vss iw iout pair
.ends muldiv
"""
BENCH = "Xdut vdd 0 ix iy iw ibias iout muldiv\n"


def test_devices_walk_the_hierarchy():
    found = devices(CELLS, BENCH)
    assert found == [
        ("xdut.xf.xma", "nfet", 8.2, 8.2), ("xdut.xg.xma", "nfet", 8.2, 8.2),
        ("xdut.xf.xp0", "pfet", 12.0, 12.0), ("xdut.xg.xp0", "pfet", 12.0, 12.0),
    ]


def test_multiplier_is_refused():
    with pytest.raises(ValueError, match="multiplier"):
        devices(CELLS.replace("l=8.2 ad", "l=8.2 m=2 ad"), BENCH)


def test_sigma_of_one_millivolt_devices():
    # Avt / sqrt(W L) is 1 mV for both, and 22.5 uA/V times 1 mV is 0.1% FS
    found = [("xdut.a", "nfet", 8.2, 8.2), ("xdut.b", "pfet", 12.0, 12.0)]
    sigma = device_sigma_pct(found, [22.5e-6, -45e-6])
    assert sigma == pytest.approx([0.1, 0.2])

    swapped = [("xdut.a", "pfet", 8.2, 8.2), ("xdut.b", "nfet", 12.0, 12.0)]
    assert device_sigma_pct(swapped, [22.5e-6, -45e-6]) == pytest.approx([0.1 * 12 / 8.2, 0.2 * 8.2 / 12])


def test_groups_add_as_root_sum_square():
    found = [("xdut.xcore.xsub.xnf0a", "nfet", 1, 1), ("xdut.xcore.xsub.xnf1a", "nfet", 1, 1),
             ("xdut.xcore.xf.xp0", "pfet", 1, 1), ("xdut.xsplit.xnx0", "nfet", 1, 1)]
    shares, total = group_shares(found, [0.3, 0.4, 1.2, 0.0])
    assert shares["flip"] == pytest.approx(0.5)
    assert shares["sense_diode"] == pytest.approx(1.2)
    assert shares["other"] == 0
    assert total == pytest.approx(1.3)


def test_first_matching_group_wins():
    assert group_of("xdut.xcore.xf.xpa") == "sense_a"
    assert group_of("xdut.xcore.xf.xp0") == "sense_diode"
    assert group_of("xdut.xcore.xf.xp3") == "sense_out"
    assert group_of("xdut.xcore.xpxg") == "splitter"
    assert group_of("xdut.xsplit.xpy0") == "splitter"
    assert group_of("xdut.xbias.xpr") == "other"


def log_text(base, values):
    lines = ["Circuit: budget", f"budget_base = {base:.12e}"]
    lines += [f"budget_{index} = {value:.12e}" for index, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_results_give_sensitivity_per_millivolt(tmp_path):
    path = tmp_path / "budget.log"
    path.write_text(log_text(5.6e-6, [5.6e-6 + 2e-9, 5.6e-6 - 4e-9]))
    assert read_results(path, 2) == pytest.approx([2e-6, -4e-6])


def test_truncated_or_repeated_results_fail(tmp_path):
    path = tmp_path / "budget.log"
    text = log_text(5.6e-6, [5.6e-6, 5.6e-6, 5.6e-6])
    path.write_text(text[: text.rindex("budget_2")])
    with pytest.raises(ValueError, match="missing"):
        read_results(path, 3)

    path.write_text(text + "budget_1 = 1e-6\n")
    with pytest.raises(ValueError, match="twice"):
        read_results(path, 3)

    path.write_text(text.replace("budget_base", "budget_start"))
    with pytest.raises(ValueError, match="base"):
        read_results(path, 3)


def test_mc_sigma_from_the_row_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'mismatch,"tt, 3sigma of 100 samples",-21.0,%FS,schematic\n'
                    'mismatch,"tt, 3sigma of 100 samples",15.0,%FS,schematic\n')
    assert mc_sigma(path) == (pytest.approx(6.0), 100)

    path.write_text('row,where,value,unit,netlist\nmismatch,"tt, 3sigma of 100 samples",-21.0,%FS,schematic\n')
    with pytest.raises(ValueError):
        mc_sigma(path)


def test_report_marks_lines_over_target(tmp_path):
    groups = {f"sigma_{key}_pct": target / 2 for key, _, target, _ in GROUPS}
    groups["sigma_flip_pct"] = 0.8
    groups["sigma_rss_pct"] = 1.0
    path = tmp_path / "groups.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in groups.items()))
    lines = report_lines(read_groups(path), 1.1, 100)
    over = [line for line in lines if line.endswith("over")]
    assert len(over) == 1 and over[0].startswith("subtractor f + z NMOS flip")
    assert lines[-1].split()[-1] == "1.10"

    path.write_text("sigma_flip_pct 0.8\n")
    with pytest.raises(ValueError):
        read_groups(path)


# Systematic lines

import numpy as np

from muldiv import model, systematic
from muldiv.grid import DIVISOR_LEVELS, FULL_SCALE, INPUT_LEVELS

# a fitted set that is ideal except for the design values that the lines keep
IDEAL = dict(
    rxf=1.0, rxg=1.0, ryf=1.0, ryh=1.0, sx=0.0, sy=0.0,
    beta10=1.0, beta15=1.0, beta20=1.0, slope10=0.5, slope15=0.5, slope20=0.5,
    c2_10=0.0625, c2_15=0.0625, c2_20=0.0625, c4_10=0.0, c4_15=0.0, c4_20=0.0,
    ksense=4.0, ipedestal=2e-6, **{"lambda": 0.0}, vnf=2.1, vn=1.95,
    rflip=1.0, rgh=1.0, im=2e-6, rout=2.0, rslope=0.0, rcurve=0.0, isink=4e-6, gout=0.0, tau=1e-7,
)
PIN_VOLTS = 1.0


def fitted(**changes):
    values = dict(IDEAL, **changes)
    values.update({name: values.get(name, 0.0) for name in systematic.OFFSETS})
    return values


def grid_points(iout=None):
    rows = [(ix, iy, iw, load) for load in systematic.LOADS for iw in DIVISOR_LEVELS
            for iy in INPUT_LEVELS for ix in INPUT_LEVELS]
    ix, iy, iw, load = np.array(rows).T
    return np.vstack([ix, iy, iw, load, ix * iy / iw if iout is None else iout(ix, iy, iw)])


def flat_pins(volts=PIN_VOLTS):
    pins = {}
    for node, _, start, stop in systematic.PINS:
        levels = np.arange(start, stop + systematic.PIN_STEP / 2, systematic.PIN_STEP)
        pins[node] = (levels, levels * 0 + volts)
    return pins


def line(name, parameters, pins=None):
    for _, _, _, lines in systematic.GROUPS:
        for key, _, names, reference in lines:
            if key == name:
                errors = systematic.line_errors(parameters, names, grid_points(), pins, reference)
                return systematic.worst_pct(errors)
    raise KeyError(name)


def test_ideal_set_gives_the_product():
    errors = systematic.line_errors(fitted(), sorted(systematic.DEVIATIONS - {"source"}), grid_points())
    assert np.max(np.abs(errors)) < 1e-15


def test_model_equations_take_arrays():
    known = fitted(rxf=0.99, rxg=1.01, ryf=0.98, ryh=1.02, sx=300.0, sy=-200.0, beta15=0.98, slope20=0.51,
                   c2_10=0.06, c4_20=3e-4, ksense=4.01, **{"lambda": 0.01}, rflip=1.002, rgh=0.999,
                   rout=2.01, isink=4.03e-6, gout=1e-7)
    for ix, iy, iw, vout in ((7.5e-6, 7.5e-6, 10e-6, 0.5), (15e-6, 1e-6, 12e-6, 1.2), (0.0, 15e-6, 20e-6, 0.9)):
        expected = model.model_output(known, ix, iy, iw, vout)
        assert model.model_output(known, np.array([ix]), np.array([iy]), np.array([iw]), vout)[0] == \
            pytest.approx(expected, abs=1e-15)


def test_mirror_lines_by_hand():
    # 1% of k or of the 1:2 mirror is 1% of Ix Iy / Iw, whose largest value is full scale
    assert line("k", fitted(ksense=4.04)) == pytest.approx(1.0, rel=1e-9)
    assert line("one_two", fitted(rout=2.02, isink=2.02 * 2e-6)) == pytest.approx(1.0, rel=1e-9)
    assert line("removal", fitted(rout=2.02, isink=2.02 * 2e-6)) == pytest.approx(0, abs=1e-9)

    # 0.1 uA left by the sink, everywhere
    assert line("removal", fitted(isink=3.9e-6)) == pytest.approx(0.1e-6 / FULL_SCALE * 100, rel=1e-6)
    assert line("one_two", fitted(isink=3.9e-6)) == pytest.approx(0, abs=1e-9)

    # a ratio that bends by 1% per 10 uA in n, with the sink matched to it at Im
    bent = fitted(rslope=0.02, isink=(2 + 0.02 * 0.2) * 2e-6)
    assert line("removal", bent) == pytest.approx(0, abs=1e-9)
    assert line("one_two", bent) > 0.5


def test_flip_line_by_hand():
    # f + z is largest at Ix = Iy = 1 uA, Iw = 20 uA: 4 (19.0125 + 20 + 2 Ip) uA, doubled at the output
    f_and_z = 4 * (20 - 1 + 4 / 320 + 20 + 4) * 1e-6
    assert line("flip", fitted(rflip=1.001)) == pytest.approx(2 * 0.001 * f_and_z / FULL_SCALE * 100, rel=1e-6)


def test_square_law_lines_by_hand():
    low = {f"c2_{tag}": 0.0625 * 0.99 for tag in systematic.TAGS}
    assert line("law", fitted(**low)) == pytest.approx(1.0, rel=1e-9)
    assert line("scale", fitted(**low)) == pytest.approx(0, abs=1e-9)

    # I0 = 0.98 Iw with an ideal law, so the gain is 1/0.98
    scaled = {f"beta{tag}": 0.98 for tag in systematic.TAGS}
    scaled.update({f"c2_{tag}": 1 / (16 * 0.98) for tag in systematic.TAGS})
    assert line("law", fitted(**scaled)) == pytest.approx(0, abs=1e-9)
    assert line("scale", fitted(**scaled)) == pytest.approx((1 / 0.98 - 1) * 100, rel=1e-9)


def test_leakage_line_by_hand():
    # L in every copy adds (L (x + y) + L^2) / Iw, largest at 15 uA, 15 uA, 10 uA
    leak = 20e-9
    parameters = fitted(**{name: leak for name in systematic.OFFSETS})
    expected = (leak * 30e-6 + leak ** 2) / 10e-6
    assert line("leakage", parameters) == pytest.approx(expected / FULL_SCALE * 100, rel=1e-9)


def test_source_line_by_hand():
    ix, iy, iw = grid_points()[:3]
    lost = PIN_VOLTS / systematic.SOURCE_OHMS
    expected = np.max(np.abs((ix - lost) * (iy - lost) / (iw - lost) - ix * iy / iw)) / FULL_SCALE * 100
    assert line("source", fitted(), flat_pins()) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError, match="pin voltages"):
        line("source", fitted())


def test_gout_line_by_hand():
    # the pin sits at vload + 1 kohm Iout, gout is referred to 0.5 V and to 10 uA in n,
    # and n carries (Iout + 2 Im) / 2 = 13.25 uA at full scale
    conductance = 1e-7 * (13.25e-6 / 10e-6) ** 2
    expected = conductance * (1.2 - 0.5 + 1e3 * FULL_SCALE) / (1 + conductance * 1e3)
    assert line("gout", fitted(gout=1e-7)) == pytest.approx(expected / FULL_SCALE * 100, rel=1e-9)


def test_corner_lines_add_and_leave_a_gap():
    parameters = fitted(rout=2.02, isink=2.02 * 2e-6)
    points = grid_points(lambda ix, iy, iw: 1.01 * ix * iy / iw + 0.05e-6)
    figures = systematic.corner_lines(parameters, flat_pins(0.0), points, 1.222)
    assert figures["mirror_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert figures["sum"] == pytest.approx(1.0, rel=1e-9)
    assert figures["gap"] == pytest.approx(0.222, rel=1e-9)
    assert figures["unexplained"] == pytest.approx(0.05e-6 / FULL_SCALE * 100, rel=1e-6)
    lines = systematic.report_lines("ff_hot", figures, [])
    assert [line for line in lines if line.endswith("over")] == [lines[8]]
    assert lines[8].startswith("systematic mirror ratio")


# Inputs of the report, each missing or cut in turn

def write_parameters(path, parameters, leave_out=()):
    path.write_text("".join(f"{name} {parameters[name]:.10g}\n" for name in model.PARAMETERS
                            if name not in leave_out))


def table_text(names, rows):
    header = "".join(f" {name:<17}" for name in names) + "\n"
    return header + "".join("".join(f" {value: .10e}" for value in row) + " \n" for row in rows)


def splitter_text(offset=0.0):
    rows = []
    for number in (1, 2):
        for drive in np.arange(0, 15.01e-6, 0.5e-6):
            own, other = drive + offset, 7.5e-6
            x, y = (own, other) if number == 1 else (other, own)
            rows.append((drive, number, x, x, y, y))
    return table_text(["i-sweep", "line", "xf", "xg", "yf", "yh"], rows)


def pins_text(volts=PIN_VOLTS):
    rows = [(current, number, volts) for number, (node, _, _, _) in enumerate(systematic.PINS, start=1)
            for current in flat_pins()[node][0]]
    return table_text(["i-sweep", "pin", "vpin"], rows)


def write_runs(root, corner="tt", gain=1.01, grid_pct=None, parameters=None):
    blocks = root / "model" / "spec" / "model" / corner
    blocks.mkdir(parents=True)
    write_parameters(blocks / "model_parameters.txt", parameters or fitted(rout=2.02, isink=2.02 * 2e-6))
    (blocks / "splitter.txt").write_text(splitter_text())
    pins = root / "blocks" / "spec" / "budget" / corner
    pins.mkdir(parents=True)
    (pins / "pins.txt").write_text(pins_text())
    well_table(pins / systematic.WELL_TABLE, lambda u: 0.0)
    values = ["row,where,value,unit,netlist"]
    for load in systematic.LOADS:
        folder = root / "grid" / "spec" / "grid" / f"{corner}_vload_{load:g}"
        folder.mkdir(parents=True)
        points = grid_points(lambda ix, iy, iw: gain * ix * iy / iw)
        (folder / "grid.txt").write_text(table_text(["i-sweep", "ix", "iy", "iw", "iout"],
                                                    np.vstack([points[0], points[:3], points[4]]).T[:192]))
        figure = (gain - 1) * 100 if grid_pct is None else grid_pct
        values += [f"transfer,{corner} vload={load:g},{figure:.4g},%FS,schematic",
                   f"transfer_stretch,{corner} vload={load:g},{figure:.4g},%FS,schematic"]
    (root / "grid" / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    return [str(root / name) for name in ("model", "blocks", "grid")]


def test_report_prints_every_line(tmp_path, capsys):
    folders = write_runs(tmp_path)
    assert systematic.main(["report", *folders, "tt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    lines = {line[:44].strip(): line[44:].split() for line in printed}
    assert lines["1:2, rout against 2"] == ["1.00"]
    assert lines["systematic mirror ratio"] == ["0.50", "1.00", "over"]
    assert lines["grid error, worst of both loads"] == ["3.00", "1.000"]
    assert lines["gap, grid error less the sum"][0] == "0.90"
    assert float(lines["grid less the added lines"][0]) == pytest.approx(0, abs=0.005)


def test_report_fails_without_a_value(tmp_path, capsys):
    folders = write_runs(tmp_path)
    write_parameters(tmp_path / "model" / "spec" / "model" / "tt" / "model_parameters.txt", fitted(),
                     leave_out=("gout",))
    assert systematic.main(["report", *folders, "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "gout" in captured.err


def test_report_fails_on_a_missing_corner(tmp_path, capsys):
    folders = write_runs(tmp_path)
    assert systematic.main(["report", *folders, "tt", "ff_hot"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ff_hot" in captured.err


def test_report_fails_on_truncated_tables(tmp_path):
    folders = write_runs(tmp_path)
    grid = tmp_path / "grid" / "spec" / "grid" / "tt_vload_1.2" / "grid.txt"
    text = grid.read_text()
    grid.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="cut off"):
        systematic.report(*folders, ["tt"])
    grid.write_text(text[: text.index("\n", len(text) // 2) + 1])
    with pytest.raises(ValueError, match="rows, expected 192"):
        systematic.report(*folders, ["tt"])

    pins = tmp_path / "blocks" / "spec" / "budget" / "tt" / "pins.txt"
    pins.write_text(pins_text()[: pins_text().index("\n", 400) + 1])
    with pytest.raises(ValueError, match="sweep has"):
        systematic.read_pins(pins)

    splitter = tmp_path / "model" / "spec" / "model" / "tt" / "splitter.txt"
    splitter.write_text("\n".join(splitter_text().splitlines()[2:]) + "\n")
    with pytest.raises(ValueError):
        systematic.copy_offsets(splitter)


def test_report_refuses_a_figure_that_its_tables_do_not_give(tmp_path):
    folders = write_runs(tmp_path, grid_pct=0.8)
    with pytest.raises(ValueError, match="worst point"):
        systematic.report(*folders, ["tt"])


def test_offsets_read_at_zero_input(tmp_path):
    path = tmp_path / "splitter.txt"
    path.write_text(splitter_text(offset=28e-9))
    assert systematic.copy_offsets(path) == pytest.approx({name: 28e-9 for name in systematic.OFFSETS})


# p-well junctions

def well_table(path, change, drop=0):
    rows = []
    for leak in (0.0, 20e-9):
        for level in model.IW_LEVELS:
            for u in np.linspace(0, 3 * level, model.SQUARER_STEPS + 1):
                rows.append((leak, u, level, 40e-6 + (change(u) if leak else 0.0)))
    rows = rows[:len(rows) - drop]
    lines = [" leak u iw out"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_well_line_cancels_a_linear_change(tmp_path):
    changes = systematic.well_changes(well_table(tmp_path / "well.txt", lambda u: 1e-9 + 0.01 * u))
    errors = systematic.well_errors(fitted(), changes, grid_points())
    assert np.max(np.abs(errors)) < 1e-18


def test_well_line_of_a_square_change(tmp_path):
    # a u^2 change of each cell gives 2 a x y at n, doubled by the output mirror
    changes = systematic.well_changes(well_table(tmp_path / "well.txt", lambda u: 1e3 * u ** 2))
    points = grid_points()
    errors = systematic.well_errors(fitted(), changes, points)
    expected = 2.0 * 2 * 1e3 * points[0] * points[1]
    # the runs sample u in steps of Iw/20, and the grid's inputs fall between them
    assert np.max(np.abs(errors - expected)) < 1e-3 * np.max(expected)


def test_well_line_needs_whole_runs(tmp_path):
    with pytest.raises(ValueError, match="incomplete"):
        systematic.well_changes(well_table(tmp_path / "well.txt", lambda u: 0.0, drop=3))
