"""Truka model passives, headers and bias network"""

import re

from amplifier import UNIT_OPTIONS
from netlist import GRID_SWEEPS, HEADERS, ModelError, element_nets, is_unnamed, read_grid, run_ngspice, step_nets

# wiring on nets that the model does not carry: a header's drain sits within tens of ohms of VCC, the controls
# are driven levels, and the hold's nets lie behind its off switches and 30 kohm bars
WIRE_NETS = {"feed1": "vcc", "feed3": "vcc", "en": "gnd", "enb": "gnd", "enb1": "gnd", "gain_low": "gnd"}
WIRE_DROPPED = re.compile(r"hold\d+")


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


def geometry(parameters):
    return " ".join(f"{key}={value}" for key, value in parameters.items())


def sweep_tables(folder, tag, lines, quantities, states=(("", ()),)):
    """Run a deck's elements through the model's frequencies once in each state, after that state's alter lines,
    and return each quantity (an ngspice expression) as a complex table, by state and by name."""
    lines = lines + [".control", "set wr_singlescale", "set wr_vecnames"]
    for state, alters in states:
        lines += list(alters)
        for sweep, label in GRID_SWEEPS:
            lines.append(f"ac {sweep}")
            for name, expression in quantities.items():
                lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
            lines.append(f"wrdata {tag}{state}_{label}.txt " + " ".join(f"{name}_re {name}_im" for name in quantities))
    lines.append(".endc")
    run_ngspice(folder, tag, "\n".join(lines))
    tables = {}
    for state, _ in states:
        data = read_grid(folder, f"{tag}{state}", 1 + 2 * len(quantities), f"the {tag}{state}")
        tables[state] = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
                         for index, name in enumerate(quantities)}
    return tables


def sweep_admittances(folder, tag, lines, probes):
    """Run a deck's elements through the model's frequencies and return the admittance that each probe source
    drives, by probe name."""
    return sweep_tables(folder, tag, lines, {name: f"-i({source})" for name, source in probes.items()})[""]


def passive_admittances(folder, passives):
    """Admittance of each passive of the cores, alone, at the model's frequencies."""
    lines = []
    for name, (model, _, parameters) in passives.items():
        body = " 0" if model != "cap_cmim" else ""
        lines += [f"V{name} {name}_a 0 dc 0 ac 1", f"X{name} {name}_a 0{body} {model} {geometry(parameters)}"]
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
            lines.append(f"X{name}_{index} {' '.join(terminal[net] for net in nets)} {model} {geometry(parameters)}")
    return sweep_admittances(folder, "headers", lines, {name: f"v{name}_d" for name in headers})


GROUNDS = ("gnd", "gnd_b1", "gnd_dec1")


def step_admittances(folder, step, voltages):
    """Admittance of the gain step from col to ground, alone at the amplifier's operating point, with gain_low low
    and high."""
    # hold the nets that the step shares with the amplifier at their operating point, col with the probe
    # The capacitors' ground returns are ground here: 20 pH is nothing against the step's femtofarads.
    own = step_nets(step)
    # The wiring's unlabelled metal outside the step is ground, as the model takes it.
    held = sorted(net for net in {net for fields in step for net in element_nets(fields)} - own - set(GROUNDS)
                  if not is_unnamed(net))
    missing = [net for net in held if net not in voltages]
    if "col" not in held or missing:
        raise ModelError(f"the gain step joins nets without an operating point ({', '.join(missing)}) or not col")

    def node(net):
        return "0" if net in GROUNDS or (is_unnamed(net) and net not in own) else f"step_{net}"

    lines = [f"Vstep_{net} step_{net} 0 dc {voltages[net]:.9g}" + (" ac 1" if net == "col" else "") for net in held]
    lines.append("Vstep_gain_low step_gain_low 0 dc 0")
    for fields in step:
        if fields[0][0].lower() == "c":
            lines.append(" ".join([f"{fields[0]}_step", node(fields[1].lower()), node(fields[2].lower())] + fields[3:]))
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        parameters = [field for field in fields[1:] if "=" in field]
        lines.append(" ".join([f"{fields[0]}_step"] + [node(net.lower()) for net in nets[:-1]] + [nets[-1]] + parameters))
    states = [(f"_{mode}", [f"alter vstep_gain_low dc = {level:.9g}"])
              for mode, level in (("high", 0.0), ("low", voltages["vcc"]))]
    tables = sweep_tables(folder, "step", lines, {"y": "-i(vstep_col)"}, states)
    return {mode: tables[f"_{mode}"]["y"] for mode in ("high", "low")}


def bias_impedances(folder, feed_henry, base_currents, loads):
    """Impedance of the bias network at each stage's base-bias node, loaded by the stage's base current."""
    lines = ["Vsupply supply 0 {vdd}", f"Lfeed supply vcc {feed_henry:g}", "Ren supply en 1k",
             "Xptat ip1 ip2 vcc 0 en enb ptat_core", "Xmirror ip1 ip2 vb1 vb2 vcc 0 enb enb1 bias_mirror",
             f"Ibase1 vb1 0 dc {base_currents['vb1']:.6g}", f"Ibase2 vb2 0 dc {base_currents['vb2']:.6g}",
             "Iprobe1 0 vb1 dc 0 ac 0", "Iprobe2 0 vb2 dc 0 ac 0",
             *[f"Xwire_{net} {net} 0 cparasitic c={farad:g}" for net, farad in loads if net in ("ip1", "ip2")],
             UNIT_OPTIONS,
             # guess pg from the supply as the benches' guide does; a fixed 0.8 V failed at slow_hot on the schematic
             ".nodeset v(xptat.nb)=0.85 v(xptat.pg)={vdd-0.7} v(xptat.eb)=0.06 v(ip1)=0.78 v(ip2)=0.84",
             "+ v(vb1)=0.78 v(vb2)=0.84 v(xmirror.b1)=0.75 v(xmirror.b2)=0.8"]
    states = [(probe, [f"alter iprobe{probe} ac = 1", f"alter iprobe{other} ac = 0"])
              for probe, other in (("1", "2"), ("2", "1"))]
    tables = sweep_tables(folder, "bias", lines, {"z1": "v(vb1)", "z2": "v(vb2)"}, states)
    return {f"z_vb{probe}": tables[probe][f"z{probe}"] for probe in ("1", "2")}


def passive_tables(folder, passives, headers, voltages, feed_henry, base_currents, loads):
    """Impedances of the bias network and admittances of the passives, each opened resistor in series with its
    header."""
    tables = bias_impedances(folder, feed_henry, base_currents, loads)
    tables.update(passive_admittances(folder, passives))

    # put each header in series with the resistor that it opens
    for name, admittance in header_admittances(folder, headers, voltages).items():
        tables[name] = 1 / (1 / tables[name] + 1 / admittance)
    return tables
