import math

import numpy as np
import pytest

from hespeak import decks, post, twotone
from hespeak import spec as specification
from hespeak.sim import Job, SimError, run_all
from hespeak.twotone import Tones, check_steps, intercept, measure, read_waveform, run_seconds

SPEC = specification.load()
LOW, HIGH = SPEC.levels_dbm
F1, F2 = SPEC.f1_hz, SPEC.f2_hz
STEPS = "Accepted timepoints = {}\nRejected timepoints = {}\n"
LOG = STEPS.format(1040066, 5) * 2 + "Total elapsed time (seconds) = 2.5 \n"

# Supply and reference parts of the deck stay; the reference is a fixed bias. Odd powers are
# written as products, since ngspice takes x^3 of a negative x as |x|^3.
STAND_IN = """* behavioural stand-ins for the reference and the amplifier
.param vdd=1.2
.subckt cgm_ref VB VDD VSS
VBIAS VB VSS dc 0.5
.ends cgm_ref
.subckt lna_core RFIN RFOUT VB VDD VSS
RIN RFIN VSS 50
BOUT NOUT VSS v = {a1}*v(RFIN,VSS) + {a3}*v(RFIN,VSS)*v(RFIN,VSS)*v(RFIN,VSS)
+ + {a5}*v(RFIN,VSS)*v(RFIN,VSS)*v(RFIN,VSS)*v(RFIN,VSS)*v(RFIN,VSS)
ROUT NOUT RFOUT 50
.ends lna_core
"""


def closed_form_iip3_dbm(a1, a3):
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


# a1, a3, a5 of each behavioural amplifier
AMPLIFIERS = {
    "iip3_0dbm": (10.0, -133.33, 0.0),
    "iip3_minus10dbm": (10.0, -1333.3, 0.0),
    "fifth_order": (10.0, 0.0, 1e5),
}


@pytest.fixture(scope="module")
def behavioural(tmp_path_factory):
    """Run folders of the ip3 bench around each behavioural amplifier, run side by side."""
    root = tmp_path_factory.mktemp("ip3")
    bench = specification.ROOT / "benches"
    deck = decks.render("ip3", SPEC, bench)
    include = f".include {decks.context(SPEC, bench)['cgm_ref']}\n"
    assert deck.count(include) == 1
    deck = deck.replace(include, ".include stand_in.spice\n")

    jobs = [Job(name, deck, root / name, {"stand_in.spice": STAND_IN.format(a1=a1, a3=a3, a5=a5)})
            for name, (a1, a3, a5) in AMPLIFIERS.items()]
    for job, log in zip(jobs, run_all(jobs, workers=3)):
        (job.folder / "run.log").write_text(log, encoding="utf-8")
    return {job.name: job.folder for job in jobs}


def write_waveform(path, lines, step=SPEC.record_s / 20000, start=SPEC.settle_s):
    """A record plus its closing sample of the sum of cosines {frequency: amplitude}."""
    time = start + step * np.arange(round(SPEC.record_s / step) + 1)
    values = sum(amplitude * np.cos(2 * np.pi * frequency * (time - start) + 0.3 * k)
                 for k, (frequency, amplitude) in enumerate(lines.items()))
    np.savetxt(path, np.column_stack([time, values]), fmt="%.9e")


def write_pair(folder, im3_dbc, slopes=(3.0, 3.0), fundamental=0.1):
    """Both levels' output files: IM3 products im3_dbc below the tones at the lower level, rising by slopes."""
    rise = HIGH - LOW
    for name, level, gain in ((twotone.FILES[0], LOW, 0.0), (twotone.FILES[1], HIGH, rise)):
        tone = fundamental * 10 ** (gain / 20)
        lower, upper = (fundamental * 10 ** ((dbc + slope * (level - LOW)) / 20)
                        for dbc, slope in zip(im3_dbc, slopes))
        write_waveform(folder / name, {F1: tone, F2: tone, 2 * F1 - F2: lower, 2 * F2 - F1: upper})
    (folder / "run.log").write_text(LOG, encoding="utf-8")


def tones(level, im3, fundamental=(-20.0, -20.0), floor=-160.0):
    return Tones(level, fundamental, im3, floor)


# deck values
def test_deck_drives_each_tone_at_its_available_power():
    assert decks.tone_emf(-30, 50) == pytest.approx(0.02)
    assert decks.context(SPEC, specification.ROOT / "benches")["amplitudes"][1] == f"{decks.tone_emf(HIGH, 50):.6g}"


def test_deck_step_divides_the_record_with_enough_points_per_period():
    step = decks.two_tone_step(SPEC)

    assert SPEC.record_s / step == pytest.approx(round(SPEC.record_s / step), abs=1e-6)
    assert step <= 1 / (20 * F2)


# behavioural amplifier through the bench
@pytest.mark.parametrize("name", ["iip3_0dbm", "iip3_minus10dbm"])
def test_cubic_amplifier_gives_its_closed_form_iip3(behavioural, name):
    a1, a3, _ = AMPLIFIERS[name]
    values = post.ip3(behavioural[name], 1.2, SPEC)

    assert values["iip3_dbm"] == pytest.approx(closed_form_iip3_dbm(a1, a3), abs=0.5)
    assert 2.7 <= values["im3_slope"] <= 3.3
    assert values["ip3_run_s"] > 0


def test_fifth_order_amplifier_fails_the_slope(behavioural):
    with pytest.raises(SimError, match="not third order"):
        post.ip3(behavioural["fifth_order"], 1.2, SPEC)


# slope limits on synthetic records
@pytest.mark.parametrize("slope, passes", [(3.25, True), (3.35, False), (2.75, True), (2.65, False)])
def test_slope_limits(tmp_path, slope, passes):
    write_pair(tmp_path, (-60.0, -60.0), (slope, slope))
    if passes:
        assert post.ip3(tmp_path, 1.2, SPEC)["im3_slope"] == pytest.approx(slope, abs=1e-3)
    else:
        with pytest.raises(SimError, match="not third order"):
            post.ip3(tmp_path, 1.2, SPEC)


def test_synthetic_record_gives_its_iip3(tmp_path):
    write_pair(tmp_path, (-60.0, -60.0))
    values = post.ip3(tmp_path, 1.2, SPEC)

    assert values["iip3_dbm"] == pytest.approx(0.0, abs=1e-3)
    assert values["im3_split_db"] == pytest.approx(0.0, abs=1e-3)
    assert values["ip3_run_s"] == 2.5


# the two products agree
@pytest.mark.parametrize("im3_dbc", [(-60.0, -62.0), (-62.0, -60.0)])
def test_products_apart_fail(tmp_path, im3_dbc):
    write_pair(tmp_path, im3_dbc)
    with pytest.raises(SimError, match="dB apart"):
        post.ip3(tmp_path, 1.2, SPEC)


def test_products_just_within_the_split_pass(tmp_path):
    write_pair(tmp_path, (-60.0, -60.9))

    assert post.ip3(tmp_path, 1.2, SPEC)["im3_split_db"] == pytest.approx(0.9, abs=1e-3)


def test_products_apart_at_the_higher_level_fail():
    low = tones(LOW, (-80.0, -80.0))
    high = tones(HIGH, (-65.0, -63.5), fundamental=(-15.0, -15.0))
    with pytest.raises(SimError, match=f"at {HIGH:g} dBm"):
        intercept(low, high)


def test_product_in_the_floor_fails(tmp_path):
    write_pair(tmp_path, (-60.0, -60.0))
    low = measure(tmp_path / twotone.FILES[0], LOW, SPEC)
    buried = Tones(LOW, low.fundamental_dbm, low.im3_dbm, low.im3_dbm[0] - 9.0)
    with pytest.raises(SimError, match="above the floor"):
        intercept(buried, measure(tmp_path / twotone.FILES[1], HIGH, SPEC))


# worst of two
@pytest.mark.parametrize("im3, taken", [((-79.0, -79.5), 0), ((-79.5, -79.0), 1)])
def test_stronger_product_sets_the_iip3(im3, taken):
    low = tones(LOW, im3)
    high = tones(HIGH, tuple(level + 15 for level in im3), fundamental=(-15.0, -15.0))
    values = intercept(low, high)

    assert values["iip3_dbm"] == pytest.approx(LOW + (-20.0 - im3[taken]) / 2)
    assert values["im3_lower_dbm"] == im3[0]
    assert values["im3_upper_dbm"] == im3[1]


@pytest.mark.parametrize("fundamental, im3", [((-20.0, -20.4), (-80.0, -80.4)), ((-20.4, -20.0), (-80.4, -80.0))])
def test_each_product_is_taken_against_the_tone_beside_it(fundamental, im3):
    low = tones(LOW, im3, fundamental=fundamental)
    high = tones(HIGH, (-65.0, -65.0), fundamental=(-15.0, -15.0))

    assert intercept(low, high)["iip3_dbm"] == pytest.approx(LOW + 30.0)


@pytest.mark.parametrize("high_im3, slope", [((-64.0, -64.9), 3.2), ((-64.9, -64.0), 3.2),
                                             ((-65.0, -65.6), 2.88), ((-65.6, -65.0), 2.88)])
def test_slope_farthest_from_three_is_reported(high_im3, slope):
    low = tones(LOW, (-80.0, -80.0))
    high = tones(HIGH, high_im3, fundamental=(-15.0, -15.0))

    assert intercept(low, high)["im3_slope"] == pytest.approx(slope)


@pytest.mark.parametrize("low_im3, high_im3", [((-80.0, -80.9), (-64.9, -64.3)), ((-80.9, -80.0), (-64.3, -64.9))])
def test_one_product_off_slope_fails(low_im3, high_im3):
    low = tones(LOW, low_im3)
    high = tones(HIGH, high_im3, fundamental=(-15.0, -15.0))
    with pytest.raises(SimError, match="not third order"):
        intercept(low, high)


@pytest.mark.parametrize("floors, highest", [((-150.0, -140.0), -140.0), ((-140.0, -150.0), -140.0)])
def test_highest_floor_is_reported(floors, highest):
    low = tones(LOW, (-80.0, -80.0), floor=floors[0])
    high = tones(HIGH, (-65.0, -65.0), fundamental=(-15.0, -15.0), floor=floors[1])

    assert intercept(low, high)["floor_dbm"] == highest


@pytest.mark.parametrize("floors", [(-89.5, -140.0), (-140.0, -74.5)])
def test_floor_clearance_holds_at_both_levels(floors):
    low = tones(LOW, (-80.0, -79.5), floor=floors[0])
    high = tones(HIGH, (-65.0, -64.5), fundamental=(-15.0, -15.0), floor=floors[1])
    with pytest.raises(SimError, match="above the floor"):
        intercept(low, high)


@pytest.mark.parametrize("im3", [(-80.0, -80.6), (-80.6, -80.0)])
def test_weaker_product_sets_the_floor_clearance(im3):
    low = tones(LOW, im3, floor=-90.5)
    high = tones(HIGH, (-65.0, -65.0), fundamental=(-15.0, -15.0))
    with pytest.raises(SimError, match="above the floor"):
        intercept(low, high)


@pytest.mark.parametrize("splits, largest", [((0.2, 0.7), 0.7), ((0.7, 0.2), 0.7)])
def test_largest_split_is_reported(splits, largest):
    low = tones(LOW, (-80.0, -80.0 - splits[0]))
    high = tones(HIGH, (-65.0, -65.0 - splits[1]), fundamental=(-15.0, -15.0))

    assert intercept(low, high)["im3_split_db"] == pytest.approx(largest)


def test_levels_must_rise():
    with pytest.raises(SimError, match="do not rise"):
        intercept(tones(HIGH, (-65.0, -65.0)), tones(LOW, (-80.0, -80.0)))


# waveform files
def test_waveform_keeps_the_last_exact_record(tmp_path):
    path = tmp_path / "wave.txt"
    write_waveform(path, {F1: 0.1})
    step, values = read_waveform(path, SPEC.record_s)

    assert step == pytest.approx(SPEC.record_s / 20000)
    assert len(values) == 20000


@pytest.mark.parametrize("text, message", [
    (None, "no such result file"),
    ("", "expected 2 columns"),
    ("3e-07 0.1\n3.1e-07 x\n", "cannot read"),
    ("3e-07 0.1\n3.1e-07 0.2 0.3\n", "cannot read"),
    ("3e-07 0.1 0.2\n3.1e-07 0.2 0.3\n", "expected 2 columns"),
    ("3e-07 nan\n3.1e-07 0.2\n", "not finite"),
    ("3e-07 0.1\n", "not a waveform"),
])
def test_waveform_refuses_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimError, match=message) as caught:
        read_waveform(path, SPEC.record_s)
    assert str(path) in str(caught.value)


def test_waveform_refuses_uneven_steps(tmp_path):
    path = tmp_path / "wave.txt"
    write_waveform(path, {F1: 0.1})
    data = np.loadtxt(path)
    data[5000, 0] += 0.3 * (data[1, 0] - data[0, 0])
    np.savetxt(path, data, fmt="%.9e")
    with pytest.raises(SimError, match="not uniform"):
        read_waveform(path, SPEC.record_s)


def test_waveform_refuses_a_short_record(tmp_path):
    path = tmp_path / "wave.txt"
    write_waveform(path, {F1: 0.1})
    np.savetxt(path, np.loadtxt(path)[:15000], fmt="%.9e")
    with pytest.raises(SimError, match="fewer than"):
        read_waveform(path, SPEC.record_s)


def test_waveform_refuses_a_step_that_does_not_divide_the_record(tmp_path):
    path = tmp_path / "wave.txt"
    write_waveform(path, {F1: 0.1}, step=SPEC.record_s / 20000.5)
    with pytest.raises(SimError, match="does not divide"):
        read_waveform(path, SPEC.record_s)


def test_waveform_refuses_a_sample_rate_below_the_products(tmp_path):
    path = tmp_path / "wave.txt"
    write_waveform(path, {F1: 0.1}, step=SPEC.record_s / 10000)
    with pytest.raises(SimError, match="above half the sample rate"):
        measure(path, LOW, SPEC)


# post script
@pytest.mark.parametrize("missing", [*twotone.FILES, "run.log"])
def test_post_refuses_a_missing_file(tmp_path, missing):
    write_pair(tmp_path, (-60.0, -60.0))
    (tmp_path / missing).unlink()
    with pytest.raises(SimError, match=missing):
        post.ip3(tmp_path, 1.2, SPEC)


@pytest.mark.parametrize("log, message", [
    ("Total analysis time (seconds) = 1.2\n", "no run time"),
    ("Total elapsed time (seconds) = nan\n", "not finite"),
    ("Total elapsed time (seconds) = 1.2.3\n", "not a number"),
])
def test_run_time_refuses_missing_or_garbled(log, message):
    with pytest.raises(SimError, match=message):
        run_seconds(log, "run.log")


@pytest.mark.parametrize("rejected, passes", [(10400, True), (10401, False)])
def test_steps_limit(rejected, passes):
    log = STEPS.format(1040000, rejected) * 2
    if passes:
        check_steps(log, 2)
    else:
        with pytest.raises(SimError, match="uneven steps"):
            check_steps(log, 2)


@pytest.mark.parametrize("counts", [((1040066, 5), (1040066, 238054)), ((1040066, 238054), (1040066, 5))])
def test_steps_of_either_run_fail(counts):
    with pytest.raises(SimError, match="uneven steps"):
        check_steps("".join(STEPS.format(*pair) for pair in counts), 2)


@pytest.mark.parametrize("log, message", [
    (STEPS.format(1040066, 5), "not 2 of each"),
    ("Accepted timepoints = 1040066\n" * 2, "not 2 of each"),
    (STEPS.format(1040066, 5) + STEPS.format("1e6", 5), "not a count"),
])
def test_steps_refuse_missing_or_garbled(log, message):
    with pytest.raises(SimError, match=message):
        check_steps(log, 2)


def test_run_time_takes_the_last_report():
    assert run_seconds("Total elapsed time (seconds) = 1.0\nTotal elapsed time (seconds) = 7.5 \n") == 7.5


def test_post_exits_with_the_error(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, (-60.0, -62.0))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    assert post.main(["ip3", str(tmp_path)]) == 1
    assert "dB apart" in capsys.readouterr().err


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, (-60.0, -60.0))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    assert post.main(["ip3", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ("iip3_dbm", "im3_lower_dbm", "im3_upper_dbm", "im3_split_db", "floor_dbm", "im3_slope", "ip3_run_s"):
        assert f"\n{name} = " in f"\n{printed}"
