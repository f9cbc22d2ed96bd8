"""Power-down and wake-up figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table, value_at  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# timeline of the bench's enable drive
WAKE_S = 4e-6
SLEEP_S = 6e-6
OFF_SETTLED_S = 3.9e-6
END_S = 8e-6
AFTER_SLEEP_S = 1e-6
WAKE_CHECKS_S = (200e-9, 500e-9)
WAKE_SIGNALS = ("ic1", "ic2", "iptat", "ip1", "ip2")

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
# the blocks whose nets the bench saves for the thin-oxide check, by the prefix of their columns
THIN_OXIDE_CELLS = {"ptat_core": "ptat", "cb_core": "cb"}
GROUND_NETS = ("gnd", "0")


def thin_oxide_devices(circuit_folder):
    """Cell, drain, gate and source nets of every thin-oxide MOS, which may sit only in the blocks that the bench probes."""
    devices = []
    for name in sorted(os.listdir(circuit_folder)):
        if not name.endswith(".spice"):
            continue
        cell = None
        with open(os.path.join(circuit_folder, name)) as handle:
            for line in handle:
                fields = line.split()
                if not fields or fields[0].startswith("*"):
                    continue
                if fields[0].lower() == ".subckt":
                    cell = fields[1].lower()
                    continue
                models = [field for field in fields if field.lower() in THIN_OXIDE]
                if not models:
                    continue
                if cell not in THIN_OXIDE_CELLS:
                    raise MeasureError(f"{fields[0]} in {cell} is thin-oxide, but the bench saves only the nets of "
                                       f"{', '.join(THIN_OXIDE_CELLS)}")
                drain, gate, source = (field.lower() for field in fields[1:4])
                devices.append((f"{fields[0]} in {cell}", cell, drain, gate, source))
    if not devices:
        raise MeasureError(f"no thin-oxide device found in {circuit_folder}")
    return devices


def net_voltage(table, cell, net):
    if net in GROUND_NETS:
        return np.zeros_like(table["time"])
    column = f"{THIN_OXIDE_CELLS[cell]}_{net}"
    if column not in table:
        raise MeasureError(f"the bench saves no voltage of {cell}'s net {net}")
    return table[column]


def thin_oxide_stress(table, devices):
    """Largest gate-source, gate-drain and drain-source voltage of any thin-oxide device over the run."""
    worst, where = -1.0, None
    for device, cell, drain, gate, source in devices:
        voltages = {name: net_voltage(table, cell, net) for name, net in (("d", drain), ("g", gate), ("s", source))}
        for pair in ("gs", "gd", "ds"):
            peak = float(np.max(np.abs(voltages[pair[0]] - voltages[pair[1]])))
            if peak > worst:
                worst, where = peak, f"{device} v{pair}"
    return worst, where


def figures(cycle, live, devices):
    for name in ("time", "isupply") + WAKE_SIGNALS:
        if name not in cycle:
            raise MeasureError(f"power-down data has no column {name}")
    for name in WAKE_SIGNALS:
        if name not in live:
            raise MeasureError(f"live data has no column {name}")
    time = cycle["time"]
    if time[-1] < END_S * (1 - 1e-6):
        raise MeasureError(f"the power-down run ends at {time[-1]:g} s, short of {END_S:g} s")
    result = {
        "ioff_ua": 1e6 * value_at(time, cycle["isupply"], OFF_SETTLED_S),
        "ioff_after_1us_ua": 1e6 * value_at(time, cycle["isupply"], SLEEP_S + AFTER_SLEEP_S),
        "ion_ma": 1e3 * value_at(time, cycle["isupply"], SLEEP_S - 1e-9),
    }

    # every HBT in both power-down states: after a ramp with en low, and 2 us after en falls
    vce = {name: max(value_at(time, values, OFF_SETTLED_S), value_at(time, values, END_S))
           for name, values in cycle.items() if name.startswith("vce_")}
    if not vce:
        raise MeasureError("power-down data holds no HBT collector-emitter voltage")
    worst = max(vce, key=vce.get)
    print(f"largest Vce with en low is {worst[len('vce_'):]} at {vce[worst]:.4f} V")
    result["vce_off_max_v"] = vce[worst]

    # every HBT over the whole run: the supply ramp, the wake-up and the power-down included
    peaks = {name: float(np.max(values)) for name, values in cycle.items() if name.startswith("vce_")}
    worst = max(peaks, key=peaks.get)
    at = time[int(np.argmax(cycle[worst]))]
    print(f"largest Vce over the run is {worst[len('vce_'):]} at {peaks[worst]:.4f} V, {at * 1e6:.4f} us")
    result["vce_run_max_v"] = peaks[worst]

    stress, where = thin_oxide_stress(cycle, devices)
    print(f"largest thin-oxide voltage is {where} at {stress:.4f} V")
    result["thin_oxide_max_v"] = stress

    # compare each current after the wake-up with the live run at the same time
    for delay in WAKE_CHECKS_S:
        errors = {}
        for name in WAKE_SIGNALS:
            reference = value_at(live["time"], live[name], WAKE_S + delay)
            if abs(reference) < 1e-9:
                raise MeasureError(f"live reference of {name} is {reference:g}, so the core is dead in both runs")
            errors[name] = 100 * abs(value_at(time, cycle[name], WAKE_S + delay) / reference - 1)
            result[f"{name}_wake_{delay * 1e9:.0f}ns_pct"] = errors[name]
        result[f"wake_error_{delay * 1e9:.0f}ns_pct"] = max(errors[name] for name in ("ic1", "ic2", "iptat"))
    return result


def measure(folder):
    cycle = read_table(os.path.join(folder, "powerdown_cycle.txt"))
    live = read_table(os.path.join(folder, "powerdown_live.txt"))
    return figures(cycle, live, thin_oxide_devices(os.path.join(ROOT, "circuit")))


if __name__ == "__main__":
    main(measure)
