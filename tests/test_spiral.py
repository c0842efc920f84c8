import dataclasses
import math

import pytest

from hespeak import spiral as sp
from hespeak import spiral_bench as bench
from hespeak import spiral_spice

# the kit's own estimate at the PCell defaults
KIT_DEFAULTS = {
    "inductor3": (sp.Geometry.from_um("inductor3", 2, 2.1, 25.84, 2), 221.5e-12, 1.386),
    "inductor2": (sp.Geometry.from_um("inductor2", 2, 2.1, 15.48, 1), 33.303e-12, 0.5777),
}

LNA_LIKE = [
    sp.Geometry.from_um("inductor3", 5, 2.1, 111.22, 6),
    sp.Geometry.from_um("inductor3", 12, 2.1, 225.23, 2),
    sp.Geometry.from_um("inductor2", 10, 2.1, 152.72, 4),
    sp.Geometry.from_um("inductor2", 12, 2.1, 282.12, 1),
]


def name(geometry):
    etched = f"_etched{geometry.etched}" if geometry.etched else ""
    return f"{geometry.cell}_w{geometry.w * 1e6:g}_d{geometry.d * 1e6:g}_n{geometry.turns}{etched}"


def within(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


# anchor to the kit's estimate

@pytest.mark.parametrize("cell", ["inductor3", "inductor2"])
def test_model_inductance_near_kit_estimate(cell):
    geometry, inductance, _ = KIT_DEFAULTS[cell]
    model = sp.elements(geometry).inductance
    assert within(model, inductance, 0.10), f"{model * 1e12:.1f} pH against {inductance * 1e12:.1f} pH"


@pytest.mark.parametrize("cell", ["inductor3", "inductor2"])
def test_model_resistance_near_kit_estimate(cell):
    geometry, _, resistance = KIT_DEFAULTS[cell]
    model = sp.series_resistance(geometry, 0.0)
    assert within(model, resistance, 0.10), f"{model:.3f} ohm against {resistance} ohm"


@pytest.mark.parametrize("cell", ["inductor3", "inductor2"])
def test_winding_inductance_near_kit_estimate(cell):
    geometry, inductance, _ = KIT_DEFAULTS[cell]
    assert within(sp.wheeler(geometry), inductance, 0.10)


@pytest.mark.parametrize("cell", ["inductor3", "inductor2"])
def test_winding_resistance_near_kit_estimate(cell):
    geometry, _, resistance = KIT_DEFAULTS[cell]
    winding = sp.winding_resistance(geometry)
    assert within(winding, resistance, 0.10), f"{winding:.3f} ohm against {resistance} ohm"


def test_outer_diameter_slip_is_caught():
    geometry, inductance, _ = KIT_DEFAULTS["inductor3"]
    inner = geometry.d - 2 * geometry.band
    average, fill = (geometry.d + inner) / 2, (geometry.d - inner) / (geometry.d + inner)
    as_outer = 2.25 * sp.MU0 * 4 * average / (1 + 3.55 * fill)
    assert as_outer < 0.6 * inductance
    assert not within(as_outer, inductance, 0.10)


# hand calculations

def test_dc_resistance_of_one_turn_by_hand():
    geometry = KIT_DEFAULTS["inductor2"][0]
    ring = 8 * math.tan(math.pi / 8) * 17.48e-6
    leads = 2 * (30e-6 + 1e-6)
    assert sp.series_resistance(geometry, 0.0) == pytest.approx(0.011 * (ring + leads) / 2e-6, rel=1e-9)


def test_vias_of_a_two_turn_coil_by_hand():
    # one crossing (two arrays) and two leads on TopMetal1, one cut each at w = 2 um
    geometry = KIT_DEFAULTS["inductor3"][0]
    assert sp.via_count(geometry) == 1
    assert sp.resistance_parts(geometry)["vias"] == pytest.approx(4 * 1.1)
    wide = sp.Geometry.from_um("inductor3", 5, 2.1, 145.66, 4)
    assert sp.via_count(wide) == 4
    assert sp.resistance_parts(wide)["vias"] == pytest.approx(8 * 1.1 / 4)


@pytest.mark.parametrize("geometry", LNA_LIKE + [KIT_DEFAULTS["inductor3"][0]], ids=name)
def test_wheeler_and_current_sheet_agree(geometry):
    assert within(sp.wheeler(geometry), sp.current_sheet(geometry), 0.05)


def test_inductance_fit_reproduces():
    (one, worst_one, count_one), (more, worst_more, count_more) = sp.fit_inductance()
    assert count_one > 50 and count_more > 400
    assert worst_one < 0.07 and worst_more < 0.035
    assert one == pytest.approx(sp.INDUCTANCE_FIT_ONE, abs=2e-6)
    assert more == pytest.approx(sp.INDUCTANCE_FIT, abs=2e-6)


@pytest.mark.parametrize("geometry", LNA_LIKE + [KIT_DEFAULTS["inductor3"][0]], ids=name)
def test_inductance_fit_against_the_filament_sum(geometry):
    assert within(sp.inductance(geometry), sp.filament_inductance(geometry), 0.07)


def test_filament_sum_of_a_large_ring_against_the_loop_formula():
    # a one-turn ring of 1 mm perimeter is nearly a circle; the leads add a two-wire tail
    geometry = sp.Geometry.from_um("inductor2", 2, 2.1, 300, 1)
    perimeter = sp.OCTAGON * (geometry.d + geometry.w)
    radius, gmd = perimeter / (2 * math.pi), 0.2235 * (geometry.w + sp.TM2_THICK)
    ring = sp.MU0 * radius * (math.log(8 * radius / gmd) - 2)
    pitch = sp.lead_pitch(geometry)
    tail = sp.MU0 / math.pi * sp.lead_length(geometry) * math.log(pitch / gmd)
    assert within(sp.filament_inductance(geometry), ring + tail, 0.05)


def test_filament_sum_agrees_with_wheeler_on_lna_coils():
    for geometry in LNA_LIKE:
        if geometry.cell != "inductor3":
            continue
        own, mutual, _ = sp.filament_sum(geometry)
        assert within(2 * own + 2 * mutual, sp.wheeler(geometry), 0.12), geometry


def test_skin_factor_limits():
    assert sp.skin_factor(sp.TM2_SHEET, sp.TM2_THICK, 0.0) == 1.0
    # the two-face formula starts at 1 + t/(4 depth), not flat
    assert sp.skin_factor(sp.TM2_SHEET, sp.TM2_THICK, 1e6) == pytest.approx(1.0, abs=0.02)
    depth = math.sqrt(sp.TM2_SHEET * sp.TM2_THICK / (math.pi * 1e12 * sp.MU0))
    assert sp.skin_factor(sp.TM2_SHEET, sp.TM2_THICK, 1e12) == pytest.approx(sp.TM2_THICK / (2 * depth), rel=1e-6)


def test_ladder_matches_the_strip_formula_at_its_two_frequencies():
    for geometry in LNA_LIKE:
        r_a, r_b, l_b = sp.ladder(geometry)
        for frequency in (sp.LADDER_F1, sp.LADDER_F2):
            omega = 2 * math.pi * frequency
            rise = (r_b * 1j * omega * l_b / (r_b + 1j * omega * l_b)).real
            assert r_a + rise == pytest.approx(sp.series_resistance(geometry, frequency), rel=1e-9)


# capacitance and the silicon

def test_lead_pass_weights_in_closed_form():
    two = sp.Geometry.from_um("inductor3", 5, 2.1, 100, 2)
    three = sp.Geometry.from_um("inductor2", 5, 2.1, 100, 3)
    assert sp.lead_pass_weights(two) == pytest.approx([(1 - 1.5 / 4) ** 2])
    assert sp.lead_pass_weights(three) == pytest.approx([(1 - 1.5 / 6) ** 2, (2.5 / 6) ** 2])


def test_neighbour_coupling_lies_above_the_side_walls_alone():
    for s_um in (2.1, 3.3, 8.0):
        geometry = sp.Geometry.from_um("inductor2", 6, s_um, 200, 3)
        walls = sp.EPS0 * sp.EPS_OXIDE * sp.TM2_THICK / geometry.s
        assert walls < sp.neighbour_capacitance_per_length(geometry) < walls + 3 * sp.EPS0 * sp.EPS_OXIDE


@pytest.mark.parametrize("thick, limit", [
    (1e-6, "thin"),
    (50e-3, "thick"),
])
def test_spreading_reaches_its_two_limits(monkeypatch, thick, limit):
    monkeypatch.setattr(sp, "BULK_THICK", thick)
    monkeypatch.setattr(sp, "EPI_THICK", 1e-12)
    geometry = sp.Geometry.from_um("inductor2", 8, 2.1, 150, 3)
    radius = geometry.outer * math.sqrt(2 * (math.sqrt(2) - 1) / math.pi)
    rho = 1 / sp.BULK_SIEMENS_PER_M
    expected = rho * thick / (math.pi * radius ** 2) if limit == "thin" else rho / (4 * radius)
    resistance, capacitance = sp.spreading(geometry)
    assert resistance == pytest.approx(expected, rel=0.01)
    assert resistance * capacitance == pytest.approx(sp.EPS0 * sp.EPS_SILICON * rho, rel=0.01)


# substrate etching, both ends of the bracket in closed form

ETCH_CASE = sp.Geometry.from_um("inductor2", 8, 2.1, 150, 3)


def series_branch(geometry, omega):
    parts = sp.elements(geometry)
    return sp._ladder_impedance(parts.r_a, parts.r_b, parts.l_b, omega) + 1j * omega * parts.half


@pytest.mark.parametrize("etched", [sp.ETCHED_OXIDE_KEPT, sp.ETCHED_OXIDE_REMOVED])
def test_etched_ends_in_closed_form(etched):
    geometry = dataclasses.replace(ETCH_CASE, etched=etched)
    parts = sp.elements(geometry)
    omega = 2 * math.pi * 5e9
    shunt = parts.cs + (parts.oxide[0] if etched == sp.ETCHED_OXIDE_KEPT else 0.0)
    expected = 1 / (1 / series_branch(geometry, omega) + 1j * omega * shunt)
    assert sp.impedance(geometry, 5e9) == pytest.approx(expected, rel=1e-9)
    assert parts.oxide[0] == pytest.approx(
        sp.oxide_capacitance(geometry) / 2 if etched == sp.ETCHED_OXIDE_KEPT else 0.0)


def test_etching_takes_the_substrate_loss_and_brackets_the_resonance():
    plain = ETCH_CASE
    kept = dataclasses.replace(plain, etched=sp.ETCHED_OXIDE_KEPT)
    removed = dataclasses.replace(plain, etched=sp.ETCHED_OXIDE_REMOVED)
    assert sp.figures(kept, 2e9).q > sp.figures(plain, 2e9).q
    assert sp.self_resonance(kept) < sp.self_resonance(removed)
    assert sp.self_resonance(plain) < sp.self_resonance(removed)


@pytest.mark.parametrize("etched", [-1, 3, True, "1"])
def test_etch_choice_outside_the_bracket_is_refused(etched):
    with pytest.raises(sp.SpiralError, match="etched"):
        sp.Geometry.from_um("inductor2", 8, 2.1, 150, 3, etched)


def test_turns_past_the_model_are_refused():
    with pytest.raises(sp.SpiralError, match="over the model's 10 turns"):
        sp.Geometry.from_um("inductor2", 2, 2.1, 200, 11)


# coupling of inductor3's halves

def test_coupling_fit_reproduces():
    coefficients, worst, count = sp.fit_coupling()
    assert count > 100
    assert worst < 0.06
    assert coefficients == pytest.approx(sp.COUPLING_FIT, abs=2e-6)


def test_coupling_fit_against_filament_sum():
    for geometry in LNA_LIKE:
        if geometry.cell == "inductor3":
            assert abs(sp.coupling(geometry) - sp.filament_sum(geometry)[2]) < 0.06


def test_halves_are_equal_and_full_inductance_is_between_the_ends():
    geometry = LNA_LIKE[0]
    whole = sp.figures(geometry, 5e9, drive="LA", ground="LB")
    first = sp.figures(geometry, 5e9, drive="LA", ground="LC")
    second = sp.figures(geometry, 5e9, drive="LB", ground="LC")
    assert first.inductance == pytest.approx(second.inductance, rel=1e-9)
    assert whole.inductance > 2 * first.inductance


# limits of the PCell

@pytest.mark.parametrize("cell, w, s, d, turns, words", [
    ("inductor3", 1.99, 2.1, 40, 2, "w = 1.99 um is under"),
    ("inductor3", 2.0, 2.09, 40, 2, "s = 2.09 um is under"),
    ("inductor3", 2.0, 2.1, 25.83, 2, "d = 25.83 um is under"),
    ("inductor2", 2.0, 2.1, 14.75, 1, "d = 14.75 um is under"),
    ("inductor2", 1.99, 2.1, 30, 1, "w = 1.99 um is under"),
    ("inductor2", 2.0, 2.1, 30, 0, "under the PCell's minimum of 1"),
    ("inductor3", 2.0, 2.1, 60, 3, "even turns only"),
])
def test_geometry_past_a_pcell_limit_is_refused(cell, w, s, d, turns, words):
    with pytest.raises(sp.SpiralError, match=words):
        sp.Geometry.from_um(cell, w, s, d, turns)


def test_geometry_at_the_limits_is_taken():
    sp.Geometry.from_um("inductor3", 2.0, 2.1, 25.84, 2)
    sp.Geometry.from_um("inductor2", 2.0, 2.1, 14.76, 1)


@pytest.mark.parametrize("args, words", [
    (("inductor3", "2u", 2.1e-6, 30e-6, 2), "not a length"),
    (("inductor3", 2e-6, float("nan"), 30e-6, 2), "not a length"),
    (("inductor3", 2.0, 2.1, 30.0, 2), "give metres"),
    (("inductor3", 2e-6, 2.1e-6, 30e-6, 2.0), "whole number"),
    (("inductor4", 2e-6, 2.1e-6, 30e-6, 2), "not a kit coil"),
])
def test_garbled_parameter_is_refused(args, words):
    with pytest.raises(sp.SpiralError, match=words):
        sp.Geometry(*args)


# self-resonance and temperature

def test_default_inductor3_resonance_is_found_above_20_ghz():
    srf = sp.self_resonance(KIT_DEFAULTS["inductor3"][0])
    assert math.isfinite(srf) and srf > 20e9


def test_resonance_below_the_search_limit_is_reported():
    geometry = LNA_LIKE[0]
    srf = sp.self_resonance(geometry)
    assert 1e9 < srf < 20e9
    assert sp.impedance(geometry, srf * 0.99).imag > 0 > sp.impedance(geometry, srf * 1.01).imag


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_resistance_follows_the_metal_temperature_coefficient(temperature):
    geometry = LNA_LIKE[0]
    cold = sp.figures(geometry, 1e6, sp.TNOM).resistance
    here = sp.figures(geometry, 1e6, temperature).resistance
    assert here == pytest.approx(cold * (1 + sp.TC_METAL * (temperature - sp.TNOM)), rel=1e-3)


def test_q_falls_with_temperature():
    geometry = LNA_LIKE[1]
    q = [sp.figures(geometry, 5e9, temperature).q for temperature in (-40.0, 27.0, 85.0)]
    assert q[0] > q[1] > q[2]


# the chooser

REQUESTS = [("input", "inductor3", 4e-9), ("output", "inductor3", 2.1e-9)]


def test_chooser_returns_each_target_in_both_orders():
    forward = sp.choose_coils(REQUESTS, 5e9, 7.92e9)
    backward = sp.choose_coils(list(reversed(REQUESTS)), 5e9, 7.92e9)
    for name, _, target in REQUESTS:
        assert forward[name].geometry == backward[name].geometry
        assert within(forward[name].inductance, target, sp.CHOOSER_TOLERANCE)
    assert forward["input"].geometry != forward["output"].geometry


def test_chooser_geometry_is_on_the_pcell_grid():
    choice = sp.choose("inductor2", 5e-9, 5e9, 7.92e9)
    geometry = choice.geometry
    assert round(geometry.d * 1e8) == pytest.approx(geometry.d * 1e8, abs=1e-6)
    assert choice.srf >= 7.92e9


@pytest.mark.parametrize("cell, target, words", [
    ("inductor3", 200e-9, "no inductor3 reaches"),
    ("inductor3", 8e-9, "no inductor3 reaches 8.000 nH with a self-resonance above 7.92 GHz"),
    ("inductor3", -1e-9, "not a positive"),
    ("inductor3", "8n", "not a positive"),
    ("inductor5", 1e-9, "not a kit coil"),
])
def test_chooser_refuses(cell, target, words):
    with pytest.raises(sp.SpiralError, match=words):
        sp.choose(cell, target, 5e9, 7.92e9)


# the SPICE form

def test_models_file_is_current():
    assert bench.MODELS.read_text(encoding="utf-8") == spiral_spice.library()


ETCHED = [dataclasses.replace(LNA_LIKE[0], etched=sp.ETCHED_OXIDE_KEPT),
          dataclasses.replace(LNA_LIKE[2], etched=sp.ETCHED_OXIDE_REMOVED)]


@pytest.mark.parametrize("geometry", LNA_LIKE + [KIT_DEFAULTS["inductor3"][0]] + ETCHED, ids=name)
@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_spice_form_matches_python(geometry, temperature, tmp_path):
    values = f"w={geometry.w:g} s={geometry.s:g} d={geometry.d:g} nr_r={geometry.turns} etched={geometry.etched}"
    if geometry.cell == "inductor3":
        line, terminals = "X{tag} {LA} {LC} {LB} {SUB} inductor3 " + values, ("LA", "LC", "LB")
    else:
        line, terminals = "X{tag} {LA} {LB} {SUB} inductor2 " + values, ("LA", "LB")
    measured = bench.measure(line, terminals, 5e9, tmp_path / "run", temperature)
    pairs = {"ab": ("LA", "LB"), "ac": ("LA", "LC"), "bc": ("LB", "LC")}
    for tag, z in measured.items():
        expected = sp.impedance(geometry, 5e9, temperature, *pairs[tag])
        assert abs(z - expected) <= 1e-3 * abs(expected), tag
