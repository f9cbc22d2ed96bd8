"""Operating point at the end of a supply ramp"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table, value_at  # noqa: E402

END_S = 3e-6
IC1_AT_300K_A = 0.52e-3
IC2_AT_300K_A = 3.0e-3


def figures(table, temperature_c):
    for column in ("time", "vcc", "isupply", "ic1", "ic2"):
        if column not in table:
            raise MeasureError(f"DC data has no column {column}")
    time = table["time"]
    at_end = {name: value_at(time, values, END_S) for name, values in table.items()}
    vce = {name: value for name, value in at_end.items() if name.startswith("vce_")}
    vsd = {name: value for name, value in at_end.items() if name.startswith("vsd_")}
    if not vce:
        raise MeasureError("DC data holds no HBT collector-emitter voltage")

    # scale the planned currents as PTAT
    scale = (temperature_c + 273.15) / 300.0
    result = {
        "vce_max_v": max(vce.values()),
        "power_mw": 1e3 * at_end["vcc"] * at_end["isupply"],
        "ic1_ma": 1e3 * at_end["ic1"],
        "ic2_ma": 1e3 * at_end["ic2"],
        "ic1_error_pct": 100 * (at_end["ic1"] / (IC1_AT_300K_A * scale) - 1),
        "ic2_error_pct": 100 * (at_end["ic2"] / (IC2_AT_300K_A * scale) - 1),
    }
    if vsd:
        result["vsd_min_v"] = min(vsd.values())
    worst = max(vce, key=vce.get)
    print(f"largest Vce is {worst[len('vce_'):]} at {vce[worst]:.4f} V")
    for name, value in sorted(at_end.items()):
        if name.startswith(("vref_", "vsd_")):
            result[name] = value
    return result


def measure(folder):
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return figures(read_table(os.path.join(folder, "dc.txt")), float(temperature))


if __name__ == "__main__":
    main(measure)
