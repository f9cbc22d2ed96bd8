"""Truka model amplifier"""

import os

from netlist import ROOT, ModelError, echoed, run_ngspice, spice_number

# ports, supply feed and operating-point guide of the amplifier benches
PORTS = os.path.join(ROOT, "benches", "amplifier_ports.inc")
GUIDE = os.path.join(ROOT, "benches", "operating_point.inc")

# fundamental of the two-tone test, where S21 is read
FUNDAMENTAL_HZ = 31e9

# nets of the amplifier deck, as the whole-amplifier benches name them
AMPLIFIER_NETS = {
    "rfin": "rfin",
    "base": "xdut.xinput.xcore.base",
    "col": "xdut.col",
    "drop": "xdut.xinput.xcore.drop",
    "lp1": "xdut.xinput.lp1",
    "base2": "xdut.xgain.xcore.base2",
    "e2": "xdut.xgain.e2",
    "mid": "xdut.xgain.xcore.mid",
    "base3": "xdut.xgain.xcore.base3",
    "col3": "xdut.xgain.col3",
    "vb1": "xdut.vb1",
    "vb2": "xdut.vb2",
    "vcc": "vcc",
    "enb": "xdut.enb",
    "enb1": "xdut.enb1",
    "feed1": "xdut.xinput.xcore.feed1",
    "feed3": "xdut.xgain.xcore.feed3",
}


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


# start the unheated units and the bias network in gmin stepping, as the amplifier benches do
UNIT_OPTIONS = guide_options()


def simulate_amplifier(folder):
    """Operating point of the whole amplifier in the S-parameter bench, and its S21 at the fundamental in each
    gain mode."""
    lines = [f".include {PORTS}", f".include {GUIDE}", ".control", "op"]
    for name, net in AMPLIFIER_NETS.items():
        lines += [f"let v_{name} = v({net})", f'echo "v_{name} = $&v_{name}"']
    for mode in ("high", "low"):
        if mode == "low":
            lines += ["let full = @vsupply[dc]", "alter vgain_low dc = $&full"]
        lines += [f"sp lin 3 {FUNDAMENTAL_HZ - 0.5e9:g} {FUNDAMENTAL_HZ + 0.5e9:g}",
                  "let s21_db = db(S_2_1)", f"let s21_{mode} = s21_db[1]", f'echo "s21_{mode} = $&s21_{mode}"']
    lines.append(".endc")
    log = run_ngspice(folder, "amplifier", "\n".join(lines))
    values = echoed(log, [f"v_{name}" for name in AMPLIFIER_NETS] + ["s21_high", "s21_low"])
    voltages = {name: values[f"v_{name}"] for name in AMPLIFIER_NETS}
    return voltages, {mode: values[f"s21_{mode}"] for mode in ("high", "low")}
