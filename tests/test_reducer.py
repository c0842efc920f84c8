import pytest

from hespeak.optimise import GREATEST, LEAST, OptimiseError, worst_corner

CASES = [(name, min) for name in LEAST] + [(name, max) for name in GREATEST]


@pytest.mark.parametrize("name, pick", CASES, ids=[name for name, _ in CASES])
@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_worst_corner_is_picked(name, pick, order):
    values = {"slow_hot": 1.5, "fast_cold": 2.5}
    if order == "high_first":
        values = {"slow_hot": 2.5, "fast_cold": 1.5}
    results = {corner: {name: value} for corner, value in values.items()}
    expected = pick(values.values())
    corner = next(corner for corner, value in values.items() if value == expected)
    assert worst_corner(results)[name] == (expected, corner)


def test_every_figure_at_once():
    results = {
        "tt": {"s21_min_db": 9.0, "s11_max_db": -12.0, "nf_max_db": 4.0, "idd_ma": 3.0},
        "slow_hot": {"s21_min_db": 8.0, "s11_max_db": -11.0, "nf_max_db": 4.6, "idd_ma": 2.9},
        "hot_lowres": {"s21_min_db": 9.5, "s11_max_db": -10.5, "nf_max_db": 4.4, "idd_ma": 3.9},
    }
    worst = worst_corner(results)
    assert worst["s21_min_db"] == (8.0, "slow_hot")
    assert worst["s11_max_db"] == (-10.5, "hot_lowres")
    assert worst["nf_max_db"] == (4.6, "slow_hot")
    assert worst["idd_ma"] == (3.9, "hot_lowres")


def test_a_figure_missing_at_one_corner_fails():
    with pytest.raises(OptimiseError, match="nf_max_db is missing at fast_cold"):
        worst_corner({"tt": {"nf_max_db": 4.0}, "fast_cold": {"s21_min_db": 9.0}})


def test_no_corner_fails():
    with pytest.raises(OptimiseError, match="no corner"):
        worst_corner({})
