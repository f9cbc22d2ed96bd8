"""Operating point at the end of a supply ramp"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runfiles import MeasureError, main, read_table, value_at  # noqa: E402

END_S = 3e-6
# mirror ratios: RF units over reference units
MIRROR_RATIO = {"1": 3, "2": 4}


def figures(table):
    for column in ("time", "vcc", "isupply", "ic1", "ie2", "ic3", "ip1", "ip2"):
        if column not in table:
            raise MeasureError(f"DC data has no column {column}")
    time = table["time"]
    at_end = {name: value_at(time, values, END_S) for name, values in table.items()}

    # L_E2 carries Ic2 (1 + 1/beta) and Lp2 Ic2 beta/(beta + 1), so their geometric mean is Ic2
    if at_end["ie2"] <= 0 or at_end["ic3"] <= 0:
        raise MeasureError("stage 2 carries no current at the end of the ramp")
    at_end["ic2"] = math.sqrt(at_end["ie2"] * at_end["ic3"])
    vce = {name: value for name, value in at_end.items() if name.startswith("vce_")}
    vcb = {name: value for name, value in at_end.items() if name.startswith("vcb_")}
    vsd = {name: value for name, value in at_end.items() if name.startswith("vsd_")}
    if not vce:
        raise MeasureError("DC data holds no HBT collector-emitter voltage")

    result = {
        "vce_max_v": max(vce.values()),
        "power_mw": 1e3 * at_end["vcc"] * at_end["isupply"],
        "ic1_ma": 1e3 * at_end["ic1"],
        "ic2_ma": 1e3 * at_end["ic2"],
    }

    # compare each stage current with N times its mirror input
    for stage, ratio in MIRROR_RATIO.items():
        mirror_input = at_end[f"ip{stage}"]
        if mirror_input <= 0:
            raise MeasureError(f"mirror input ip{stage} is {mirror_input:g} A, so the core is off")
        result[f"mirror{stage}_error_pct"] = 100 * (at_end[f"ic{stage}"] / (ratio * mirror_input) - 1)

    worst = max(vce, key=vce.get)
    print(f"largest Vce is {worst[len('vce_'):]} at {vce[worst]:.4f} V")
    for name, value in sorted(vcb.items()):
        result[f"{name}_v"] = value
    if vsd:
        result["vsd_min_v"] = min(vsd.values())
    for name, value in sorted(at_end.items()):
        if name.startswith(("vref_", "vsd_")):
            result[name] = value
    return result


def measure(folder):
    return figures(read_table(os.path.join(folder, "dc.txt")))


if __name__ == "__main__":
    main(measure)
