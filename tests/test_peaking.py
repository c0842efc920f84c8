import cmath
import math

import numpy as np
import pytest

from hespeak import peaking
from hespeak.peaking import (
    capacitor_split,
    feedback_input_resistance,
    feedback_match_rf,
    feedback_match_s21,
    fom,
    input_impedance,
    input_q,
    input_resonance,
    noise_factor,
    noise_resistance,
    series_peaking,
    series_peaking_poles,
    series_shunt_series,
    series_shunt_series_poles,
    shunt_series_peaking,
    shunt_series_poles,
    source_load_product,
    tap_branch_parallel,
    tcoil_split,
    transducer_gain_bound,
    voltage_gain,
)

R = 50.0
C = 200e-15

# asymmetric input coil, so that swapping its halves changes ZIN
L3 = 1.2e-9
L4 = 1.7e-9
K_IN = 0.45
M = K_IN * math.sqrt(L3 * L4)
R_X = 2.5
R_Y = 4.0
RF = 1140.0
AV = -9.0
C_GATE = 180e-15
CB = 1.5e-12

LX = L3 + M
LY = L4 + M
LZ = -M


def mesh_impedance(omega, l3, l4, mutual, r_x, r_y, rf, av, c_gate, cb):
    s = 1j * omega
    feedback = rf / (1 - av)
    gate = 1 / (s * c_gate) + 1 / (s * cb)
    matrix = np.array(
        [
            [s * l3 + r_x + feedback, s * mutual - feedback],
            [s * mutual - feedback, s * l4 + r_y + gate + feedback],
        ]
    )
    currents = np.linalg.solve(matrix, np.array([1.0, 0.0], dtype=complex))
    return 1 / currents[0]


def relative(a, b):
    return abs(a - b) / abs(b)


# series peaking
def test_quarter_m_gives_double_pole_at_minus_two_over_rc():
    poles = series_peaking_poles(R, C, 0.25)
    assert poles == pytest.approx([-2 / (R * C), -2 / (R * C)], rel=1e-12)
    assert poles[0] == pytest.approx(-1 / (2 * 0.25 * R * C), rel=1e-12)


def test_half_m_puts_poles_at_45_degrees():
    poles = series_peaking_poles(R, C, 0.5)
    for pole in poles:
        assert abs(pole.imag) == pytest.approx(abs(pole.real), rel=1e-12)
        assert pole.real < 0
    assert np.degrees(np.angle(-poles[0])) == pytest.approx(-45.0)
    assert np.degrees(np.angle(-poles[1])) == pytest.approx(45.0)


def test_series_peaking_dc_and_poles():
    assert series_peaking(0.0, R, C, 0.4) == pytest.approx(R)
    for pole in series_peaking_poles(R, C, 0.4):
        assert abs(series_peaking(pole * (1 + 1e-9), R, C, 0.4)) > 1e6 * R


def test_series_peaking_array():
    omega = np.array([1e9, 1e10, 1e11])
    values = series_peaking(1j * omega, R, C, 0.5)
    assert values.shape == (3,)
    assert values[0] == pytest.approx(series_peaking(1j * 1e9, R, C, 0.5))


# shunt-series and series-shunt-series
def test_shunt_series_zero_and_poles():
    m1, m2 = 0.3, 0.1
    assert shunt_series_peaking(0.0, R, C, m1, m2) == pytest.approx(R)
    assert abs(shunt_series_peaking(-1 / (m1 * R * C), R, C, m1, m2)) < 1e-9 * R
    assert shunt_series_poles(R, C, m1, m2) == pytest.approx(series_peaking_poles(R, C, m1 + m2))


def test_series_shunt_series_poles():
    ra, c1, c2, m1, m2 = 60.0, 80e-15, 240e-15, 0.35, 0.2
    poles = series_shunt_series_poles(ra, c1, c2, m1, m2)
    assert poles[:2] == pytest.approx(series_peaking_poles(ra, c1, m1), rel=1e-12)
    assert poles[2:] == pytest.approx(series_peaking_poles(ra, c2, m1 + m2), rel=1e-12)

    # C2 > C1 keeps s1, s2 above s3, s4
    assert min(abs(poles[:2])) > max(abs(poles[2:]))

    dc = series_shunt_series(0.0, ra, c1, c2, m1, m2)
    assert dc == pytest.approx(ra * ra * c2 / c1)
    for pole in poles:
        assert abs(series_shunt_series(pole * (1 + 1e-9), ra, c1, c2, m1, m2)) > 1e6 * abs(dc)


# splits
def test_tcoil_split():
    assert tcoil_split(1e-9, 0.5) == pytest.approx((1.5e-9, 1.5e-9, -0.5e-9))


def test_capacitor_split():
    c1, c2 = capacitor_split(400e-15, 0.5)
    assert (c1, c2) == pytest.approx((100e-15, 300e-15))
    assert c1 + c2 == pytest.approx(400e-15)


# figure of merit
@pytest.mark.parametrize("nf_db, expected", [(4.66, 4.4), (2.9, 8.9)])
def test_fom_of_the_paper(nf_db, expected):
    assert round(fom(16.4, 5e9, 3.9e-3, nf_db), 1) == expected


@pytest.mark.parametrize("nf_db", [[2.9, 4.66], [4.66, 2.9]])
def test_fom_takes_worst_nf(nf_db):
    assert round(fom(16.4, 5e9, 3.9e-3, nf_db), 1) == 4.4


@pytest.mark.parametrize("s21_db", [[10.0, 16.4], [16.4, 10.0]])
def test_fom_takes_peak_s21(s21_db):
    assert fom(s21_db, 5e9, 3.9e-3, 4.66) == pytest.approx(fom(16.4, 5e9, 3.9e-3, 4.66))


@pytest.mark.parametrize("nf_db", [0.0, -0.5, [-1.0, 0.0]])
def test_fom_refuses_f_at_or_below_one(nf_db):
    with pytest.raises(ValueError, match="F - 1"):
        fom(16.4, 5e9, 3.9e-3, nf_db)


# feedback match and gain bound
def test_gain_law_is_zero_at_unit_gm_rs():
    assert feedback_match_s21(1 / 50.0, 50.0, 100.0) == pytest.approx(0.0, abs=1e-12)


def test_feedback_match_example():
    gm, rs, z_load = 0.040, 50.0, 100.0
    rf = feedback_match_rf(gm, rs, z_load)
    assert rf == pytest.approx(150.0)
    assert feedback_input_resistance(gm, rf, z_load) == pytest.approx(50.0)
    assert (rf + z_load) / (1 + gm * z_load) == pytest.approx(50.0)
    assert feedback_match_s21(gm, rs, z_load) == pytest.approx(-2.0)

    # nodal solution of the same stage, vout/vin
    assert (1 - gm * rf) * z_load / (rf + z_load) == pytest.approx(-2.0)


def test_feedback_match_without_positive_rf():
    with pytest.raises(ValueError, match="no positive RF"):
        feedback_match_rf(0.010, 50.0, 100.0)


def test_transducer_gain_bound():
    assert transducer_gain_bound(0.040, 50.0, 100.0) == pytest.approx(8.0)
    assert source_load_product(10 * math.log10(8.0), 0.040) == pytest.approx(5000.0)


# input network
@pytest.mark.parametrize("frequency", [3e9, 7e9])
def test_input_impedance_matches_mesh(frequency):
    omega = 2 * math.pi * frequency
    direct = mesh_impedance(omega, L3, L4, M, R_X, R_Y, RF, AV, C_GATE, CB)
    value = input_impedance(omega, LX, LY, LZ, R_X, R_Y, RF, AV, C_GATE, CB)
    assert relative(value, direct) < 1e-9


def test_input_impedance_symmetric_coil():
    l, k = 1.46e-9, 0.5
    lx, ly, lz = tcoil_split(l, k)
    omega = 2 * math.pi * 5e9
    direct = mesh_impedance(omega, l, l, k * l, R_X, R_Y, RF, AV, C_GATE, CB)
    assert relative(input_impedance(omega, lx, ly, lz, R_X, R_Y, RF, AV, C_GATE, CB), direct) < 1e-9


@pytest.mark.parametrize(
    "lx, ly, lz, r_x, r_y",
    [
        (LY, LX, LZ, R_X, R_Y),
        (LX, LY, LZ, R_Y, R_X),
        (LX, LY, LZ / 2, R_X, R_Y),
    ],
    ids=["swapped LX LY", "swapped rX rY", "halved LZ"],
)
def test_mesh_check_catches_mistakes(lx, ly, lz, r_x, r_y):
    omega = 2 * math.pi * 5e9
    direct = mesh_impedance(omega, L3, L4, M, R_X, R_Y, RF, AV, C_GATE, CB)
    wrong = input_impedance(omega, lx, ly, lz, r_x, r_y, RF, AV, C_GATE, CB)
    assert relative(wrong, direct) > 1e-3


def test_doubled_lz_is_refused():
    # Doubling LZ of this coil implies a coupling above 1, so the argument check refuses it.
    with pytest.raises(ValueError, match="coupling above 1"):
        input_impedance(2 * math.pi * 5e9, LX, LY, 2 * LZ, R_X, R_Y, RF, AV, C_GATE, CB)


def test_tap_branch_parallel_form():
    omega = 2 * math.pi * 5e9
    lz_parallel, rp, q_lz = tap_branch_parallel(omega, LZ, RF, AV)
    feedback = RF / (1 - AV)
    assert q_lz == pytest.approx(omega * M / feedback)
    assert rp == pytest.approx(feedback * (1 + q_lz**2))
    parallel = 1 / (1 / (1j * omega * lz_parallel) + 1 / rp)
    assert relative(parallel, 1j * omega * LZ + feedback) < 1e-12


def test_input_resonance_is_self_consistent():
    omega0 = input_resonance(LX, LY, LZ, RF, AV, C_GATE, CB)
    series = C_GATE * CB / (C_GATE + CB)
    lz_parallel, _, _ = tap_branch_parallel(omega0, LZ, RF, AV)
    inductance = LX + lz_parallel * LY / (lz_parallel + LY)
    assert omega0 == pytest.approx(1 / math.sqrt(series * inductance), rel=1e-10)


def test_input_resonance_takes_lower_root():
    omega0 = input_resonance(LX, LY, LZ, RF, AV, C_GATE, CB)
    series = C_GATE * CB / (C_GATE + CB)
    feedback = RF / (1 - AV)
    roots = np.roots(
        [
            series * LZ * (LX * LZ + LX * LY + LZ * LY),
            series * feedback**2 * (LX + LY) - LZ * (LZ + LY),
            -(feedback**2),
        ]
    )
    assert np.all(roots.real > 0)
    assert omega0 == pytest.approx(math.sqrt(min(roots.real)), rel=1e-10)
    assert omega0 < math.sqrt(max(roots.real))


def test_input_resonance_without_coupling():
    omega0 = input_resonance(2e-9, 2e-9, 0.0, RF, AV, C_GATE)
    assert omega0 == pytest.approx(1 / math.sqrt(C_GATE * 4e-9))


def test_input_q():
    rs = 50.0
    omega0 = input_resonance(LX, LY, LZ, RF, AV, C_GATE, CB)
    series = C_GATE * CB / (C_GATE + CB)
    feedback = RF / (1 - AV)
    rp = feedback * (1 + (omega0 * M / feedback) ** 2)
    expected = (1 / (omega0 * series)) / (rs + R_X + R_Y + omega0**2 * LX**2 / rp)
    assert input_q(rs, LX, LY, LZ, R_X, R_Y, RF, AV, C_GATE, CB) == pytest.approx(expected)


# noise
NOISE = dict(
    omega0=2 * math.pi * 5e9,
    rs=50.0,
    gm=0.030,
    gd0=0.045,
    c_gate=C_GATE,
    q_t=1.8,
    rg=3.0,
    r_x=R_X,
    r_y=R_Y,
    lx=LX,
    rf=RF,
    av=AV,
)


def test_noise_resistance():
    omega0 = NOISE["omega0"]
    expected = 3.0 + R_X + R_Y + (LX * omega0) ** 2 / (RF / (1 - AV))
    assert noise_resistance(omega0, 3.0, R_X, R_Y, LX, RF, AV) == pytest.approx(expected)


def test_noise_factor_matches_gd0_form():
    delta, gamma, c = 2.5, 1.1, 0.4j
    alpha = NOISE["gm"] / NOISE["gd0"]
    gate = delta * alpha**2 / (5 * gamma)
    chi = 1 - 2 * 0.4 * math.sqrt(gate) + gate * (1 + NOISE["q_t"] ** 2)
    omega_t = NOISE["gm"] / C_GATE
    r_eq = noise_resistance(NOISE["omega0"], 3.0, R_X, R_Y, LX, RF, AV)
    ratio = (50.0 + r_eq) / 50.0
    drain = gamma * NOISE["gd0"] * 50.0 * chi * (NOISE["omega0"] / omega_t) ** 2
    expected = ratio + ratio**2 * drain
    assert noise_factor(**NOISE, delta=delta, gamma=gamma, c=c) == pytest.approx(expected)


def test_noise_factor_grows_with_gate_resistance():
    low = noise_factor(**{**NOISE, "rg": 0.0})
    high = noise_factor(**{**NOISE, "rg": 10.0})
    assert 1 < low < high


# gain, eq. (18)
def test_voltage_gain_without_coupling_is_parallel_load():
    omega = 2 * math.pi * 5e9
    z_in = 50.0 + 5.0j
    gm, cgs, rs, rf, l_out, c2 = 0.030, 150e-15, 50.0, 1140.0, 4.5e-9, 200e-15
    s = 1j * omega
    load = 1 / (1 / rf + 1 / (s * l_out) + s * c2)
    expected = -gm / (s * cgs * (rs + z_in)) * load
    value = voltage_gain(omega, gm, cgs, rs, z_in, rf, l_out, 0.0, c2)
    assert relative(value, expected) < 1e-12


def test_voltage_gain_with_coupling_is_divider():
    omega = 2 * math.pi * 6e9
    z_in = 48.0 - 3.0j
    gm, cgs, rs, rf, l_out, k_out, c2 = 0.030, 150e-15, 50.0, 1140.0, 4.5e-9, 0.6, 200e-15
    s = 1j * omega
    shunt = 1 / (1 / rf + 1 / (s * l_out))
    capacitor = 1 / (s * c2)
    divider = capacitor / (shunt - s * k_out * l_out + capacitor)
    expected = -gm / (s * cgs * (rs + z_in)) * shunt * divider
    value = voltage_gain(omega, gm, cgs, rs, z_in, rf, l_out, k_out, c2)
    assert relative(value, expected) < 1e-12


# argument checks
@pytest.mark.parametrize(
    "call, name",
    [
        (lambda: capacitor_split(C, -1e-9), "alpha"),
        (lambda: capacitor_split(C, 1 + 1e-9), "alpha"),
        (lambda: series_peaking_poles(R, C, -1e-9), "m"),
        (lambda: series_peaking(1j, R, C, -1e-9), "m"),
        (lambda: shunt_series_peaking(1j, R, C, -1e-9, 0.1), "m1"),
        (lambda: series_shunt_series_poles(R, C, 2 * C, 0.3, -1e-9), "m2"),
        (lambda: tcoil_split(1e-9, 1 + 1e-9), "k"),
        (lambda: tcoil_split(1e-9, -1e-9), "k"),
        (lambda: voltage_gain(1e10, 0.03, C, R, 50.0, RF, 1e-9, 1 + 1e-9, C), "k_out"),
        (lambda: series_peaking_poles(0.0, C, 0.5), "r"),
        (lambda: series_peaking_poles(R, -C, 0.5), "c"),
        (lambda: input_impedance(1e10, LX, LY, LZ, R_X, R_Y, RF, 1.0, C_GATE), "av"),
        (lambda: input_impedance(1e10, LX, LY, -LZ, R_X, R_Y, RF, AV, C_GATE), "lz"),
        (lambda: input_impedance(1e10, LX, LY, -2 * LX, R_X, R_Y, RF, AV, C_GATE), "coil half"),
        (lambda: input_impedance(-1e10, LX, LY, LZ, R_X, R_Y, RF, AV, C_GATE), "omega"),
        (lambda: noise_factor(**{**NOISE, "gd0": 0.02}), "gd0"),
        (lambda: noise_factor(**NOISE, c=1.1j), "c"),
        (lambda: fom(16.4, 0.0, 3.9e-3, 4.66), "bandwidth_hz"),
    ],
)
def test_out_of_range(call, name):
    with pytest.raises(ValueError, match=name):
        call()


@pytest.mark.parametrize(
    "call, name",
    [
        (lambda: capacitor_split(C, "0.5"), "alpha"),
        (lambda: capacitor_split(C, float("nan")), "alpha"),
        (lambda: series_peaking_poles(R, C, float("nan")), "m"),
        (lambda: series_peaking_poles("50", C, 0.5), "r"),
        (lambda: tcoil_split(1e-9, None), "k"),
        (lambda: tcoil_split(True, 0.5), "l"),
        (lambda: series_peaking("1j", R, C, 0.5), "s"),
        (lambda: input_impedance([1e10, math.nan], LX, LY, LZ, R_X, R_Y, RF, AV, C_GATE), "omega"),
        (lambda: fom("16.4", 5e9, 3.9e-3, 4.66), "s21_db"),
        (lambda: fom(16.4, 5e9, 3.9e-3, [2.9, float("inf")]), "nf_db"),
        (lambda: feedback_match_s21(0.04, float("inf"), 100.0), "rs"),
        (lambda: noise_factor(**NOISE, c="0.4j"), "c"),
        (lambda: voltage_gain(1e10, 0.03, C, R, cmath.nan, RF, 1e-9, 0.5, C), "z_in"),
    ],
)
def test_garbled(call, name):
    with pytest.raises(ValueError, match=name):
        call()


# seeding of the paper order
def test_band_centre_is_geometric():
    assert peaking.band_centre(3.1e9, 7.92e9) == pytest.approx(math.sqrt(3.1e9 * 7.92e9))


@pytest.mark.parametrize("low, high", [(7.92e9, 3.1e9), (5e9, 5e9), (-1.0, 5e9)])
def test_band_centre_refuses_an_empty_band(low, high):
    with pytest.raises(ValueError):
        peaking.band_centre(low, high)


def test_seeded_input_coil_resonates_at_the_centre():
    seed = peaking.paper_order_seed(25e-3, 80e-15, 120e-15, 50.0, 50.0, 3.1e9, 7.92e9)
    lx, ly, lz = peaking.tcoil_split(seed["l34_half"], seed["k_in"])

    omega0 = peaking.input_resonance(lx, ly, lz, seed["rf"], seed["av"], 80e-15, seed["cb"])
    assert omega0 == pytest.approx(seed["omega0"], rel=1e-9)
    assert seed["l34"] == pytest.approx(2 * seed["l34_half"] * 1.5)


def test_seed_follows_the_gain_law():
    seed = peaking.paper_order_seed(40e-3, 80e-15, 120e-15, 50.0, 100.0, 3.1e9, 7.92e9)

    assert seed["rf"] == pytest.approx(150.0)
    assert seed["s21"] == pytest.approx(-2.0)


def test_seed_output_peaks_at_45_degrees():
    seed = peaking.paper_order_seed(25e-3, 80e-15, 120e-15, 50.0, 50.0, 3.1e9, 7.92e9)
    total = seed["l12"] + seed["ll"]

    # L = m R^2 C with m = 0.5
    assert total == pytest.approx(0.5 * 50.0**2 * 120e-15)
    poles = peaking.series_peaking_poles(50.0, 120e-15, total / (50.0**2 * 120e-15))
    assert abs(math.degrees(math.atan2(poles[0].imag, -poles[0].real))) == pytest.approx(45.0)


def test_seed_refuses_a_stage_that_cannot_match():
    # gm Rs = 0.5 with a 200 ohm load needs RF = 50 + 200 (0.5 - 1) = -50 ohm
    with pytest.raises(ValueError, match="no positive RF"):
        peaking.paper_order_seed(10e-3, 80e-15, 120e-15, 50.0, 200.0, 3.1e9, 7.92e9)


@pytest.mark.parametrize("name, value", [("c_gate", 0.0), ("c_drain", math.nan), ("k_in", 1.2), ("cb", "1p")])
def test_seed_refuses_garbled_arguments(name, value):
    arguments = dict(gm=25e-3, c_gate=80e-15, c_drain=120e-15, rs=50.0, r_load=50.0,
                     low_hz=3.1e9, high_hz=7.92e9)
    arguments[name] = value
    with pytest.raises(ValueError):
        peaking.paper_order_seed(**arguments)
