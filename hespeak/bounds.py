"""Search bounds of lna_core (design/lna_bounds.toml) and the sizing of one point inside them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spiral
from .sizing import (ARRANGEMENTS, CASCODE_W_MIN_UM, CMIM_MAX_PF, CMIM_PF_PER_UM2, CMIM_SIDE_MIN_UM,
                     COIL_GRID_UM, COIL_S_MIN_UM, COIL_W_MIN_UM, DECOUPLING_COUNT_MIN, LAYOUT_GRID_UM,
                     LBE_AREA_MAX_UM2, LBE_AREA_MIN_UM2, MOS_FINGERS, NOFILL_WIDTH_MAX_UM, RPPD_L_MIN_UM,
                     coil_max_d_um, coil_min_d_um, from_document, lbe_area_um2)

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = ROOT / "design" / "lna_bounds.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

COILS = {"l34": "inductor3", "l12": "inductor3", "ll": "inductor2", "lpad": "inductor2"}
MIMS = ("cb", "cf", "cout", "cbyp", "ctap", "cdrain", "cpad")
COIL_KEYS = ("w_um", "d_max_um", "turns", "etched", "lbe_area_um2")
MAKEUP_KEYS = ("share", "least_nh", "w_um", "d_max_um", "turns", "etched", "lbe_area_um2")
BIAS_KEYS = ("rs_l_um", "current_max_ma", "spread", "sigmas", "crossing")
TABLES = {"m1": ("w_um",), "m2": ("w_um",), "rf": ("l_um",), "rdec": ("l_um",), "cdec": ("count",),
          **{name: COIL_KEYS for name in COILS}, "lm": MAKEUP_KEYS,
          **{name: ("side_um",) for name in MIMS}, "bias": BIAS_KEYS}

# parts that the search does not vary
MOS_L_UM = 0.13
RF_W_UM = 1.0
RB = {"w_um": 0.5, "l_um": 20.0}
RDEC_W_UM = 30.0
CDEC_SIDE_UM = 40.0

# The coil model was held against the field solver up to its fixture's largest inner diameter,
# and the search may go half as far again.
FIXTURE_REACH = 1.5

# The current constraint of both phases: the greatest current of the locked corners and of this
# crossing, times 1 + sigmas x spread, within current_max_ma.
CROSSING = {"process": "ff", "temp": 85.0, "vdd": 1.26, "res": "bcs", "cap": "bcs"}
SIGMAS_MIN = 3

# bisection steps for a coil diameter on its 0.01 um grid
_SOLVE_STEPS = 40


class BoundsError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    log: bool = False
    choices: tuple = ()


@dataclass(frozen=True)
class Bounds:
    source: str
    arrangements: tuple
    only: dict
    tables: dict


def _pair(fail, key, value, whole=False):
    if not isinstance(value, list) or len(value) != 2:
        raise fail(f"{key} must be [low, high]")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, int if whole else (int, float)) or not math.isfinite(item):
            raise fail(f"{key} holds {item!r}, not {'a whole number' if whole else 'a number'}")
    if not value[0] < value[1]:
        raise fail(f"{key} = {value}: low must lie below high")
    return float(value[0]), float(value[1])


def load(path=BOUNDS, limits=LIMITS):
    source = str(path)

    def fail(message):
        return BoundsError(f"{source}: {message}")

    try:
        document = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise fail("no such bounds file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise fail(f"cannot read the bounds file ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise fail(f"not valid TOML ({error})") from None

    arrangements = document.get("arrangements")
    if not isinstance(arrangements, list) or not arrangements:
        raise fail("arrangements must list at least one arrangement")
    for name in arrangements:
        if name not in ARRANGEMENTS:
            raise fail(f"arrangement {name!r} is not one of {', '.join(ARRANGEMENTS)}")
    only = document.get("only", {})
    if not isinstance(only, dict) or any(name not in arrangements or not isinstance(parts, list)
                                         for name, parts in only.items()):
        raise fail("only must map arrangements of the list to their own tables")
    for key in document:
        if key not in TABLES and key not in ("arrangements", "only"):
            raise fail(f"unknown table or key {key}")

    rows = _locked_rows(limits)
    tables = {}
    for name, keys in TABLES.items():
        table = document.get(name)
        if not isinstance(table, dict):
            raise fail(f"table [{name}] is missing")
        for key in table:
            if key not in keys:
                raise fail(f"unknown key {name}.{key}")
        for key in keys:
            if key not in table:
                raise fail(f"{name}.{key} is missing")
        tables[name] = _read(fail, name, table, rows)
    return Bounds(source, tuple(arrangements), {name: tuple(parts) for name, parts in only.items()}, tables)


def _locked_rows(path):
    """The idd and id_spread limits of the locked specification."""
    try:
        document = tomllib.loads(Path(path).read_text(encoding="utf-8"))
        rows = {row["name"]: float(row["max"]) for row in document["spec"] if row.get("name") in ("idd", "id_spread")}
    except FileNotFoundError:
        raise BoundsError(f"{path}: no such limits file") from None
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BoundsError(f"{path}: cannot read the idd and id_spread rows ({error})") from None
    for name in ("idd", "id_spread"):
        if name not in rows:
            raise BoundsError(f"{path}: no {name} row with a max")
    return rows


def fixture_reach_um():
    """Greatest inner diameter the search may give a coil, on the 0.01 um coil grid."""
    from .spiral_fixture import FixtureError, read

    try:
        largest = max(row.d_um for row in read().values())
    except FixtureError as error:
        raise BoundsError(f"the coil bound needs the field-solver fixture: {error}") from None
    return math.floor(FIXTURE_REACH * largest / COIL_GRID_UM + 1e-9) * COIL_GRID_UM


def smallest_inductor2_nh():
    """Modelled inductance of the smallest inductor2 the PCell draws: one turn of the least width."""
    d = coil_min_d_um(COIL_W_MIN_UM, COIL_S_MIN_UM, 1)
    return spiral.elements(spiral.Geometry.from_um("inductor2", COIL_W_MIN_UM, COIL_S_MIN_UM, d, 1)).inductance * 1e9


def _number(fail, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise fail(f"{key} = {value!r} is not a positive number")
    return float(value)


def _choices(fail, key, value, kind, what):
    if not isinstance(value, list) or not value or any(not isinstance(item, kind) or
                                                       (kind is int and isinstance(item, bool)) for item in value):
        raise fail(f"{key} must list {what}")
    if len(set(value)) != len(value):
        raise fail(f"{key} repeats a choice")
    return tuple(value)


def _read_coil_shape(fail, name, cell, table):
    w = _pair(fail, f"{name}.w_um", table["w_um"])
    if w[0] < COIL_W_MIN_UM:
        raise fail(f"{name}.w_um low {w[0]:g} is under the PCell's {COIL_W_MIN_UM:g} um")
    d_max = _number(fail, f"{name}.d_max_um", table["d_max_um"])
    reach = fixture_reach_um()
    if d_max > reach + 1e-9:
        raise fail(f"{name}.d_max_um = {d_max:g} is past {reach:.2f} um, {FIXTURE_REACH:g} times the "
                   f"field-solver fixture's largest inner diameter")
    turns = _choices(fail, f"{name}.turns", table["turns"], int, "whole numbers of turns")
    least = 2 if cell == "inductor3" else 1
    for count in turns:
        if count < least or (cell == "inductor3" and count % 2):
            raise fail(f"{name}.turns holds {count}, which {cell} cannot draw here")
    most = max(turns)
    if coil_max_d_um(w[1], COIL_S_MIN_UM, most) < coil_min_d_um(w[1], COIL_S_MIN_UM, most):
        raise fail(f"{name}.w_um high {w[1]:g} with {most} turns draws an IND octagon over "
                   f"{NOFILL_WIDTH_MAX_UM:g} um at its least d (GFil.i)")
    etched = _choices(fail, f"{name}.etched", table["etched"], bool, "true, false or both")
    area = _pair(fail, f"{name}.lbe_area_um2", table["lbe_area_um2"])
    if area[0] < LBE_AREA_MIN_UM2:
        raise fail(f"{name}.lbe_area_um2 low {area[0]:g} is under the {LBE_AREA_MIN_UM2:g} um2 of LBE.b2")
    if area[1] > LBE_AREA_MAX_UM2:
        raise fail(f"{name}.lbe_area_um2 high {area[1]:g} is over the {LBE_AREA_MAX_UM2:g} um2 of LBE.b1")
    return {"w_um": w, "d_max_um": d_max, "turns": turns, "etched": etched, "lbe_area_um2": area}


def _read_bias(fail, table, rows):
    length = _pair(fail, "bias.rs_l_um", table["rs_l_um"])
    if length[0] < RPPD_L_MIN_UM:
        raise fail(f"bias.rs_l_um low {length[0]:g} is under the rppd's {RPPD_L_MIN_UM:g} um")
    current = _number(fail, "bias.current_max_ma", table["current_max_ma"])
    if current > rows["idd"]:
        raise fail(f"bias.current_max_ma = {current:g} is over the idd row's {rows['idd']:g} mA")
    spread = _number(fail, "bias.spread", table["spread"])
    if spread < rows["id_spread"]:
        raise fail(f"bias.spread = {spread:g} is under the id_spread row's {rows['id_spread']:g}")
    sigmas = table["sigmas"]
    if isinstance(sigmas, bool) or not isinstance(sigmas, (int, float)) or sigmas < SIGMAS_MIN:
        raise fail(f"bias.sigmas = {sigmas!r} is under {SIGMAS_MIN}")
    crossing = table["crossing"]
    if not isinstance(crossing, dict) or set(crossing) != set(CROSSING):
        raise fail(f"bias.crossing must give {', '.join(CROSSING)}")
    for key, wanted in CROSSING.items():
        value = crossing[key]
        same = value == wanted if isinstance(wanted, str) else (
            not isinstance(value, bool) and isinstance(value, (int, float)) and math.isclose(value, wanted))
        if not same:
            raise fail(f"bias.crossing.{key} = {value!r}; the current constraint is taken at {wanted!r}")
    return {"rs_l_um": length, "current_max_ma": current, "spread": spread, "sigmas": float(sigmas),
            "crossing": dict(CROSSING)}


def _read(fail, name, table, rows):
    if name in COILS:
        return _read_coil_shape(fail, name, COILS[name], table)
    if name == "lm":
        shape = _read_coil_shape(fail, name, "inductor2", table)
        share = table["share"]
        if (not isinstance(share, list) or len(share) != 2 or any(isinstance(item, bool) or
                                                                   not isinstance(item, (int, float)) for item in share)
                or not 0 <= share[0] < share[1] < 1):
            raise fail(f"lm.share = {share!r} must be [low, high] with 0 <= low < high < 1")
        least = _number(fail, "lm.least_nh", table["least_nh"])
        floor = smallest_inductor2_nh()
        if least < floor:
            raise fail(f"lm.least_nh = {least:g} is under the {floor:.3f} nH of the smallest inductor2")
        return {**shape, "share": (float(share[0]), float(share[1])), "least_nh": least}
    if name == "bias":
        return _read_bias(fail, table, rows)
    if name in MIMS:
        side = _pair(fail, f"{name}.side_um", table["side_um"])
        if side[0] < CMIM_SIDE_MIN_UM:
            raise fail(f"{name}.side_um low {side[0]:g} is under the MIM's {CMIM_SIDE_MIN_UM:g} um")
        if side[1] ** 2 * CMIM_PF_PER_UM2 > CMIM_MAX_PF:
            raise fail(f"{name}.side_um high {side[1]:g} is over the MIM's {CMIM_MAX_PF:g} pF")
        return {"side_um": side}
    if name == "cdec":
        count = _pair(fail, "cdec.count", table["count"], whole=True)
        if count[0] < DECOUPLING_COUNT_MIN:
            raise fail(f"cdec.count low {count[0]:g} is under {DECOUPLING_COUNT_MIN}")
        return {"count": count}
    key = "w_um" if name in ("m1", "m2") else "l_um"
    pair = _pair(fail, f"{name}.{key}", table[key])
    if name == "m2" and pair[0] < CASCODE_W_MIN_UM:
        raise fail(f"m2.w_um low {pair[0]:g} is under the cascode's {CASCODE_W_MIN_UM:g} um")
    if name in ("rf", "rdec") and pair[0] < RPPD_L_MIN_UM:
        raise fail(f"{name}.l_um low {pair[0]:g} is under the rppd's {RPPD_L_MIN_UM:g} um")
    return {key: pair}


def parts(bounds, arrangement):
    """Tables an arrangement uses."""
    theirs = {part for parts in bounds.only.values() for part in parts}
    own = set(bounds.only.get(arrangement, ()))
    return [name for name in TABLES if name not in theirs or name in own]


def _coil_variables(name, table, shape=True):
    found = [Variable(f"{name}.w_um", *table["w_um"])]
    if shape:
        found.append(Variable(f"{name}.d_fraction", 0.0, 1.0))
        found.append(Variable(f"{name}.turns", 0, len(table["turns"]) - 1, choices=table["turns"]))
    found.append(Variable(f"{name}.etched", 0, len(table["etched"]) - 1, choices=table["etched"]))
    return found


def variables(bounds, arrangement):
    found = []
    for name in parts(bounds, arrangement):
        table = bounds.tables[name]
        if name in COILS:
            found += _coil_variables(name, table)
        elif name == "lm":
            found.append(Variable("lm.share", *table["share"]))
            found += _coil_variables(name, table, shape=False)
        elif name == "bias":
            found.append(Variable("bias.rs_l_um", *table["rs_l_um"]))
        elif name in MIMS:
            found.append(Variable(f"{name}.side_um", *table["side_um"], log=True))
        elif name == "cdec":
            found.append(Variable("cdec.count", *table["count"], choices=tuple(range(int(table["count"][0]),
                                                                                     int(table["count"][1]) + 1))))
        else:
            key = next(iter(table))
            found.append(Variable(f"{name}.{key}", *table[key], log=name in ("rf", "rdec")))
    return found


def _snap(value, grid):
    return round(round(value / grid) * grid, 4)


def _geometry(cell, w, d, turns, etched):
    # An etched coil is searched at the bracket end that keeps the oxide capacitance.
    substrate = spiral.ETCHED_OXIDE_KEPT if etched else spiral.SILICON
    return spiral.Geometry.from_um(cell, w, COIL_S_MIN_UM, d, turns, substrate)


def _diameter_range(name, table, w, turns):
    least = coil_min_d_um(w, COIL_S_MIN_UM, turns)
    top = min(table["d_max_um"], coil_max_d_um(w, COIL_S_MIN_UM, turns))
    if least > top:
        raise BoundsError(f"{name}: {turns} turns of {w:g} um need d of {least:.2f} um, over {top:g} um")
    return least, top


def _solve_diameter(name, cell, table, w, turns, etched, target):
    """Inner diameter on the coil grid whose modelled inductance is nearest target from below."""
    least, top = _diameter_range(name, table, w, turns)
    low, high = round(least / COIL_GRID_UM), math.floor(top / COIL_GRID_UM + 1e-9)

    def inductance(steps):
        return spiral.elements(_geometry(cell, w, steps * COIL_GRID_UM, turns, etched)).inductance

    if inductance(low) > target * (1 + 1e-6) or inductance(high) < target * (1 - 1e-6):
        raise BoundsError(f"{name}: no d from {least:.2f} to {top:.2f} um gives {target * 1e9:.4g} nH "
                          f"with {turns} turns of {w:g} um")
    for _ in range(_SOLVE_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if inductance(middle) <= target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda steps: abs(inductance(steps) - target))
    return round(best * COIL_GRID_UM, 4)


def _makeup_shape(table, w, etched, wanted):
    """Fewest turns of the bounds' list, and the diameter, that give the make-up coil its inductance."""
    problems = []
    for turns in sorted(table["turns"]):
        try:
            return turns, _solve_diameter("lm", "inductor2", table, w, turns, etched, wanted)
        except BoundsError as error:
            problems.append(str(error))
    raise BoundsError(f"lm: no turn count of {list(table['turns'])} gives {wanted * 1e9:.4g} nH with {w:g} um "
                      f"({problems[-1]})")


def _coil_table(name, cell, bounds, w, d, turns, etched, frequency):
    geometry = _geometry(cell, w, d, turns, etched)
    parts_of = spiral.elements(geometry)
    table = {"target_nh": round(parts_of.inductance * 1e9, 4),
             "target_q": round(max(spiral.figures(geometry, frequency).q, 0.01), 3),
             "w_um": w, "s_um": COIL_S_MIN_UM, "d_um": d, "turns": turns}
    if cell == "inductor3":
        table["target_k"] = round(parts_of.k, 4)
    if etched:
        low, high = bounds.tables[name]["lbe_area_um2"]
        area = lbe_area_um2(w, COIL_S_MIN_UM, d, turns)
        if not low <= area <= high:
            raise BoundsError(f"{name}: etched, its LBE octagon holds {area:.0f} um2, outside {low:g} to {high:g} um2")
        table["etched"] = True
    return table


def sizing_of(bounds, arrangement, values, frequency):
    """The checked Sizing of one point; values are by variable name, choices by their value."""
    document = {"arrangement": arrangement,
                "rb": dict(RB),
                "cdec": {"w_um": CDEC_SIDE_UM, "l_um": CDEC_SIDE_UM, "count": int(values["cdec.count"])},
                "rdec": {"w_um": RDEC_W_UM, "l_um": _snap(values["rdec.l_um"], LAYOUT_GRID_UM)},
                "bias": {"rs_l_um": _snap(values["bias.rs_l_um"], LAYOUT_GRID_UM)}}
    # fingers are rounded up to the grid so that a width at its lower bound stays on it
    finger = lambda width: math.ceil(width / MOS_FINGERS / LAYOUT_GRID_UM - 1e-9) * LAYOUT_GRID_UM * MOS_FINGERS  # noqa: E731
    document["m1"] = {"w_um": round(finger(values["m1.w_um"]), 4), "l_um": MOS_L_UM, "ng": MOS_FINGERS}
    document["m2"] = {"w_um": round(finger(values["m2.w_um"]), 4), "l_um": MOS_L_UM, "ng": MOS_FINGERS}
    document["rf"] = {"w_um": RF_W_UM, "l_um": _snap(values["rf.l_um"], LAYOUT_GRID_UM)}
    chosen = parts(bounds, arrangement)
    for name in MIMS:
        if name in chosen:
            side = _snap(values[f"{name}.side_um"], LAYOUT_GRID_UM)
            document[name] = {"w_um": side, "l_um": side}

    shapes = {}
    for name, cell in COILS.items():
        if name not in chosen:
            continue
        w = _snap(values[f"{name}.w_um"], COIL_GRID_UM)
        turns = int(values[f"{name}.turns"])
        least, top = _diameter_range(name, bounds.tables[name], w, turns)
        d = max(_snap(least + values[f"{name}.d_fraction"] * (top - least), COIL_GRID_UM), least)
        shapes[name] = (cell, w, d, turns, bool(values[f"{name}.etched"]))

    # The make-up coil takes a share of the output coil's inductance, and the output coil is
    # redrawn for the rest, so the output network keeps its total.
    if "lm" in chosen:
        table = bounds.tables["lm"]
        cell, w12, d12, turns12, etched12 = shapes["l12"]
        total = spiral.elements(_geometry(cell, w12, d12, turns12, etched12)).inductance
        wanted = values["lm.share"] * total
        if wanted >= table["least_nh"] * 1e-9:
            w, etched = _snap(values["lm.w_um"], COIL_GRID_UM), bool(values["lm.etched"])
            turns, d = _makeup_shape(table, w, etched, wanted)
            made = spiral.elements(_geometry("inductor2", w, d, turns, etched)).inductance
            d12 = _solve_diameter("l12", cell, bounds.tables["l12"], w12, turns12, etched12, total - made)
            shapes["lm"] = ("inductor2", w, d, turns, etched)
            shapes["l12"] = (cell, w12, d12, turns12, etched12)

    for name, (cell, w, d, turns, etched) in shapes.items():
        document[name] = _coil_table(name, cell, bounds, w, d, turns, etched, frequency)
    return from_document(document, f"{bounds.source} point of the {arrangement}"), document
