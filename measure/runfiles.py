"""Run folder access for the Truka measurement scripts"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def check_log(folder, log_name="run.log"):
    """Fail on any sign in the ngspice log that the run did not finish cleanly."""
    path = os.path.join(folder, log_name)
    if not os.path.isfile(path):
        raise MeasureError(f"ngspice log {path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    lowered = text.lower()
    for sign in ("timestep too small", "simulation interrupted", "error:", "fatal",
                 "no simulations run", "doanalyses", "singular matrix"):
        if sign in lowered:
            raise MeasureError(f"ngspice log {path} says '{sign}'")
    if "simulation executed" not in lowered and "no. of data rows" not in lowered:
        raise MeasureError(f"ngspice log {path} shows no finished analysis")


def read_table(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale; '#' lines are comments."""
    if not os.path.isfile(path):
        raise MeasureError(f"data file {path} is missing")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"data file {path} holds fewer than two rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"data file {path} repeats a column name, as a complex vector does")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def value_at(scale, values, point):
    """Interpolate inside the data only; a point outside it is an error."""
    if point < scale[0] or point > scale[-1]:
        raise MeasureError(f"point {point:g} lies outside the data ({scale[0]:g} to {scale[-1]:g})")
    return float(np.interp(point, scale, values))


def window(scale, start, stop):
    """Mask of the points in [start, stop]; the data must cover both ends."""
    tolerance = 1e-9 * max(abs(start), abs(stop))
    if scale[0] > start + tolerance or scale[-1] < stop - tolerance:
        raise MeasureError(f"data covers {scale[0]:g} to {scale[-1]:g}, short of {start:g} to {stop:g}")
    mask = (scale >= start - tolerance) & (scale <= stop + tolerance)
    if mask.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g}")
    return mask


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run one measurement on the run folder and exit non-zero on any failure."""
    try:
        folder = run_folder()
        check_log(folder)
        for name, value in measure(folder).items():
            emit(name, value)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
