"""S-parameter figures of the amplifier"""

import os
import sys

import numpy as np
import skrf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, value_at, window  # noqa: E402

BAND_HZ = (26e9, 36e9)
STABILITY_HZ = (1e9, 80e9)
ABOVE_HZ = (80e9, 300e9)
STEP_HZ = 31e9


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"Touchstone file {path} is missing")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"Touchstone file {path} cannot be read: {error}") from None
    if network.nports != 2 or len(network.f) < 2:
        raise MeasureError(f"Touchstone file {path} is not a two-port with data")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"Touchstone file {path} holds a value that is not finite")
    return network


def stability(s):
    """Rollett K and the magnitude of delta at each frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def figures(network):
    frequency = network.f
    band = window(frequency, *BAND_HZ)
    wide = window(frequency, *STABILITY_HZ)
    s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    s11_db = 20 * np.log10(np.abs(network.s[:, 0, 0]))
    s22_db = 20 * np.log10(np.abs(network.s[:, 1, 1]))
    s12_db = 20 * np.log10(np.abs(network.s[:, 0, 1]))
    k, delta = stability(network.s)
    return {
        "s21_min_db": float(s21_db[band].min()),
        "s21_max_db": float(s21_db[band].max()),
        "flatness_db": float(s21_db[band].max() - s21_db[band].min()),
        "s11_max_db": float(s11_db[band].max()),
        "s22_max_db": float(s22_db[band].max()),
        "s12_max_db": float(s12_db[band].max()),
        "k_min": float(k[wide].min()),
        "delta_max": float(delta[wide].max()),
    }


def figures_above(network):
    """Stability above the sweep of the specification, where the cascode's base return can turn the output."""
    above = window(network.f, *ABOVE_HZ)
    k, _ = stability(network.s)
    return {
        "k_min_above_80ghz": float(k[above].min()),
        "s22_max_above_80ghz_db": float(20 * np.log10(np.abs(network.s[above, 1, 1])).max()),
    }


def figures_low(high, low, low_above):
    """The low-gain mode: its step from the high-gain mode at 31 GHz, its match, and its stability up to 300 GHz."""
    band = window(low.f, *BAND_HZ)
    window(low.f, STABILITY_HZ[0], STABILITY_HZ[1])
    window(low_above.f, *ABOVE_HZ)
    high_db = 20 * np.log10(np.abs(high.s[:, 1, 0]))
    low_db = 20 * np.log10(np.abs(low.s[:, 1, 0]))
    k, delta = stability(low.s)
    k_above, delta_above = stability(low_above.s)
    return {
        "gain_step_db": value_at(high.f, high_db, STEP_HZ) - value_at(low.f, low_db, STEP_HZ),
        "s21_low_31ghz_db": value_at(low.f, low_db, STEP_HZ),
        "s21_low_min_db": float(low_db[band].min()),
        "s11_low_max_db": float(20 * np.log10(np.abs(low.s[band, 0, 0])).max()),
        "s22_low_max_db": float(20 * np.log10(np.abs(low.s[band, 1, 1])).max()),
        "k_low_min": float(min(k.min(), k_above.min())),
        "delta_low_max": float(max(delta.max(), delta_above.max())),
    }


def measure(folder):
    high = load(os.path.join(folder, "sparam.s2p"))
    low = load(os.path.join(folder, "sparam_low.s2p"))
    return {**figures(high),
            **figures_above(load(os.path.join(folder, "sparam_above.s2p"))),
            **figures_low(high, low, load(os.path.join(folder, "sparam_low_above.s2p")))}


if __name__ == "__main__":
    main(measure)
