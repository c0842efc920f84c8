import ast
import dataclasses
import json
import math
import sys
import tomllib
from pathlib import Path

import pytest

from hespeak.sizing import (
    Coil,
    Mim,
    MimBank,
    Bias,
    Mos,
    Resistor,
    Sizing,
    SizingError,
    TappedCoil,
    coil_min_d_um,
    load,
    pcell_min_d_um,
)

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "lna_sizing.toml"
CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "sizing_good.toml"
AUTOTRANSFORMER = CASES / "sizing_autotransformer.toml"
ETCHED = CASES / "sizing_etched.toml"

DROP = object()


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def variant(tmp_path, changes, base=GOOD):
    document = tomllib.loads(base.read_text(encoding="utf-8"))
    for dotted, value in changes.items():
        table, _, key = dotted.partition(".")
        if not key:
            if value is DROP:
                del document[table]
            else:
                document[table] = value
        elif value is DROP:
            del document[table][key]
        else:
            document.setdefault(table, {})[key] = value

    # loose keys before tables
    lines = [f"{name} = {_toml_value(value)}" for name, value in document.items() if not isinstance(value, dict)]
    for name, table in document.items():
        if isinstance(table, dict):
            lines.append(f"[{name}]")
            lines += [f"{key} = {_toml_value(value)}" for key, value in table.items()]

    path = tmp_path / "sizing.toml"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def refused(path):
    with pytest.raises(SizingError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    return message


# loading good files
def test_committed_sizing_loads():
    sizing = load(COMMITTED)

    assert isinstance(sizing, Sizing)


def test_good_case_loads_every_part():
    sizing = load(GOOD)

    assert sizing.arrangement == "paper order"
    assert sizing.m1 == Mos(60.0, 0.13, 6)
    assert sizing.m2 == Mos(42.0, 0.13, 6)
    assert sizing.l34 == TappedCoil(5.0, 2.1, 90.0, 4, 2.9, 12.0, 0.5)
    assert sizing.l12 == TappedCoil(4.0, 2.1, 72.0, 8, 9.0, 10.0, 0.5)
    assert sizing.ll == Coil(3.0, 2.1, 67.6, 3, 1.3, 10.0)
    assert sizing.rf == Resistor(1.0, 4.4)
    assert sizing.rb == Resistor(0.5, 20.0)
    assert sizing.cb == Mim(32.0, 32.0)
    assert sizing.cf == Mim(26.0, 26.0)
    assert sizing.cout == Mim(36.0, 36.0)
    assert sizing.cdec == MimBank(40.0, 40.0, 4)
    assert sizing.rdec == Resistor(30.0, 0.885)
    assert sizing.cbyp == Mim(20.0, 20.0)
    assert sizing.bias == Bias(76.1)
    assert sizing.lpad is None and sizing.cpad is None
    assert sizing.ctap is None and sizing.cdrain is None and sizing.lm is None


def test_autotransformer_case_loads_its_parts():
    sizing = load(AUTOTRANSFORMER)

    assert sizing.arrangement == "input autotransformer"
    assert isinstance(sizing.lpad, Coil)
    assert isinstance(sizing.cpad, Mim)


# arrangement
def test_missing_arrangement_is_refused(tmp_path):
    assert "arrangement is missing" in refused(variant(tmp_path, {"arrangement": DROP}))


@pytest.mark.parametrize("value", ["gate on nokit", "Paper order", 1, True])
def test_unknown_arrangement_is_refused(tmp_path, value):
    assert "is not one of" in refused(variant(tmp_path, {"arrangement": value}))


def test_pad_parts_outside_the_autotransformer_are_refused(tmp_path):
    pad = tomllib.loads(AUTOTRANSFORMER.read_text(encoding="utf-8"))["lpad"]

    assert "[lpad] is not part of the paper order" in refused(variant(tmp_path, {"lpad": pad}))


@pytest.mark.parametrize("part", ["lpad", "cpad"])
def test_autotransformer_needs_its_pad_parts(tmp_path, part):
    path = variant(tmp_path, {part: DROP}, base=AUTOTRANSFORMER)

    assert f"table [{part}] is missing" in refused(path)


@pytest.mark.parametrize("part", ["ctap", "cdrain"])
def test_small_capacitors_may_be_left_out(tmp_path, part):
    sizing = load(variant(tmp_path, {part: DROP}, base=AUTOTRANSFORMER))

    assert getattr(sizing, part) is None


@pytest.mark.parametrize("part", ["ctap", "cdrain"])
def test_small_capacitors_are_checked(tmp_path, part):
    message = refused(variant(tmp_path, {f"{part}.w_um": 1.13}, base=AUTOTRANSFORMER))

    assert f"{part}.w_um" in message


def test_load_takes_a_string_path():
    assert load(str(GOOD)) == load(GOOD)


def test_sizing_is_frozen():
    sizing = load(GOOD)

    with pytest.raises(dataclasses.FrozenInstanceError):
        sizing.m1.w_um = 10.0
    with pytest.raises(dataclasses.FrozenInstanceError):
        sizing.m1 = sizing.m2


def test_int_is_taken_for_a_float(tmp_path):
    sizing = load(variant(tmp_path, {"m1.w_um": 60}))

    assert sizing.m1.w_um == 60.0
    assert isinstance(sizing.m1.w_um, float)


# broken files
def test_missing_file_is_named(tmp_path):
    path = tmp_path / "absent.toml"

    assert str(path) in refused(path)


def test_directory_is_unreadable(tmp_path):
    assert "cannot read" in refused(tmp_path)


def test_garbled_toml():
    path = CASES / "sizing_garbled.toml"

    assert "not valid TOML" in refused(path)


def test_string_for_a_number_names_the_key():
    path = CASES / "sizing_string_value.toml"

    assert f"{path}: m1.w_um = 'sixty' is not a number" == refused(path)


def test_missing_key_is_named(tmp_path):
    assert "m1.l_um is missing" in refused(variant(tmp_path, {"m1.l_um": DROP}))


def test_missing_table_is_named(tmp_path):
    assert "table [rb] is missing" in refused(variant(tmp_path, {"rb": DROP}))


def test_unknown_key_is_refused(tmp_path):
    assert "unknown key m1.wum" in refused(variant(tmp_path, {"m1.wum": 60.0}))


def test_unknown_table_is_refused(tmp_path):
    assert "unknown table [m3]" in refused(variant(tmp_path, {"m3": {"w_um": 60.0}}))


def test_unknown_loose_key_is_refused(tmp_path):
    assert "unknown key vdd" in refused(variant(tmp_path, {"vdd": 1.2}))


# M1 and M2 are one device of six fingers each
@pytest.mark.parametrize("name", ["m1", "m2"])
@pytest.mark.parametrize("count", [3, 2, 0, 2.0, True, "1"])
def test_instance_count_other_than_one_is_refused(tmp_path, name, count):
    message = refused(variant(tmp_path, {f"{name}.count": count}))

    assert f"{name}.count = " in message
    assert "one device of 6 gate fingers" in message


@pytest.mark.parametrize("name", ["m1", "m2"])
def test_count_of_one_reads_as_the_device(tmp_path, name):
    sizing = load(variant(tmp_path, {f"{name}.count": 1}))

    assert getattr(sizing, name) == load(GOOD).__getattribute__(name)


@pytest.mark.parametrize("name", ["m1", "m2"])
@pytest.mark.parametrize("fingers", [5, 7, 1, 12, 18])
def test_finger_count_other_than_six_is_refused(tmp_path, name, fingers):
    message = refused(variant(tmp_path, {f"{name}.ng": fingers}))

    assert f"{name}.ng = {fingers}; the block is laid out with 6 gate fingers" in message


def test_gate_on_tap_reads(tmp_path):
    assert load(variant(tmp_path, {"arrangement": "gate on tap"})).arrangement == "gate on tap"


@pytest.mark.parametrize("part", ["cbyp", "bias"])
def test_bank_and_bias_are_required(tmp_path, part):
    assert f"table [{part}] is missing" in refused(variant(tmp_path, {part: DROP}))


def test_makeup_coil_reads_and_is_checked(tmp_path):
    coil = {"target_nh": 0.5, "target_q": 5.0, "w_um": 3.0, "s_um": 2.1, "d_um": 100.0, "turns": 2}
    sizing = load(variant(tmp_path, {"lm": coil}))
    assert sizing.lm == Coil(3.0, 2.1, 100.0, 2, 0.5, 5.0)

    assert "lm.w_um = 1.99 is under 2 um" in refused(variant(tmp_path, {"lm": {**coil, "w_um": 1.99}}))
    assert "lm.d_um = 10.0 is under" in refused(variant(tmp_path, {"lm": {**coil, "d_um": 10.0}}))
    assert "lm.etched: its LBE octagon holds" in refused(variant(tmp_path, {"lm": {**coil, "etched": True}}))


def test_scalar_in_place_of_a_table(tmp_path):
    assert "rf is not a table" in refused(variant(tmp_path, {"rf": 1.0}))


@pytest.mark.parametrize(
    ("dotted", "value", "words"),
    [
        ("m1.w_um", True, "is not a number"),
        ("l34.turns", True, "is not an integer"),
        ("m1.ng", 6.0, "is not an integer"),
        ("cdec.count", "2", "is not an integer"),
        ("rf.l_um", [4.4], "is not a number"),
        ("l34.w_um", float("inf"), "is not finite"),
        ("l34.target_nh", float("nan"), "is not finite"),
        ("cb.w_um", 0.0, "is not positive"),
        ("rb.l_um", -20.0, "is not positive"),
        ("ll.turns", 0, "is not positive"),
        ("l12.target_nh", 0, "is not positive"),
        ("l12.target_q", -10.0, "is not positive"),
        ("l34.target_k", 0, "is not positive"),
        ("bias.rs_l_um", "76.1u", "is not a number"),
    ],
)
def test_wrong_type_or_sign(tmp_path, dotted, value, words):
    message = refused(variant(tmp_path, {dotted: value}))

    assert dotted in message
    assert words in message


# bounds
def test_bound_message_names_file_and_key(tmp_path):
    path = variant(tmp_path, {"m2.w_um": 20.0})

    assert refused(path) == f"{path}: m2.w_um = 20.0 is under 40 um"


@pytest.mark.parametrize(
    "changes",
    [
        {"m2.w_um": 39.99},
        {"m1.ng": 5},
        {"m2.ng": 7},
        {"m1.l_um": 0.12},
        {"m2.l_um": 0.12},
        {"m1.w_um": 0.89},
        {"l34.w_um": 1.99},
        {"l12.w_um": 1.99},
        {"ll.w_um": 1.99},
        {"l34.s_um": 2.09},
        {"ll.s_um": 2.09},
        {"l34.turns": 1},
        {"l34.w_um": 5.005},
        {"l12.s_um": 2.105},
        {"l34.d_um": 90.005},
        {"rf.w_um": 0.49},
        {"rf.l_um": 0.49},
        {"rb.w_um": 0.49},
        {"rb.l_um": 0.95},
        {"cb.w_um": 1.13},
        {"cf.l_um": 1.13},
        {"cdec.w_um": 1.13},
        {"cout.w_um": 100.0, "cout.l_um": 53.34},
        {"cdec.w_um": 100.0, "cdec.l_um": 53.34},
        # six fingers of 40 um fall off the 5 nm grid
        {"m2.w_um": 40.0},
        {"m1.w_um": 60.01},
        {"m2.l_um": 0.132},
        {"rf.l_um": 4.401},
        {"rb.w_um": 0.502},
        {"cb.w_um": 32.002},
        {"cdec.count": 0},
        {"l34.turns": 5},
        {"l12.turns": 7},
        {"rdec.l_um": 0.49},
        {"rdec.w_um": 30.002},
        {"cbyp.w_um": 1.13},
        {"bias.rs_l_um": 0.49},
        {"bias.rs_l_um": 76.102},
        {"l34.target_k": 1.0},
        {"l12.target_k": 1.5},
    ],
    ids=lambda changes: ",".join(f"{key}={value}" for key, value in changes.items()),
)
def test_past_a_bound_is_refused(tmp_path, changes):
    message = refused(variant(tmp_path, changes))

    assert any(key in message for key in changes)


@pytest.mark.parametrize(
    "changes",
    [
        # narrowest cascode that splits into six fingers on the grid
        {"m2.w_um": 40.02},
        {"m1.l_um": 0.13},
        {"m1.w_um": 0.9},
        {"l34.w_um": 2.0},
        {"l34.s_um": 2.1},
        {"l34.turns": 2},
        {"ll.turns": 1},
        {"rf.w_um": 0.5, "rf.l_um": 0.5},
        {"rb.w_um": 0.5, "rb.l_um": 0.96},
        {"cb.w_um": 1.14, "cb.l_um": 1.14},
        {"cout.w_um": 100.0, "cout.l_um": 53.33},
        {"cdec.count": 1},
        {"m1.w_um": 60.03},
        {"rf.l_um": 4.405},
        {"rdec.l_um": 0.5},
        {"l12.turns": 6},
        {"l34.target_k": 0.99},
        {"bias.rs_l_um": 0.5},
        {"cbyp.w_um": 1.14},
    ],
    ids=lambda changes: ",".join(f"{key}={value}" for key, value in changes.items()),
)
def test_at_a_bound_is_accepted(tmp_path, changes):
    sizing = load(variant(tmp_path, changes))

    for dotted, value in changes.items():
        table, key = dotted.split(".")
        assert getattr(getattr(sizing, table), key) == value


@pytest.mark.parametrize("name", ["l34", "l12", "ll"])
def test_inner_diameter_against_the_kit_minimum(tmp_path, name):
    coil = getattr(load(GOOD), name)
    d_min = coil_min_d_um(coil.w_um, coil.s_um, coil.turns)

    assert getattr(load(variant(tmp_path, {f"{name}.d_um": d_min})), name).d_um == d_min

    message = refused(variant(tmp_path, {f"{name}.d_um": round(d_min - 0.01, 2)}))
    assert f"{name}.d_um" in message
    assert f"{d_min:.2f} um" in message


def test_minimum_follows_the_turn_count(tmp_path):
    d_min = coil_min_d_um(5.0, 2.1, 2)

    assert load(variant(tmp_path, {"l34.turns": 2, "l34.d_um": d_min})).l34.d_um == d_min
    assert "l34.d_um" in refused(variant(tmp_path, {"l34.turns": 2, "l34.d_um": round(d_min - 0.01, 2)}))


# substrate etching of the coils
def test_coils_are_plain_unless_marked():
    sizing = load(GOOD)

    assert not any(coil.etched for coil in (sizing.l34, sizing.l12, sizing.ll))


def test_etched_case_marks_the_input_coil():
    sizing = load(ETCHED)

    assert sizing.l34.etched is True
    assert sizing.l12.etched is False and sizing.ll.etched is False
    assert sizing.l34 == TappedCoil(5.0, 2.1, 90.0, 4, 2.9, 12.0, 0.5, etched=True)


@pytest.mark.parametrize("name", ["l34", "l12", "ll"])
@pytest.mark.parametrize("value", [True, False])
def test_etched_is_read_on_every_coil(tmp_path, name, value):
    # ll of the good case is too small to carry LBE, so it is drawn larger here
    changes = {f"{name}.etched": value, **({"ll.d_um": 110.0} if name == "ll" else {})}
    assert getattr(load(variant(tmp_path, changes)), name).etched is value


def test_pad_coil_takes_etched(tmp_path):
    changes = {"lpad.etched": True, "lpad.d_um": 130.0}
    assert load(variant(tmp_path, changes, base=AUTOTRANSFORMER)).lpad.etched is True


@pytest.mark.parametrize(
    ("value", "shown"),
    [(1, "1"), (0, "0"), ("yes", "'yes'"), ("true", "'true'"), (1.0, "1.0"), ([1], "an array")],
)
def test_etched_must_be_true_or_false(tmp_path, value, shown):
    path = variant(tmp_path, {"ll.etched": value})

    assert refused(path) == f"{path}: ll.etched = {shown} is not true or false"


def test_etched_belongs_to_coils_only(tmp_path):
    assert "unknown key cb.etched" in refused(variant(tmp_path, {"cb.etched": True}))


# kit PCell minimum inner diameter
def test_coil_min_d_inductor3_default():
    assert coil_min_d_um(2, 2.1, 2) == pytest.approx(25.84, abs=1e-9)


# The inductor2 PCell offers 15.48 um as its default d, a fixed string in
# inductor2_code.py; inductor_minD itself gives 14.76 um for one turn.
def test_coil_min_d_inductor2_default():
    assert coil_min_d_um(2, 2.1, 1) == pytest.approx(14.76, abs=1e-9)
    assert coil_min_d_um(2, 2.1, 1) <= 15.48


def test_coil_min_d_beyond_two_turns():
    assert coil_min_d_um(5.0, 2.1, 4) == pytest.approx(84.76, abs=1e-9)
    assert coil_min_d_um(4.0, 2.1, 8) == pytest.approx(71.68, abs=1e-9)
    assert coil_min_d_um(4.0, 2.1, 3) == coil_min_d_um(4.0, 2.1, 8)


# The kit's GridFix floors on its 5 nm grid, so the PCell's own minimum can fall between two
# 0.01 um steps; the field-solver fixture's coils were drawn at exactly these values.
@pytest.mark.parametrize("w, s, turns, least", [
    (8.22, 3.29, 1, 47.67),
    (6.10, 3.29, 5, 110.11),
    (8.22, 3.74, 4, 141.975),
    (4.0, 2.1, 8, 71.675),
])
def test_pcell_minimum_on_the_kit_grid(w, s, turns, least):
    assert pcell_min_d_um(w, s, turns) == pytest.approx(least, abs=1e-9)
    assert coil_min_d_um(w, s, turns) == pytest.approx(math.ceil(round(least * 100, 6)) / 100, abs=1e-9)


# kit rules on the IND and LBE octagons
def test_ind_octagon_past_the_no_fill_limit_is_refused(tmp_path):
    at_limit = {"ll.w_um": 8.0, "ll.d_um": 283.54}
    assert load(variant(tmp_path, at_limit)).ll.d_um == 283.54

    message = refused(variant(tmp_path, {"ll.w_um": 8.0, "ll.d_um": 283.55}))
    assert "ll draws an IND octagon 400.01 um wide, over 400 um (GFil.i)" in message


def test_etched_coil_under_the_lbe_area_is_refused(tmp_path):
    # ll of the good case is 3 um wide with three turns; 103.84 um is the least d for 30,000 um2
    assert load(variant(tmp_path, {"ll.etched": True, "ll.d_um": 103.84})).ll.etched

    message = refused(variant(tmp_path, {"ll.etched": True, "ll.d_um": 103.83}))
    assert "ll.etched: its LBE octagon holds 29998 um2, under 30000 um2 (LBE.b2)" in message
    assert load(variant(tmp_path, {"ll.d_um": 103.83})).ll.etched is False


def test_coil_min_d_sits_on_the_grid():
    for turns in range(1, 10):
        steps = coil_min_d_um(4.0, 2.1, turns) * 100

        assert steps == pytest.approx(round(steps), abs=1e-6)


# standard library only
def test_sizing_imports_only_the_standard_library():
    tree = ast.parse((ROOT / "hespeak" / "sizing.py").read_text(encoding="utf-8"))
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            assert node.level == 0
            imported.add(node.module.split(".")[0])

    assert imported
    assert imported <= sys.stdlib_module_names
