import pytest

from hespeak import bounds, optimise, size


def record(arrangement, options, built=True):
    document = None
    if built:
        document = {"arrangement": arrangement}
        for name, etched in options.items():
            document[name] = {"w_um": 3.0, "etched": etched} if etched else {"w_um": 3.0}
    return optimise.Record("one", arrangement, {}, document, None, None, None if built else "refused", 0.0)


def full(arrangement):
    coils = ["l34", "l12", "ll"] + (["lpad"] if arrangement == "input autotransformer" else [])
    on = record(arrangement, {**{name: True for name in coils}, "lm": True})
    plain_makeup = record(arrangement, {**{name: False for name in coils}, "lm": False})
    off = record(arrangement, {name: False for name in coils})
    return [on, plain_makeup, off]


@pytest.fixture(scope="module")
def read():
    return bounds.load()


def test_every_option_both_ways_leaves_no_gap(read):
    records = [item for arrangement in read.arrangements for item in full(arrangement)]
    assert size.coverage_gaps(records, read) == []


def test_missing_arrangement_is_a_gap(read):
    records = full("paper order") + full("input autotransformer")
    assert size.coverage_gaps(records, read) == ["the gate on tap built no candidate"]


def test_option_only_one_way_is_a_gap(read):
    records = [item for arrangement in read.arrangements for item in full(arrangement)]
    records = [item for item in records if not (item.arrangement == "gate on tap" and "lm" in item.document)]
    records.append(record("gate on tap", {"l34": True, "l12": True, "ll": True}))
    gaps = size.coverage_gaps(records, read)
    assert gaps == ["the gate on tap built no candidate with make-up coil on",
                    "the gate on tap built no candidate with lm etched off",
                    "the gate on tap built no candidate with lm etched on"]


def test_refused_candidates_do_not_count(read):
    records = [item for arrangement in read.arrangements for item in full(arrangement)]
    records = [item for item in records if item.arrangement != "paper order"]
    records += [record("paper order", {"l34": True}, built=False)]
    assert size.coverage_gaps(records, read) == ["the paper order built no candidate"]


def test_coverage_table_counts_each_way(read):
    records = [item for arrangement in read.arrangements for item in full(arrangement)]
    lines = size.coverage_table(records, read)
    assert lines[0].startswith("| Arrangement | Built | ")
    row = next(line for line in lines if line.startswith("| gate on tap |"))
    assert row.startswith("| gate on tap | 3 | 1 on, 2 off |")


def test_sizing_text_writes_flags_as_toml():
    text = size.toml_text({"arrangement": "paper order", "ll": {"w_um": 3.0, "etched": True}}, ["head"])
    assert "etched = true" in text.splitlines()


def scored(arrangement, s21, budget=3.5, etched=()):
    worst = {"s21_min_db": (s21, "tt"), "s11_max_db": (-11.0, "tt"), "nf_max_db": (4.0, "tt"),
             "idd_ma": (3.0, "tt"), "k_min": (1.5, "tt"), "mu_min": (1.2, "tt"), "idd_budget_ma": (budget, "tt")}
    document = {"arrangement": arrangement, **{name: {"w_um": 3.0, "etched": True} for name in etched}}
    return optimise.Record("one", arrangement, {}, document, {}, worst, None, 0.0)


@pytest.fixture(scope="module")
def limits(read):
    return optimise.search_limits(read)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_of_takes_the_larger_margin_in_either_order(limits, order):
    pair = [scored("paper order", 8.0), scored("gate on tap", 9.0)]
    assert size.best_of([pair[index] for index in order], limits).arrangement == "gate on tap"


def test_best_of_passes_over_a_point_that_breaks_the_current_constraint(limits):
    over = scored("gate on tap", 12.0, budget=4.2)
    within = scored("paper order", 8.0)
    assert size.best_of([over, within], limits) is within
    assert size.best_of([over], limits) is None


def test_etched_coils_are_named_and_a_plain_point_has_none():
    assert size.etched_coils(scored("paper order", 8.0, etched=("ll", "lm"))) == ["ll", "lm"]
    assert size.etched_coils(scored("paper order", 8.0)) == []


def test_restart_lines_count_those_that_beat_their_start():
    restarts = [optimise.Restart("paper order", 1, 0.03, 0.5, 0.4, 10),
                optimise.Restart("paper order", 2, 0.08, 0.5, 0.5, 10)]
    lines = size.restart_lines(restarts)
    assert lines[0] == "1 of 2 restarts beat their start point."
    assert lines[-2].endswith("| yes |") and lines[-1].endswith("| no |")


def test_evaluated_leaves_out_refused_candidates():
    refused = optimise.Record("one", "paper order", {}, None, None, None, "refused", optimise.INFEASIBLE)
    failed = optimise.Record("one", "paper order", {}, {"arrangement": "paper order"}, None, None, "rf tt: crashed",
                             optimise.INFEASIBLE)
    assert size.evaluated([refused, failed, scored("paper order", 8.0)]) == 2
