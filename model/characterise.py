"""Truka model bench"""

import os
import subprocess
import sys

import numpy as np

from amplifier import bench_values, simulate_amplifier
from devices import characterise_devices, thermal
from netlist import BAND_HZ, GRID_HZ, ROOT, MeasureError, ModelError, core_contents, echoed, read_subcircuits, stage_values
from passives import passive_tables, step_admittances, wire_loads
from runfiles import emit, run_folder  # measure/ is on the path through netlist


def write_parameters(path, scalars, devices, device_tables, tables, wires):
    """Parameter file of the model: one record a line."""
    def finite(name, values):
        if not np.all(np.isfinite(values)):
            raise ModelError(f"parameter {name} is not finite")

    with open(path, "w") as handle:
        for row, hertz in enumerate(GRID_HZ):
            handle.write(f"frequency {row} {hertz:.9e}\n")
        for name, value in scalars.items():
            finite(name, value)
            handle.write(f"scalar {name} {value:.12e}\n")
        for device, fields in devices.items():
            for name, value in fields.items():
                finite(f"{device} {name}", value)
                handle.write(f"device {device} {name} {value:.12e}\n")
        for device, table in device_tables.items():
            for entry, values in table.items():
                finite(f"{device} y{entry}", values)
                handle.write("".join(f"device_y {device} {entry} {row} {value.real:.12e} {value.imag:.12e}\n"
                                     for row, value in enumerate(values)))
        for name, values in tables.items():
            finite(name, values)
            handle.write("".join(f"table {name} {row} {value.real:.12e} {value.imag:.12e}\n"
                                 for row, value in enumerate(values)))
        for net_a, net_b, farad in wires:
            handle.write(f"wire {net_a} {net_b} {farad:.6e}\n")


def compile_model(folder):
    program = os.path.join(folder, "truka_lna.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("network.sv", "truka_lna.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    return program


def band_figures(sweep):
    """Greatest S11 and the noise figure averaged as a factor over the band, from the model's sweep."""
    data = np.loadtxt(sweep, skiprows=1, ndmin=2)
    if data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise ModelError(f"the model's sweep {sweep} is garbled")
    band = (data[:, 0] >= BAND_HZ[0] * (1 - 1e-9)) & (data[:, 0] <= BAND_HZ[1] * (1 + 1e-9))
    if band.sum() < 2:
        raise ModelError(f"the model's sweep {sweep} does not cover the band")
    frequency, factor = data[band, 0], 10 ** (data[band, 3] / 10)
    mean = np.sum(0.5 * (factor[1:] + factor[:-1]) * np.diff(frequency)) / (frequency[-1] - frequency[0])
    return {"s11_model_max_db": float(data[band, 2].max()), "nf_model_db": float(10 * np.log10(mean))}


def run_model(folder, program, parameters, mode):
    """Run the model on one mode's parameters; return the figures that it printed and those of its sweep."""
    print(f"running the model in Icarus Verilog, gain_low {'high' if mode == 'low' else 'low'}", file=sys.stderr)
    suffix = "" if mode == "high" else "_low"
    sweep = os.path.join(folder, f"model_sweep{suffix}.txt")
    result = subprocess.run(["vvp", "-n", program, f"+parameters={parameters}", f"+sweep={sweep}"],
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, f"model{suffix}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
    figures = echoed(result.stdout, ("s21_model_db", "iip3_dbm", "iip3_cubic_dbm", "iip3_stage1_dbm"),
                     "the model printed")
    figures.update(band_figures(sweep))
    return figures


def characterise(folder):
    ambient = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    units, passives, headers, wires, step = core_contents(read_subcircuits(os.environ["SIGNOFF_NETLIST"]))
    coils, return_henry, loads = stage_values()

    # simulate the whole amplifier, then each block at its operating point
    voltages, s21_transistor = simulate_amplifier(folder)
    heat = thermal(folder, voltages)
    scalars = {"temperature_k": ambient, "return_henry": return_henry, **bench_values()}
    scalars.update({f"coil_{name}": henry for name, henry in coils.items()})
    devices, device_tables = characterise_devices(folder, units, voltages, heat)

    # load the bias network with the base currents of its stages
    base_currents = {"vb1": units["q1"] * devices["q1"]["ib"], "vb2": units["q2"] * devices["q2"]["ib"]}
    tables = passive_tables(folder, passives, headers, voltages, scalars["feed_henry"], base_currents, loads)
    wiring = wire_loads(wires, loads)

    # run the model in each gain mode, which differ only in the gain step's admittance
    program = compile_model(folder)
    figures = {}
    for mode, admittance in step_admittances(folder, step, voltages).items():
        suffix = "" if mode == "high" else "_low"
        parameters = os.path.join(folder, f"parameters{suffix}.txt")
        write_parameters(parameters, scalars, devices, device_tables, {**tables, "y_step": admittance}, wiring)
        for name, value in run_model(folder, program, parameters, mode).items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}{suffix}_{unit}"] = value
        figures[f"s21_transistor{suffix}_db"] = s21_transistor[mode]
        figures[f"s21_error{suffix}_db"] = abs(figures[f"s21_model{suffix}_db"] - s21_transistor[mode])
    return figures


def main():
    try:
        folder = run_folder()
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise ModelError(f"{name} is not set")
        for name, value in characterise(folder).items():
            emit(name, value)
    except (ModelError, MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
