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


# M1 as one device of six fingers, gm/Id, dI/I per 2 nm and gain from the study's tt run
def study_m1(**values):
    fields = dict(name="XM1", kind="nmos", w=107.01e-6, l=0.13e-6, count=1, gm_id=10.12,
                  dl_sens=0.02308 / 2e-9, gain=0.944)
    fields.update(values)
    return Device(**fields)


def test_m1_as_one_device_against_hand_figures():
    # vt 10.12/V * 3.9 mV over sqrt(13.91 um2), length 2.308 % per 2 nm, both times the gain 0.944
    values = {t.source: t.value for t in budget([study_m1()]).terms}
    assert values["vt"] == pytest.approx(0.0099893, rel=1e-4)
    assert values["beta"] == pytest.approx(0.0012655, rel=1e-4)
    assert values["length"] == pytest.approx(0.0217875, rel=1e-4)
    assert values["width"] == pytest.approx(3.5286e-5, rel=1e-4)


def test_one_device_keeps_its_whole_length_draw():
    one = budget([study_m1()])
    three = budget([split(study_m1(), 3)])
    length = {result: next(t.value for t in result.terms if t.source == "length") for result in (one, three)}
    assert length[one] == pytest.approx(0.0217875, rel=1e-4)
    assert length[three] == pytest.approx(length[one] / math.sqrt(3))
    assert one.largest.source == "length"
    assert one.total > three.total


def test_sample_sigma_error():
    assert mismatch.sample_sigma_error(200) == pytest.approx(1 / math.sqrt(398))
    assert mismatch.sample_sigma_error(2) == pytest.approx(1 / math.sqrt(2))
    with pytest.raises(ValueError):
        mismatch.sample_sigma_error(1)


@pytest.mark.parametrize("samples", [0, -5, 2.0, True, "200", None])
def test_garbled_sample_count_raises(samples):
    with pytest.raises(ValueError):
        mismatch.sample_sigma_error(samples)


@pytest.mark.parametrize("parts", [0, -1, 1.5, True, "3"])
def test_garbled_split_raises(parts):
    with pytest.raises(ValueError):
        split(study_m1(), parts)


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


def test_largest_is_by_size_whatever_the_sign():
    against = nmos(name="XAGAINST", gm_id=12.0, sign=-1)
    along = nmos(name="XALONG", gm_id=11.0)
    for devices in ([against, along], [along, against]):
        result = budget(devices)
        assert result.largest.device == "XAGAINST" and result.largest.source == "vt"
        assert result.largest.value < 0


def test_by_device_in_both_orders():
    m1 = study_m1()
    replica = Device(name="XRPB", kind="nmos", w=6.67e-6, l=0.13e-6, count=5, gm_id=13.59,
                     dl_sens=0.03195 / 2e-9, gain=0.209, sign=-1)
    forward = budget([m1, replica]).by_device()
    backward = budget([replica, m1]).by_device()
    assert list(forward) == ["XM1", "XRPB"] and list(backward) == ["XRPB", "XM1"]
    assert forward == pytest.approx(backward)
    assert forward["XM1"] > 3 * forward["XRPB"]


def test_without_leaves_out_only_the_named_devices():
    result = budget([study_m1(), nmos(name="XB")])
    assert result.without("XM1") == pytest.approx(result.by_device()["XB"])
    assert result.without("XM1", "XB") == 0.0
    assert result.without("XNONE") == pytest.approx(result.total)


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
    # a count is required, even of one instance
    with pytest.raises(ValueError):
        budget([{k: v for k, v in entry.items() if k != "count"}])
    with pytest.raises(ValueError):
        budget([dict(entry, count=3.0)])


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
