import pytest

from hespeak import bounds
from hespeak.sizing import Sizing, ind_width_um

TEXT = bounds.BOUNDS.read_text(encoding="utf-8")


def changed(tmp_path, old, new):
    assert old in TEXT
    path = tmp_path / "lna_bounds.toml"
    path.write_text(TEXT.replace(old, new, 1), encoding="utf-8")
    return path


def test_committed_bounds_read():
    read = bounds.load()
    assert read.arrangements == ("paper order", "input autotransformer")
    assert "lpad" not in bounds.parts(read, "paper order")
    assert "lpad" in bounds.parts(read, "input autotransformer")


@pytest.mark.parametrize("old, new, words", [
    ("w_um = [40.0, 80.0]", "w_um = [39.9, 80.0]", "m2.w_um low 39.9 is under the cascode's 40 um"),
    ("turns = [2, 4, 6]", "turns = [2, 3, 6]", "l34.turns holds 3"),
    ("[rf]\nl_um = [1.0, 12.0]", "[rf]\nl_um = [0.49, 12.0]", "rf.l_um low 0.49 is under"),
    ("[cb]\nside_um = [20.0, 70.0]", "[cb]\nside_um = [20.0, 74.0]", "cb.side_um high 74 is over"),
    ("[cf]\nside_um = [2.0, 20.0]", "[cf]\nside_um = [1.1, 20.0]", "cf.side_um low 1.1 is under"),
    ("[l12]\nw_um = [2.0, 12.0]", "[l12]\nw_um = [1.9, 12.0]", "l12.w_um low 1.9 is under"),
    ("w_um = [20.0, 60.0]", "w_um = [60.0, 20.0]", "m1.w_um = \\[60.0, 20.0\\]: low must lie below high"),
    ("w_um = [20.0, 60.0]", 'w_um = ["20u", 60.0]', "m1.w_um holds '20u'"),
    ("[rdec]\nl_um = [0.5, 3.0]", "[rdec]\nlength = [0.5, 3.0]", "unknown key rdec.length"),
    ("[cdec]\ncount = [2, 6]", "[cdec]\ncount = [2.0, 6]", "cdec.count holds 2.0"),
    ('arrangements = ["paper order", "input autotransformer"]', 'arrangements = ["gate on nokit"]', "is not one of"),
    ("[cpad]\nside_um = [2.0, 30.0]\n", "", "table \\[cpad\\] is missing"),
    ("[ll]\nw_um = [2.0, 11.9]", "[ll]\nw_um = [2.0, 11.95]", "ll.w_um high 11.95 with 6 turns draws an IND octagon over 400"),
])
def test_garbled_or_past_a_kit_limit_is_refused(tmp_path, old, new, words):
    with pytest.raises(bounds.BoundsError, match=words):
        bounds.load(changed(tmp_path, old, new))


def test_missing_bounds_file_is_named(tmp_path):
    with pytest.raises(bounds.BoundsError, match="absent.toml: no such bounds file"):
        bounds.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("arrangement", ["paper order", "input autotransformer"])
def test_every_corner_of_the_box_gives_a_sizing(arrangement):
    read = bounds.load()
    variables = bounds.variables(read, arrangement)
    for edge in (0.0, 1.0):
        values = {variable.name: (variable.choices[0] if edge == 0.0 else variable.choices[-1]) if variable.choices
                  else (variable.low if edge == 0.0 else variable.high) for variable in variables}
        sizing, _ = bounds.sizing_of(read, arrangement, values, 5e9)
        assert isinstance(sizing, Sizing)
        assert sizing.arrangement == arrangement


def test_coil_diameter_stops_at_the_no_fill_limit():
    read = bounds.load()
    values = {variable.name: (variable.choices[-1] if variable.choices else variable.high)
              for variable in bounds.variables(read, "paper order")}
    sizing, _ = bounds.sizing_of(read, "paper order", values, 5e9)
    for coil in (sizing.l34, sizing.l12, sizing.ll):
        assert ind_width_um(coil.w_um, coil.s_um, coil.d_um, coil.turns) <= 400.0 + 1e-6
        assert ind_width_um(coil.w_um, coil.s_um, coil.d_um + 0.01, coil.turns) > 400.0 + 1e-6
