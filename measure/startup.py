"""Bias settling after a supply ramp"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table, value_at  # noqa: E402

SAMPLE_S = 1.2e-6
SETTLE_FRACTION = 0.02
SIGNALS = ("ip1", "ip2", "iptat", "ic1", "ic2")


def settle_time(time, values, final):
    """First time after which the waveform stays within 2 % of its final value, or None."""
    outside = np.abs(values - final) > SETTLE_FRACTION * abs(final)
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    if last == len(time) - 1:
        return None
    return float(time[last + 1])


def figures(ramp, live):
    result = {}
    worst = None
    for name in SIGNALS:
        if name not in ramp or name not in live:
            raise MeasureError(f"start-up data has no signal {name}")
        reference = value_at(live["time"], live[name], SAMPLE_S)
        if abs(reference) < 1e-9:
            raise MeasureError(f"live reference of {name} is {reference:g}, so the core is dead in both runs")
        error = 100 * abs(value_at(ramp["time"], ramp[name], SAMPLE_S) - reference) / abs(reference)
        result[f"{name}_error_pct"] = error
        worst = error if worst is None else max(worst, error)
    for name in ("ip1", "ip2"):
        reference = value_at(live["time"], live[name], SAMPLE_S)
        settled = settle_time(ramp["time"], ramp[name], reference)
        if settled is None:
            print(f"{name} never comes within 2 % of its live value in the ramp data")
        else:
            result[f"{name}_settle_us"] = 1e6 * settled
    result["settle_error_pct"] = worst

    # show that the ramp starts with the core discharged
    core = [name for name in ramp if name.startswith("vcore_")]
    if not core:
        raise MeasureError("start-up ramp data holds no core node voltage")
    result["core_start_max_v"] = max(abs(float(ramp[name][0])) for name in core)
    return result


def measure(folder):
    ramp = read_table(os.path.join(folder, "startup_ramp.txt"))
    live = read_table(os.path.join(folder, "startup_live.txt"))
    return figures(ramp, live)


if __name__ == "__main__":
    main(measure)
