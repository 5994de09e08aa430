"""Peaks, recovery times and final levels of Iout at power-up and with inputs out of range."""

import sys

import numpy as np

from muldiv.settle import band_entry, final_level, window_samples
from muldiv.table import column, input_path, read_table, run

BAND = 0.225e-6
WINDOW_FRACTION = 0.05

# An input is out of its range while it is more than 5% away from its level at t = 0
DEPARTURE = 0.05

# vdd is up once it is within 1 mV of its last value
SUPPLY_TOLERANCE = 1e-3

EXCURSIONS = {"iwrange": ["iw_source"], "overrange": ["ix_source", "iy_source"]}
EXCURSION_COUNT = {"iw_source": 2, "ix_source": 1, "iy_source": 1}
TAGS = {"iw_source": "iw", "ix_source": "ix", "iy_source": "iy"}


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time column must be increasing")


def peak(time, values, start, stop):
    _, samples = window_samples(time, values, start, stop)
    return float(np.max(np.abs(samples)))


def time_in_band(time, values, start, stop, target, band=BAND):
    # Time after start at which values enter the band around target for good
    points, samples = window_samples(time, values, start, stop)
    tail = points >= stop - WINDOW_FRACTION * (stop - start)
    if np.any(np.abs(samples[tail] - target) > band):
        raise ValueError(
            f"iout is {samples[-1] * 1e6:.4g} uA at {stop:.4g} s, "
            f"not within {band * 1e6:.3g} uA of {target * 1e6:.4g} uA"
        )
    return band_entry(points, samples, target, band) - start


def excursions(time, source):
    # Edges fall on samples, so that a window of the level before never reaches into the
    # output's response: the last sample in range, the last out of range and the first back
    base = source[0]
    if base == 0:
        raise ValueError("input starts at zero, so it has no range to leave")
    away = np.abs(source - base) > DEPARTURE * abs(base)
    if away[-1]:
        raise ValueError("input is still out of range at the end of the record")

    changes = np.flatnonzero(away[1:] != away[:-1])
    return [
        (float(time[leave]), float(time[back]), float(time[back + 1]), float(np.median(source[leave + 1:back + 1])))
        for leave, back in zip(changes[0::2], changes[1::2])
    ]


def excursion_figures(time, iout, sources):
    # Excursions of every input in time order, each recovering until the next begins
    found = []
    for name, source in sources.items():
        events = excursions(time, source)
        if len(events) != EXCURSION_COUNT[name]:
            raise ValueError(f"found {len(events)} excursions of {name}, expected {EXCURSION_COUNT[name]}")
        found += [(*event, TAGS[name]) for event in events]
    found.sort()

    figures = []
    previous = time[0]
    stops = [start for start, *_ in found[1:]] + [time[-1]]
    for (start, last, back, held, tag), stop in zip(found, stops):
        if start < previous:
            raise ValueError(f"excursions of the inputs overlap at {start:.4g} s")
        before = final_level(time, iout, previous, start)
        name = f"{tag}{int(round(held * 1e6))}"
        figures += [
            (f"{name}_peak_ua", peak(time, iout, start, last) * 1e6),
            (f"{name}_overshoot_ua", peak(time, iout, back, stop) * 1e6),
            (f"{name}_recover_us", time_in_band(time, iout, back, stop, before) * 1e6),
        ]
        previous = back
    return figures


def supply_up(time, supply):
    final = supply[-1]
    if supply[0] > 0.1 * final:
        raise ValueError(f"supply starts at {supply[0]:.3g} V, not from zero")
    up = np.flatnonzero(supply < final - SUPPLY_TOLERANCE)
    if not len(up) or up[-1] + 1 >= len(time):
        raise ValueError("supply does not reach its final value")
    return float(time[up[-1] + 1])


def powerup_figures(time, iout, supply, reference):
    ramp_end = supply_up(time, supply)
    final = final_level(time, iout, ramp_end, time[-1])
    return [
        ("ramp_peak_ua", peak(time, iout, time[0], ramp_end) * 1e6),
        ("settle_us", time_in_band(time, iout, ramp_end, time[-1], final) * 1e6),
        ("offset_ua", (final - reference[-1]) * 1e6),
        ("final_ua", final * 1e6),
    ]


def bias_edges(time, ibias):
    half = ibias.max() / 2
    if half <= 0:
        raise ValueError("ibias never arrives")
    present = ibias > half
    changes = np.flatnonzero(present[1:] != present[:-1])
    if present[0] or len(changes) != 2:
        raise ValueError(f"ibias must arrive once and leave once, found {len(changes)} edges")
    return [float(time[index]) for index in changes]


def nobias_figures(time, iout, supply, ibias, reference):
    ramp_end = supply_up(time, supply)
    arrival, loss = bias_edges(time, ibias)
    if arrival <= ramp_end:
        raise ValueError("ibias arrives before vdd is up")
    return [
        ("iout_ua", peak(time, iout, ramp_end, arrival) * 1e6),
        ("arrival_peak_ua", peak(time, iout, arrival, loss) * 1e6),
        ("recover_us", time_in_band(time, iout, arrival, loss, reference[-1]) * 1e6),
        ("lost_ua", peak(time, iout, loss, time[-1]) * 1e6),
    ]


def measure(bench):
    table = read_table(input_path(f"{bench}.txt"))
    time = column(table, "time")
    check_time(time)
    iout = column(table, "iout")

    if bench == "powerup":
        return powerup_figures(time, iout, column(table, "supply"), column(table, "reference"))
    if bench == "nobias":
        names = ("supply", "ibias_source", "reference")
        return nobias_figures(time, iout, *(column(table, name) for name in names))

    return excursion_figures(time, iout, {name: column(table, name) for name in EXCURSIONS[bench]})


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    benches = ["powerup", "nobias", *EXCURSIONS]
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python3 -m muldiv.recovery {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    return run(lambda: measure(arguments[0]), "muldiv.recovery")


if __name__ == "__main__":
    sys.exit(main())
