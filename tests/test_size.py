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
