"""IIP3 from the two-tone transient"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table, window  # noqa: E402

TONE1_HZ = 31.000e9
TONE2_HZ = 31.050e9
WINDOW_S = (10e-9, 30e-9)  # one whole period of the 50 MHz spacing, after the coupling settles
STEP_S = 0.25e-12
LEVELS_DBM = {"low": -50.0, "high": -40.0}  # available power of each tone


def tone_dbm(time, volts, frequency):
    """Power in 50 ohm of one tone, by a single-bin DFT over whole periods."""
    phase = np.exp(-2j * math.pi * frequency * time)
    amplitude = 2 * abs(np.mean(volts * phase))
    return 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)


def iip3_dbm(table, pin_dbm):
    time = table["time"]
    mask = window(time, *WINDOW_S)
    grid = np.arange(WINDOW_S[0], WINDOW_S[1], STEP_S)
    volts = np.interp(grid, time[mask], table["vout"][mask])
    fundamental = min(tone_dbm(grid, volts, TONE1_HZ), tone_dbm(grid, volts, TONE2_HZ))
    product = max(tone_dbm(grid, volts, 2 * TONE1_HZ - TONE2_HZ), tone_dbm(grid, volts, 2 * TONE2_HZ - TONE1_HZ))
    return pin_dbm + (fundamental - product) / 2, fundamental - pin_dbm


def measure(folder):
    result = {}
    for name, pin in LEVELS_DBM.items():
        table = read_table(os.path.join(folder, f"iip3_{name}.txt"))
        iip3, gain = iip3_dbm(table, pin)
        result[f"iip3_{name}_dbm"] = iip3
        result[f"gain_{name}_db"] = gain
    return result


if __name__ == "__main__":
    main(measure)
