"""Output settling after gain_low toggles"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table  # noqa: E402

TONE_HZ = 31e9
ENVELOPE_PERIODS = 10
FINAL_S = 20e-9
OBSERVED_S = 100e-9
BOUND_DB = 1.0
LEAST_STEP_DB = 3.0
FINAL_DRIFT_DB = 0.2


def envelope(time, signal):
    """Tone amplitude over a sliding window of whole periods, stamped at each window's end."""
    step = np.diff(time)
    if step.size < 2 or np.any(step <= 0):
        raise MeasureError("toggle data has no rising time scale")
    spacing = float(np.median(step))
    # the run's stop time ends the last interval early
    if abs(step[-1] - spacing) > 1e-3 * spacing:
        time, signal, step = time[:-1], signal[:-1], step[:-1]
    if np.max(np.abs(step - spacing)) > 1e-3 * spacing:
        raise MeasureError("toggle data is not on a uniform time grid")
    count = int(round(ENVELOPE_PERIODS / (TONE_HZ * spacing)))
    if count < 8 or abs(count * spacing * TONE_HZ - ENVELOPE_PERIODS) > 0.01 * ENVELOPE_PERIODS:
        raise MeasureError("the time grid does not hold whole periods of the tone")
    phase = 2 * np.pi * TONE_HZ * time
    in_phase = np.concatenate(([0.0], np.cumsum(signal * np.cos(phase))))
    quadrature = np.concatenate(([0.0], np.cumsum(signal * np.sin(phase))))
    in_phase = (in_phase[count:] - in_phase[:-count]) / count
    quadrature = (quadrature[count:] - quadrature[:-count]) / count
    amplitude = 2 * np.hypot(in_phase, quadrature)
    if np.any(amplitude <= 0):
        raise MeasureError("the output holds no tone")
    return time[count - 1:], 20 * np.log10(amplitude)


def toggles(time, drive):
    """Times at which the gain_low drive crosses half its swing, rising and falling."""
    middle = 0.5 * (drive.min() + drive.max())
    if drive.max() - drive.min() < 0.5:
        raise MeasureError("gain_low never toggles")
    above = drive > middle
    edges = np.nonzero(above[1:] != above[:-1])[0]
    rising = [time[index + 1] for index in edges if above[index + 1]]
    falling = [time[index + 1] for index in edges if not above[index + 1]]
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise MeasureError("gain_low must rise once and then fall once")
    return rising[0], falling[0]


def settling(times, levels, start, stop):
    """Final level before stop, and the time after start until the output stays within the bound of it."""
    if stop - FINAL_S - start < OBSERVED_S:
        raise MeasureError(f"only {(stop - FINAL_S - start) * 1e9:.1f} ns after a toggle are observed")
    tail = levels[(times >= stop - FINAL_S) & (times <= stop)]
    if np.ptp(tail) > FINAL_DRIFT_DB:
        raise MeasureError(f"the output still moves by {np.ptp(tail):.2f} dB over the last {FINAL_S * 1e9:.0f} ns "
                           "before the next toggle, so it has no final level")
    final = float(np.mean(tail))
    after = (times >= start) & (times <= stop)
    outside = np.nonzero(after & (np.abs(levels - final) > BOUND_DB))[0]
    settled = times[outside[-1]] - start if outside.size else 0.0
    return final, settled


def figures(table):
    for name in ("time", "vout", "vgain_low"):
        if name not in table:
            raise MeasureError(f"toggle data has no column {name}")
    time = table["time"]
    times, levels = envelope(time, table["vout"])
    rise, fall = toggles(time, table["vgain_low"])
    low, to_low = settling(times, levels, rise, fall)
    high, to_high = settling(times, levels, fall, time[-1])
    if high - low < LEAST_STEP_DB:
        raise MeasureError(f"the output moves by {high - low:.2f} dB between the modes, so the step did not act")
    return {
        "toggle_step_db": high - low,
        "toggle_to_low_ns": 1e9 * to_low,
        "toggle_to_high_ns": 1e9 * to_high,
        "toggle_settle_ns": 1e9 * max(to_low, to_high),
    }


def measure(folder):
    return figures(read_table(os.path.join(folder, "gain_toggle.txt")))


if __name__ == "__main__":
    main(measure)
