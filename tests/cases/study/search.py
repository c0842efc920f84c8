"""Worst-corner search of lna_core's networks on the ideal-coil rf bench, one arrangement at a time.

A differential evolution with a fixed seed and fixed counts looks for the sizing with the least
worst normalised shortfall of S21, S11 and NF over the search corners, and a Nelder-Mead run
polishes its best point. Coils are stand-ins with fixed Q, so the result gives targets (L, Q, k),
not geometry. Results go to build/study/search/ as JSON and as a sizing file.
"""

import argparse
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution, minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna  # noqa: E402

from hespeak.headroom import MARGIN_MIN_V  # noqa: E402
from hespeak.sim import SimError, run  # noqa: E402
from hespeak.sizing import CMIM_PF_PER_UM2, Bias, Mim, MimBank, Mos, Resistor, Sizing  # noqa: E402
from hespeak.sizing import Coil, TappedCoil  # noqa: E402

SEARCH_CORNERS = ("tt", "slow_hot", "fast_cold", "hot_lowres")
SEED = 20261224

# Q of each coil at 5 GHz, inside the measured ranges of "A Wideband Low Power Low-Noise
# Amplifier in CMOS Technology", section IV (L3,4 11.5 to 13.9, L1,2 8.8 to 10.7, LL 8 to 11.8)
Q = {"l34": 12.0, "l12": 10.0, "ll": 10.0, "lpad": 10.0}

# Largest inductance end to end, nH. The stand-ins have no winding capacitance, so a search
# left free would lean on coils whose self-resonance falls in band.
L_MAX_NH = {"l34": 8.0, "l12": 9.0, "ll": 5.0, "lpad": 3.0}

# variable, low, high; inductors in nH, capacitors in pF and resistors in ohm are searched on
# a log scale, couplings on a linear one
COMMON = [
    ("l34_nh", 0.5, L_MAX_NH["l34"]),
    ("l34_k", 0.3, 0.75),
    ("l12_nh", 0.5, L_MAX_NH["l12"]),
    ("l12_k", 0.3, 0.75),
    ("ll_nh", 0.1, L_MAX_NH["ll"]),
    ("rf_ohm", 300.0, 6000.0),
    ("cf_pf", 0.1, 4.0),
    ("cb_pf", 0.1, 6.0),
    ("cout_pf", 0.1, 4.0),
    ("ctap_pf", 0.01, 0.5),
    ("cdrain_pf", 0.01, 0.5),
]
VARIABLES = {
    "paper order": COMMON,
    "input autotransformer": COMMON + [("lpad_nh", 0.1, L_MAX_NH["lpad"]), ("cpad_pf", 0.02, 0.6)],
}
LINEAR = {"l34_k", "l12_k"}


def scaled(arrangement):
    """Search box: log10 of every variable but the couplings."""
    return [(low, high) if name in LINEAR else (math.log10(low), math.log10(high))
            for name, low, high in VARIABLES[arrangement]]


def unscaled(arrangement, vector):
    return {name: value if name in LINEAR else 10.0 ** value
            for (name, _, _), value in zip(VARIABLES[arrangement], vector)}


# Fixed parts. The recorded runs drew M1 as three instances of 40.02 um, which review item R24
# replaced with one device of six fingers of the same width. Retune M1's width or the reference
# before searching again, because as one device M1 draws about 31 % more from the same VB.
M1 = Mos(120.06, 0.13, 6)
M2 = Mos(42.0, 0.13, 6)
RB = Resistor(0.5, 20.0)
CBYP = Mim(30.0, 30.0)
CDEC = MimBank(40.0, 40.0, 4)
RDEC = Resistor(30.0, 0.885)
BIAS = Bias(76.1)

# rppd of 1 um width: R = sheet * l / (w + 0.006 um) + 70 ohm of heads, typical sheet
RPPD_SHEET_OHM = 260.0
RPPD_HEADS_OHM = 70.0
# a capacitor under this is left out of the cell
C_SMALLEST_PF = 0.02


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def mim(pf):
    if pf < C_SMALLEST_PF:
        return None
    side = snap(math.sqrt(pf / CMIM_PF_PER_UM2), 0.005)
    return Mim(max(side, 1.14), max(side, 1.14))


def rppd(ohm):
    length = (ohm - RPPD_HEADS_OHM) * 1.006 / RPPD_SHEET_OHM
    return Resistor(1.0, snap(max(length, 0.5), 0.005))


def coil(name, nh, k=None):
    # The stand-ins read only the targets; the geometry is picked after the search.
    if k is None:
        return Coil(0.0, 0.0, 0.0, 0, nh, Q[name])
    return TappedCoil(0.0, 0.0, 0.0, 0, nh, Q[name], k)


def candidate(arrangement, vector):
    values = unscaled(arrangement, vector)
    autotransformer = arrangement == "input autotransformer"
    return Sizing(
        arrangement=arrangement,
        m1=M1,
        m2=M2,
        l34=coil("l34", values["l34_nh"], values["l34_k"]),
        l12=coil("l12", values["l12_nh"], values["l12_k"]),
        ll=coil("ll", values["ll_nh"]),
        rf=rppd(values["rf_ohm"]),
        rb=RB,
        cb=mim(values["cb_pf"]),
        cf=mim(values["cf_pf"]),
        cout=mim(values["cout_pf"]),
        cbyp=CBYP,
        cdec=CDEC,
        rdec=RDEC,
        bias=BIAS,
        lpad=coil("lpad", values["lpad_nh"]) if autotransformer else None,
        cpad=mim(values["cpad_pf"]) if autotransformer else None,
        ctap=mim(values["ctap_pf"]),
        cdrain=mim(values["cdrain_pf"]),
    )


class Evaluator:
    """Runs a candidate at every search corner, one run folder per worker."""

    def __init__(self, arrangement, corners, folder):
        self.arrangement = arrangement
        self.corners = corners
        self.folder = folder
        self.idd_max_ma = lna.limit("idd", "max")
        self.local = threading.local()
        self.slots = iter(range(10_000))
        self.lock = threading.Lock()
        self.count = 0
        self.failures = 0
        self.best = (math.inf, None)

    def slot(self):
        if not hasattr(self.local, "slot"):
            with self.lock:
                self.local.slot = next(self.slots)
        return self.local.slot

    def figures(self, sizing):
        rows = []
        for corner in self.corners:
            folder = self.folder / f"worker{self.slot()}" / corner.name
            job = lna.rf_job(sizing, corner, folder)
            rows.append(lna.rf_figures(folder, run(job), corner))
        return rows

    def shortfall(self, rows):
        s21_min, s11_max, nf_max = lna.limit("s21_min", "min"), lna.limit("s11_max", "max"), lna.limit("nf_max", "max")
        worst = -math.inf
        for row in rows:
            short = max(
                (s21_min - row["s21_min_db"]) / abs(s21_min),
                (row["s11_max_db"] - s11_max) / abs(s11_max),
                (row["nf_max_db"] - nf_max) / nf_max,
            )
            # steep penalties: stability, headroom, current
            short += 10 * max(1.05 - row["k_min"], 0) + 10 * max(1.0 - row["mu_min"], 0)
            short += 10 * max(MARGIN_MIN_V - row["headroom"].margin_v, 0)
            short += 10 * max(row["idd_ma"] - 0.97 * self.idd_max_ma, 0)
            worst = max(worst, short)
        return worst

    def __call__(self, vector):
        sizing = candidate(self.arrangement, vector)
        try:
            cost = self.shortfall(self.figures(sizing))
        except SimError as error:
            # a run that fails makes the candidate infeasible, never a zero
            with self.lock:
                self.failures += 1
            print(f"  infeasible: {error}", file=sys.stderr)
            cost = 100.0
        with self.lock:
            self.count += 1
            if cost < self.best[0]:
                self.best = (cost, np.array(vector))
        return cost


def start_box(arrangement, start, spread):
    """A box around a previous result, inside the full one, and its point in search units."""
    full = scaled(arrangement)
    point, box = [], []
    for (name, _, _), (low, high) in zip(VARIABLES[arrangement], full):
        value = start["variables"].get(name)
        if value is None:
            raise SystemExit(f"the start point has no value for {name}")
        if name in LINEAR:
            centre, half = value, spread * (high - low)
        else:
            centre, half = math.log10(value), math.log10(1 + spread)
        centre = min(max(centre, low), high)
        box.append((max(low, centre - half), min(high, centre + half)))
        # a start on the box's edge is moved in a hair, which the solver's own scaling needs
        edge = 1e-9 * (box[-1][1] - box[-1][0])
        point.append(min(max(centre, box[-1][0] + edge), box[-1][1] - edge))
    return box, np.array(point)


def search(arrangement, generations, population, polish, jobs, seed, start=None, spread=None):
    corners = lna.corners()
    chosen = [corners[name] for name in SEARCH_CORNERS]
    folder = lna.BUILD / "search" / arrangement.replace(" ", "_")
    evaluate = Evaluator(arrangement, chosen, folder)
    bounds, first = start_box(arrangement, start, spread) if start else (scaled(arrangement), None)
    started = time.time()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def progress(vector, convergence=None):
            progress.generation += 1
            print(f"  {arrangement}: generation {progress.generation}, {evaluate.count} candidates, "
                  f"best shortfall {evaluate.best[0]:.4f}", flush=True)
        progress.generation = 0

        differential_evolution(
            evaluate, bounds, maxiter=generations, popsize=population, seed=seed, x0=first,
            workers=pool.map, updating="deferred", polish=False, tol=0, callback=progress,
        )

    # polish, bounded by clipping into the box
    low, high = np.array(bounds).T
    best_point = evaluate.best[1]
    minimize(lambda x: evaluate(np.clip(x, low, high)), best_point, method="Nelder-Mead",
             options=dict(maxfev=polish, xatol=1e-4, fatol=1e-5, initial_simplex=_simplex(best_point, low, high)))

    cost, vector = evaluate.best
    sizing = candidate(arrangement, vector)
    every = [corners[name] for name in corners]
    checker = Evaluator(arrangement, every, folder / "final")
    rows = checker.figures(sizing)
    return dict(
        arrangement=arrangement, seed=seed, generations=generations, population=population,
        polish=polish, start=start["file"] if start else None, spread=spread,
        candidates=evaluate.count, failures=evaluate.failures,
        seconds=round(time.time() - started), shortfall=cost,
        variables={name: float(value) for name, value in unscaled(arrangement, vector).items()},
        sizing=_plain(asdict(sizing)),
        corners=[{key: (value.margin_v if key == "headroom" else value) for key, value in row.items()} for row in rows],
    )


def _simplex(start, low, high):
    points = [start]
    for index in range(len(start)):
        point = start.copy()
        step = 0.05 * (high[index] - low[index])
        point[index] = start[index] + step if start[index] + step <= high[index] else start[index] - step
        points.append(point)
    return np.array(points)


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, float):
        return round(value, 6)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--arrangement", choices=sorted(VARIABLES), action="append")
    parser.add_argument("--generations", type=int, default=60)
    parser.add_argument("--population", type=int, default=10)
    parser.add_argument("--polish", type=int, default=600)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--start", type=Path, help="a result to search around, with --spread")
    parser.add_argument("--spread", type=float, default=0.2,
                        help="half width of the box around --start: a fraction of each value, of the range for k")
    parser.add_argument("--tag", default="", help="suffix of the result's file name")
    args = parser.parse_args(argv)

    start = None
    if args.start:
        start = json.loads(args.start.read_text(encoding="utf-8"))
        start["file"] = str(args.start)

    output = lna.BUILD / "search"
    output.mkdir(parents=True, exist_ok=True)
    for arrangement in args.arrangement or sorted(VARIABLES):
        if start and start["arrangement"] != arrangement:
            continue
        result = search(arrangement, args.generations, args.population, args.polish, args.jobs, args.seed,
                        start, args.spread if start else None)
        path = output / f"{arrangement.replace(' ', '_')}{args.tag}.json"
        path.write_text(json.dumps(result, indent=2) + "\n", encoding="utf-8")
        print(f"{arrangement}: shortfall {result['shortfall']:.4f} after {result['candidates']} candidates, "
              f"{result['failures']} failed runs, {result['seconds']} s; wrote {path}")
        for row in result["corners"]:
            print("  " + ", ".join(f"{key} {value:.3f}" if isinstance(value, float) else f"{value}"
                                   for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
