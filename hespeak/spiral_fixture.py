"""The coil model beside the field-solver fixture of inductor2, through the SPICE form in ngspice.

    python -m hespeak.spiral_fixture [--models FILE] [--work FOLDER]

prints the comparison table of doc/spiral_model.md for the models file given (default
models/inductors.spice).
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sim
from .sizing import pcell_min_d_um

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "field_solver_inductor2.csv"
MODELS = ROOT / "models" / "inductors.spice"

COLUMNS = ("geometry", "w_um", "s_um", "d_um", "nr_r", "rdc_ohm", "l_1g_nh", "q_5g", "srf_se_ghz")

# how far the model may stray from the field solver, as a fraction of its figure
LIMITS = {"l_1g": 0.10, "q_5g": 0.25, "srf": 0.15, "rdc": 0.25}
FIGURES = tuple(LIMITS)

# sweep for the self-resonance, 10 MHz steps
SWEEP_START = 0.5e9
SWEEP_STOP = 40e9
SWEEP_POINTS = 3951
DC_PROBE = 1e3


class FixtureError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    w_um: float
    s_um: float
    d_um: float
    turns: int
    rdc: float
    l_1g: float
    q_5g: float
    srf: float | None        # Hz; None where the solver saw none below srf_floor
    srf_floor: float | None  # Hz


@dataclass(frozen=True)
class Measured:
    l_1g: float
    q_5g: float
    srf: float | None        # None where Im Z stays positive up to SWEEP_STOP
    rdc: float


def _number(source, name, key, text, whole=False):
    try:
        value = int(text) if whole else float(text)
    except ValueError:
        raise FixtureError(f"{source}: row {name}: {key} = {text!r} is not {'a whole number' if whole else 'a number'}") from None
    if not math.isfinite(value) or value <= 0:
        raise FixtureError(f"{source}: row {name}: {key} = {text!r} is not a positive number")
    return value


def _resonance(source, name, text):
    words = text.split()
    if len(words) == 3 and words[:2] == ["none", "below"]:
        return None, _number(source, name, "srf_se_ghz", words[2]) * 1e9
    return _number(source, name, "srf_se_ghz", text) * 1e9, None


def read(path=FIXTURE):
    """Rows of the fixture by name; a missing file, column or value, or a garbled one, is an error."""
    source = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise FixtureError(f"{source}: no such fixture") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise FixtureError(f"{source}: no header and no rows")
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise FixtureError(f"{source}: no column {', '.join(missing)}")
    rows = {}
    for record in reader:
        name = (record.get("geometry") or "").strip()
        if None in record or any(value is None for value in record.values()):
            raise FixtureError(f"{source}: row {name or '?'} does not have {len(reader.fieldnames)} fields")
        if not name or name in rows:
            raise FixtureError(f"{source}: a row has no name or repeats {name!r}")
        srf, floor = _resonance(source, name, record["srf_se_ghz"].strip())
        rows[name] = Row(
            name=name,
            w_um=_number(source, name, "w_um", record["w_um"]),
            s_um=_number(source, name, "s_um", record["s_um"]),
            d_um=_number(source, name, "d_um", record["d_um"]),
            turns=_number(source, name, "nr_r", record["nr_r"], whole=True),
            rdc=_number(source, name, "rdc_ohm", record["rdc_ohm"]),
            l_1g=_number(source, name, "l_1g_nh", record["l_1g_nh"]) * 1e-9,
            q_5g=_number(source, name, "q_5g", record["q_5g"]),
            srf=srf,
            srf_floor=floor,
        )
    if not rows:
        raise FixtureError(f"{source}: no rows")
    return rows


def drawn_d_um(row):
    """The inner diameter as the PCell draws it: never under its minimum for w, s and turns."""
    return max(row.d_um, pcell_min_d_um(row.w_um, row.s_um, row.turns))


def _instance(row):
    return (f"XL la 0 0 inductor2 w={row.w_um:g}u s={row.s_um:g}u d={drawn_d_um(row):g}u "
            f"nr_r={row.turns}")


def deck(instance, models):
    """Impedance into LA with LB and SUB on ground: three spot frequencies and a sweep."""
    return "\n".join([
        "* coil against the field-solver fixture",
        f".include {models}",
        instance,
        "I1 0 la dc 0 ac 1",
        ".control",
        f"ac lin 1 {DC_PROBE:g} {DC_PROBE:g}",
        "let rdc = real(v(la))",
        "print rdc",
        "ac lin 1 1e9 1e9",
        "let x_1g = imag(v(la))",
        "print x_1g",
        "ac lin 1 5e9 5e9",
        "let r_5g = real(v(la))",
        "let x_5g = imag(v(la))",
        "print r_5g x_5g",
        f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
        "let zr = real(v(la))",
        "let zi = imag(v(la))",
        "wrdata sweep.dat zr zi",
        ".endc",
        ".end",
        "",
    ])


def first_resonance(frequency, reactance):
    """First frequency where the reactance turns from inductive to capacitive, or None."""
    frequency, reactance = np.asarray(frequency, dtype=float), np.asarray(reactance, dtype=float)
    if reactance[0] <= 0:
        raise FixtureError(f"the coil is not inductive at {frequency[0] / 1e9:g} GHz")
    below = np.nonzero(reactance <= 0)[0]
    if below.size == 0:
        return None
    i = int(below[0])
    low, high = reactance[i - 1], reactance[i]
    return float(frequency[i - 1] + (frequency[i] - frequency[i - 1]) * low / (low - high))


def measure_instance(instance, folder, models=MODELS):
    folder = Path(folder)
    log = sim.run(sim.Job("fixture", deck(instance, models), folder))
    values = sim.figures(log, ["rdc", "x_1g", "r_5g", "x_5g"], source=str(folder))
    sweep = sim.columns(folder / "sweep.dat", 4)
    if values["r_5g"] <= 0:
        raise FixtureError(f"{folder}: resistance at 5 GHz is {values['r_5g']:g} ohm")
    return Measured(
        l_1g=values["x_1g"] / (2 * math.pi * 1e9),
        q_5g=values["x_5g"] / values["r_5g"],
        srf=first_resonance(sweep[:, 0], sweep[:, 3]),
        rdc=values["rdc"],
    )


def measure(row, folder, models=MODELS):
    return measure_instance(_instance(row), folder, models)


@dataclass(frozen=True)
class Verdict:
    figure: str
    fixture: float | None
    model: float | None
    deviation: float | None   # model / fixture - 1
    passed: bool
    note: str


def judge(figure, row, measured):
    """One figure of one row against its limit; a self-resonance 'none below F' is a one-sided bound."""
    if figure not in LIMITS:
        raise FixtureError(f"no limit for figure {figure!r}")
    limit = LIMITS[figure]
    if figure == "srf" and row.srf is None:
        passed = measured.srf is None or measured.srf >= row.srf_floor
        note = f"none below {row.srf_floor / 1e9:g} GHz wanted"
        return Verdict(figure, None, measured.srf, None, passed, note)
    fixture, model = getattr(row, figure), getattr(measured, figure)
    if model is None:
        return Verdict(figure, fixture, None, None, False, "the model shows none in the sweep")
    deviation = model / fixture - 1
    return Verdict(figure, fixture, model, deviation, abs(deviation) <= limit, f"within {limit:.0%} wanted")


SHOW = {"l_1g": ("L at 1 GHz (nH)", 1e9, 4), "q_5g": ("Q at 5 GHz", 1, 2), "srf": ("self-resonance (GHz)", 1e-9, 2),
        "rdc": ("DC resistance (ohm)", 1, 3)}


def _show(figure, value):
    if value is None:
        return "none"
    _, scale, places = SHOW[figure]
    return f"{value * scale:.{places}f}"


def table(rows, results):
    lines = ["| geometry | figure | field solver | model | deviation | limit | within |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        for figure in FIGURES:
            verdict = judge(figure, row, results[name])
            fixture = _show(figure, verdict.fixture) if verdict.fixture is not None else f"none below {row.srf_floor / 1e9:g}"
            deviation = f"{verdict.deviation:+.1%}" if verdict.deviation is not None else ""
            lines.append(f"| {name} | {SHOW[figure][0]} | {fixture} | {_show(figure, verdict.model)} | {deviation} | "
                         f"{LIMITS[figure]:.0%} | {'yes' if verdict.passed else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hespeak.spiral_fixture", description=__doc__.splitlines()[0])
    parser.add_argument("--models", default=str(MODELS), help="coil models to hold against the fixture")
    parser.add_argument("--work", default="build/spiral_fixture", help="run folders")
    args = parser.parse_args(argv)
    models = Path(args.models).resolve()
    if not models.is_file():
        print(f"{models}: no such models file", file=sys.stderr)
        return 1
    try:
        rows = read()
        results = {name: measure(row, Path(args.work) / name, models) for name, row in rows.items()}
    except (FixtureError, sim.SimError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"Coil models {args.models} against {FIXTURE.relative_to(ROOT)}, LB and SUB on ground, 27 C.")
    print()
    print(table(rows, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
