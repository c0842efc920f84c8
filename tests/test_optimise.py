import pytest

from hespeak import optimise
from hespeak.sizing import load

SIZING = optimise.ROOT / "design" / "lna_sizing.toml"
TT = {"tt": optimise.corners()["tt"]}


def test_committed_sizing_evaluates_at_tt(tmp_path):
    results, worst, error = optimise.evaluate(load(SIZING), tmp_path, TT)
    assert error is None
    assert set(results) == {"tt"}
    assert worst["s21_min_db"][1] == "tt"
    assert 0 < worst["idd_ma"][0] < 10


def test_a_failed_run_makes_the_candidate_infeasible(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "MODELS", tmp_path / "absent.spice")
    results, worst, error = optimise.evaluate(load(SIZING), tmp_path / "run", TT)
    assert results is None and worst is None
    assert "tt" in error


def test_headroom_under_the_bound_is_infeasible(tmp_path, monkeypatch):
    real = optimise.rf_corner_figures

    def squeezed(folder, corner, spec):
        values = real(folder, corner, spec)
        values["m1_vds_margin_v"] = 0.099
        return values

    monkeypatch.setattr(optimise, "rf_corner_figures", squeezed)
    _, worst, error = optimise.evaluate(load(SIZING), tmp_path, TT)
    assert worst["m1_vds_margin_v"] == (0.099, "tt")
    assert "VDS1 - VDsat1 is 0.099 V at tt" in error


def test_shortfall_signs():
    limits = {"s21_min": ("s21_min_db", "min", 10.0), "nf_max": ("nf_max_db", "max", 4.5)}
    worst = {"s21_min_db": (9.0, "tt"), "nf_max_db": (4.0, "tt")}
    short = optimise.shortfall(worst, limits)
    assert short["s21_min"] == pytest.approx(0.1)
    assert short["nf_max"] == pytest.approx(-0.5 / 4.5)


def test_binding_rows_come_from_the_limits():
    rows = optimise.binding_limits()
    assert rows["s21_min"] == ("s21_min_db", "min", 10.0)
    assert "flatness" not in rows


def test_unreadable_corner_file_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("kind = 'analog'\n")
    with pytest.raises(optimise.OptimiseError, match="cannot read the corners"):
        optimise.corners(tmp_path / "limits.toml")


def test_command_needs_a_subcommand(capsys):
    from hespeak import cli

    assert cli.main([]) == 2
    assert "hespeak size" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, words", [
    (["--corners", "nokit_corner"], "no locked corner nokit_corner"),
    (["--trials", "0"], "--trials must be at least 1"),
    (["--bounds", "absent_bounds.toml"], "absent_bounds.toml: no such bounds file"),
])
def test_size_refuses_bad_arguments(arguments, words, capsys):
    from hespeak import size

    assert size.main(arguments) == 1
    assert words in capsys.readouterr().err


# the current constraint
BIAS = {"sigmas": 3.0, "spread": 0.0333}


@pytest.mark.parametrize("corner_ma, crossing_ma, current, where", [
    (3.5, 3.6, 3.6, "crossing"),
    (3.6, 3.5, 3.6, "hot_lowres"),
])
def test_budget_takes_the_greater_current(corner_ma, crossing_ma, current, where):
    budget, found = optimise.current_budget({"idd_ma": (corner_ma, "hot_lowres")}, crossing_ma, BIAS)
    assert found == where
    assert budget == pytest.approx(current * 1.0999)


@pytest.mark.parametrize("current, misses", [(3.6370, True), (3.6360, False)])
def test_budget_just_past_and_within_four_milliamps(current, misses):
    limits = {"idd_budget": ("idd_budget_ma", "max", 4.0)}
    worst = {"idd_budget_ma": optimise.current_budget({"idd_ma": (3.0, "tt")}, current, BIAS)}
    assert (optimise.shortfall(worst, limits)["idd_budget"] > 0) is misses


def test_search_limits_add_the_budget_row():
    from hespeak import bounds

    limits = optimise.search_limits(bounds.load())
    assert limits["idd_budget"] == ("idd_budget_ma", "max", 4.0)
    assert limits["idd"] == ("idd_ma", "max", 4.0)
    assert "idd_budget" in optimise.PENALTY_ROWS


def test_crossing_is_the_bounds_crossing():
    from hespeak import bounds

    assert optimise.crossing_corner(bounds.load()) == optimise.Corner("crossing", "ff", 1.26, 85.0, "bcs", "bcs")


def test_crossing_current_needs_its_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        optimise.crossing_current(tmp_path)


def test_crossing_current_refuses_a_log_without_it(tmp_path):
    from hespeak.sim import SimError

    (tmp_path / "ngspice.log").write_text("Error: singular matrix\n", encoding="utf-8")
    with pytest.raises(SimError):
        optimise.crossing_current(tmp_path)


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """The op deck and the rf deck on the committed sizing at tt, and the op deck with a longer reference."""
    import dataclasses

    from hespeak import spec as specification
    from hespeak.sim import Job, run_all

    folder = tmp_path_factory.mktemp("op")
    spec = specification.load()
    sizing = load(SIZING)
    longer = dataclasses.replace(sizing, bias=dataclasses.replace(sizing.bias, rs_l_um=sizing.bias.rs_l_um * 1.2))
    tt = TT["tt"]
    jobs = []
    for name, chosen, bench in (("op", sizing, "op"), ("rf", sizing, "rf"), ("longer", longer, "op")):
        text, files = optimise.rf_deck(chosen, tt, folder / name, spec, bench=bench)
        jobs.append(Job(name, text, folder / name, files, timeout=300))
    run_all(jobs, 3)
    return {job.name: job.folder for job in jobs}, spec


def test_operating_point_deck_agrees_with_the_rf_deck(operating_points):
    folders, spec = operating_points
    rf = optimise.rf_corner_figures(folders["rf"], TT["tt"], spec)["idd_ma"]
    assert optimise.crossing_current(folders["op"]) == pytest.approx(rf, rel=1e-4)


def test_longer_reference_draws_less_as_the_constant_gm_law_says(operating_points):
    # The core holds gm near 1/R. In strong inversion that makes the current go as 1/R^2, in
    # weak inversion as 1/R, and the reference's devices sit between the two.
    folders, _ = operating_points
    base = optimise.crossing_current(folders["op"])
    longer = optimise.crossing_current(folders["longer"])
    assert 1 / 1.2 ** 2 < longer / base < 1 / 1.2


# restarts and the chosen point

def worst_of(s21=11.0, s11=-11.0, nf=4.0, idd=3.0, budget=3.5, k=1.5, mu=1.2):
    return {"s21_min_db": (s21, "tt"), "s11_max_db": (s11, "tt"), "nf_max_db": (nf, "tt"), "idd_ma": (idd, "tt"),
            "k_min": (k, "tt"), "mu_min": (mu, "tt"), "idd_budget_ma": (budget, "crossing")}


def scored(worst, arrangement="paper order", error=None, cost=0.0):
    return optimise.Record("one", arrangement, {}, {"arrangement": arrangement}, {}, worst, error, cost)


@pytest.fixture(scope="module")
def limits():
    from hespeak import bounds

    return optimise.search_limits(bounds.load())


@pytest.mark.parametrize("workers, jobs, batch", [(8, 5, 3), (2, 2, 1), (4, 5, 1), (16, 5, 6)])
def test_batch_keeps_the_pool_busy(workers, jobs, batch):
    assert optimise.batch_size(workers, jobs) == batch


def test_batch_of_no_workers_fails():
    with pytest.raises(optimise.OptimiseError):
        optimise.batch_size(0, 5)


@pytest.mark.parametrize("budget, admitted", [(4.001, False), (3.999, True)])
def test_admissible_just_past_and_within_the_current_constraint(limits, budget, admitted):
    assert optimise.admissible(scored(worst_of(budget=budget)), limits) is admitted


@pytest.mark.parametrize("change", [{"idd": 4.01}, {"k": 0.99}, {"mu": 0.999}])
def test_admissible_refuses_each_penalty_row(limits, change):
    assert not optimise.admissible(scored(worst_of(**change)), limits)


def test_admissible_refuses_a_failed_run(limits):
    assert not optimise.admissible(scored(worst_of(), error="rf tt: no output"), limits)


def test_an_rf_row_miss_is_still_admissible(limits):
    assert optimise.admissible(scored(worst_of(s21=5.0, nf=6.0)), limits)


def test_neighbours_stay_in_the_cube_and_keep_choices_mostly():
    import random

    from hespeak import bounds

    variables = bounds.variables(bounds.load(), "paper order")
    start = [0.999 if not variable.choices else 0.25 for variable in variables]
    points = optimise.neighbours(variables, start, 0.2, 200, random.Random(1))
    assert all(0.0 <= x <= 1.0 for point in points for x in point)
    kept = [point[index] == 0.25 for point in points for index, variable in enumerate(variables) if variable.choices]
    assert 0.8 < sum(kept) / len(kept) < 0.97


def test_neighbours_without_a_step_stay_put():
    import random

    from hespeak import bounds

    variables = [variable for variable in bounds.variables(bounds.load(), "paper order") if not variable.choices]
    start = [0.5] * len(variables)
    assert optimise.neighbours(variables, start, 0.0, 3, random.Random(2)) == [start] * 3


def fake_evaluations(target):
    """evaluate_many stand-in whose cost is the distance of m1.w_um from target, in um."""
    def evaluate_many(points, bounds, spec, corner_set, folder, workers, phase):
        return [optimise.Record(phase, arrangement, dict(values), {"arrangement": arrangement}, {}, worst_of(),
                                None, abs(values["m1.w_um"] - target)) for arrangement, values in points]
    return evaluate_many


def test_restart_moves_towards_a_better_point_and_says_it_beat_its_start(monkeypatch):
    from hespeak import bounds

    read = bounds.load()
    variables = bounds.variables(read, "paper order")
    values = {variable.name: optimise._middle(variable) for variable in variables}
    values["m1.w_um"] = 60.0
    start = optimise.Record("two", "paper order", values, {}, {}, worst_of(), None, abs(60.0 - 150.0))
    monkeypatch.setattr(optimise, "evaluate_many", fake_evaluations(150.0))
    records, restarts = optimise.phase_three(read, None, {"tt": None}, {"paper order": start}, 2, 40, 7, 2, "unused",
                                             lambda line: None)
    assert len(records) == 80 and [item.evaluations for item in restarts] == [40, 40]
    assert all(item.beat and item.best_cost < 60.0 for item in restarts)


def test_restart_that_finds_nothing_better_did_not_beat_its_start(monkeypatch):
    from hespeak import bounds

    read = bounds.load()
    variables = bounds.variables(read, "gate on tap")
    values = {variable.name: optimise._middle(variable) for variable in variables}
    start = optimise.Record("two", "gate on tap", values, {}, {}, worst_of(), None, -1.0)
    monkeypatch.setattr(optimise, "evaluate_many", fake_evaluations(0.0))
    _, restarts = optimise.phase_three(read, None, {"tt": None}, {"gate on tap": start}, 1, 6, 7, 2, "unused",
                                       lambda line: None)
    assert [item.beat for item in restarts] == [False] and restarts[0].best_cost == -1.0


def test_arrangement_without_a_feasible_start_runs_no_restart(monkeypatch):
    from hespeak import bounds

    monkeypatch.setattr(optimise, "evaluate_many", fake_evaluations(0.0))
    failed = optimise.Record("one", "paper order", {}, None, None, None, "refused", optimise.INFEASIBLE)
    records, restarts = optimise.phase_three(bounds.load(), None, {"tt": None}, {"paper order": failed}, 2, 4, 7, 2,
                                             "unused", lambda line: None)
    assert records == [] and restarts == []
