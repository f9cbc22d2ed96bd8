"""Truka model bench"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
from runfiles import MeasureError, check_log, emit, run_folder  # noqa: E402

# ports, supply feed and operating-point guide of the amplifier benches
PORTS = os.path.join(ROOT, "benches", "amplifier_ports.inc")
GUIDE = os.path.join(ROOT, "benches", "operating_point.inc")

# frequencies of the model: the two-tone difference, then 1 to 80 GHz
DIFFERENCE_HZ = 50e6
GRID_HZ = [DIFFERENCE_HZ] + [1e9 + 0.5e9 * step for step in range(159)]
FUNDAMENTAL_HZ = 31e9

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

# RF devices: terminals as (collector, base, emitter) nets of their core
DEVICES = {
    "q1": ("cb_core", ("col", "base", "rfin")),
    "q2": ("cascode_core", ("mid", "base2", "e2")),
    "q3": ("cascode_core", ("col3", "base3", "mid")),
}

# passives of the cores, found by the nets that they join
PASSIVES = {
    "r_iso1": ("cb_core", {"vb1", "base"}),
    "c_b1": ("cb_core", {"base", "gnd_b1"}),
    "r1": ("cb_core", {"lp1", "drop"}),
    "r_drop": ("cb_core", {"drop", "feed1"}),
    "r_tap": ("cb_core", {"drop", "gnd"}),
    "c_dec1": ("cb_core", {"drop", "gnd_dec1"}),
    "c_c": ("cascode_core", {"ls2", "base2"}),
    "r_iso2": ("cascode_core", {"vb2", "base2"}),
    "r_b3": ("cascode_core", {"feed3", "base3"}),
    "c_b3": ("cascode_core", {"base3", "cb3"}),
    "r_stop": ("cascode_core", {"cb3", "gnd_b3"}),
    "r2": ("cascode_core", {"lp2", "vcc"}),
    "c_out": ("cascode_core", {"col3", "rfout"}),
    "c_dec2": ("cascode_core", {"vcc", "gnd_dec2"}),
    "r_damp": ("cascode_core", {"vcc", "damp"}),
    "c_damp": ("cascode_core", {"damp", "gnd_dec2"}),
}

# power-down headers, on with en high, each in series with the resistor that it opens: (drain, gate, source)
HEADERS = {
    "r_drop": ("cb_core", ("feed1", "enb", "vcc")),
    "r_b3": ("cascode_core", ("feed3", "enb", "vcc")),
}

# Q3's base hold for power-down: its two switches are off with en high, so the model leaves out the hold
# and the 13 bars behind them, whose few femtofarads at base3 sit beside C_b3's 2 pF.
HOLD_CORE = "cascode_core"
HOLD_SWITCHES = 2
HOLD_BARS = 13
HOLD_BAR = {"w": 0.5e-6, "l": 120e-6}
THICK_OXIDE = ("sg13_hv_pmos", "sg13_hv_nmos")

# wiring on nets that the model does not carry: a header's drain sits within tens of ohms of VCC, the controls
# are driven levels, and the hold's nets lie behind its off switches and 62 kohm bars
WIRE_NETS = {"feed1": "vcc", "feed3": "vcc", "en": "gnd", "enb": "gnd"}
WIRE_DROPPED = re.compile(r"hold\d+")

# nets of the amplifier deck, as the whole-amplifier benches name them
AMPLIFIER_NETS = {
    "rfin": "rfin",
    "base": "xdut.xinput.xcore.base",
    "col": "xdut.col",
    "base2": "xdut.xgain.xcore.base2",
    "e2": "xdut.xgain.e2",
    "mid": "xdut.xgain.xcore.mid",
    "base3": "xdut.xgain.xcore.base3",
    "col3": "xdut.xgain.col3",
    "vb1": "xdut.vb1",
    "vb2": "xdut.vb2",
    "vcc": "vcc",
    "enb": "xdut.enb",
    "feed1": "xdut.xinput.xcore.feed1",
    "feed3": "xdut.xgain.xcore.feed3",
}

# coils of the stages, by instance
COILS = {"XLe": "le", "XLp1": "lp1", "XLs": "ls", "XLe2": "le2", "XLp2": "lp2"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number with its scale suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def read_subcircuits(path):
    """Instance lines of each subcircuit in a netlist, as lists of fields."""
    if not os.path.isfile(path):
        raise ModelError(f"netlist {path} is missing")
    cells, name = {}, None
    with open(path, errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1].lower()
                cells[name] = {"ports": [field.lower() for field in fields[2:]], "lines": []}
            elif keyword == ".ends":
                name = None
            elif name:
                cells[name]["lines"].append(fields)
    return cells


def instance_parts(fields):
    """Nets, model and parameters of an X line."""
    nets = [field.lower() for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    return nets[:-1], nets[-1], parameters


def is_hold_bar(parameters):
    return all(abs(spice_number(parameters.get(key, "0")) / value - 1) < 1e-3 for key, value in HOLD_BAR.items())


def core_contents(cells):
    """Device units, passives, power-down headers and wiring capacitors of the two RF cores."""
    units = {name: 0 for name in DEVICES}
    passives, headers, wires = {}, {name: [] for name in HEADERS}, []
    hold = {"switches": 0, "bars": 0}
    for core in ("cb_core", "cascode_core"):
        if core not in cells:
            raise ModelError(f"the netlist holds no subcircuit {core}")
        for fields in cells[core]["lines"]:
            kind = fields[0][0].lower()
            if kind == "c":
                wires.append((core, fields[1].lower(), fields[2].lower(), spice_number(fields[3])))
                continue

            # skip the ties that keep floating metal off a singular matrix
            if kind == "r" and spice_number(fields[3]) >= 1e12:
                continue
            if kind != "x":
                raise ModelError(f"{core} holds an element the model does not know: {' '.join(fields)}")
            nets, model, parameters = instance_parts(fields)
            if model == "npn13g2":
                if parameters.get("nx", "1") != "1":
                    raise ModelError(f"{core} holds an npn13G2 with Nx other than 1")
                found = [name for name, (owner, terminals) in DEVICES.items()
                         if owner == core and tuple(nets[:3]) == terminals]
                if len(found) != 1:
                    raise ModelError(f"{core} holds an npn13G2 on nets {nets[:3]} that no stage names")
                units[found[0]] += 1
            elif model in THICK_OXIDE:
                # an extracted header may come finger by finger, so every instance on its nets joins it
                # the channel is symmetric, so an extracted finger may swap its drain and source
                found = [name for name, (owner, (drain, gate, source)) in HEADERS.items()
                         if owner == core and nets[1] == gate and {nets[0], nets[2]} == {drain, source}]
                if found:
                    headers[found[0]].append((model, nets[:4], parameters))
                elif core == HOLD_CORE and nets[1] in ("en", "enb"):
                    hold["switches"] += 1
                else:
                    raise ModelError(f"{core} holds a {model} on nets {nets[:4]} that the model does not place")
            elif model in ("rppd", "rsil", "cap_cmim"):
                ends = set(nets[:2])

                # skip the dummy bars at the ends of a drawn array, shorted on one net
                if len(ends) == 1:
                    continue
                found = [name for name, (owner, pair) in PASSIVES.items() if owner == core and pair == ends]
                if len(found) == 1 and found[0] not in passives:
                    passives[found[0]] = (model, nets[:2], parameters)
                elif core == HOLD_CORE and model == "rppd" and is_hold_bar(parameters):
                    hold["bars"] += 1
                else:
                    raise ModelError(f"{core} holds a {model} on nets {sorted(ends)} that the model does not place")
            else:
                raise ModelError(f"{core} holds a {model}, which the model does not know")
    for name, count in units.items():
        if count == 0:
            raise ModelError(f"no unit of {name} in the netlist")
    missing = sorted(set(PASSIVES) - set(passives))
    if missing:
        raise ModelError(f"the netlist lacks the passives {', '.join(missing)}")
    missing = sorted(name for name, parts in headers.items() if not parts)
    if missing:
        raise ModelError(f"the netlist lacks the headers of {', '.join(missing)}")
    if hold != {"switches": HOLD_SWITCHES, "bars": HOLD_BARS}:
        raise ModelError(f"Q3's base hold has {hold['switches']} switches and {hold['bars']} bars, "
                         f"not {HOLD_SWITCHES} and {HOLD_BARS}")
    return units, passives, headers, wires


def wire_loads(wires, loads):
    """Wiring capacitors of the cores and the loads between the blocks, on the nets that the model carries."""
    wiring = []
    for net_a, net_b, farad in [(a, b, farad) for _, a, b, farad in wires] + [(net, "gnd", farad) for net, farad in loads]:
        if net_a in ("ip1", "ip2") or WIRE_DROPPED.fullmatch(net_a) or WIRE_DROPPED.fullmatch(net_b):
            continue
        net_a, net_b = WIRE_NETS.get(net_a, net_a), WIRE_NETS.get(net_b, net_b)
        if net_a != net_b:
            wiring.append((net_a, net_b, farad))
    return wiring


def stage_values():
    """Coils and ground returns of the stages, and the wire loads between the blocks."""
    coils, returns, loads = {}, set(), []
    for name in ("cb_stage", "cascode_stage", "truka_lna"):
        with open(os.path.join(ROOT, "circuit", f"{name}.spice")) as handle:
            for line in handle:
                fields = line.split()
                if not fields or fields[0].startswith("*"):
                    continue
                if fields[0] in COILS and fields[3] == "coil_q10":
                    coils[COILS[fields[0]]] = spice_number(fields[4].split("=")[1])
                elif fields[0].startswith("Lreturn"):
                    returns.add(spice_number(fields[3]))
                elif fields[0].startswith("Xwire") and fields[3] == "cparasitic":
                    loads.append((fields[1], spice_number(fields[4].split("=")[1])))
    if sorted(coils) != sorted(COILS.values()):
        raise ModelError(f"the stage files give the coils {sorted(coils)}, not {sorted(COILS.values())}")
    if len(returns) != 1:
        raise ModelError(f"the ground returns are not one value: {sorted(returns)}")
    return coils, returns.pop(), loads


def run_ngspice(folder, name, body):
    """Write a deck that takes the corner's models and cells, run it, and return its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    includes = "\n".join(f".include {os.path.join(ROOT, 'circuit', part)}.spice"
                         for part in ("coil_q10", "cb_stage", "cascode_stage", "truka_lna"))
    with open(deck, "w") as handle:
        handle.write(f"Truka model, {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                     f".include {os.environ['SIGNOFF_NETLIST']}\n{includes}\n{body}\n.end\n")
    print(f"running ngspice on {name}.sp", file=sys.stderr)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                timeout=600)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {log}")
    try:
        check_log(folder, f"{name}.log")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    with open(log, errors="replace") as handle:
        return handle.read()


def echoed(log, names):
    """Values that a deck echoed as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", log, re.M)
        if len(found) != 1:
            raise ModelError(f"the log gives {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


def read_columns(path, count):
    """Rows of a wrdata file without its header, each with the expected number of fields."""
    if not os.path.isfile(path):
        raise ModelError(f"data file {path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or not re.fullmatch(NUMBER, fields[0]):
                continue
            if len(fields) != count:
                raise ModelError(f"{path} line {number} has {len(fields)} fields, expected {count}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ModelError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    return data


def bench_values():
    """Source resistance, input coupling and supply feed of the S-parameter benches, as the model needs them."""
    values = {}
    with open(PORTS) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "Vport1" and fields[-2] == "z0":
                values["source_ohm"] = spice_number(fields[-1])
            elif fields[0] == "Cblock":
                values["block_farad"] = spice_number(fields[3])
            elif fields[0] == "Lfeed":
                values["feed_henry"] = spice_number(fields[3])
    if sorted(values) != ["block_farad", "feed_henry", "source_ohm"]:
        raise ModelError(f"{PORTS} gives only {sorted(values)} of the port, coupling and feed")
    return values


def guide_options():
    """The .options line of the amplifier benches' operating-point guide."""
    with open(GUIDE) as handle:
        found = [line.strip() for line in handle if line.lower().startswith(".options")]
    if len(found) != 1:
        raise ModelError(f"{GUIDE} holds {len(found)} .options lines, not one")
    return found[0]


def simulate_amplifier(folder):
    """Operating point of the whole amplifier in the S-parameter bench, and its S21 at the fundamental."""
    lines = [f".include {PORTS}", f".include {GUIDE}", ".control", "op"]
    for name, net in AMPLIFIER_NETS.items():
        lines += [f"let v_{name} = v({net})", f'echo "v_{name} = $&v_{name}"']
    lines += [f"sp lin 3 {FUNDAMENTAL_HZ - 0.5e9:g} {FUNDAMENTAL_HZ + 0.5e9:g}",
              "let s21_db = db(S_2_1)", "let s21_fundamental = s21_db[1]",
              'echo "s21_fundamental = $&s21_fundamental"', ".endc"]
    log = run_ngspice(folder, "amplifier", "\n".join(lines))
    values = echoed(log, [f"v_{name}" for name in AMPLIFIER_NETS] + ["s21_fundamental"])
    voltages = {name: values[f"v_{name}"] for name in AMPLIFIER_NETS}
    return voltages, values["s21_fundamental"]


# start the unheated units and the bias network in gmin stepping, as the amplifier benches do
UNIT_OPTIONS = guide_options()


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
    # Every terminal is held by a source, so the plain operating point converges. Gmin stepping from the start met
    # 'singular matrix' at Q2's internal emitter with its base-collector junction forward biased by 0.18 V.
    lines += [".control", "op"]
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
        for sweep, label in ((f"lin 1 {DIFFERENCE_HZ:g} {DIFFERENCE_HZ:g}", "low"), ("lin 159 1G 80G", "grid")):
            lines += [f"ac {sweep}", f"let yb = i(v{name}_ib)", f"let yc = -i(v{name}_c)", f"let ye = -i(v{name}_e)"]
            lines += [f"let {vector}_{part} = {part}({vector})" for vector in ("yb", "yc", "ye")
                      for part in ("real", "imag")]
            lines.append(f"wrdata y_{name}_{drive}_{label}.txt yb_real yb_imag yc_real yc_imag ye_real ye_imag")
    lines.append(".endc")
    run_ngspice(folder, f"admittance_{name}", "\n".join(lines))

    # entries as row and column terminal, numbered base 1, collector 2, emitter 3
    table = {}
    for column, drive in enumerate(TERMINALS, start=1):
        data = np.vstack([read_columns(os.path.join(folder, f"y_{name}_{drive}_{label}.txt"), 7)
                          for label in ("low", "grid")])
        check_grid(data[:, 0], f"y_{name}")
        for row in (1, 2, 3):
            table[10 * row + column] = data[:, 2 * row - 1] + 1j * data[:, 2 * row]
    return table


def check_grid(frequencies, what):
    if len(frequencies) != len(GRID_HZ) or not np.allclose(frequencies, GRID_HZ, rtol=1e-9):
        raise ModelError(f"{what} was not simulated at the model's frequencies")


def sweep_admittances(folder, tag, lines, probes):
    """Run a deck's elements through the model's frequencies and return the admittance that each probe source
    drives, by probe name."""
    lines = lines + [".control", "set wr_singlescale", "set wr_vecnames"]
    for sweep, label in ((f"lin 1 {DIFFERENCE_HZ:g} {DIFFERENCE_HZ:g}", "low"), ("lin 159 1G 80G", "grid")):
        lines.append(f"ac {sweep}")
        for name, source in probes.items():
            lines += [f"let {name}_re = real(-i({source}))", f"let {name}_im = imag(-i({source}))"]
        lines.append(f"wrdata {tag}_{label}.txt " + " ".join(f"{name}_re {name}_im" for name in probes))
    lines.append(".endc")
    run_ngspice(folder, tag, "\n".join(lines))
    data = np.vstack([read_columns(os.path.join(folder, f"{tag}_{label}.txt"), 1 + 2 * len(probes))
                      for label in ("low", "grid")])
    check_grid(data[:, 0], f"the {tag}")
    return {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(probes)}


def passive_admittances(folder, passives):
    """Admittance of each passive of the cores, alone, at the model's frequencies."""
    lines = []
    for name, (model, _, parameters) in passives.items():
        body = " 0" if model != "cap_cmim" else ""
        geometry = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines += [f"V{name} {name}_a 0 dc 0 ac 1", f"X{name} {name}_a 0{body} {model} {geometry}"]
    return sweep_admittances(folder, "passives", lines, {name: f"v{name}" for name in passives})


def header_admittances(folder, headers, voltages):
    """Admittance of each power-down header from drain to AC ground, alone at the amplifier's operating point."""
    lines = []
    for name, parts in headers.items():
        drain, gate, source = HEADERS[name][1]
        lines += [f"V{name}_d {name}_d 0 dc {voltages[drain]:.9g} ac 1",
                  f"V{name}_g {name}_g 0 dc {voltages[gate]:.9g}", f"V{name}_s {name}_s 0 dc {voltages[source]:.9g}"]
        terminal = {drain: f"{name}_d", gate: f"{name}_g", source: f"{name}_s"}
        for index, (model, nets, parameters) in enumerate(parts):
            if nets[3] != source:
                raise ModelError(f"the header of {name} has its body on {nets[3]}, not on its source")
            geometry = " ".join(f"{key}={value}" for key, value in parameters.items())
            lines.append(f"X{name}_{index} {' '.join(terminal[net] for net in nets)} {model} {geometry}")
    return sweep_admittances(folder, "headers", lines, {name: f"v{name}_d" for name in headers})


def bias_impedances(folder, feed_henry, base_currents, loads):
    """Impedance of the bias network at each stage's base-bias node, loaded by the stage's base current."""
    lines = ["Vsupply supply 0 {vdd}", f"Lfeed supply vcc {feed_henry:g}", "Ren supply en 1k",
             "Xptat ip1 ip2 vcc 0 en enb ptat_core", "Xmirror ip1 ip2 vb1 vb2 vcc 0 bias_mirror",
             f"Ibase1 vb1 0 dc {base_currents['vb1']:.6g}", f"Ibase2 vb2 0 dc {base_currents['vb2']:.6g}",
             "Iprobe1 0 vb1 dc 0 ac 0", "Iprobe2 0 vb2 dc 0 ac 0",
             *[f"Xwire_{net} {net} 0 cparasitic c={farad:g}" for net, farad in loads if net in ("ip1", "ip2")],
             UNIT_OPTIONS,
             ".nodeset v(xptat.nb)=0.85 v(xptat.pg)=0.8 v(xptat.eb)=0.06 v(ip1)=0.78 v(ip2)=0.84",
             "+ v(vb1)=0.78 v(vb2)=0.84 v(xmirror.b1)=0.75 v(xmirror.b2)=0.8",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for probe in ("1", "2"):
        other = "2" if probe == "1" else "1"
        lines += [f"alter iprobe{probe} ac = 1", f"alter iprobe{other} ac = 0"]
        for sweep, label in ((f"lin 1 {DIFFERENCE_HZ:g} {DIFFERENCE_HZ:g}", "low"), ("lin 159 1G 80G", "grid")):
            lines += [f"ac {sweep}", f"let z_re = real(v(vb{probe}))", f"let z_im = imag(v(vb{probe}))",
                      f"wrdata bias{probe}_{label}.txt z_re z_im"]
    lines.append(".endc")
    run_ngspice(folder, "bias", "\n".join(lines))
    table = {}
    for probe in ("1", "2"):
        data = np.vstack([read_columns(os.path.join(folder, f"bias{probe}_{label}.txt"), 3)
                          for label in ("low", "grid")])
        check_grid(data[:, 0], f"the bias network at vb{probe}")
        table[f"z_vb{probe}"] = data[:, 1] + 1j * data[:, 2]
    return table


def estimate_rb(table):
    """Base resistance of a unit, from its input impedance at the top of the grid where Cpi shorts the junction."""
    return float((1 / table[11][-1]).real)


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


def run_model(folder, parameters):
    """Compile the model and run it on the parameters; return the figures that it printed."""
    program = os.path.join(folder, "truka_lna.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("network.sv", "truka_lna.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    print("running the model in Icarus Verilog", file=sys.stderr)
    sweep = os.path.join(folder, "model_sweep.txt")
    result = subprocess.run(["vvp", "-n", program, f"+parameters={parameters}", f"+sweep={sweep}"],
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
    figures = {}
    for name in ("s21_model_db", "iip3_dbm", "iip3_cubic_dbm", "iip3_stage1_dbm"):
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", result.stdout, re.M)
        if len(found) != 1:
            raise ModelError(f"the model printed {len(found)} values of {name}")
        figures[name] = float(found[0])
    return figures


def characterise(folder):
    ambient = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    units, passives, headers, wires = core_contents(read_subcircuits(os.environ["SIGNOFF_NETLIST"]))
    coils, return_henry, loads = stage_values()

    # simulate the whole amplifier, then each block at its operating point
    voltages, s21_transistor = simulate_amplifier(folder)
    heat = thermal(folder, voltages)
    scalars = {"temperature_k": ambient, "return_henry": return_henry, **bench_values()}
    scalars.update({f"coil_{name}": henry for name, henry in coils.items()})
    devices, device_tables, tables = {}, {}, {}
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
        device_tables[name] = device_admittances(folder, name, voltages, rise)
        devices[name] = {"units": units[name], "a1": ic[1], "a2": ic[2], "a3": ic[3], "b1": ib[1], "b2": ib[2],
                         "b3": ib[3], "ic": ic[0], "ib": ib[0], "vce": voltages[collector] - voltages[emitter],
                         "vbe": centre, "ic_per_kelvin": ic_hot[0] - ic[0], "ib_per_kelvin": ib_hot[0] - ib[0],
                         "a1_per_kelvin": ic_hot[1] - ic[1], "b1_per_kelvin": ib_hot[1] - ib[1],
                         "zth_re": heat[name]["zth"].real, "zth_im": heat[name]["zth"].imag,
                         "rb": estimate_rb(device_tables[name]), "rise": rise}
        zth = heat[name]["zth"]
        print(f"{name}: {units[name]} units, Ic {ic[0] * units[name] * 1e3:.3f} mA, a1 {ic[1] * units[name] * 1e3:.2f} mS, "
              f"rise {rise:.2f} K, Rth {heat[name]['rth']:.0f} K/W, Zth at the difference {abs(zth):.0f} K/W "
              f"at {math.degrees(np.angle(zth)):.1f} deg a unit", file=sys.stderr)

    # load the bias network with the base currents of its stages
    base_currents = {"vb1": units["q1"] * devices["q1"]["ib"], "vb2": units["q2"] * devices["q2"]["ib"]}
    tables.update(bias_impedances(folder, scalars["feed_henry"], base_currents, loads))
    tables.update(passive_admittances(folder, passives))

    # put each header in series with the resistor that it opens
    for name, admittance in header_admittances(folder, headers, voltages).items():
        tables[name] = 1 / (1 / tables[name] + 1 / admittance)
    wiring = wire_loads(wires, loads)

    parameters = os.path.join(folder, "parameters.txt")
    write_parameters(parameters, scalars, devices, device_tables, tables, wiring)
    figures = run_model(folder, parameters)
    figures["s21_transistor_db"] = s21_transistor
    figures["s21_error_db"] = abs(figures["s21_model_db"] - s21_transistor)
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
