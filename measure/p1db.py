"""Input 1 dB compression from the one-tone sweep"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table  # noqa: E402

SOURCE_OHMS = 50
LOAD_OHMS = 50
COLUMNS = ("gain_low", "pin_dbm", "source_v", "out_v", "out_before_v")
MODES = {0: "", 1: "_low"}
SMALL_SIGNAL_POINTS = 3
# spread allowed over the small-signal points, and between the last two windows of one point
FLAT_DB = 0.05
SETTLED_DB = 0.02
# The deck's source amplitude is exact, while the DFT of the interpolated waveform reads about 0.01 dB low.
SOURCE_DB = 0.05
COMPRESSION_DB = 1.0


def sweep(table, mode):
    """Input power, transducer gain and drift of one mode's points, lowest power first."""
    rows = table["gain_low"] == mode
    if rows.sum() < SMALL_SIGNAL_POINTS + 1:
        raise MeasureError(f"gain_low = {mode} has {rows.sum()} points, too few for a small-signal gain and a crossing")
    pin = table["pin_dbm"][rows]
    source = table["source_v"][rows]
    out = table["out_v"][rows]
    before = table["out_before_v"][rows]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError(f"gain_low = {mode}: the input powers do not rise")
    if np.any(source <= 0) or np.any(out <= 0) or np.any(before <= 0):
        raise MeasureError(f"gain_low = {mode}: a tone amplitude is not positive")

    # check the measured source against its setting
    nominal = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin / 10))
    offset = 20 * np.log10(source / nominal)
    worst = int(np.argmax(np.abs(offset)))
    if abs(offset[worst]) > SOURCE_DB:
        raise MeasureError(f"gain_low = {mode}: the source reads {offset[worst]:+.3f} dB off its setting at "
                           f"{pin[worst]:g} dBm")

    gain = 20 * np.log10(out / source) + 10 * np.log10(4 * SOURCE_OHMS / LOAD_OHMS)
    drift = 20 * np.log10(out / before)
    return pin, gain, drift


def compression_point(pin, gain, drift, mode):
    """Small-signal gain, the most gain above it before the crossing, and the input power 1 dB under it."""
    small = gain[:SMALL_SIGNAL_POINTS]
    spread = small.max() - small.min()
    if spread > FLAT_DB:
        raise MeasureError(f"gain_low = {mode}: the gain moves by {spread:.3f} dB from {pin[0]:g} to "
                           f"{pin[SMALL_SIGNAL_POINTS - 1]:g} dBm, so no flat small-signal gain")
    reference = gain[0]
    compression = reference - gain

    crossed = np.nonzero(compression >= COMPRESSION_DB)[0]
    if crossed.size == 0:
        raise MeasureError(f"gain_low = {mode}: the gain falls by at most {compression.max():.3f} dB up to "
                           f"{pin[-1]:g} dBm, never by {COMPRESSION_DB:g} dB")
    upper = int(crossed[0])
    lower = upper - 1

    # every point up to the crossing must have settled
    unsettled = np.nonzero(np.abs(drift[:upper + 1]) > SETTLED_DB)[0]
    if unsettled.size:
        point = int(unsettled[0])
        raise MeasureError(f"gain_low = {mode}: the output still moves by {drift[point]:+.3f} dB between the "
                           f"last two windows at {pin[point]:g} dBm")

    # interpolate the voltage gain ratio against input watts, where a cubic is a straight line
    power = 10 ** (pin[[lower, upper]] / 10)
    ratio = 10 ** (-compression[[lower, upper]] / 20)
    target = 10 ** (-COMPRESSION_DB / 20)
    crossing = power[0] + (ratio[0] - target) * (power[1] - power[0]) / (ratio[0] - ratio[1])
    expansion = max(0.0, float(np.max(gain[:upper])) - reference)
    return reference, expansion, 10 * math.log10(crossing)


def measure(folder):
    table = read_table(os.path.join(folder, "p1db.txt"))
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"p1db.txt has no column {name}")
    unknown = set(np.unique(table["gain_low"])) - set(MODES)
    if unknown:
        raise MeasureError(f"p1db.txt holds gain_low values {sorted(unknown)}, expected 0 and 1")

    result = {}
    for mode, suffix in MODES.items():
        pin, gain, drift = sweep(table, mode)
        reference, expansion, p1db = compression_point(pin, gain, drift, mode)
        result[f"p1db{suffix}_dbm"] = p1db
        result[f"small_signal_gain{suffix}_db"] = reference
        result[f"expansion{suffix}_db"] = expansion
    return result


if __name__ == "__main__":
    main(measure)
