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
