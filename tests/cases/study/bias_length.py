"""Current of a sizing at the locked corners and the crossing against the reference's rppd length.

    python tests/cases/study/bias_length.py [SIZING]

prints the currents at each length of a fixed list, then the shortest length on a 0.1 um step
whose greatest current times 1 + sigmas x spread stays within the bounds' current_max_ma.
"""

import dataclasses
import math
import sys
from pathlib import Path

from hespeak import bounds as bounds_module
from hespeak import optimise
from hespeak import spec as specification
from hespeak.sim import Job, run_all
from hespeak.sizing import load

ROOT = specification.ROOT
BUILD = ROOT / "build" / "study" / "bias_length"
LENGTHS_UM = (70.0, 76.1, 80.0, 85.0, 90.0, 95.0, 100.0)
STEP_UM = 0.1


def currents(sizing, length, corner_set, spec, workers):
    """Supply current in mA at each corner and at the crossing, with the reference at length."""
    chosen = dataclasses.replace(sizing, bias=dataclasses.replace(sizing.bias, rs_l_um=length))
    folder = BUILD / f"l{length:g}"
    jobs = []
    for corner in corner_set.values():
        text, files = optimise.rf_deck(chosen, corner, folder / corner.name, spec, bench="op")
        jobs.append(Job(corner.name, text, folder / corner.name, files, timeout=300))
    run_all(jobs, workers)
    return {name: optimise.crossing_current(folder / name) for name in corner_set}


def budget(found, bias):
    return max(found.values()) * (1 + bias["sigmas"] * bias["spread"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    sizing = load(argv[0] if argv else ROOT / "design" / "lna_sizing.toml")
    read = bounds_module.load()
    bias = read.tables["bias"]
    spec = specification.load()
    corner_set = {**optimise.corners(), "crossing": optimise.crossing_corner(read)}
    workers = 4

    print("| rppd length (um) | " + " | ".join(f"{name} (mA)" for name in corner_set) + " | budget (mA) |")
    print("|---" * (len(corner_set) + 2) + "|")
    table = {}
    for length in LENGTHS_UM:
        table[length] = currents(sizing, length, corner_set, spec, workers)
        print(f"| {length:g} | " + " | ".join(f"{table[length][name]:.3f}" for name in corner_set)
              + f" | {budget(table[length], bias):.3f} |")

    # bisection on the 0.1 um step between the listed lengths that bracket the limit
    limit = bias["current_max_ma"]
    inside = [length for length in LENGTHS_UM if budget(table[length], bias) <= limit]
    outside = [length for length in LENGTHS_UM if budget(table[length], bias) > limit]
    if not inside or not outside or max(outside) > min(inside):
        print("error: the listed lengths do not bracket the current limit once", file=sys.stderr)
        return 1
    low, high = round(max(outside) / STEP_UM), round(min(inside) / STEP_UM)
    while high - low > 1:
        middle = (low + high) // 2
        if budget(currents(sizing, middle * STEP_UM, corner_set, spec, workers), bias) <= limit:
            high = middle
        else:
            low = middle
    length = round(high * STEP_UM, 4)
    found = currents(sizing, length, corner_set, spec, workers)
    where = max(found, key=found.get)
    print(f"\nShortest length within {limit:g} mA: {length:g} um, greatest current {found[where]:.3f} mA at {where}, "
          f"budget {budget(found, bias):.3f} mA.")
    return 0 if math.isfinite(budget(found, bias)) else 1


if __name__ == "__main__":
    sys.exit(main())
