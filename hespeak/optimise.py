"""Worst-corner evaluation of lna_core sizings on the rf bench, for the optimiser."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import decks, spiral
from . import spec as specification
from .netlist import render
from .post import rf_figures, rf_fom
from .measure import read_noise_factor, read_touchstone
from .sim import Job, SimError, figures, run, run_all
from .sizing import SizingError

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


def rf_deck(sizing, corner, folder, spec, bench="rf"):
    """The rendered deck with the corner's models, supply and temperature, the cell and the reference."""
    deck = decks.render(bench, spec, folder)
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
    files = {"cell.spice": render(sizing), decks.REFERENCE_FILE: decks.reference(sizing.bias)}
    return f"{title}\n{header}\n{body}", files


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


def crossing_corner(bounds):
    """The crossing that the current constraint adds to the locked corners."""
    crossing = bounds.tables["bias"]["crossing"]
    return Corner("crossing", crossing["process"], float(crossing["vdd"]), float(crossing["temp"]),
                  crossing["res"], crossing["cap"])


def crossing_current(folder):
    """Supply current of a finished operating-point run at the crossing, in mA."""
    log = (Path(folder) / "ngspice.log").read_text(encoding="utf-8", errors="replace")
    return figures(log, ["idd_ma"], source=str(folder))["idd_ma"]


def current_budget(worst, crossing_ma, bias):
    """Greatest current of the corners and the crossing, times 1 + sigmas x spread, with where it is."""
    corner_ma, corner = worst["idd_ma"]
    current, where = (crossing_ma, "crossing") if crossing_ma > corner_ma else (corner_ma, corner)
    return current * (1 + bias["sigmas"] * bias["spread"]), where


def search_limits(bounds, path=LIMITS):
    """The binding rf rows and the current constraint of the bounds' bias table."""
    limits = binding_limits(path)
    limits["idd_budget"] = ("idd_budget_ma", "max", bounds.tables["bias"]["current_max_ma"])
    return limits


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


# search

INFEASIBLE = 1e3
PENALTY = 10.0
COST_ROWS = ("s21_min", "s11_max", "nf_max")
PENALTY_ROWS = ("idd", "idd_budget", "k_min", "mu_min")


def cost(worst, limits):
    """Worst normalised shortfall of S21, S11 and NF, with current, K and mu as steep penalties."""
    short = shortfall(worst, limits)
    main = max(short[row] for row in COST_ROWS if row in short)
    penalty = sum(PENALTY * max(0.0, short[row]) for row in PENALTY_ROWS if row in short)
    return main + penalty


def admissible(record, limits):
    """A feasible record that meets every penalty row (current, the current constraint, K, mu)."""
    if record.error is not None:
        return False
    short = shortfall(record.worst, limits)
    return all(short[row] <= 0.0 for row in PENALTY_ROWS if row in short)


def margin(worst, limits):
    """Least normalised margin over every binding row; negative where a row misses."""
    return -max(shortfall(worst, limits).values())


@dataclass
class Record:
    phase: str
    arrangement: str
    values: dict
    document: dict | None
    results: dict | None
    worst: dict | None
    error: str | None
    cost: float
    crossing_ma: float | None = None


def _run_one(job):
    try:
        run(job)
        return None
    except SimError as error:
        return str(error)


def evaluate_many(points, bounds, spec, corner_set, folder, workers, phase):
    """Records of (arrangement, values) points, every corner run of the batch in one pool."""
    from concurrent.futures import ThreadPoolExecutor

    from .bounds import BoundsError, sizing_of

    limits = search_limits(bounds)
    crossing = crossing_corner(bounds)
    prepared, jobs = [], []
    for index, (arrangement, values) in enumerate(points):
        base = Path(folder) / f"candidate{index}"
        try:
            sizing, document = sizing_of(bounds, arrangement, values, math.sqrt(spec.band_hz[0] * spec.band_hz[1]))
        except (BoundsError, SizingError, spiral.SpiralError) as error:
            prepared.append((arrangement, values, None, None, str(error)))
            continue
        prepared.append((arrangement, values, sizing, document, None))
        for corner in corner_set.values():
            text, files = rf_deck(sizing, corner, base / corner.name, spec)
            jobs.append(((index, corner.name), Job(f"rf {corner.name}", text, base / corner.name, files, timeout=300)))
        text, files = rf_deck(sizing, crossing, base / crossing.name, spec, bench="op")
        jobs.append(((index, crossing.name), Job(f"op {crossing.name}", text, base / crossing.name, files, timeout=300)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        errors = dict(zip([key for key, _ in jobs], pool.map(_run_one, [job for _, job in jobs])))

    records = []
    for index, (arrangement, values, sizing, document, error) in enumerate(prepared):
        results = worst = crossing_ma = None
        if error is None:
            failed = [message for (number, _), message in errors.items() if number == index and message]
            if failed:
                error = failed[0]
        if error is None:
            try:
                base = Path(folder) / f"candidate{index}"
                results = {name: rf_corner_figures(base / name, corner, spec) for name, corner in corner_set.items()}
                worst = worst_corner(results)
                crossing_ma = crossing_current(base / crossing.name)
                worst["idd_budget_ma"] = current_budget(worst, crossing_ma, bounds.tables["bias"])
                low, where = worst["m1_vds_margin_v"]
                if low < HEADROOM_MIN_V:
                    error = f"VDS1 - VDsat1 is {low:.3f} V at {where}, under {HEADROOM_MIN_V} V"
            except (SimError, OptimiseError, ValueError) as problem:
                error = str(problem)
        value = INFEASIBLE if error else cost(worst, limits)
        records.append(Record(phase, arrangement, dict(values), document, results, worst, error, value, crossing_ma))
    return records


def _children_seconds():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def point_of(variables, unit):
    """Values of the variables at a point of the unit cube."""
    values = {}
    for variable, x in zip(variables, unit):
        x = min(max(float(x), 0.0), 1.0)
        if variable.choices:
            values[variable.name] = variable.choices[min(int(x * len(variable.choices)), len(variable.choices) - 1)]
        elif variable.log:
            values[variable.name] = variable.low * (variable.high / variable.low) ** x
        else:
            values[variable.name] = variable.low + x * (variable.high - variable.low)
    return values


def unit_of(variables, values):
    unit = []
    for variable in variables:
        value = values[variable.name]
        if variable.choices:
            unit.append((variable.choices.index(value) + 0.5) / len(variable.choices))
        elif variable.log:
            unit.append(math.log(value / variable.low) / math.log(variable.high / variable.low))
        else:
            unit.append((value - variable.low) / (variable.high - variable.low))
    return unit


def best_margin(records, limits):
    feasible = [margin(record.worst, limits) for record in records if record.error is None]
    return max(feasible) if feasible else float("nan")


def _middle(variable):
    if variable.choices:
        return variable.choices[(len(variable.choices) - 1) // 2]
    if variable.log:
        return math.sqrt(variable.low * variable.high)
    return (variable.low + variable.high) / 2


def option_points(bounds, arrangement, frequency=5e9):
    """Points that phase one tries first: every option on, the make-up coil with no coil etched,
    and every option off.

    All start from the middle of the box. With options on, every coil is etched at its greatest
    diameter, where its LBE area is largest, the output coil has its most turns, and the make-up
    coil takes the greatest share that the bounds accept. Where none is accepted, the last one
    tried is returned and the bounds refuse it in the run.
    """
    from .bounds import COILS, BoundsError, sizing_of
    from .bounds import variables as variables_of

    variables = variables_of(bounds, arrangement)
    by_name = {variable.name: variable for variable in variables}
    off = {variable.name: _middle(variable) for variable in variables}
    on = dict(off)
    for name in (*COILS, "lm"):
        if f"{name}.etched" in by_name:
            off[f"{name}.etched"] = False
            on[f"{name}.etched"] = True
        if f"{name}.d_fraction" in by_name:
            on[f"{name}.d_fraction"] = 1.0
    if "lm.share" not in by_name:
        return [on, off]

    share = by_name["lm.share"]
    off["lm.share"] = share.low
    on["l12.turns"] = by_name["l12.turns"].choices[-1]
    for fraction in (1.0, 0.75, 0.5, 0.25):
        on["lm.share"] = share.low + fraction * (share.high - share.low)
        try:
            sizing, _ = sizing_of(bounds, arrangement, on, frequency)
        except (BoundsError, SizingError, spiral.SpiralError):
            continue
        if sizing.lm is not None:
            break
    plain = {name: (False if name.endswith(".etched") else value) for name, value in on.items()}
    return [on, plain, off]


def batch_size(workers, jobs):
    """Candidates that phase one and the restarts evaluate at once: with jobs runs for each, the
    count just under twice the pool, so that a pool of 8 takes 3 candidates of 5 runs (15 runs,
    15 of 16 slots busy) rather than 1 (5 of 8)."""
    if workers < 1 or jobs < 1:
        raise OptimiseError(f"no batch for {workers} workers and {jobs} runs a candidate")
    return max(1, math.ceil(2 * workers / jobs) - 1)


def phase_one(bounds, spec, corner_set, trials, seed, workers, folder, progress):
    """optuna on the cost, the same number of trials for each arrangement, the first two with
    every option on and every option off."""
    import optuna

    from .bounds import variables as variables_of

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    limits = search_limits(bounds)
    batch = batch_size(workers, len(corner_set) + 1)
    records = []
    for arrangement in bounds.arrangements:
        variables = variables_of(bounds, arrangement)
        study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
        for params in option_points(bounds, arrangement)[:trials]:
            study.enqueue_trial(params)
        done = 0
        while done < trials:
            asked = [study.ask() for _ in range(min(batch, trials - done))]
            points = []
            for trial in asked:
                values = {}
                for variable in variables:
                    if variable.choices:
                        values[variable.name] = trial.suggest_categorical(variable.name, list(variable.choices))
                    else:
                        values[variable.name] = trial.suggest_float(variable.name, variable.low, variable.high,
                                                                    log=variable.log)
                points.append((arrangement, values))
            batch_records = evaluate_many(points, bounds, spec, corner_set, folder, workers, "one")
            for trial, record in zip(asked, batch_records):
                study.tell(trial, record.cost)
            records += batch_records
            done += len(asked)
            own = [record for record in records if record.arrangement == arrangement]
            progress(f"phase one, {arrangement}: trial {done} of {trials}, {len(records)} evaluations, "
                     f"best margin {best_margin(own, limits):+.4f}")
    return records


def _objectives(record):
    if record.error:
        return [INFEASIBLE] * 3
    return [record.worst["nf_max_db"][0], -record.worst["s21_min_db"][0], record.worst["idd_ma"][0]]


def _violations(record, limits):
    if record.error:
        return [INFEASIBLE] * len(limits)
    short = shortfall(record.worst, limits)
    return [short[row] for row in limits]


def phase_two(bounds, spec, corner_set, starts, population, generations, seed, workers, folder, progress):
    """NSGA-II over worst-corner NF, S21 and current with every binding row as a constraint,
    for each arrangement, seeded with phase one's best points of that arrangement."""
    import numpy as np
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.evaluator import Evaluator
    from pymoo.core.population import Population
    from pymoo.core.problem import Problem
    from pymoo.problems.static import StaticProblem
    from pymoo.termination import get_termination

    from .bounds import variables as variables_of

    limits = search_limits(bounds)
    records = []
    for arrangement in bounds.arrangements:
        variables = variables_of(bounds, arrangement)
        problem = Problem(n_var=len(variables), n_obj=3, n_ieq_constr=len(limits), xl=0.0, xu=1.0)
        rng = np.random.default_rng(seed)
        seeds = [unit_of(variables, record.values) for record in starts.get(arrangement, [])][:population]
        initial = np.array(seeds + [list(rng.random(len(variables))) for _ in range(population - len(seeds))])
        algorithm = NSGA2(pop_size=population, sampling=Population.new("X", initial))
        algorithm.setup(problem, termination=get_termination("n_gen", generations), seed=seed, verbose=False)
        generation = 0
        while algorithm.has_next():
            offspring = algorithm.ask()
            points = [(arrangement, point_of(variables, x)) for x in offspring.get("X")]
            batch_records = evaluate_many(points, bounds, spec, corner_set, folder, workers, "two")
            static = StaticProblem(problem, F=np.array([_objectives(record) for record in batch_records]),
                                   G=np.array([_violations(record, limits) for record in batch_records]))
            Evaluator().eval(static, offspring)
            algorithm.tell(infills=offspring)
            records += batch_records
            generation += 1
            own = [record for record in records if record.arrangement == arrangement]
            progress(f"phase two, {arrangement}: generation {generation} of {generations}, "
                     f"{len(records)} evaluations, best margin {best_margin(own, limits):+.4f}")
    return records


# step scales of the restarts in the unit cube, one for each restart of an arrangement in turn
RESTART_SIGMAS = (0.03, 0.08, 0.15, 0.05)
SIGMA_LEAST, SIGMA_MOST = 0.003, 0.3
# chance that a restart redraws a categorical variable (turns, etched) of a candidate
REDRAW = 0.1


@dataclass
class Restart:
    arrangement: str
    number: int
    sigma: float
    start_cost: float
    best_cost: float
    evaluations: int

    @property
    def beat(self):
        return self.best_cost < self.start_cost


def neighbours(variables, unit, sigma, count, generator):
    """count points near unit: each continuous variable moved by a Gaussian step of sigma and
    reflected into [0, 1], each categorical one redrawn with chance REDRAW."""
    points = []
    for _ in range(count):
        point = []
        for variable, x in zip(variables, unit):
            if variable.choices:
                point.append(generator.random() if generator.random() < REDRAW else x)
                continue
            y = x + generator.gauss(0.0, sigma)
            while y < 0.0 or y > 1.0:
                y = -y if y < 0.0 else 2.0 - y
            point.append(y)
        points.append(point)
    return points


def phase_three(bounds, spec, corner_set, starts, restarts, evaluations, seed, workers, folder, progress):
    """Restarts from each arrangement's best point: each a local search of evaluations candidates
    in batches, moving to the best of a batch when it costs less, with a step that grows by 1.3
    on a move and shrinks by 0.85 otherwise. starts maps an arrangement to its start record.

    Returns (records, restarts) with one Restart for each.
    """
    import random

    from .bounds import variables as variables_of

    limits = search_limits(bounds)
    batch = max(2, batch_size(workers, len(corner_set) + 1))
    records, summaries = [], []
    for index, arrangement in enumerate(bounds.arrangements):
        start = starts.get(arrangement)
        if start is None or start.error is not None:
            progress(f"restarts, {arrangement}: no feasible start point, none run")
            continue
        variables = variables_of(bounds, arrangement)
        for number in range(restarts):
            generator = random.Random(seed + 1000 * index + number)
            sigma = RESTART_SIGMAS[number % len(RESTART_SIGMAS)]
            first_sigma = sigma
            here, here_cost = unit_of(variables, start.values), start.cost
            done = 0
            while done < evaluations:
                count = min(batch, evaluations - done)
                units = neighbours(variables, here, sigma, count, generator)
                points = [(arrangement, point_of(variables, unit)) for unit in units]
                batch_records = evaluate_many(points, bounds, spec, corner_set, folder, workers, "restart")
                records += batch_records
                done += count
                best_unit, best = min(zip(units, batch_records), key=lambda pair: pair[1].cost)
                if best.cost < here_cost:
                    here, here_cost = best_unit, best.cost
                    sigma = min(SIGMA_MOST, sigma * 1.3)
                else:
                    sigma = max(SIGMA_LEAST, sigma * 0.85)
            summaries.append(Restart(arrangement, number + 1, first_sigma, start.cost, here_cost, done))
            own = [record for record in records if record.arrangement == arrangement]
            progress(f"restart {number + 1} of {restarts}, {arrangement}: {done} evaluations, cost "
                     f"{start.cost:+.4f} to {here_cost:+.4f}, best margin {best_margin(own, limits):+.4f}")
    return records, summaries


def pareto(records):
    """Records that no other record beats in NF, S21 and current together."""
    feasible = [record for record in records if record.error is None]
    front = []
    for record in feasible:
        mine = _objectives(record)
        beaten = any(all(a <= b for a, b in zip(_objectives(other), mine)) and _objectives(other) != mine
                     for other in feasible)
        if not beaten:
            front.append(record)
    return front
