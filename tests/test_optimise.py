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
