"""Noise figure of the amplifier from .noise"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table, window  # noqa: E402

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0
BAND_HZ = (26e9, 36e9)


def noise_factor(inoise_density):
    """Noise factor from the amplifier's input-referred noise density, with a silent source."""
    return 1 + inoise_density ** 2 / (4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM)


def figures(table):
    for column in ("frequency", "inoise"):
        if column not in table:
            raise MeasureError(f"noise data has no column {column}")
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies do not rise")
    band = window(frequency, *BAND_HZ)
    if np.any(table["inoise"][band] <= 0):
        raise MeasureError("input-referred noise is zero in the band, so the amplifier's devices are silent")
    factor = noise_factor(table["inoise"][band])

    # average the factor, not the dB figure, which reads no lower
    spacing = np.diff(frequency[band])
    mean_factor = np.sum(0.5 * (factor[1:] + factor[:-1]) * spacing) / np.sum(spacing)
    nf_db = 10 * np.log10(factor)
    return {
        "nf_avg_db": float(10 * np.log10(mean_factor)),
        "nf_max_db": float(nf_db.max()),
        "nf_min_db": float(nf_db.min()),
    }


def read_raw_point(path):
    """Read the one point of an ASCII rawfile into a name-to-value map."""
    if not os.path.isfile(path):
        raise MeasureError(f"rawfile {path} is missing")
    with open(path, errors="replace") as handle:
        lines = handle.read().split("\n")
    if "Plotname: Noise Spectral Density Curves" not in lines:
        raise MeasureError(f"rawfile {path} holds no noise density plot")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
        values = [float(number) for number in numbers[1:1 + count]]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"rawfile {path} is garbled") from None
    if len(values) != count:
        raise MeasureError(f"rawfile {path} ends early")
    return dict(zip(names, values))


def device_totals(point):
    """Output noise of each device, leaving out its parts (NAME_part)."""
    names = [name for name in point if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(name != other and name.startswith(other + "_") for other in names):
            totals[name[len("onoise_"):]] = point[name] ** 2
    return totals


def report_contributions(folder):
    """Print the largest device contributions at 31 GHz."""
    totals = device_totals(read_raw_point(os.path.join(folder, "noise_devices.raw")))
    whole = sum(totals.values())
    if whole <= 0:
        raise MeasureError("device noise contributions sum to zero")
    print("largest shares of output noise power at 31 GHz:")
    for name, value in sorted(totals.items(), key=lambda item: -item[1])[:8]:
        print(f"  {name:44s} {100 * value / whole:5.1f} %")


def measure(folder):
    result = figures(read_table(os.path.join(folder, "noise.txt")))
    report_contributions(folder)
    low = figures(read_table(os.path.join(folder, "noise_low.txt")))
    result["nf_low_avg_db"] = low["nf_avg_db"]
    return result


if __name__ == "__main__":
    main(measure)
