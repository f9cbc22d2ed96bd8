"""Datasheet plots"""

import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
from noise import noise_factor  # noqa: E402
from runfiles import MeasureError, read_table  # noqa: E402
from sparam import BAND_HZ, load, stability  # noqa: E402

SCRIPT = "doc/plots.py"
LIMITS = os.path.join(ROOT, "signoff", "truka.limits.toml")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:green", "tab:red", "tab:orange", "tab:purple")))
SIZE_INCH = (6.0, 3.6)
DPI = 100


def rollett_k(s):
    """Rollett K at each frequency of an S-matrix array of shape (points, 2, 2)."""
    return stability(np.asarray(s, dtype=complex))[0]


def spec_limit(limits, name, bound):
    """One bound ('min' or 'max') of a [[spec]] row of the limits file."""
    for row in limits.get("spec", []):
        if row.get("name") == name:
            if bound not in row:
                raise MeasureError(f"row {name} of {LIMITS} has no {bound}")
            return float(row[bound])
    raise MeasureError(f"{LIMITS} has no row {name}")


def read_limits():
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"limits file {LIMITS} cannot be read: {error}") from None
    return {
        "s21_db": spec_limit(limits, "gain", "min"),
        "s11_db": spec_limit(limits, "input_match", "max"),
        "nf_db": spec_limit(limits, "noise_figure", "max"),
        "k": spec_limit(limits, "stability_k", "min"),
    }


def rising(frequency, path):
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"frequencies in {path} do not rise")


def columns(table, names, path):
    for name in names:
        if name not in table:
            raise MeasureError(f"{path} has no column {name}")


def read_sparam(path):
    network = load(path)
    # scikit-rf reads every row after a falling frequency as a noise-parameter block, and ngspice writes none
    if network.noisy:
        raise MeasureError(f"frequencies in {path} fall back, or it holds noise parameters")
    rising(network.f, path)
    return network


def read_noise(path):
    """Frequency and noise figure in dB from a .noise table with a silent source."""
    table = read_table(path)
    columns(table, ("frequency", "inoise"), path)
    rising(table["frequency"], path)
    return table["frequency"], 10 * np.log10(noise_factor(table["inoise"]))


def read_model(path):
    """The model's sweep, or None where the corner has none."""
    if not os.path.exists(path):
        return None
    table = read_table(path)
    columns(table, ("frequency", "s21_db", "nf_db"), path)
    rising(table["frequency"], path)
    return table


def read_run(run):
    """Every corner's S-parameters, noise figure and model sweep; any bad corner is an error."""
    corners = {}
    for corner in CORNERS:
        print(f"reading {corner}")
        spec = os.path.join(run, "spec")
        corners[corner] = {
            "network": read_sparam(os.path.join(spec, "sparam", corner, "sparam.s2p")),
            "above": read_sparam(os.path.join(spec, "sparam", corner, "sparam_above.s2p")),
            "noise": read_noise(os.path.join(spec, "noise", corner, "noise.txt")),
            "model": read_model(os.path.join(spec, "model", corner, "model_sweep.txt")),
        }
    modelled = [corner for corner in CORNERS if corners[corner]["model"] is not None]
    if not modelled:
        print("no model sweep at any corner: plotting the simulation alone")
    for corner in CORNERS:
        if modelled and corner not in modelled:
            print(f"no model sweep at {corner}")
    return corners


def figure():
    fig, axes = plt.subplots(figsize=SIZE_INCH, dpi=DPI)
    axes.grid(True, which="major", color="0.85", linewidth=0.5)
    axes.margins(y=0.08)
    return fig, axes


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92", zorder=0, label="26 to 36 GHz")


def limit_line(axes, value, label):
    axes.axhline(value, color="black", linestyle=":", linewidth=1.2, label=label)


def save(fig, axes, out, name, note):
    """Write one picture with the note in its footer and its PNG metadata."""
    axes.legend(fontsize=7, loc="best", ncol=2)
    fig.text(0.01, 0.01, note, fontsize=6, color="0.5", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(out, name)
    print(f"writing {path}")
    fig.savefig(path, dpi=DPI, metadata={"Description": note})
    plt.close(fig)


def plot_sparam(corners, out, note, port, limit, name):
    """|S21| or |S11| in dB over the whole sweep, with the model's S21 dashed where it exists."""
    row, column = port
    label = f"S{row + 1}{column + 1}"
    fig, axes = figure()
    shade_band(axes)
    for corner, data in corners.items():
        network = data["network"]
        axes.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, row, column])),
                  color=COLOURS[corner], linewidth=1.2, label=corner)
        if port == (1, 0) and data["model"] is not None:
            model = data["model"]
            axes.plot(model["frequency"] / 1e9, model["s21_db"], color=COLOURS[corner],
                      linestyle="--", linewidth=1.0, label=f"{corner}, model")
    limit_line(axes, limit, f"limit {limit:g} dB in band")
    axes.set_xlim(1, 80)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"|{label}| (dB)")
    axes.set_title(f"|{label}| at the five corners", fontsize=10)
    save(fig, axes, out, name, note)


def plot_nf(corners, out, note, limit):
    fig, axes = figure()
    for corner, data in corners.items():
        frequency, nf_db = data["noise"]
        axes.plot(frequency / 1e9, nf_db, color=COLOURS[corner], linewidth=1.2, label=corner)
        if data["model"] is not None:
            # only the band, so that the model's sweep outside it does not stretch the axis
            model = data["model"]
            band = (model["frequency"] >= BAND_HZ[0]) & (model["frequency"] <= BAND_HZ[1])
            axes.plot(model["frequency"][band] / 1e9, model["nf_db"][band], color=COLOURS[corner],
                      linestyle="--", linewidth=1.0, label=f"{corner}, model")
    # the row judges the band average, so a point may lie above the line while the row is met
    limit_line(axes, limit, f"limit {limit:g} dB on the band average")
    axes.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure at the five corners, source at 290 K", fontsize=10)
    save(fig, axes, out, "datasheet_nf.png", note)


def plot_k(corners, out, note, limit):
    fig, axes = figure()
    for corner, data in corners.items():
        frequency = np.concatenate([data["network"].f, data["above"].f])
        k = np.concatenate([rollett_k(data["network"].s), rollett_k(data["above"].s)])
        axes.plot(frequency / 1e9, k, color=COLOURS[corner], linewidth=1.2, label=corner)
    limit_line(axes, limit, f"K = {limit:g}")
    axes.set_yscale("log")
    axes.set_xlim(1, 300)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Rollett K")
    axes.set_title("Rollett K at the five corners, 1 to 300 GHz", fontsize=10)
    save(fig, axes, out, "datasheet_k.png", note)


def make_plots(run, out):
    limits = read_limits()
    corners = read_run(run)
    os.makedirs(out, exist_ok=True)
    # the run folder as a relative path, so that no picture carries this machine's layout
    note = f"Generated by {SCRIPT} from {os.path.relpath(run)}"
    plot_sparam(corners, out, note, (1, 0), limits["s21_db"], "datasheet_s21.png")
    plot_sparam(corners, out, note, (0, 0), limits["s11_db"], "datasheet_s11.png")
    plot_nf(corners, out, note, limits["nf_db"])
    plot_k(corners, out, note, limits["k"])


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/plots.py RUN OUT", file=sys.stderr)
        sys.exit(2)
    run, out = arguments
    try:
        if not os.path.isdir(run):
            raise MeasureError(f"run folder {run} does not exist")
        make_plots(run, out)
    except MeasureError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
