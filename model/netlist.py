"""Truka model netlists and ngspice runs"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
from runfiles import MeasureError, check_log  # noqa: E402

# frequencies of the model: the two-tone difference, then 1 to 80 GHz
DIFFERENCE_HZ = 50e6
GRID_HZ = [DIFFERENCE_HZ] + [1e9 + 0.5e9 * step for step in range(159)]
BAND_HZ = (26e9, 36e9)
GRID_SWEEPS = ((f"lin 1 {DIFFERENCE_HZ:g} {DIFFERENCE_HZ:g}", "low"), ("lin 159 1G 80G", "grid"))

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
    "r_vb": ("cascode_core", {"base3", "vbtop"}),
    "c_vb": ("cascode_core", {"vbtop", "vcc"}),
}

# power-down headers, on with en high, each in series with the resistor that it opens: (drain, gate, source)
HEADERS = {
    "r_drop": ("cb_core", ("feed1", "enb1", "vcc")),
    "r_b3": ("cascode_core", ("feed3", "enb", "vcc")),
}

# Q3's base hold for power-down: its two switches are off with en high, so the model leaves out the hold
# and the 11 bars behind them, whose few femtofarads at base3 sit beside C_b3's 2 pF.
HOLD_CORE = "cascode_core"
HOLD_SWITCHES = 2
HOLD_BARS = 11
HOLD_BAR = {"w": 0.5e-6, "l": 58e-6}

# the bleeder on Q2's collector: its 2 to 7 uA and under 1 fF at mid sit beside Q2's 3 mA, so the model leaves it out
BLEEDER = ("cascode_core", ("mid", "en", "gnd"))
THICK_OXIDE = ("sg13_hv_pmos", "sg13_hv_nmos")

# the gain step at Q1's collector: every element on its own nets is simulated alone, as one branch from col
# Its nets are those reached from its named nets through anything but the nets that the model carries, so the
# divider's unlabelled taps join it.
STEP_CORE = "cb_core"
STEP_NETS = {"swd", "swg", "glb", "gain_low", "vgate", "vg1", "vg3", "vg4", "vg5", "vg6"}
CARRIED_NETS = {"col", "base", "rfin", "lp1", "drop", "feed1", "vcc", "gnd", "gnd_b1", "gnd_dec1", "vb1", "enb1"}
STEP_SWITCH = ("sg13_lv_nmos", ("swd", "swg", "gnd"))
STEP_BLOCK = ("cap_cmim", {"col", "swd"})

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


def is_unnamed(net):
    """Magic's name for a net without a label."""
    return net.startswith("net_")


def element_nets(fields):
    if fields[0][0].lower() == "c":
        return {fields[1].lower(), fields[2].lower()}
    return set(instance_parts(fields)[0])


def step_nets(lines):
    """The gain step's nets: its named nets and every net that its devices reach through nets that the model does not
    carry. Wiring capacitors do not join nets, so floating metal stays out."""
    nets = set(STEP_NETS)
    grown = True
    while grown:
        grown = False
        for fields in lines:
            if fields[0][0].lower() != "x":
                continue
            joined = element_nets(fields)
            if joined & nets and not joined - CARRIED_NETS <= nets:
                nets |= joined - CARRIED_NETS
                grown = True
    return nets


def check_step(step):
    """The gain step must hold its switch and its DC block."""
    switch = block = 0
    for fields in step:
        if fields[0][0].lower() != "x":
            continue
        nets, model, _ = instance_parts(fields)
        if model == STEP_SWITCH[0]:
            drain, gate, source = STEP_SWITCH[1]
            if nets[1] != gate or {nets[0], nets[2]} != {drain, source}:
                raise ModelError(f"the gain step holds a {model} on nets {nets[:4]}, not on its switch's nets")
            switch += 1
        elif model == STEP_BLOCK[0] and set(nets[:2]) == STEP_BLOCK[1]:
            block += 1
    if switch == 0 or block != 1:
        raise ModelError(f"the gain step holds {switch} switch fingers and {block} DC blocks, not its switch and one block")


def core_contents(cells):
    """Device units, passives, power-down headers, wiring capacitors and the gain step of the two RF cores."""
    units = {name: 0 for name in DEVICES}
    passives, headers, wires, step = {}, {name: [] for name in HEADERS}, [], []
    hold = {"switches": 0, "bars": 0}
    for core in ("cb_core", "cascode_core"):
        if core not in cells:
            raise ModelError(f"the netlist holds no subcircuit {core}")
        own = step_nets(cells[core]["lines"]) if core == STEP_CORE else set()
        for fields in cells[core]["lines"]:
            kind = fields[0][0].lower()
            if kind in ("c", "x") and element_nets(fields) & own:
                step.append(fields)
                continue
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
                elif core == BLEEDER[0] and nets[1] == BLEEDER[1][1] and {nets[0], nets[2]} == {BLEEDER[1][0], BLEEDER[1][2]}:
                    continue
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
    check_step(step)
    return units, passives, headers, wires, step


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
    # keep ngspice's notes on stderr apart, then append them, because a note written while an echo sat in the
    # output buffer split that echo's line
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.PIPE,
                                text=True, errors="replace", timeout=600)
        output.write(result.stderr)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {log}")
    try:
        check_log(folder, f"{name}.log")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    with open(log, errors="replace") as handle:
        return handle.read()


def echoed(text, names, source="the log gives"):
    """Values that a deck echoed, or the model printed, as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{source} {len(found)} values of {name}")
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


def read_grid(folder, stem, count, what):
    """Rows of the low and grid sweeps of one table, checked against the model's frequencies."""
    data = np.vstack([read_columns(os.path.join(folder, f"{stem}_{label}.txt"), count) for _, label in GRID_SWEEPS])
    if len(data) != len(GRID_HZ) or not np.allclose(data[:, 0], GRID_HZ, rtol=1e-9):
        raise ModelError(f"{what} was not simulated at the model's frequencies")
    return data
