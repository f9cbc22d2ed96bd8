"""IIP3 from the two-tone transient"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table, window  # noqa: E402

TONE1_HZ = 31.000e9
TONE2_HZ = 31.050e9
# one whole period of the 50 MHz spacing, after 120 ns in which the junctions and the bias network settle to the
# rectified tones. The thermal pole is near 16 ns, so an earlier window holds a drifting gain that reads as IM3.
WINDOW_S = (120e-9, 140e-9)
STEP_S = 0.25e-12
LEVELS = ("low", "high")


def tone_amplitude(time, volts, frequency):
    """Peak amplitude of one tone, by a single-bin DFT over whole periods."""
    return 2 * abs(np.mean(volts * np.exp(-2j * math.pi * frequency * time)))


def dbm(watts):
    if watts <= 0:
        raise MeasureError("a tone has no power")
    return 10 * math.log10(watts / 1e-3)


def resample(table, name):
    """One signal on an even grid over the window."""
    mask = window(table["time"], *WINDOW_S)
    # count the points, because arange's floating stop can add one and break the whole period
    count = int(round((WINDOW_S[1] - WINDOW_S[0]) / STEP_S))
    grid = WINDOW_S[0] + STEP_S * np.arange(count)
    return grid, np.interp(grid, table["time"][mask], table[name][mask])


def figures(table):
    """Tone powers in 50 ohm: available from the source's open-circuit voltage, delivered at the output."""
    grid, source = resample(table, "vsource")
    _, output = resample(table, "vout")

    def available(frequency):
        return dbm(tone_amplitude(grid, source, frequency) ** 2 / (8 * 50))

    def delivered(frequency):
        return dbm(tone_amplitude(grid, output, frequency) ** 2 / (2 * 50))

    pin = min(available(TONE1_HZ), available(TONE2_HZ))
    fundamental = min(delivered(TONE1_HZ), delivered(TONE2_HZ))
    product = max(delivered(2 * TONE1_HZ - TONE2_HZ), delivered(2 * TONE2_HZ - TONE1_HZ))
    return pin, fundamental - pin, pin + (fundamental - product) / 2


def base_figures(table, pin):
    """IIP3 of stage 1 alone, from the tone and product voltages at Q2's base."""
    grid, base = resample(table, "vbase2")
    tone = min(tone_amplitude(grid, base, frequency) for frequency in (TONE1_HZ, TONE2_HZ))
    product = max(tone_amplitude(grid, base, frequency)
                  for frequency in (2 * TONE1_HZ - TONE2_HZ, 2 * TONE2_HZ - TONE1_HZ))
    if tone <= 0 or product <= 0:
        raise MeasureError("a tone or product at Q2's base is zero")
    return pin + 10 * math.log10(tone / product)


def measure(folder):
    result = {}
    for level in LEVELS:
        table = read_table(os.path.join(folder, f"iip3_{level}.txt"))
        for name in ("vout", "vsource", "vbase2"):
            if name not in table:
                raise MeasureError(f"iip3_{level}.txt has no column {name}")
        pin, gain, iip3 = figures(table)
        result[f"pin_{level}_dbm"] = pin
        result[f"gain_{level}_db"] = gain
        result[f"iip3_{level}_dbm"] = iip3
        result[f"iip3_base2_{level}_dbm"] = base_figures(table, pin)
    return result


if __name__ == "__main__":
    main(measure)
