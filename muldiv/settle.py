"""Settling time of Iout to 1% FS after an Iy step 1 to 15 uA and back."""

import sys

import numpy as np

from muldiv.table import column, input_path, read_table, run

BAND = 0.225e-6
WINDOW_FRACTION = 0.05
EDGE_COUNT = 2


def crossings(time, values, level):
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (level - before) / (after - before)


def edge_times(time, iy):
    edges = crossings(time, iy, (iy.min() + iy.max()) / 2)
    if len(edges) != EDGE_COUNT:
        raise ValueError(f"found {len(edges)} edges of iy, expected {EDGE_COUNT}")
    return edges


def edge_start(time, iy, edge):
    # The hold before an edge ends where iy leaves its level, not at the 50%
    # point, so that half a ramp never lands in the final-value window.
    low, high = iy.min(), iy.max()
    margin = 0.01 * (high - low)
    starts = np.concatenate((crossings(time, iy, low + margin), crossings(time, iy, high - margin)))
    starts = starts[starts < edge]
    if not len(starts):
        raise ValueError(f"edge at {edge:.4g} s has no start in the record")
    return float(starts.max())


def window_samples(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def final_level(time, values, start, stop, band=BAND):
    # Mean over the last 5% of the span, which must lie within the band
    if stop <= start:
        raise ValueError(f"no record left after {start:.4g} s")
    window = stop - WINDOW_FRACTION * (stop - start)
    points, samples = window_samples(time, values, window, stop)
    mean = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - window)
    if np.any(np.abs(samples - mean) > band):
        raise ValueError(f"iout has not settled by {stop:.4g} s")
    return float(mean)


def band_entry(points, values, target, band=BAND):
    # Time at which values enter the band around target for good
    error = values - target
    outside = np.flatnonzero(np.abs(error) > band)
    if not len(outside):
        return float(points[0])
    last = outside[-1]
    limit = np.sign(error[last]) * band
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    return float(points[last] + fraction * (points[last + 1] - points[last]))


def settling_time(time, iout, edge, stop, band=BAND):
    final = final_level(time, iout, edge, stop, band)
    points, values = window_samples(time, iout, edge, stop)
    return band_entry(points, values, final, band) - edge


def settle_us(time, iout, iy, band=BAND):
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time column must be increasing")

    edges = edge_times(time, iy)
    stops = [edge_start(time, iy, edge) for edge in edges[1:]] + [time[-1]]
    times = [settling_time(time, iout, edge, stop, band) for edge, stop in zip(edges, stops)]
    return max(times) * 1e6


def measure():
    table = read_table(input_path("step.txt"))
    time, iout, iy = (column(table, name) for name in ("time", "iout", "iy"))
    return [("settle_us", settle_us(time, iout, iy))]


def main():
    return run(measure, "muldiv.settle")


if __name__ == "__main__":
    sys.exit(main())
