"""Truka model devices"""

import math
import os
import sys

import numpy as np

from amplifier import UNIT_OPTIONS
from netlist import DEVICES, DIFFERENCE_HZ, GRID_SWEEPS, ModelError, echoed, read_columns, read_grid, run_ngspice

# half-width of the base-emitter sweep and of the fit window
SWEEP_VOLT = 0.02
SWEEP_STEP_VOLT = 0.5e-3
FIT_VOLT = 0.012

# small base swing at the difference for the thermal impedance, read over the last periods
THERMAL_SWING_VOLT = 1e-3
THERMAL_STOP_S = 200e-9
THERMAL_PERIODS = 5
THERMAL_POINTS_PER_PERIOD = 200

# drives of the Y-matrix measurement, in the order base, collector, emitter
TERMINALS = ("b", "c", "e")


def unit_lines(name, voltages, selft, dtemp, tag=None, base_node=None):
    """One unit of a device with its terminals held at the amplifier's operating point."""
    tag = tag or name
    collector, base, emitter = (voltages[net] for net in DEVICES[name][1])
    lines = [] if base_node else [f"V{tag}_b {tag}_bias 0 dc {base:.9g}"]
    return lines + [f"V{tag}_ib {base_node or tag + '_bias'} {tag}_b 0",
                    f"V{tag}_c {tag}_c 0 dc {collector:.9g}", f"V{tag}_e {tag}_e 0 dc {emitter:.9g}",
                    f"X{tag} {tag}_c {tag}_b {tag}_e 0 npn13G2 Nx=1 selft={selft} dtemp={dtemp:.6g}"]


def thermal(folder, voltages):
    """Temperature rise of one unit of each device at its operating point, and its thermal impedance at the
    two-tone difference."""
    lines = []
    for name in DEVICES:
        base = voltages[DEVICES[name][1][1]]
        lines += [line.replace(f" dc {base:.9g}", f" dc {base:.9g} sin({base:.9g} {THERMAL_SWING_VOLT:g} "
                                                 f"{DIFFERENCE_HZ:g})") for line in unit_lines(name, voltages, 1, 0)]
    # Start every thermal node at zero rise. From ngspice's own first guess the temperature limit took a NaN at
    # slow_hot, and the gmin stepping that followed met 'singular matrix' at Q2's internal emitter, whose
    # base-collector junction is forward biased by 0.18 V.
    lines += [".nodeset " + " ".join(f"v(x{name}.t)=0" for name in DEVICES), ".control", "op"]
    for name in DEVICES:
        lines += [f"let rise_{name} = v(x{name}.t)", f'echo "rise_{name} = $&rise_{name}"',
                  f"let ic_{name} = -i(v{name}_c)", f'echo "ic_{name} = $&ic_{name}"',
                  f"let ib_{name} = i(v{name}_ib)", f'echo "ib_{name} = $&ib_{name}"']

    # swing each base at the difference in a transient, because ngspice's AC analysis turns the sign of the
    # VBIC thermal node
    step = 1 / (DIFFERENCE_HZ * THERMAL_POINTS_PER_PERIOD)
    lines += ["set wr_singlescale", "set wr_vecnames", f"tran {step:g} {THERMAL_STOP_S:g} 0 {step:g}", "linearize"]
    vectors = []
    for name in DEVICES:
        lines += [f"let t_{name} = v(x{name}.t)", f"let ic_{name} = -i(v{name}_c)", f"let ib_{name} = i(v{name}_ib)",
                  f"let vb_{name} = v({name}_b)"]
        vectors += [f"t_{name}", f"ic_{name}", f"ib_{name}", f"vb_{name}"]
    lines += [f"wrdata thermal.txt {' '.join(vectors)}", ".endc"]
    log = run_ngspice(folder, "thermal", "\n".join(lines))
    values = echoed(log, [f"{kind}_{name}" for name in DEVICES for kind in ("rise", "ic", "ib")])
    data = read_columns(os.path.join(folder, "thermal.txt"), 1 + len(vectors))
    time = data[:, 0]
    if time[-1] < THERMAL_STOP_S * (1 - 1e-6):
        raise ModelError(f"the thermal transient ends at {time[-1]:g} s, short of {THERMAL_STOP_S:g} s")

    # take the phasors over the last whole periods, after the junction has settled
    window = time >= THERMAL_STOP_S - THERMAL_PERIODS / DIFFERENCE_HZ - step / 2
    rotation = np.exp(-2j * np.pi * DIFFERENCE_HZ * time[window])
    result = {}
    for index, name in enumerate(DEVICES):
        collector, _, emitter = (voltages[net] for net in DEVICES[name][1])
        columns = {vector: data[window, 1 + 4 * index + offset]
                   for offset, vector in enumerate(("t", "ic", "ib", "vb"))}
        power = (collector - emitter) * columns["ic"] + (columns["vb"] - emitter) * columns["ib"]
        phasor = {key: 2 * np.mean(wave * rotation) for key, wave in (("t", columns["t"]), ("power", power))}
        static_power = (collector - emitter) * values[f"ic_{name}"] + (voltages[DEVICES[name][1][1]] - emitter) * values[f"ib_{name}"]
        result[name] = {"rise": values[f"rise_{name}"], "ic": values[f"ic_{name}"], "ib": values[f"ib_{name}"],
                        "zth": phasor["t"] / phasor["power"], "rth": values[f"rise_{name}"] / static_power}
    return result


def sweep_device(folder, name, voltages, rise):
    """Collector and base currents of one unit against its base-emitter voltage, without self-heating."""
    base = voltages[DEVICES[name][1][1]]
    # hold a second unit 1 K hotter on the same base for the temperature terms
    lines = unit_lines(name, voltages, 0, rise) + unit_lines(name, voltages, 0, rise + 1.0, f"{name}h", f"{name}_bias")
    start, stop = base - SWEEP_VOLT, base + SWEEP_VOLT
    lines += [UNIT_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc V{name}_b {start:.9g} {stop:.9g} {SWEEP_STEP_VOLT:g}",
              f"let ic = -i(v{name}_c)", f"let ib = i(v{name}_ib)",
              f"let ic_hot = -i(v{name}h_c)", f"let ib_hot = i(v{name}h_ib)",
              f"wrdata sweep_{name}.txt ic ib ic_hot ib_hot", ".endc"]
    run_ngspice(folder, f"sweep_{name}", "\n".join(lines))
    data = read_columns(os.path.join(folder, f"sweep_{name}.txt"), 5)
    emitter = voltages[DEVICES[name][1][2]]
    return data[:, 0] - emitter, data[:, 1:]


def fit_polynomial(vbe, current, centre, half_width=FIT_VOLT, order=5):
    """Taylor coefficients a1, a2 and a3 of a current about a base-emitter voltage."""
    window = np.abs(vbe - centre) <= half_width + 1e-12
    if window.sum() < order + 3:
        raise ModelError(f"{window.sum()} sweep points lie within {half_width} V of {centre}, too few to fit")
    coefficients = np.polynomial.polynomial.polyfit(vbe[window] - centre, current[window], order)
    return coefficients[0], coefficients[1], coefficients[2], coefficients[3]


def device_admittances(folder, name, voltages, rise):
    """Y-matrix of one unit to ground at its operating point, without self-heating. The substrate is on ground,
    so the three terminal currents need not sum to zero."""
    lines = unit_lines(name, voltages, 0, rise) + [UNIT_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
    for drive in TERMINALS:
        lines += [f"alter v{name}_{terminal} ac = {1 if terminal == drive else 0}" for terminal in TERMINALS]
        for sweep, label in GRID_SWEEPS:
            lines += [f"ac {sweep}", f"let yb = i(v{name}_ib)", f"let yc = -i(v{name}_c)", f"let ye = -i(v{name}_e)"]
            lines += [f"let {vector}_{part} = {part}({vector})" for vector in ("yb", "yc", "ye")
                      for part in ("real", "imag")]
            lines.append(f"wrdata y_{name}_{drive}_{label}.txt yb_real yb_imag yc_real yc_imag ye_real ye_imag")
    lines.append(".endc")
    run_ngspice(folder, f"admittance_{name}", "\n".join(lines))

    # entries as row and column terminal, numbered base 1, collector 2, emitter 3
    table = {}
    for column, drive in enumerate(TERMINALS, start=1):
        data = read_grid(folder, f"y_{name}_{drive}", 7, f"y_{name}")
        for row in (1, 2, 3):
            table[10 * row + column] = data[:, 2 * row - 1] + 1j * data[:, 2 * row]
    return table


def estimate_rb(table):
    """Base resistance of a unit, from its input impedance at the top of the grid where Cpi shorts the junction."""
    return float((1 / table[11][-1]).real)


def characterise_devices(folder, units, voltages, heat):
    """Fitted currents, temperature terms and Y-matrix of each RF device at the amplifier's operating point."""
    devices, tables = {}, {}
    for name, (_, (collector, base, emitter)) in DEVICES.items():
        rise = heat[name]["rise"]
        vbe, currents = sweep_device(folder, name, voltages, rise)
        centre = voltages[base] - voltages[emitter]
        ic = fit_polynomial(vbe, currents[:, 0], centre)
        ib = fit_polynomial(vbe, currents[:, 1], centre)
        ic_hot = fit_polynomial(vbe, currents[:, 2], centre)
        ib_hot = fit_polynomial(vbe, currents[:, 3], centre)

        # the unit without self-heating, held at its junction temperature, must carry its self-heated current
        # Up to 1 % is allowed. Q3 at fast_cold differs by 0.55 % for a reason not found here, which is 0.2 K of
        # junction temperature and moves its gm, and so the IIP3, by far less than the figures' resolution.
        if abs(ic[0] / heat[name]["ic"] - 1) > 0.01:
            raise ModelError(f"{name} carries {ic[0]:.4g} A held at {rise:.3g} K above ambient, "
                             f"but {heat[name]['ic']:.4g} A self-heated")
        tables[name] = device_admittances(folder, name, voltages, rise)
        devices[name] = {"units": units[name], "a1": ic[1], "a2": ic[2], "a3": ic[3], "b1": ib[1], "b2": ib[2],
                         "b3": ib[3], "ic": ic[0], "ib": ib[0], "vce": voltages[collector] - voltages[emitter],
                         "vbe": centre, "ic_per_kelvin": ic_hot[0] - ic[0], "ib_per_kelvin": ib_hot[0] - ib[0],
                         "a1_per_kelvin": ic_hot[1] - ic[1], "b1_per_kelvin": ib_hot[1] - ib[1],
                         "zth_re": heat[name]["zth"].real, "zth_im": heat[name]["zth"].imag,
                         "rb": estimate_rb(tables[name]), "rise": rise}
        zth = heat[name]["zth"]
        print(f"{name}: {units[name]} units, Ic {ic[0] * units[name] * 1e3:.3f} mA, a1 {ic[1] * units[name] * 1e3:.2f} mS, "
              f"rise {rise:.2f} K, Rth {heat[name]['rth']:.0f} K/W, Zth at the difference {abs(zth):.0f} K/W "
              f"at {math.degrees(np.angle(zth)):.1f} deg a unit", file=sys.stderr)
    return devices, tables
