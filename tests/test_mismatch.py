import math

import pytest

from hespeak import mismatch
from hespeak.mismatch import Device, Resistor, budget, split


def nmos(name="XA", **values):
    fields = dict(name=name, kind="nmos", w=1e-6, l=1e-6, count=1, gm_id=10.0, dl_sens=0.005 / 2e-9)
    fields.update(values)
    return Device(**fields)


# known inputs

def test_one_nmos_against_hand_figures():
    # vt 10/V * 3.9 mV, beta 0.5 %, length 0.5 % per 2 nm, width 4 nm over 1 um
    result = budget([nmos()])
    values = {t.source: t.value for t in result.terms}
    assert values["vt"] == pytest.approx(0.039)
    assert values["beta"] == pytest.approx(0.005)
    assert values["length"] == pytest.approx(0.005)
    assert values["width"] == pytest.approx(0.004)
    assert result.total == pytest.approx(math.sqrt(0.039**2 + 0.005**2 + 0.005**2 + 0.004**2))
    assert result.total == pytest.approx(0.0398372, rel=1e-6)


def test_repeated_pmos_with_gain_and_a_resistor():
    # four instances of 4 um x 1 um, gain 2: every term is doubled and halved
    device = Device(name="XP", kind="pmos", w=4e-6, l=1e-6, count=4, gm_id=5.0, dl_sens=0.0, gain=2.0)
    resistor = Resistor(name="XR", sigma=0.001, gain=2.0)
    result = budget([device, resistor])
    values = {(t.device, t.source): t.value for t in result.terms}
    assert values[("XP", "vt")] == pytest.approx(0.0055)
    assert values[("XP", "beta")] == pytest.approx(0.00165)
    assert values[("XP", "length")] == 0.0
    assert values[("XP", "width")] == pytest.approx(0.001)
    assert values[("XR", "resistance")] == pytest.approx(0.002)
    expected = math.sqrt(0.0055**2 + 0.00165**2 + 0.001**2 + 0.002**2)
    assert result.total == pytest.approx(expected)


def test_sign_sets_the_direction_only():
    adds = budget([nmos(sign=1), nmos(name="XB", gm_id=3.0)])
    subtracts = budget([nmos(sign=-1), nmos(name="XB", gm_id=3.0)])
    assert adds.total == pytest.approx(subtracts.total)
    assert {t.value for t in subtracts.terms if t.device == "XA"} == {-t.value for t in adds.terms if t.device == "XA"}


def test_splitting_averages_length_but_not_area():
    one = nmos(w=60e-6, l=0.13e-6, gm_id=10.0, dl_sens=0.021 / 2e-9)
    six = split(one, 6)
    assert six.count == 6 and six.w == pytest.approx(10e-6)
    terms_one = {t.source: t.value for t in budget([one]).terms}
    terms_six = {t.source: t.value for t in budget([six]).terms}
    assert terms_six["vt"] == pytest.approx(terms_one["vt"])
    assert terms_six["beta"] == pytest.approx(terms_one["beta"])
    assert terms_six["length"] == pytest.approx(terms_one["length"] / math.sqrt(6))
    assert terms_six["width"] == pytest.approx(terms_one["width"] * math.sqrt(6))


def test_sample_sigma_error():
    assert mismatch.sample_sigma_error(200) == pytest.approx(1 / math.sqrt(398))
    with pytest.raises(ValueError):
        mismatch.sample_sigma_error(1)


# the target

def test_just_past_the_target_misses():
    result = budget([Resistor(name="XR", sigma=0.02801)])
    assert result.total > mismatch.TARGET
    assert not result.meets


def test_just_under_the_target_meets():
    result = budget([Resistor(name="XR", sigma=0.02799)])
    assert result.meets


def test_target_reached_by_a_device():
    # gm/Id that puts a one-instance device exactly on the target, then 0.1 % either side
    base = budget([nmos(gm_id=1e-9)])
    other = math.sqrt(sum(t.value**2 for t in base.terms if t.source != "vt"))
    gm_id = math.sqrt(mismatch.TARGET**2 - other**2) / 3.9e-3
    assert budget([nmos(gm_id=gm_id * 1.001)]).meets is False
    assert budget([nmos(gm_id=gm_id * 0.999)]).meets is True


# order of the inputs

def test_unequal_terms_in_both_orders():
    big = nmos(name="XBIG", gm_id=12.0, w=2e-6)
    small = Device(name="XSMALL", kind="pmos", w=20e-6, l=5e-6, count=2, gm_id=6.0, dl_sens=1e5)
    forward = budget([big, small])
    backward = budget([small, big])
    assert forward.total == pytest.approx(backward.total)
    assert forward.largest.device == "XBIG" and backward.largest.device == "XBIG"
    assert forward.largest.source == "vt" and backward.largest.source == "vt"
    assert forward.largest.size > 2 * max(t.size for t in forward.terms if t.device == "XSMALL")


def test_largest_term_can_be_length():
    short = nmos(name="XSHORT", l=0.13e-6, w=60e-6, gm_id=10.0, dl_sens=0.021 / 2e-9)
    assert budget([short]).largest.source == "length"


# garbled input

@pytest.mark.parametrize("change", [
    dict(w=-1e-6),
    dict(w=0.0),
    dict(l=0.0),
    dict(w=float("nan")),
    dict(gm_id=float("nan")),
    dict(dl_sens=float("inf")),
    dict(w="60u"),
    dict(l="0.13e-6"),
    dict(gm_id="8"),
    dict(count=0),
    dict(count=1.5),
    dict(count=True),
    dict(gain=-1.0),
    dict(sign=0),
    dict(kind="pnp"),
    dict(name=""),
    dict(gm_id=0.0),
])
def test_garbled_device_raises(change):
    with pytest.raises(ValueError):
        nmos(**change)


def test_garbled_mapping_raises():
    entry = dict(name="XA", kind="nmos", w=1e-6, l=1e-6, count=1, gm_id=10.0, dl_sens=0.0)
    assert budget([entry]).total > 0
    missing = {k: v for k, v in entry.items() if k != "gm_id"}
    with pytest.raises(ValueError):
        budget([missing])
    with pytest.raises(ValueError):
        budget([dict(entry, w=-1e-6)])
    with pytest.raises(ValueError):
        budget([dict(entry, l="0.13u")])
    with pytest.raises(ValueError):
        budget([dict(entry, colour="red")])


def test_garbled_list_raises():
    with pytest.raises(ValueError):
        budget([])
    with pytest.raises(ValueError):
        budget(["XM1 60u 0.13u"])
    with pytest.raises(ValueError):
        budget([nmos(), nmos()])
    with pytest.raises(ValueError):
        budget([Resistor(name="XR", sigma=float("nan"))])
    with pytest.raises(ValueError):
        budget([nmos()], target=0.0)
