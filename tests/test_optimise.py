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
