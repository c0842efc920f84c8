import math
import re

import numpy as np
import pytest

from hespeak import decks, post
from hespeak import spec as specification
from hespeak.measure import TwoPort, bandwidth_3db, read_noise_factor, read_touchstone
from hespeak.sim import Job, SimError, run

Z0 = 50.0
ROOT = specification.ROOT

# stand-ins for the block and its reference; XM1 only gives the deck's headroom probe a device
STAND_IN = """
.subckt cgm_ref VB VDD VSS
RB VDD VB 10k
.ends cgm_ref
.subckt lna_core RFIN RFOUT VB VDD VSS
{body}
XM1 d1 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
RD1 VDD d1 10k
.ends lna_core
"""

RC_BODY = "R1 RFIN RFOUT {r}\nC1 RFOUT VSS {c}"
PI_BODY = "R1 RFIN VSS {shunt}\nR2 RFIN RFOUT {series}\nR3 RFOUT VSS {shunt}"


def rc_closed_form(freq, r, c):
    """Series R then shunt C, from the ABCD matrix."""
    y = 2j * np.pi * freq * c
    a, b, cc, d = 1 + r * y, r, y, 1.0
    den = a + b / Z0 + cc * Z0 + d
    return ((a + b / Z0 - cc * Z0 - d) / den, 2 / den, 2 / den, (-a + b / Z0 - cc * Z0 + d) / den)


def run_rf_deck(folder, body, temp=27.0, swap=False):
    """The rendered rf deck as signoff runs it, on a stand-in block."""
    spec = specification.load()
    deck = decks.render("rf", spec, ROOT / "benches")
    deck = re.sub(r"^\.include .*cgm_ref\.spice$", ".include stand_in.spice", deck, flags=re.MULTILINE)
    if swap:
        deck = deck.replace("portnum 1", "portnum 9").replace("portnum 2", "portnum 1").replace("portnum 9", "portnum 2")
    header = f".lib cornerMOSlv.lib mos_tt\n.temp {temp:g}\n.param vdd=1.2\n"
    title, rest = deck.split("\n", 1)
    run(Job("rf", f"{title}\n{header}{rest}", folder, {"stand_in.spice": STAND_IN.format(body=body)}))
    log = (folder / "ngspice.log").read_text(encoding="utf-8")
    (folder / "run.log").write_text(log, encoding="utf-8")
    return spec


def test_rc_through_the_rf_deck_against_abcd(tmp_path):
    r, c = 30.0, 1e-12
    run_rf_deck(tmp_path, RC_BODY.format(r=r, c=c))
    measured = read_touchstone(tmp_path / "rf.s2p")

    expected = rc_closed_form(measured.freq_hz, r, c)
    for got, want in zip((measured.s11, measured.s21, measured.s12, measured.s22), expected):
        assert got == pytest.approx(want, abs=1e-5)


def test_swapped_ports_through_the_rf_deck(tmp_path):
    r, c = 30.0, 1e-12
    run_rf_deck(tmp_path, RC_BODY.format(r=r, c=c), swap=True)
    measured = read_touchstone(tmp_path / "rf.s2p")

    s11, _, _, s22 = rc_closed_form(measured.freq_hz, r, c)
    assert measured.s11 == pytest.approx(s22, abs=1e-5)
    assert measured.s22 == pytest.approx(s11, abs=1e-5)
    assert not np.allclose(measured.s11, s11, atol=1e-3)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_attenuator_through_the_rf_deck_and_post(tmp_path, temp_c):
    loss_db = 6.0
    k = 10 ** (loss_db / 20)
    shunt, series = Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)
    spec = run_rf_deck(tmp_path, PI_BODY.format(shunt=shunt, series=series), temp=temp_c)
    two_port = read_touchstone(tmp_path / "rf.s2p")
    figures = post.rf_figures(two_port, *read_noise_factor(tmp_path / "noise.txt", Z0), spec)

    # a flat attenuator has no -3 dB band, so its figure of merit is refused
    with pytest.raises(SimError, match="edge of the data"):
        post.rf(tmp_path, 1.2, spec)

    expected_nf = 10 * math.log10(1 + (k * k - 1) * (temp_c + 273.15) / 290.0)
    assert figures["nf_max_db"] == pytest.approx(expected_nf, abs=0.01)
    assert figures["s21_min_db"] == pytest.approx(-loss_db, abs=0.01)
    assert figures["s11_max_db"] < -40
    assert figures["flat_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["k_min"] == pytest.approx((k ** 2 + k ** -2) / 2, rel=1e-3)
    assert figures["mu_min"] == pytest.approx(k ** 2, rel=1e-3)


# -3 dB bandwidth

def test_bandwidth_of_a_triangle():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    s21 = np.array([0.0, 6.0, 10.0, 4.0, 0.0])
    floor = 10 - 10 * math.log10(2)
    low = 2e9 + (floor - 6) / 4 * 1e9
    high = 3e9 + (10 - floor) / 6 * 1e9
    assert bandwidth_3db(freq, s21) == pytest.approx(high - low)


def test_bandwidth_is_the_same_mirrored():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    s21 = np.array([0.0, 6.0, 10.0, 4.0, 0.0])
    assert bandwidth_3db(freq, s21[::-1]) == pytest.approx(bandwidth_3db(freq, s21))


def test_bandwidth_running_off_the_data_fails():
    with pytest.raises(SimError, match="edge of the data"):
        bandwidth_3db([1e9, 2e9, 3e9], [10.0, 9.0, 8.0])


# figures of the rf bench

def flat_two_port(freq, s21_db):
    s21 = 10 ** (np.asarray(s21_db) / 20)
    zero = np.zeros_like(s21)
    s = np.stack([np.stack([zero + 0.05, zero + 1e-3], -1), np.stack([s21, zero + 0.05], -1)], 1)
    return TwoPort(np.asarray(freq, dtype=float), s)


@pytest.mark.parametrize("order", [1, -1])
def test_rf_figures_pick_the_worst_in_band(order):
    spec = specification.load()
    freq = np.array([0.1e9, 3.1e9, 5e9, 7.92e9, 20e9])
    s21_db = np.array([-20.0, 12.0, 16.0, 11.0, -20.0])
    noise_freq = np.array([3.1e9, 5e9, 7.92e9])
    factor = np.array([2.0, 2.5, 3.0])[::order]
    two_port = flat_two_port(freq, s21_db)
    figures = post.rf_figures(two_port, noise_freq, factor, spec)

    assert figures["s21_min_db"] == 11.0
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(3.0))
    assert figures["flat_db"] == pytest.approx(0.0)
    assert post.rf_fom(two_port, noise_freq, factor, 3.0, 1.2, spec) == pytest.approx(10 ** (16 / 20) * bandwidth_3db(freq, s21_db) / 1e9 / (2.0 * 3.6))


# the post script

def write_run(folder, idd="idd_ma = 2.5"):
    (folder / "run.log").write_text(f"Circuit: test\n{idd}\n", encoding="utf-8")
    points = np.linspace(0.1e9, 20e9, 200)
    s21 = 10 ** (10 / 20) * np.exp(-((points - 5e9) / 6e9) ** 2)
    lines = ["# Hz S RI R 50"]
    for f, gain in zip(points, s21):
        lines.append(f"{f:.6e} 0.05 0 {gain:.6e} 0 0.001 0 0.05 0")
    (folder / "rf.s2p").write_text("\n".join(lines) + "\n", encoding="utf-8")
    (folder / "noise.txt").write_text("".join(f"{f:.6e} 1e-18\n" for f in np.linspace(3.1e9, 7.92e9, 5)))


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["rf", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"s21_min_db", "s11_max_db", "k_min", "mu_min", "nf_max_db", "flat_db", "fom"}


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "rf.s2p").unlink(), "no such Touchstone file"),
    (lambda folder: (folder / "rf.s2p").write_text(""), "empty"),
    (lambda folder: (folder / "rf.s2p").write_text("# Hz S RI R 50\n1e9 0.1 zero 1 0 0 0 0.1 0\n"), "cannot read"),
    (lambda folder: (folder / "noise.txt").unlink(), "no such result file"),
    (lambda folder: (folder / "run.log").write_text("Circuit: test\n"), "no value printed for idd_ma"),
    (lambda folder: (folder / "run.log").unlink(), "no ngspice log"),
])
def test_post_fails_on_missing_or_garbled_output(tmp_path, monkeypatch, capsys, damage, words):
    write_run(tmp_path)
    damage(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["rf", str(tmp_path)]) == 1
    assert words in capsys.readouterr().err


def test_post_needs_the_supply(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["rf", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_post_refuses_an_unknown_bench(capsys):
    assert post.main(["dc"]) == 2


# decks and the spec file

def test_committed_benches_are_current():
    from hespeak.sizing import load

    spec = specification.load()
    for name in decks.BENCHES:
        assert (ROOT / "benches" / f"{name}.sp").read_text(encoding="utf-8") == decks.render(name, spec, ROOT / "benches")
    reference = decks.reference(load(ROOT / "design" / "lna_sizing.toml").bias)
    assert (ROOT / "benches" / decks.REFERENCE_FILE).read_text(encoding="utf-8") == reference


# the bias reference beside the decks
def test_reference_takes_the_sizings_rppd_length():
    from hespeak.sizing import Bias

    study = decks.REFERENCE.read_text(encoding="utf-8").splitlines()
    written = decks.reference(Bias(80.25)).splitlines()

    assert written[0].startswith("* Generated by hespeak/decks from tests/cases/study/cgm_ref.spice with XRS at l=80.25u")
    changed = [(old, new) for old, new in zip(study, written[1:]) if old != new]
    assert len(written) == len(study) + 1
    assert changed == [("XRS rs VSS VSS rppd w=4u l=76.1u b=0", "XRS rs VSS VSS rppd w=4u l=80.25u b=0")]


@pytest.mark.parametrize("text, words", [
    ("XND1 gn gn VSS VSS sg13_lv_nmos w=10u l=10u ng=1\n", "expected one XRS rppd line with l=, found 0"),
    ("XRS rs VSS VSS rppd w=4u l=76.1u b=0\nXRS rs VSS VSS rppd w=4u l=70u b=0\n", "found 2"),
    ("XRS rs VSS VSS rppd w=4u b=0\n", "found 0"),
])
def test_reference_refuses_a_garbled_file(tmp_path, text, words):
    from hespeak.sizing import Bias

    path = tmp_path / "cgm_ref.spice"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(decks.DeckError, match=words):
        decks.reference(Bias(80.0), path)


def test_reference_refuses_a_missing_file(tmp_path):
    from hespeak.sizing import Bias

    with pytest.raises(decks.DeckError, match="absent.spice: cannot read the reference"):
        decks.reference(Bias(80.0), tmp_path / "absent.spice")


def test_decks_command_fails_on_a_refused_sizing(tmp_path, capsys):
    bad = tmp_path / "sizing.toml"
    bad.write_text('arrangement = "paper order"\n', encoding="utf-8")

    assert decks.main([str(tmp_path / "benches"), str(bad)]) == 1
    assert "table [m1] is missing" in capsys.readouterr().err
    assert not (tmp_path / "benches" / "rf.sp").exists()


def test_spec_values_reach_the_deck():
    deck = decks.render("rf", specification.load(), ROOT / "benches")
    assert "LLEAD SUPPLY VDD 1e-09" in deck
    assert "z0 50" in deck
    assert "noise v(RFOUT) VP1 lin 50 3.1e+09 7.92e+09 1" in deck


# sign-off form of the two-tone bench

def cards(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*.+" and not line.startswith(" ")]


def test_signoff_form_holds_vb_behind_rb_and_never_the_gate():
    spec = specification.load()
    deck = cards(decks.render("ip3", spec, "."))
    cell = next(card for card in deck if card[0].upper() == "X1")
    hold = [card for card in deck if card[0].upper().startswith("V") and card[1:3] == [cell[3], "0"]]
    assert cell[-1] == "lna_core" and cell[3] == "VB"
    assert [card[0] for card in hold] == ["VHOLD"]
    assert not any(card[0].upper().startswith("V") and "RFIN" in card[1:3] for card in deck)


def test_signoff_form_keeps_the_reference_off_vb():
    spec = specification.load()
    deck = cards(decks.render("ip3", spec, "."))
    reference = next(card for card in deck if card[0].upper() == "XREF")
    assert reference[1] != "VB" and reference[2] != "VDD"


def test_signoff_form_reads_vb_from_the_reference_first():
    text = decks.render("ip3", specification.load(), ".")
    control = text[text.index(".control"):]
    assert control.index("op\n") < control.index("alterparam vbhold") < control.index("tran ")


def test_fine_form_keeps_the_reference_on_vb():
    deck = cards(decks.render("ip3_fine", specification.load(), "."))
    reference = next(card for card in deck if card[0].upper() == "XREF")
    assert reference[1] == "VB"
    assert not any(card[0].upper() == "VHOLD" for card in deck)
