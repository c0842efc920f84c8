import cmath
import math

import pytest

from hespeak import spiral_fixture as fixture

NAMES = ("p1", "p13", "p11")


@pytest.fixture(scope="module")
def rows():
    return fixture.read()


@pytest.fixture(scope="module")
def measured(rows, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fixture")
    return {name: fixture.measure(rows[name], folder / name) for name in NAMES if name in rows}


# the model through its SPICE form, figure by figure

@pytest.mark.parametrize("name", NAMES)
def test_fixture_holds_the_row(rows, name):
    assert name in rows, f"{fixture.FIXTURE} has no row {name}"


@pytest.mark.parametrize("figure", fixture.FIGURES)
@pytest.mark.parametrize("name", NAMES)
def test_model_against_field_solver(rows, measured, name, figure):
    assert name in rows, f"{fixture.FIXTURE} has no row {name}"
    verdict = fixture.judge(figure, rows[name], measured[name])
    assert verdict.passed, (f"{name} {figure}: model {verdict.model}, field solver {verdict.fixture}, "
                            f"deviation {verdict.deviation}, {verdict.note}")


def test_one_turn_row_is_read_at_the_pcell_minimum(rows):
    assert rows["p1"].d_um == pytest.approx(47.65)
    assert fixture.drawn_d_um(rows["p1"]) == pytest.approx(47.67)
    assert fixture.drawn_d_um(rows["p13"]) == pytest.approx(rows["p13"].d_um)
    assert fixture.drawn_d_um(rows["p11"]) == pytest.approx(rows["p11"].d_um)
    assert rows["p1"].srf is None and rows["p1"].srf_floor == pytest.approx(30e9)


# the measurement on a series R-L with C across, against its closed form

RLC_R, RLC_L, RLC_C = 2.0, 5e-9, 80e-15


def rlc_impedance(frequency):
    omega = 2 * math.pi * frequency
    return (RLC_R + 1j * omega * RLC_L) / (1 - omega * omega * RLC_L * RLC_C + 1j * omega * RLC_R * RLC_C)


def test_measurement_of_a_known_rlc(tmp_path):
    models = tmp_path / "rlc.spice"
    models.write_text(".subckt rlc LA LB SUB\n"
                      f"R1 LA 1 {RLC_R}\nL1 1 LB {RLC_L}\nC1 LA LB {RLC_C}\n.ends rlc\n", encoding="utf-8")
    result = fixture.measure_instance("XL la 0 0 rlc", tmp_path / "run", models)

    z1, z5 = rlc_impedance(1e9), rlc_impedance(5e9)
    assert result.rdc == pytest.approx(RLC_R, rel=1e-6)
    assert result.l_1g == pytest.approx(z1.imag / (2 * math.pi * 1e9), rel=1e-6)
    assert result.q_5g == pytest.approx(z5.imag / z5.real, rel=1e-6)
    resonance = math.sqrt(1 / (RLC_L * RLC_C) - (RLC_R / RLC_L) ** 2) / (2 * math.pi)
    assert result.srf == pytest.approx(resonance, rel=1e-3)
    assert cmath.phase(rlc_impedance(resonance * 1.01)) < 0


def test_resonance_is_the_first_sign_change():
    frequency = [1e9, 2e9, 3e9, 4e9, 5e9]
    assert fixture.first_resonance(frequency, [1.0, 0.5, -0.5, 1.0, -1.0]) == pytest.approx(2.5e9)
    assert fixture.first_resonance(frequency, [1.0, 2.0, 3.0, 4.0, 5.0]) is None
    with pytest.raises(fixture.FixtureError, match="not inductive"):
        fixture.first_resonance(frequency, [-1.0, 2.0, 3.0, 4.0, 5.0])


# the judgement, just inside and just past each limit

def row_with(srf=8e9, floor=None):
    return fixture.Row("case", 6.1, 3.29, 110.11, 5, 6.0, 5e-9, 8.0, srf, floor)


def measured_at(figure, factor):
    values = {"l_1g": 5e-9, "q_5g": 8.0, "srf": 8e9, "rdc": 6.0}
    values[figure] *= factor
    return fixture.Measured(**values)


@pytest.mark.parametrize("figure", fixture.FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_edges(figure, sign):
    limit = fixture.LIMITS[figure]
    inside = fixture.judge(figure, row_with(), measured_at(figure, 1 + sign * limit * 0.99))
    past = fixture.judge(figure, row_with(), measured_at(figure, 1 + sign * limit * 1.01))
    assert inside.passed
    assert not past.passed


def test_one_sided_resonance():
    row = row_with(srf=None, floor=30e9)
    assert fixture.judge("srf", row, fixture.Measured(1e-9, 5.0, None, 0.3)).passed
    assert fixture.judge("srf", row, fixture.Measured(1e-9, 5.0, 30.1e9, 0.3)).passed
    assert not fixture.judge("srf", row, fixture.Measured(1e-9, 5.0, 29.9e9, 0.3)).passed


def test_model_without_resonance_fails_a_row_that_has_one():
    assert not fixture.judge("srf", row_with(), fixture.Measured(5e-9, 8.0, None, 6.0)).passed


def test_unknown_figure_is_refused():
    with pytest.raises(fixture.FixtureError, match="no limit"):
        fixture.judge("k", row_with(), measured_at("l_1g", 1.0))


# the reader

HEADER = "geometry,w_um,s_um,d_um,nr_r,rdc_ohm,l_1g_nh,q_1g,l_5g_nh,q_5g,q_5g_diff,l_10g_nh,q_10g,srf_se_ghz"
GOOD = "p13,6.10,3.29,110.11,5,6.812,5.124,4.49,7.883,7.62,9.36,past SRF,past SRF,8.07"


def write(tmp_path, *lines):
    path = tmp_path / "fixture.csv"
    path.write_text("# source line\n" + "\n".join(lines) + "\n", encoding="utf-8")
    return path


def test_reader_takes_a_good_row(tmp_path):
    rows = fixture.read(write(tmp_path, HEADER, GOOD))
    assert rows["p13"].srf == pytest.approx(8.07e9)
    assert rows["p13"].l_1g == pytest.approx(5.124e-9)


@pytest.mark.parametrize("lines, words", [
    ((HEADER, GOOD.replace("5.124", "5.l24")), "l_1g_nh = '5.l24' is not a number"),
    ((HEADER, GOOD.replace(",8.07", ",none below")), "srf_se_ghz = 'none below' is not a number"),
    ((HEADER, GOOD.replace(",5,", ",5.5,")), "nr_r = '5.5' is not a whole number"),
    ((HEADER, GOOD.replace("6.812", "-6.812")), "rdc_ohm = '-6.812' is not a positive number"),
    ((HEADER, GOOD.rsplit(",", 1)[0]), "does not have"),
    ((HEADER.replace("q_5g,", "q5,"), GOOD), "no column q_5g"),
    ((HEADER, GOOD, GOOD), "repeats 'p13'"),
    ((HEADER,), "no rows"),
    ((), "no header and no rows"),
])
def test_reader_refuses_a_garbled_fixture(tmp_path, lines, words):
    with pytest.raises(fixture.FixtureError, match=words):
        fixture.read(write(tmp_path, *lines))


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(fixture.FixtureError, match="no such fixture"):
        fixture.read(tmp_path / "absent.csv")
