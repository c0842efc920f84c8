import pytest

from hespeak import bounds, optimise, spiral
from hespeak.sizing import Sizing, coil_max_d_um, ind_width_um

TEXT = bounds.BOUNDS.read_text(encoding="utf-8")


def changed(tmp_path, old, new):
    assert old in TEXT
    path = tmp_path / "lna_bounds.toml"
    path.write_text(TEXT.replace(old, new, 1), encoding="utf-8")
    return path


def test_committed_bounds_read():
    read = bounds.load()
    assert read.arrangements == ("paper order", "gate on tap", "input autotransformer")
    assert "lpad" not in bounds.parts(read, "paper order")
    assert "lpad" not in bounds.parts(read, "gate on tap")
    assert "lpad" in bounds.parts(read, "input autotransformer")
    for arrangement in read.arrangements:
        names = {variable.name for variable in bounds.variables(read, arrangement)}
        assert {"bias.rs_l_um", "cbyp.side_um", "cdec.count", "rdec.l_um", "lm.share", "lm.w_um", "lm.etched",
                "l34.etched", "l12.etched", "ll.etched"} <= names


@pytest.mark.parametrize("old, new, words", [
    ("w_um = [40.0, 80.0]", "w_um = [39.9, 80.0]", "m2.w_um low 39.9 is under the cascode's 40 um"),
    ("turns = [2, 4, 6]", "turns = [2, 3, 6]", "l34.turns holds 3"),
    ("[rf]\nl_um = [1.0, 12.0]", "[rf]\nl_um = [0.49, 12.0]", "rf.l_um low 0.49 is under"),
    ("[cb]\nside_um = [20.0, 70.0]", "[cb]\nside_um = [20.0, 74.0]", "cb.side_um high 74 is over"),
    ("[cf]\nside_um = [2.0, 20.0]", "[cf]\nside_um = [1.1, 20.0]", "cf.side_um low 1.1 is under"),
    ("[cbyp]\nside_um = [10.0, 60.0]", "[cbyp]\nside_um = [10.0, 74.0]", "cbyp.side_um high 74 is over"),
    ("[l12]\nw_um = [2.0, 12.0]", "[l12]\nw_um = [1.9, 12.0]", "l12.w_um low 1.9 is under"),
    ("w_um = [60.0, 180.0]", "w_um = [180.0, 60.0]", "m1.w_um = \\[180.0, 60.0\\]: low must lie below high"),
    ("w_um = [60.0, 180.0]", 'w_um = ["60u", 180.0]', "m1.w_um holds '60u'"),
    ("[rdec]\nl_um = [0.5, 3.0]", "[rdec]\nlength = [0.5, 3.0]", "unknown key rdec.length"),
    ("[cdec]\ncount = [2, 6]", "[cdec]\ncount = [2.0, 6]", "cdec.count holds 2.0"),
    ('arrangements = ["paper order", "gate on tap", "input autotransformer"]', 'arrangements = ["gate on nokit"]',
     "is not one of"),
    ("[cpad]\nside_um = [2.0, 30.0]\n", "", "table \\[cpad\\] is missing"),
    ("[ll]\nw_um = [2.0, 11.9]", "[ll]\nw_um = [2.0, 11.95]", "ll.w_um high 11.95 with 6 turns draws an IND octagon over 400"),
    # coil diameter, 1.5 times the fixture's largest inner diameter of 141.975 um
    ("[l34]\nw_um = [2.0, 11.9]\nd_max_um = 212.96", "[l34]\nw_um = [2.0, 11.9]\nd_max_um = 212.97",
     "l34.d_max_um = 212.97 is past 212.96 um, 1.5 times the field-solver fixture's largest inner diameter"),
    ("[ll]\nw_um = [2.0, 11.9]\nd_max_um = 212.96", "[ll]\nw_um = [2.0, 11.9]\nd_max_um = 300.0",
     "ll.d_max_um = 300 is past 212.96 um"),
    ("[lm]\nshare = [0.0, 0.4]\nleast_nh = 0.15\nw_um = [2.0, 10.0]\nd_max_um = 212.96",
     "[lm]\nshare = [0.0, 0.4]\nleast_nh = 0.15\nw_um = [2.0, 10.0]\nd_max_um = 212.97", "lm.d_max_um = 212.97 is past"),
    ("[l34]\nw_um = [2.0, 11.9]\nd_max_um = 212.96", "[l34]\nw_um = [2.0, 11.9]\nd_max_um = true",
     "l34.d_max_um = True is not a positive number"),
    # LBE area, LBE.b2 as worded and LBE.b1
    ("[l34]\nw_um = [2.0, 11.9]\nd_max_um = 212.96\nturns = [2, 4, 6]\netched = [false, true]\n"
     "lbe_area_um2 = [30000.0, 250000.0]",
     "[l34]\nw_um = [2.0, 11.9]\nd_max_um = 212.96\nturns = [2, 4, 6]\netched = [false, true]\n"
     "lbe_area_um2 = [29999.0, 250000.0]", "l34.lbe_area_um2 low 29999 is under the 30000 um2 of LBE.b2"),
    ("[ll]\nw_um = [2.0, 11.9]\nd_max_um = 212.96\nturns = [1, 2, 3, 4, 5, 6]\netched = [false, true]\n"
     "lbe_area_um2 = [30000.0, 250000.0]",
     "[ll]\nw_um = [2.0, 11.9]\nd_max_um = 212.96\nturns = [1, 2, 3, 4, 5, 6]\netched = [false, true]\n"
     "lbe_area_um2 = [30000.0, 250001.0]", "ll.lbe_area_um2 high 250001 is over the 250000 um2 of LBE.b1"),
    ("[l12]\nw_um = [2.0, 12.0]\nd_max_um = 212.96\nturns = [2, 4]\netched = [false, true]\n",
     "[l12]\nw_um = [2.0, 12.0]\nd_max_um = 212.96\nturns = [2, 4]\netched = [\"yes\"]\n",
     "l12.etched must list true, false or both"),
    ("[l12]\nw_um = [2.0, 12.0]\nd_max_um = 212.96\nturns = [2, 4]\netched = [false, true]\n",
     "[l12]\nw_um = [2.0, 12.0]\nd_max_um = 212.96\nturns = [2, 4]\n", "l12.etched is missing"),
    ("[l12]\nw_um = [2.0, 12.0]\nd_max_um = 212.96\nturns = [2, 4]\netched = [false, true]\n",
     "[l12]\nw_um = [2.0, 12.0]\nd_max_um = 212.96\nturns = [2, 4]\netched = [false, false]\n",
     "l12.etched repeats a choice"),
    # make-up coil
    ("share = [0.0, 0.4]", "share = [0.0, 1.0]", "lm.share = \\[0.0, 1.0\\] must be"),
    ("share = [0.0, 0.4]", "share = [-0.1, 0.4]", "lm.share = \\[-0.1, 0.4\\] must be"),
    ("least_nh = 0.15", "least_nh = 0.03", "lm.least_nh = 0.03 is under the 0.038 nH of the smallest inductor2"),
    ("least_nh = 0.15", 'least_nh = "0.15n"', "lm.least_nh = '0.15n' is not a positive number"),
    # the current constraint
    ("current_max_ma = 4.0", "current_max_ma = 4.01", "bias.current_max_ma = 4.01 is over the idd row's 4 mA"),
    ("spread = 0.0333", "spread = 0.0332", "bias.spread = 0.0332 is under the id_spread row's 0.0333"),
    ("sigmas = 3", "sigmas = 2.9", "bias.sigmas = 2.9 is under 3"),
    ("sigmas = 3", "sigmas = true", "bias.sigmas = True is under 3"),
    ('process = "ff", temp = 85.0', 'process = "ff", temp = 27.0', "bias.crossing.temp = 27.0; the current constraint is taken at 85.0"),
    ('res = "bcs", cap = "bcs"', 'res = "typ", cap = "bcs"', "bias.crossing.res = 'typ'"),
    ('vdd = 1.26, ', '', "bias.crossing must give process, temp, vdd, res, cap"),
    ("rs_l_um = [60.0, 110.0]", "rs_l_um = [0.49, 110.0]", "bias.rs_l_um low 0.49 is under the rppd's 0.5 um"),
    ("rs_l_um = [60.0, 110.0]", "rs_l_um = 76.1", "bias.rs_l_um must be \\[low, high\\]"),
    ("rs_l_um = [60.0, 110.0]\n", "", "bias.rs_l_um is missing"),
    ("current_max_ma = 4.0\n", "", "bias.current_max_ma is missing"),
])
def test_garbled_or_past_a_kit_limit_is_refused(tmp_path, old, new, words):
    with pytest.raises(bounds.BoundsError, match=words) as caught:
        bounds.load(changed(tmp_path, old, new))
    assert str(caught.value).startswith(f"{tmp_path / 'lna_bounds.toml'}: ")


@pytest.mark.parametrize("old, new", [
    ("d_max_um = 212.96", "d_max_um = 200.0"),
    ("current_max_ma = 4.0", "current_max_ma = 3.9"),
    ("spread = 0.0333", "spread = 0.04"),
    ("sigmas = 3", "sigmas = 4"),
    ("lbe_area_um2 = [30000.0, 250000.0]", "lbe_area_um2 = [40000.0, 200000.0]"),
    ("etched = [false, true]", "etched = [false]"),
])
def test_tighter_than_the_limits_is_read(tmp_path, old, new):
    assert isinstance(bounds.load(changed(tmp_path, old, new)), bounds.Bounds)


def test_missing_bounds_file_is_named(tmp_path):
    with pytest.raises(bounds.BoundsError, match="absent.toml: no such bounds file"):
        bounds.load(tmp_path / "absent.toml")


def test_missing_limits_file_is_named(tmp_path):
    with pytest.raises(bounds.BoundsError, match="absent.limits.toml: no such limits file"):
        bounds.load(limits=tmp_path / "absent.limits.toml")


def test_limits_without_the_idd_row_are_refused(tmp_path):
    path = tmp_path / "lna.limits.toml"
    path.write_text('[[spec]]\nname = "id_spread"\nmax = 0.0333\n', encoding="utf-8")
    with pytest.raises(bounds.BoundsError, match="no idd row with a max"):
        bounds.load(limits=path)


def test_fixture_reach_is_one_and_a_half_times_its_largest_coil():
    assert bounds.fixture_reach_um() == pytest.approx(212.96)


def plain(read, arrangement, edge):
    values = {}
    for variable in bounds.variables(read, arrangement):
        if variable.name.endswith(".etched"):
            values[variable.name] = False
        elif variable.choices:
            values[variable.name] = variable.choices[0] if edge == 0.0 else variable.choices[-1]
        else:
            values[variable.name] = variable.low if edge == 0.0 else variable.high
    values["lm.share"] = 0.0
    return values


@pytest.mark.parametrize("arrangement", ["paper order", "gate on tap", "input autotransformer"])
def test_every_corner_of_the_box_gives_a_plain_sizing(arrangement):
    read = bounds.load()
    for edge in (0.0, 1.0):
        sizing, _ = bounds.sizing_of(read, arrangement, plain(read, arrangement, edge), 5e9)
        assert isinstance(sizing, Sizing)
        assert sizing.arrangement == arrangement
        assert sizing.lm is None


@pytest.mark.parametrize("arrangement", ["paper order", "gate on tap", "input autotransformer"])
def test_option_points_give_sizings_with_every_option_on_and_off(arrangement):
    read = bounds.load()
    on, plain_makeup, off = optimise.option_points(read, arrangement)

    with_options, _ = bounds.sizing_of(read, arrangement, on, 5e9)
    makeup, _ = bounds.sizing_of(read, arrangement, plain_makeup, 5e9)
    without, _ = bounds.sizing_of(read, arrangement, off, 5e9)
    coils = [name for name in ("l34", "l12", "ll", "lpad", "lm") if getattr(with_options, name) is not None]
    assert with_options.lm is not None and makeup.lm is not None and without.lm is None
    assert all(getattr(with_options, name).etched for name in coils)
    for sizing in (makeup, without):
        assert not any(getattr(sizing, name).etched for name in coils if getattr(sizing, name) is not None)


def test_coil_diameter_stops_at_the_lesser_bound():
    read = bounds.load()
    values = plain(read, "paper order", 1.0)
    sizing, _ = bounds.sizing_of(read, "paper order", values, 5e9)
    for name in ("l34", "l12", "ll"):
        coil = getattr(sizing, name)
        top = min(212.96, coil_max_d_um(coil.w_um, coil.s_um, coil.turns))
        assert coil.d_um == pytest.approx(top)
        assert ind_width_um(coil.w_um, coil.s_um, coil.d_um, coil.turns) <= 400.0 + 1e-6


def makeup_point(read, share):
    values = plain(read, "paper order", 0.0)
    values.update({"l12.turns": 4, "l12.w_um": 5.0, "l12.d_fraction": 0.8, "lm.share": share, "lm.w_um": 3.0})
    return values


def test_makeup_coil_keeps_the_output_networks_inductance():
    read = bounds.load()
    alone, _ = bounds.sizing_of(read, "paper order", makeup_point(read, 0.0), 5e9)
    split, _ = bounds.sizing_of(read, "paper order", makeup_point(read, 0.3), 5e9)

    assert alone.lm is None and split.lm is not None
    assert split.l12.w_um == alone.l12.w_um and split.l12.turns == alone.l12.turns
    assert split.l12.d_um < alone.l12.d_um
    assert split.lm.target_nh == pytest.approx(0.3 * alone.l12.target_nh, rel=0.01)
    assert split.lm.target_nh + split.l12.target_nh == pytest.approx(alone.l12.target_nh, rel=0.005)


def test_makeup_coil_left_out_under_its_least_inductance():
    read = bounds.load()
    alone, _ = bounds.sizing_of(read, "paper order", makeup_point(read, 0.0), 5e9)
    least = read.tables["lm"]["least_nh"]
    under = (least * 0.99) / alone.l12.target_nh
    over = (least * 1.01) / alone.l12.target_nh

    assert bounds.sizing_of(read, "paper order", makeup_point(read, under), 5e9)[0].lm is None
    assert bounds.sizing_of(read, "paper order", makeup_point(read, over), 5e9)[0].lm is not None


def test_makeup_coil_takes_its_fewest_turns():
    read = bounds.load()
    sizing, _ = bounds.sizing_of(read, "paper order", makeup_point(read, 0.05), 5e9)

    assert sizing.lm.turns == min(read.tables["lm"]["turns"])


def test_etched_coil_is_modelled_with_the_oxide_kept():
    read = bounds.load()
    values = plain(read, "paper order", 0.0)
    values.update({"ll.etched": True, "ll.d_fraction": 1.0, "ll.turns": 2})
    sizing, document = bounds.sizing_of(read, "paper order", values, 5e9)
    coil = sizing.ll
    shape = ("inductor2", coil.w_um, coil.s_um, coil.d_um, coil.turns)
    kept = spiral.figures(spiral.Geometry.from_um(*shape, spiral.ETCHED_OXIDE_KEPT), 5e9).q
    silicon = spiral.figures(spiral.Geometry.from_um(*shape, spiral.SILICON), 5e9).q

    assert coil.etched and document["ll"]["etched"] is True
    assert coil.target_q == pytest.approx(round(kept, 3))
    assert abs(kept - silicon) > 0.01


def test_etched_coil_under_the_least_lbe_area_is_refused():
    read = bounds.load()
    values = plain(read, "paper order", 0.0)
    values["ll.etched"] = True

    with pytest.raises(bounds.BoundsError, match="ll: etched, its LBE octagon holds .* outside 30000 to 250000 um2"):
        bounds.sizing_of(read, "paper order", values, 5e9)


def test_bias_length_is_written_on_the_grid():
    read = bounds.load()
    values = plain(read, "paper order", 0.0)
    values["bias.rs_l_um"] = 76.1234
    sizing, _ = bounds.sizing_of(read, "paper order", values, 5e9)

    assert sizing.bias.rs_l_um == pytest.approx(76.125)
