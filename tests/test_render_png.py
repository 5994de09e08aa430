import importlib.util

import pytest


@pytest.fixture
def render_png(repo):
    # The module imports klayout only where it draws, so its placement runs here without it
    spec = importlib.util.spec_from_file_location("render_png", repo / "layout" / "render_png.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def assert_apart(centres, widths, low, high):
    placed = sorted(zip(centres, widths))
    for (left, left_width), (right, right_width) in zip(placed, placed[1:]):
        assert right - left >= (left_width + right_width) / 2 - 1e-9
    assert placed[0][0] - placed[0][1] / 2 >= low - 1e-9
    assert placed[-1][0] + placed[-1][1] / 2 <= high + 1e-9


def test_lone_names_stay_over_their_pins(render_png):
    # vss, vdd, ibias and iw of the macro, far apart at this width
    wanted = [24.0, 472.08, 1468.9]
    assert render_png.spread(wanted, [40.0, 60.0, 30.0], 0.0, 1530.0) == pytest.approx(wanted)


def test_close_pins_are_spread_about_their_mean(render_png):
    # ix and iy are 2.2 um apart
    centres = render_png.spread([935.5, 933.3], [30.0, 30.0], 0.0, 1530.0)
    assert centres == pytest.approx([949.4, 919.4], abs=1e-9)
    assert_apart(centres, [30.0, 30.0], 0.0, 1530.0)


def test_any_number_of_names_fit_in_order(render_png):
    wanted = [500.0 + 0.1 * index for index in range(25)] + [0.0, 1.0, 1000.0]
    widths = [20.0 + index % 3 for index in range(len(wanted))]
    centres = render_png.spread(wanted, widths, 0.0, 1000.0)
    assert_apart(centres, widths, 0.0, 1000.0)
    first = sorted(range(25), key=lambda index: centres[index])
    assert first == list(range(25))


def test_names_that_do_not_fit_fail(render_png):
    with pytest.raises(ValueError, match="do not fit"):
        render_png.spread([10.0, 20.0, 30.0], [40.0, 40.0, 40.0], 0.0, 100.0)


def test_labels_go_to_the_nearest_edge(render_png):
    box = (0.0, 0.0, 1528.9, 595.805)
    assert render_png.nearest_edge((933.3, 595.305), box) == "top"
    assert render_png.nearest_edge((600.0, 2.0), box) == "bottom"
    assert render_png.nearest_edge((1.0, 300.0), box) == "left"
    assert render_png.nearest_edge((1520.0, 300.0), box) == "right"
