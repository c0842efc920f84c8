"""Worst-corner evaluation of lna_core sizings on the rf bench, for the optimiser."""

import math
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import decks
from . import spec as specification
from .netlist import render
from .post import rf_figures, rf_fom
from .measure import read_noise_factor, read_touchstone
from .sim import Job, SimError, figures, run_all

ROOT = specification.ROOT
LIMITS = ROOT / "signoff" / "lna.limits.toml"
MODELS = ROOT / "models" / "inductors.spice"

# figures whose least value over the corners counts, and those whose greatest counts
LEAST = ("s21_min_db", "k_min", "mu_min", "iip3_dbm", "m1_vds_margin_v")
GREATEST = ("s11_max_db", "nf_max_db", "idd_ma")

HEADROOM_MIN_V = 0.1


class OptimiseError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def corners(path=LIMITS):
    """The locked corners, by name."""
    try:
        rows = tomllib.loads(Path(path).read_text(encoding="utf-8"))["corner"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise OptimiseError(f"{path}: cannot read the corners ({error})") from None
    return {row["name"]: Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                row.get("res", "typ"), row.get("cap", "typ")) for row in rows}


def worst_corner(results):
    """Worst value of each figure over the corners, with its corner: {figure: (value, corner)}.

    results maps a corner name to that corner's figures. A figure that some corner lacks is an
    error, so a failed run can never look like a good one.
    """
    if not results:
        raise OptimiseError("no corner results to reduce")
    names = set().union(*(set(values) for values in results.values()))
    worst = {}
    for name in sorted(names):
        if name in LEAST:
            pick = min
        elif name in GREATEST:
            pick = max
        else:
            continue
        missing = [corner for corner, values in results.items() if name not in values]
        if missing:
            raise OptimiseError(f"{name} is missing at {', '.join(missing)}")
        corner = pick(results, key=lambda corner: results[corner][name])
        worst[name] = (results[corner][name], corner)
    return worst


def rf_deck(sizing, corner, folder, spec):
    """The rendered rf deck with the corner's models, supply and temperature, and the cell."""
    deck = decks.render("rf", spec, folder)
    title, body = deck.split("\n", 1)
    header = "\n".join([
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".include {MODELS}",
        ".include cell.spice",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])
    return f"{title}\n{header}\n{body}", {"cell.spice": render(sizing)}


def rf_corner_figures(folder, corner, spec):
    """Figures of one finished rf run; an unparsed or missing result raises SimError."""
    log = (folder / "ngspice.log").read_text(encoding="utf-8", errors="replace")
    op = figures(log, ["idd_ma", "m1_vds_margin_v"], source=str(folder))
    two_port = read_touchstone(folder / "rf.s2p")
    noise = read_noise_factor(folder / "noise.txt", spec.z0_ohm)
    values = {**op, **rf_figures(two_port, *noise, spec)}
    values["fom"] = rf_fom(two_port, *noise, op["idd_ma"], corner.vdd, spec)
    return values


def evaluate(sizing, folder, corner_set=None, spec=None, workers=None):
    """rf figures of a sizing at each corner and their worst, or the error that made it infeasible.

    Returns (results, worst, error); error is None for a feasible candidate.
    """
    spec = spec or specification.load()
    corner_set = corner_set or corners()
    folder = Path(folder)
    jobs = []
    for corner in corner_set.values():
        run_folder = folder / corner.name
        text, files = rf_deck(sizing, corner, run_folder, spec)
        jobs.append(Job(f"rf {corner.name}", text, run_folder, files, timeout=300))
    try:
        run_all(jobs, workers)
        results = {corner.name: rf_corner_figures(folder / corner.name, corner, spec)
                   for corner in corner_set.values()}
        worst = worst_corner(results)
    except (SimError, OptimiseError, ValueError) as error:
        return None, None, str(error)
    margin, where = worst["m1_vds_margin_v"]
    if margin < HEADROOM_MIN_V:
        return results, worst, f"VDS1 - VDsat1 is {margin:.3f} V at {where}, under {HEADROOM_MIN_V} V"
    return results, worst, None


def clear(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)


def shortfall(worst, limits):
    """Normalised shortfall of each binding row: positive where the row misses, by how much."""
    result = {}
    for row, (figure, bound, edge) in limits.items():
        value = worst[figure][0]
        scale = max(abs(edge), 1.0)
        result[row] = (edge - value) / scale if bound == "min" else (value - edge) / scale
    return result


def binding_limits(path=LIMITS):
    """Binding rf rows of the locked specification: {row: (figure, 'min' or 'max', limit)}."""
    document = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    found = {}
    for row in document.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench != "rf" or row.get("stretch"):
            continue
        for bound in ("min", "max"):
            if bound in row:
                found[row["name"]] = (figure, bound, float(row[bound]))
    if not found:
        raise OptimiseError(f"{path}: no binding rf row")
    return found


def is_finite(value):
    return isinstance(value, float) and math.isfinite(value)
