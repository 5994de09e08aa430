"""Plots of the datasheet. make datasheet generates every doc/*.png below from the last signoff run."""

import io
import os

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from muldiv.grid import DIVISOR_LEVELS, FULL_SCALE, INPUT_LEVELS, check_grid, errors
from muldiv.table import column, read_table

DPI = 100
SIZE_LIMIT = 100_000


def save(figure, path):
    # A 256-colour palette keeps a plot of many lines near a third of its RGBA size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, format="PNG", optimize=True)
    size = os.path.getsize(path)
    if size > SIZE_LIMIT:
        raise ValueError(f"{path} is {size} bytes, over {SIZE_LIMIT}")


# Transfer error

def grid_table(path):
    table = read_table(path)
    ix, iy, iw, iout = (column(table, name) for name in ("ix", "iy", "iw", "iout"))
    check_grid(ix, iy, iw)
    return ix, iy, iw, iout


def transfer_error(runs, path):
    """runs: (label, grid table path), one row of panels each."""
    figure, axes = plt.subplots(len(runs), len(DIVISOR_LEVELS), figsize=(9, 2.6 * len(runs)),
                                sharex=True, sharey=True, squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(INPUT_LEVELS)))
    for row, (label, table) in enumerate(runs):
        ix, iy, iw, iout = grid_table(table)
        error = errors(ix, iy, iw, iout) / FULL_SCALE * 100
        for index, divisor in enumerate(DIVISOR_LEVELS):
            axis = axes[row, index]
            for colour, level in zip(colours, INPUT_LEVELS):
                rows = np.isclose(iw, divisor, atol=1e-9) & np.isclose(iy, level, atol=1e-9)
                order = np.argsort(ix[rows])
                axis.plot(ix[rows][order] * 1e6, error[rows][order], color=colour, marker=".",
                          label=f"{level * 1e6:g}")
            axis.axhline(0, color="0.6", linewidth=0.8)
            axis.set_title(f"{label}, Iw = {divisor * 1e6:g} uA", fontsize=9)
            axis.grid(True, linewidth=0.3)
            if row == len(runs) - 1:
                axis.set_xlabel("Ix (uA)")
        axes[row, 0].set_ylabel("error (% FS)")
    axes[0, -1].legend(title="Iy (uA)", fontsize=7, title_fontsize=7, loc="best", ncol=2)
    figure.tight_layout()
    save(figure, path)


# Step response

def step_table(path):
    table = read_table(path)
    time, iout, iy = (column(table, name) for name in ("time", "iout", "iy"))
    # ngspice writes a breakpoint's time twice, so equal neighbours are kept
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not increase")
    return time, iout, iy


def edges(time, iy):
    middle = (iy.max() + iy.min()) / 2
    above = iy > middle
    found = np.flatnonzero(above[1:] != above[:-1])
    if len(found) != 2:
        raise ValueError(f"the Iy record has {len(found)} edges, expected 2")
    return time[found]


def step_response(runs, path, band=0.01 * FULL_SCALE, before=0.2e-6, after=2.0e-6):
    """runs: (label, step table path); one panel per edge, with the 1% FS band around the final values."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    for label, table in runs:
        time, iout, iy = step_table(table)
        for axis, edge, name in zip(axes, edges(time, iy), ("rising", "falling")):
            window = (time >= edge - before) & (time <= edge + after)
            line, = axis.plot((time[window] - edge) * 1e6, iout[window] * 1e6, label=label)
            final = iout[window][-1]
            for offset in (-band, band):
                axis.axhline((final + offset) * 1e6, color=line.get_color(), linewidth=0.6, linestyle=":")
            axis.set_title(f"{name} edge of Iy", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time from the edge (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Iout (uA)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)


# Supply rejection

def psrr_table(path):
    table = read_table(path)
    frequency, magnitude = column(table, "frequency"), column(table, "iout_mag")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not increase")
    return frequency, magnitude


def supply_rejection(runs, path, limits):
    """runs: (label, AC table path, line style); limits: (frequency, uA/V) marks of the rows."""
    figure, axis = plt.subplots(figsize=(7, 3.6))
    colours = {}
    for label, table, style in runs:
        frequency, magnitude = psrr_table(table)
        corner = label.split(",")[0]
        colour = colours.setdefault(corner, f"C{len(colours)}")
        axis.loglog(frequency, magnitude * 1e6, color=colour, linestyle=style, label=label)
    for frequency, limit in limits:
        axis.plot([frequency], [limit], marker="v", color="k", linestyle="none")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|dIout/dVdd| (uA/V)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save(figure, path)


# Mismatch

def mismatch_histogram(samples, path, low, high):
    values = np.asarray(samples, dtype=float)
    if len(values) < 2:
        raise ValueError(f"{len(values)} mismatch samples, too few for a histogram")
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.hist(values, bins=20, color="C0", edgecolor="white")
    axis.axvline(mean, color="k", label=f"mean {mean:.2f}")
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(bound, color="k", linestyle="--")
    for bound in (low, high):
        axis.axvline(bound, color="C3", linestyle=":")
    axis.plot([], [], color="k", linestyle="--", label=f"mean ± 3 sigma ({sigma:.2f} sigma)")
    axis.plot([], [], color="C3", linestyle=":", label="limits")
    axis.set_xlabel("transfer error at Ix = Iy = 7.5 uA, Iw = 10 uA (% FS)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)
