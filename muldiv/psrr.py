"""Supply rejection of Iout at Ix = Iy = Iw = 10 uA, at DC and at 1 and 10 MHz."""

import sys

import numpy as np

from muldiv.table import column, input_path, read_table, run

SWEEP_SPAN = 0.1

# An AC sweep that is meant to end at 10 MHz can stop a few ulps short of
# it, so end points are matched with this relative tolerance.
FREQUENCY_TOLERANCE = 1e-6


def dc_ua_per_v(vdd, iout):
    if len(vdd) < 3:
        raise ValueError(f"supply sweep has {len(vdd)} points, expected at least 3")
    if np.ptp(vdd) < SWEEP_SPAN * (1 - 1e-3):
        raise ValueError(f"supply sweep spans {np.ptp(vdd) * 1e3:.4g} mV, expected 100 mV")
    slope = np.polyfit(vdd, iout, 1)[0]
    return abs(float(slope)) * 1e6


def ac_ua_per_v(frequency, magnitude, at):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency column must be positive and increasing")

    low, high = frequency[0], frequency[-1]
    if at < low * (1 - FREQUENCY_TOLERANCE) or at > high * (1 + FREQUENCY_TOLERANCE):
        raise ValueError(f"{at:.4g} Hz is outside the sweep {low:.4g} to {high:.4g} Hz")
    at = min(max(at, low), high)

    upper = int(np.searchsorted(frequency, at))
    lower = max(upper - 1, 0)
    if magnitude[lower] <= 0 or magnitude[upper] <= 0:
        raise ValueError(f"magnitude is not positive next to {at:.4g} Hz")
    if frequency[upper] == at:
        return float(magnitude[upper]) * 1e6

    fraction = np.log(at / frequency[lower]) / np.log(frequency[upper] / frequency[lower])
    logarithm = np.log(magnitude[lower]) + fraction * np.log(magnitude[upper] / magnitude[lower])
    return float(np.exp(logarithm)) * 1e6


def measure():
    dc = read_table(input_path("psrr_dc.txt"))
    ac = read_table(input_path("psrr_ac.txt"))
    frequency, magnitude = column(ac, "frequency"), column(ac, "iout_mag")
    return [
        ("dc_ua_per_v", dc_ua_per_v(column(dc, "vdd"), column(dc, "iout"))),
        ("ac1m_ua_per_v", ac_ua_per_v(frequency, magnitude, 1e6)),
        ("ac10m_ua_per_v", ac_ua_per_v(frequency, magnitude, 10e6)),
    ]


def main():
    return run(measure, "muldiv.psrr")


if __name__ == "__main__":
    sys.exit(main())
