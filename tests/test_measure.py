import math

import numpy as np
import pytest

from hespeak.measure import (
    TwoPort,
    band_greatest,
    band_least,
    db20,
    edwards_mu,
    read_noise_factor,
    read_sp,
    rollett_k,
)
from hespeak.sim import Job, SimError, run

Z0 = 50.0

# series R from port 1, shunt C at port 2: not symmetric, so a swapped port shows
RC_DECK = """rc two-port
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
R1 P1 P2 {r}
C1 P2 0 {c}
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 3 1e9 5e9
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""

ATTENUATOR_DECK = """matched pi attenuator, {temp} C
VP1 IN 0 dc 0 ac 1 portnum 1 z0 50
R1 IN 0 {shunt}
R2 IN OUT {series}
R3 OUT 0 {shunt}
VP2 OUT 0 dc 0 ac 1 portnum 2 z0 50
.temp {temp}
.control
set num_threads=1
set sqrnoise
noise v(OUT) VP1 lin 2 3e9 7e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def rc_closed_form(freq, r, c):
    """S-parameters of series R then shunt C, from the ABCD matrix."""
    y = 2j * np.pi * freq * c
    a, b, cc, d = 1 + r * y, r, y, 1.0
    den = a + b / Z0 + cc * Z0 + d
    s11 = (a + b / Z0 - cc * Z0 - d) / den
    s22 = (-a + b / Z0 - cc * Z0 + d) / den
    s21 = 2 / den
    return s11, s21, s21, s22


def two_port(s11, s21, s12, s22):
    s = np.array([[[s11, s12], [s21, s22]]], dtype=complex)
    return TwoPort(np.array([1e9]), s)


# S-parameters against the closed form
def test_rc_two_port_against_abcd(tmp_path):
    r, c = 30.0, 1e-12
    run(Job("rc", RC_DECK.format(r=r, c=c), tmp_path / "rc"))
    measured = read_sp(tmp_path / "rc" / "sp.txt")

    s11, s21, s12, s22 = rc_closed_form(measured.freq_hz, r, c)
    assert measured.s11 == pytest.approx(s11, abs=1e-6)
    assert measured.s21 == pytest.approx(s21, abs=1e-6)
    assert measured.s12 == pytest.approx(s12, abs=1e-6)
    assert measured.s22 == pytest.approx(s22, abs=1e-6)


def test_swapped_ports_give_swapped_answer(tmp_path):
    r, c = 30.0, 1e-12
    swapped = RC_DECK.format(r=r, c=c).replace("portnum 1", "portnum 9").replace(
        "portnum 2", "portnum 1").replace("portnum 9", "portnum 2")
    run(Job("rc_swapped", swapped, tmp_path / "rc"))
    measured = read_sp(tmp_path / "rc" / "sp.txt")

    s11, s21, s12, s22 = rc_closed_form(measured.freq_hz, r, c)
    assert measured.s11 == pytest.approx(s22, abs=1e-6)
    assert measured.s22 == pytest.approx(s11, abs=1e-6)
    assert not np.allclose(measured.s11, s11, atol=1e-3)


# K and mu against hand values
def test_matched_attenuator_k_and_mu():
    loss = 2.0  # 6 dB in voltage
    network = two_port(0, 1 / loss, 1 / loss, 0)

    assert rollett_k(network)[0] == pytest.approx((loss ** 2 + loss ** -2) / 2)
    assert edwards_mu(network)[0] == pytest.approx(loss ** 2)


def test_potentially_unstable_two_port():
    # delta = 0.25 - 1 = -0.75; K = (1 - 0.25 - 0.25 + 0.5625) / 2
    network = two_port(0.5, 2.0, 0.5, 0.5)

    assert rollett_k(network)[0] == pytest.approx(0.53125)
    # mu = (1 - 0.25) / (|0.5 + 0.75 * 0.5| + 1)
    assert edwards_mu(network)[0] == pytest.approx(0.75 / 1.875)


# noise factor against the attenuator's loss
@pytest.mark.parametrize("temp_c", [16.85, 27.0, 85.0])
def test_attenuator_noise_factor(tmp_path, temp_c):
    loss_db = 6.0
    k = 10 ** (loss_db / 20)
    shunt, series = Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)
    deck = ATTENUATOR_DECK.format(temp=temp_c, shunt=shunt, series=series)
    run(Job("attenuator", deck, tmp_path / "att"))

    freq, factor = read_noise_factor(tmp_path / "att" / "noise.txt", Z0)
    expected = 1 + (k * k - 1) * (temp_c + 273.15) / 290.0
    assert factor == pytest.approx([expected] * 2, rel=1e-3)


def test_hot_attenuator_reads_its_hot_noise():
    # the R9 case: 6 dB at 85 C is 6.70 dB referred to 290 K, not 6.00
    k2 = 10 ** 0.6
    assert 10 * math.log10(1 + (k2 - 1) * 358.15 / 290) == pytest.approx(6.70, abs=0.01)


# band picks, unequal values in both orders
@pytest.mark.parametrize("values, least, greatest", [
    ([5.0, 1.0, 3.0, -9.0], 1.0, 5.0),
    ([1.0, 5.0, 3.0, -9.0], 1.0, 5.0),
])
def test_band_picks(values, least, greatest):
    freq = [3.1e9, 5e9, 7.92e9, 9e9]

    assert band_least(freq, values, 3.1e9, 7.92e9) == least
    assert band_greatest(freq, values, 3.1e9, 7.92e9) == greatest


def test_band_edges_count():
    freq = [3.0e9, 3.1e9, 7.92e9, 8.0e9]
    values = [-50.0, 2.0, 4.0, 50.0]

    assert band_least(freq, values, 3.1e9, 7.92e9) == 2.0
    assert band_greatest(freq, values, 3.1e9, 7.92e9) == 4.0


@pytest.mark.parametrize("low, high", [(8e9, 9e9), (7e9, 3e9)])
def test_empty_band_fails(low, high):
    with pytest.raises(ValueError):
        band_least([3e9, 5e9, 7e9], [1.0, 2.0, 3.0], low, high)


def test_zero_magnitude_has_no_db():
    with pytest.raises(ValueError):
        db20([1.0, 0.0])


# garbled results
def test_missing_sp_file_fails(tmp_path):
    with pytest.raises(SimError, match="no such result file"):
        read_sp(tmp_path / "sp.txt")


def test_misaligned_sp_grid_fails(tmp_path):
    row = "1e9 0.1 0 1e9 1 0 1e9 0 0 2e9 0.1 0\n"
    (tmp_path / "sp.txt").write_text(row)
    with pytest.raises(SimError, match="frequency grid"):
        read_sp(tmp_path / "sp.txt")


def test_short_sp_row_fails(tmp_path):
    (tmp_path / "sp.txt").write_text("1e9 0.1 0 1e9 1 0\n")
    with pytest.raises(SimError, match="expected 12 columns"):
        read_sp(tmp_path / "sp.txt")


def test_negative_noise_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("3e9 -1e-18\n")
    with pytest.raises(SimError, match="negative"):
        read_noise_factor(tmp_path / "noise.txt", Z0)
