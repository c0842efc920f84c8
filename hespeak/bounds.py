"""Search bounds of lna_core (design/lna_bounds.toml) and the sizing of one point inside them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spiral
from .sizing import (ARRANGEMENTS, CASCODE_W_MIN_UM, CMIM_MAX_PF, CMIM_PF_PER_UM2, CMIM_SIDE_MIN_UM,
                     COIL_GRID_UM, COIL_S_MIN_UM, COIL_W_MIN_UM, DECOUPLING_COUNT_MIN, LAYOUT_GRID_UM,
                     MOS_FINGERS, NOFILL_WIDTH_MAX_UM, RPPD_L_MIN_UM, coil_max_d_um, coil_min_d_um,
                     from_document)

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = ROOT / "design" / "lna_bounds.toml"

COILS = {"l34": "inductor3", "l12": "inductor3", "ll": "inductor2", "lpad": "inductor2"}
MIMS = ("cb", "cf", "cout", "ctap", "cdrain", "cpad")
TABLES = {"m1": ("w_um",), "m2": ("w_um",), "rf": ("l_um",), "rdec": ("l_um",), "cdec": ("count",),
          **{name: ("w_um", "d_max_um", "turns") for name in COILS}, **{name: ("side_um",) for name in MIMS}}

# parts that the search does not vary
M1_COUNT = 3
MOS_L_UM = 0.13
RF_W_UM = 1.0
RB = {"w_um": 0.5, "l_um": 20.0}
RDEC_W_UM = 30.0
CDEC_SIDE_UM = 40.0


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


def load(path=BOUNDS):
    source = str(path)

    def fail(message):
        return BoundsError(f"{source}: {message}")

    try:
        document = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise fail("no such bounds file") from None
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
        tables[name] = _read(fail, name, table)
    return Bounds(source, tuple(arrangements), {name: tuple(parts) for name, parts in only.items()}, tables)


def _read(fail, name, table):
    if name in COILS:
        w = _pair(fail, f"{name}.w_um", table["w_um"])
        if w[0] < COIL_W_MIN_UM:
            raise fail(f"{name}.w_um low {w[0]:g} is under the PCell's {COIL_W_MIN_UM:g} um")
        d_max = table["d_max_um"]
        if isinstance(d_max, bool) or not isinstance(d_max, (int, float)) or not d_max > 0:
            raise fail(f"{name}.d_max_um = {d_max!r} is not a positive length")
        turns = table["turns"]
        if not isinstance(turns, list) or not turns or any(isinstance(t, bool) or not isinstance(t, int) for t in turns):
            raise fail(f"{name}.turns must list whole numbers of turns")
        least = 2 if COILS[name] == "inductor3" else 1
        for count in turns:
            if count < least or (COILS[name] == "inductor3" and count % 2):
                raise fail(f"{name}.turns holds {count}, which {COILS[name]} cannot draw here")
        most = max(turns)
        if coil_max_d_um(w[1], COIL_S_MIN_UM, most) < coil_min_d_um(w[1], COIL_S_MIN_UM, most):
            raise fail(f"{name}.w_um high {w[1]:g} with {most} turns draws an IND octagon over "
                       f"{NOFILL_WIDTH_MAX_UM:g} um at its least d (GFil.i)")
        return {"w_um": w, "d_max_um": float(d_max), "turns": tuple(turns)}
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


def variables(bounds, arrangement):
    found = []
    for name in parts(bounds, arrangement):
        table = bounds.tables[name]
        if name in COILS:
            found.append(Variable(f"{name}.w_um", *table["w_um"]))
            found.append(Variable(f"{name}.d_fraction", 0.0, 1.0))
            found.append(Variable(f"{name}.turns", 0, len(table["turns"]) - 1, choices=table["turns"]))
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


def sizing_of(bounds, arrangement, values, frequency):
    """The checked Sizing of one point; values are by variable name, choices by their value."""
    document = {"arrangement": arrangement,
                "rb": dict(RB),
                "cdec": {"w_um": CDEC_SIDE_UM, "l_um": CDEC_SIDE_UM, "count": int(values["cdec.count"])},
                "rdec": {"w_um": RDEC_W_UM, "l_um": _snap(values["rdec.l_um"], LAYOUT_GRID_UM)}}
    # fingers are rounded up to the grid so that a width at its lower bound stays on it
    finger = lambda width: math.ceil(width / MOS_FINGERS / LAYOUT_GRID_UM - 1e-9) * LAYOUT_GRID_UM * MOS_FINGERS  # noqa: E731
    document["m1"] = {"w_um": round(finger(values["m1.w_um"]), 4), "l_um": MOS_L_UM, "ng": MOS_FINGERS,
                      "count": M1_COUNT}
    document["m2"] = {"w_um": round(finger(values["m2.w_um"]), 4), "l_um": MOS_L_UM, "ng": MOS_FINGERS}
    document["rf"] = {"w_um": RF_W_UM, "l_um": _snap(values["rf.l_um"], LAYOUT_GRID_UM)}
    chosen = parts(bounds, arrangement)
    for name in MIMS:
        if name in chosen:
            side = _snap(values[f"{name}.side_um"], LAYOUT_GRID_UM)
            document[name] = {"w_um": side, "l_um": side}
    for name, cell in COILS.items():
        if name not in chosen:
            continue
        w = _snap(values[f"{name}.w_um"], COIL_GRID_UM)
        turns = int(values[f"{name}.turns"])
        least = coil_min_d_um(w, COIL_S_MIN_UM, turns)
        top = min(bounds.tables[name]["d_max_um"], coil_max_d_um(w, COIL_S_MIN_UM, turns))
        if least > top:
            raise BoundsError(f"{name}: {turns} turns of {w:g} um need d of {least:.2f} um, over {top:g} um")
        d = max(_snap(least + values[f"{name}.d_fraction"] * (top - least), COIL_GRID_UM), least)
        geometry = spiral.Geometry.from_um(cell, w, COIL_S_MIN_UM, d, turns)
        parts_of = spiral.elements(geometry)
        table = {"target_nh": round(parts_of.inductance * 1e9, 4),
                 "target_q": round(max(spiral.figures(geometry, frequency).q, 0.01), 3),
                 "w_um": w, "s_um": COIL_S_MIN_UM, "d_um": d, "turns": turns}
        if cell == "inductor3":
            table["target_k"] = round(parts_of.k, 4)
        document[name] = table
    return from_document(document, f"{bounds.source} point of the {arrangement}"), document
