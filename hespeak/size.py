"""hespeak size: worst-corner sizing of lna_core over its arrangements, optuna, NSGA-II, then restarts.

Writes design/lna_sizing.toml and doc/sizing_run.md; make netlist layout then rebuilds the cell.
"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

from . import bounds as bounds_module
from . import optimise
from . import spec as specification
from .sizing import SizingError, load

ORDER = ["m1", "m2", "lpad", "cpad", "l34", "lm", "l12", "ll", "rf", "rb", "cb", "cf", "cout", "ctap", "cdrain",
         "cbyp", "cdec", "rdec", "bias"]


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def toml_text(document, header):
    lines = [f"# {line}" if line else "#" for line in header] + ["", f'arrangement = "{document["arrangement"]}"', ""]
    for name in ORDER:
        if name not in document:
            continue
        lines.append(f"[{name}]")
        for key, value in document[name].items():
            lines.append(f"{key} = {_toml_value(value)}")
        lines.append("")
    return "\n".join(lines)


# options of a candidate that the smoke run must see both ways in every arrangement
def options_of(document, bounds):
    """Option name -> its value in a built candidate, for the coverage table."""
    found = {"make-up coil": "lm" in document}
    for name in (*bounds_module.COILS, "lm"):
        if name in document:
            found[f"{name} etched"] = bool(document[name].get("etched", False))
    return found


def coverage(records, bounds):
    """Per arrangement, the options and the values that its built candidates took."""
    table = {arrangement: {} for arrangement in bounds.arrangements}
    for record in records:
        if record.document is None or record.arrangement not in table:
            continue
        for option, value in options_of(record.document, bounds).items():
            table[record.arrangement].setdefault(option, set()).add(value)
    return table


def coverage_gaps(records, bounds):
    """What no built candidate covered: every arrangement, and every option both ways."""
    gaps = []
    table = coverage(records, bounds)
    for arrangement in bounds.arrangements:
        seen = table[arrangement]
        wanted = ["make-up coil"] + [f"{name} etched" for name in bounds_module.parts(bounds, arrangement)
                                     if name in bounds_module.COILS or name == "lm"]
        if not any(record.arrangement == arrangement and record.document is not None for record in records):
            gaps.append(f"the {arrangement} built no candidate")
            continue
        for option in wanted:
            for value in (False, True):
                if value not in seen.get(option, set()):
                    gaps.append(f"the {arrangement} built no candidate with {option} {'on' if value else 'off'}")
    return gaps


def coverage_table(records, bounds):
    table = coverage(records, bounds)
    options = sorted({option for seen in table.values() for option in seen})
    lines = ["| Arrangement | Built | " + " | ".join(options) + " |", "|---" * (len(options) + 2) + "|"]
    for arrangement in bounds.arrangements:
        built = [record for record in records if record.arrangement == arrangement and record.document is not None]
        cells = []
        for option in options:
            on = sum(1 for record in built if options_of(record.document, bounds).get(option) is True)
            off = sum(1 for record in built if options_of(record.document, bounds).get(option) is False)
            cells.append(f"{on} on, {off} off")
        lines.append(f"| {arrangement} | {len(built)} | " + " | ".join(cells) + " |")
    return lines


def measured_speed(bounds, spec, corner_set, workers, folder, seed):
    """Evaluations per second of one batch with the pool and with one worker, side by side."""
    import random

    generator = random.Random(seed)
    arrangement = bounds.arrangements[-1]
    variables = bounds_module.variables(bounds, arrangement)
    count = max(2, workers // len(corner_set)) * 2
    points = [(arrangement, optimise.point_of(variables, [generator.random() for _ in variables]))
              for _ in range(count)]
    speeds = {}
    for width in (workers, 1):
        start = time.monotonic()
        optimise.evaluate_many(points, bounds, spec, corner_set, folder, width, "speed")
        speeds[width] = count / (time.monotonic() - start)
    return speeds[workers], speeds[1], count


def near_bounds(bounds, record):
    found = []
    for variable in bounds_module.variables(bounds, record.arrangement):
        if variable.choices:
            continue
        value = record.values[variable.name]
        span = variable.high - variable.low
        if value - variable.low <= 0.02 * span:
            found.append(f"{variable.name} = {value:.4g} (low bound {variable.low:g})")
        elif variable.high - value <= 0.02 * span:
            found.append(f"{variable.name} = {value:.4g} (high bound {variable.high:g})")
    return found


FIGURES = [("S21 min (dB)", "s21_min_db"), ("S11 max (dB)", "s11_max_db"), ("NF max (dB)", "nf_max_db"),
           ("IDD (mA)", "idd_ma"), ("K min", "k_min"), ("mu min", "mu_min"), ("VDS1 - VDsat1 (V)", "m1_vds_margin_v")]


def corner_table(record):
    lines = ["| Corner | " + " | ".join(label for label, _ in FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for corner, values in record.results.items():
        lines.append(f"| {corner} | " + " | ".join(f"{values[key]:.4g}" for _, key in FIGURES) + " |")
    return lines


def current_lines(chosen, bounds):
    bias = bounds.tables["bias"]
    budget, where = chosen.worst["idd_budget_ma"]
    crossing = bias["crossing"]
    lines = ["| Corner | Total current (mA) |", "|---|---|"]
    lines += [f"| {corner} | {values['idd_ma']:.3f} |" for corner, values in chosen.results.items()]
    lines += [f"| crossing: {crossing['process']}, {crossing['temp']:g} C, {crossing['vdd']:g} V, "
              f"{crossing['res']} resistors | {chosen.crossing_ma:.3f} |", ""]
    lines.append(f"The chosen point's reference rppd is {chosen.document['bias']['rs_l_um']:g} um long, and "
                 "each figure counts the reference's own current. The greatest, at "
                 f"{where}, times 1 + {bias['sigmas']:g} x {bias['spread']:g} gives {budget:.3f} mA against the "
                 f"constraint of {bias['current_max_ma']:g} mA.")
    return lines


def etched_coils(record):
    """Names of the coils that a built candidate etches."""
    return [name for name in (*bounds_module.COILS, "lm")
            if name in record.document and record.document[name].get("etched", False)]


def evaluated(records):
    """Candidates that ran on the benches: built, whether or not a run failed."""
    return sum(1 for record in records if record.document is not None)


def best_of(records, limits):
    """Of the records that meet the current, its constraint, K and mu, the one with the largest least
    normalised margin, or None."""
    admitted = [record for record in records if optimise.admissible(record, limits)]
    return max(admitted, key=lambda record: optimise.margin(record.worst, limits)) if admitted else None


def restart_lines(restarts):
    beat = sum(1 for item in restarts if item.beat)
    lines = [f"{beat} of {len(restarts)} restarts beat their start point.", "",
             "| Arrangement | Restart | First step | Evaluations | Start cost | Best cost | Beat its start |",
             "|---|---|---|---|---|---|---|"]
    for item in restarts:
        lines.append(f"| {item.arrangement} | {item.number} | {item.sigma:g} | {item.evaluations} | "
                     f"{item.start_cost:+.4f} | {item.best_cost:+.4f} | {'yes' if item.beat else 'no'} |")
    return lines


def report(args, arguments, speed, phases, records, front, chosen, limits, bounds, restarts=()):
    pool, single, batch = speed
    lines = [
        "# Sizing run of lna_core",
        "",
        "Generated by hespeak/size.py (hespeak size, make size) from one run; do not edit.",
        "",
        f"Command: `hespeak size {arguments}`. Seed {args.seed}, {args.trials} optuna trials for each "
        f"arrangement, NSGA-II with {args.population} per generation for {args.generations} generations, "
        f"{args.restarts} restarts of {args.restart_evaluations} evaluations from each arrangement's best "
        f"point, corners {', '.join(args.corner_names)}, {args.jobs} workers. An evaluation runs the rf "
        "bench at every corner and an operating point at the current constraint's crossing.",
        "",
        "| Phase | Candidates | Evaluated at every corner | Wall time (min) | Core-hours |",
        "|---|---|---|---|---|",
    ]
    for name, (count, run, wall, core) in phases.items():
        lines.append(f"| {name} | {count} | {run} | {wall / 60:.1f} | {core / 3600:.3f} |")
    total = [sum(values[index] for values in phases.values()) for index in range(4)]
    lines += [f"| total | {total[0]} | {total[1]} | {total[2] / 60:.1f} | {total[3] / 3600:.3f} |", "",
              "A candidate that the bounds refused (a coil past its reach, an LBE area under its rule) runs no "
              "bench and is not counted as evaluated."]
    lines += ["", f"With the pool of {args.jobs} workers the same batch of {batch} candidates ran at "
              f"{pool:.2f} evaluations per second, and with one worker at {single:.2f}, a ratio of "
              f"{pool / single:.2f}.", "", "## Best candidate of each arrangement", ""]
    for arrangement in bounds.arrangements:
        best = best_of([record for record in records if record.arrangement == arrangement], limits)
        if best is None:
            lines += [f"The {arrangement} gave no candidate that meets the current, its constraint, K and mu.", ""]
            continue
        etched = ", ".join(etched_coils(best)) or "none"
        lines += [f"### {arrangement}, least normalised margin {optimise.margin(best.worst, limits):+.4f}", "",
                  f"Etched coils: {etched}.", ""]
        lines += corner_table(best) + [""]
    plain = best_of([record for record in records if record.document is not None and not etched_coils(record)],
                    limits)
    lines += ["## Best with no etched coil beside the best overall", ""]
    for title, record in (("Best overall", chosen), ("Best with no etched coil", plain)):
        if record is None:
            lines += [f"{title}: no candidate meets the current, its constraint, K and mu.", ""]
            continue
        etched = ", ".join(etched_coils(record)) or "none"
        lines += [f"### {title}: the {record.arrangement}, least normalised margin "
                  f"{optimise.margin(record.worst, limits):+.4f}, etched coils {etched}", ""]
        lines += corner_table(record) + [""]
    if chosen is not None and plain is not None:
        lines += [f"Etching is worth {optimise.margin(chosen.worst, limits) - optimise.margin(plain.worst, limits):+.4f} "
                  "of least normalised margin in this run, read at the etched model's conservative end (oxide "
                  "kept under the cavity).", ""]
    lines += ["## Restarts from each arrangement's best point", ""]
    lines += restart_lines(restarts) + [""]
    lines += ["## Options drawn", "",
              "Built candidates of every phase by arrangement, with how many took each option; a candidate "
              "whose point the bounds refused is not counted.", ""]
    lines += coverage_table(records, bounds) + [""]
    lines += ["## Pareto front of every phase", "",
              "| Arrangement | NF max (dB) | S21 min (dB) | IDD (mA) | least margin | binding row |", "|---|---|---|---|---|---|"]
    for record in sorted(front, key=lambda record: -optimise.margin(record.worst, limits)):
        short = optimise.shortfall(record.worst, limits)
        binding = max(short, key=short.get)
        lines.append(f"| {record.arrangement} | {record.worst['nf_max_db'][0]:.3f} | {record.worst['s21_min_db'][0]:.3f} "
                     f"| {record.worst['idd_ma'][0]:.3f} | {optimise.margin(record.worst, limits):+.4f} | {binding} |")
    short = optimise.shortfall(chosen.worst, limits)
    binding = [f"{row} ({value:+.4f})" for row, value in sorted(short.items(), key=lambda item: -item[1]) if value > -0.05]
    lines += ["", "## Chosen point", "",
              f"The {chosen.arrangement}, of the candidates of every phase that meet the current, its constraint, K "
              "and mu, the one with the largest least normalised margin "
              f"({optimise.margin(chosen.worst, limits):+.4f}). IIP3 was not run in the search; the ip3 bench "
              "takes about half an hour a corner in its 1 MHz form, and the datasheet gives it for this point.",
              ""]
    lines += corner_table(chosen)
    lines += ["", "### Total current", ""] + current_lines(chosen, bounds)
    lines += ["", "Rows that bind, with their normalised shortfall (positive misses): " + (", ".join(binding) or "none")
              + ".", "", "Variables within 2 % of a bound: " + ("; ".join(near_bounds(bounds, chosen)) or "none") + ".",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hespeak size", description=__doc__.splitlines()[0])
    parser.add_argument("--bounds", default=str(bounds_module.BOUNDS))
    parser.add_argument("--trials", type=int, default=200, help="optuna trials for each arrangement")
    parser.add_argument("--population", type=int, default=24)
    parser.add_argument("--generations", type=int, default=10)
    parser.add_argument("--restarts", type=int, default=2, help="restarts from each arrangement's best point")
    parser.add_argument("--restart-evaluations", type=int, default=30, help="evaluations of each restart")
    parser.add_argument("--seed", type=int, default=20261224)
    parser.add_argument("--jobs", type=int, default=0, help="workers; 0 takes every core")
    parser.add_argument("--corners", default="", help="comma-separated corner names; all locked corners by default")
    parser.add_argument("--sizing", default=str(optimise.ROOT / "design" / "lna_sizing.toml"))
    parser.add_argument("--report", default=str(optimise.ROOT / "doc" / "sizing_run.md"))
    parser.add_argument("--work", default=str(optimise.ROOT / "build" / "size"))
    parser.add_argument("--require-coverage", action="store_true",
                        help="fail unless every arrangement built a candidate with each option on and off")
    args = parser.parse_args(argv)
    arguments = " ".join(sys.argv[1:] if argv is None else argv)

    import os

    args.jobs = args.jobs or os.cpu_count() or 1
    try:
        bounds = bounds_module.load(args.bounds)
        spec = specification.load()
        every = optimise.corners()
        names = [name for name in args.corners.split(",") if name] or list(every)
        unknown = [name for name in names if name not in every]
        if unknown:
            raise optimise.OptimiseError(f"no locked corner {', '.join(unknown)}")
        corner_set = {name: every[name] for name in names}
        args.corner_names = names
        for name, value in (("trials", args.trials), ("population", args.population), ("generations", args.generations),
                            ("restarts", args.restarts), ("restart-evaluations", args.restart_evaluations)):
            if value < 1:
                raise optimise.OptimiseError(f"--{name} must be at least 1")
    except (bounds_module.BoundsError, specification.SpecError, optimise.OptimiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    work = Path(args.work)
    limits = optimise.search_limits(bounds)
    progress = lambda line: print(line, flush=True)  # noqa: E731
    speed = measured_speed(bounds, spec, corner_set, args.jobs, work / "speed", args.seed)
    phases = {}

    start, core = time.monotonic(), optimise._children_seconds()
    first = optimise.phase_one(bounds, spec, corner_set, args.trials, args.seed, args.jobs, work / "one", progress)
    phases["optuna"] = (len(first), evaluated(first), time.monotonic() - start, optimise._children_seconds() - core)

    starts = {}
    for arrangement in bounds.arrangements:
        own = [record for record in first if record.arrangement == arrangement and record.error is None]
        starts[arrangement] = sorted(own, key=lambda record: record.cost)[:max(1, args.population // 2)]
    start, core = time.monotonic(), optimise._children_seconds()
    second = optimise.phase_two(bounds, spec, corner_set, starts, args.population, args.generations, args.seed,
                                args.jobs, work / "two", progress)
    phases["NSGA-II"] = (len(second), evaluated(second), time.monotonic() - start, optimise._children_seconds() - core)

    best_points = {}
    for arrangement in bounds.arrangements:
        own = [record for record in first + second if record.arrangement == arrangement and record.error is None]
        if own:
            best_points[arrangement] = min(own, key=lambda record: record.cost)
    start, core = time.monotonic(), optimise._children_seconds()
    third, restarts = optimise.phase_three(bounds, spec, corner_set, best_points, args.restarts,
                                           args.restart_evaluations, args.seed, args.jobs, work / "three", progress)
    phases["restarts"] = (len(third), evaluated(third), time.monotonic() - start, optimise._children_seconds() - core)

    every_record = first + second + third
    front = optimise.pareto(every_record)
    chosen = best_of(every_record, limits)
    if chosen is None:
        print("error: no candidate meets the current, its constraint, K and mu", file=sys.stderr)
        return 1

    header = [
        f"Written by hespeak size (hespeak/size.py), seed {args.seed}: {len(first)} optuna, {len(second)} NSGA-II",
        f"and {len(third)} restart candidates at {', '.join(names)}. Of the candidates that meet the current rows,",
        f"K and mu, the one with the largest least normalised margin ({optimise.margin(chosen.worst, limits):+.4f});",
        "doc/sizing_run.md gives the run. Lengths in um; coil targets are what the own spiral model gives",
        "for the geometry.",
    ]
    sizing_path = Path(args.sizing)
    sizing_path.write_text(toml_text(chosen.document, header), encoding="utf-8")
    try:
        load(sizing_path)
    except SizingError as error:
        print(f"error: the written sizing is refused: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(report(args, arguments, speed, phases, every_record, front, chosen, limits, bounds,
                                        restarts), encoding="utf-8")
    (work / "records.json").write_text(json.dumps([
        {"phase": record.phase, "arrangement": record.arrangement, "values": record.values, "cost": record.cost,
         "error": record.error,
         "worst": {key: list(value) for key, value in (record.worst or {}).items()}}
        for record in every_record], indent=1, default=str) + "\n", encoding="utf-8")
    gaps = coverage_gaps(every_record, bounds)
    for gap in gaps:
        print(f"{'error' if args.require_coverage else 'note'}: {gap}", file=sys.stderr)
    if args.require_coverage and gaps:
        return 1
    print(f"wrote {sizing_path} and {args.report} ({chosen.arrangement}, "
          f"margin {optimise.margin(chosen.worst, limits):+.4f})")
    return 0 if math.isfinite(optimise.margin(chosen.worst, limits)) else 1


if __name__ == "__main__":
    sys.exit(main())
