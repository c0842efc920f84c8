"""Noise budget of the rf bench: grouping of ngspice's noise vectors, bad output and one corner."""

import math
import sys
from pathlib import Path

import pytest

from hespeak import spec as specification
from hespeak.netlist import render
from hespeak.optimise import corners
from hespeak.sim import SimError
from hespeak.sizing import load

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "study"))

import noise_budget  # noqa: E402

COILS = ("xlpad", "xl34", "xl12", "xll")


def raw_text(names, columns, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


# names as ngspice-45 prints them for the committed sizing
@pytest.mark.parametrize("name, row", [
    ("onoise_n.x1.xm1.nsg13_lv_nmos_idid", "M1 channel"),
    ("onoise_n.x1.xm1.nsg13_lv_nmos_igig", "M1 channel"),
    ("onoise_n.x1.xm1.nsg13_lv_nmos_flicker", "M1 channel"),
    ("onoise_n.x1.xm1.nsg13_lv_nmos_rgate", "M1 gate and substrate network"),
    ("onoise_n.x1.xm1.nsg13_lv_nmos_rbulk", "M1 gate and substrate network"),
    ("onoise_n.x1.xm1.nsg13_lv_nmos_rwell", "M1 gate and substrate network"),
    ("onoise_n.x1.xm2.nsg13_lv_nmos_rgate", "M2"),
    ("onoise_n.x1.xrf.nr1_body", "RF"),
    ("onoise_n.x1.xrf.nr1_end", "RF"),
    ("onoise_r.x1.xlpad.r1_thermal", "XLPAD"),
    ("onoise_r.x1.xl34.rsi_thermal", "XL34"),
    ("onoise_r.x1.xl12.r3_thermal", "XL12"),
    ("onoise_r.x1.xll.r2_thermal", "XLL"),
    ("onoise_r.x1.xcb.r1_thermal", "CB and RB"),
    ("onoise_n.x1.xrb.nr1_body", "CB and RB"),
    ("onoise_n.xref.xnr7.nsg13_lv_nmos_idid", "bias reference"),
    ("onoise_n.xref.xrs.nr1_end", "bias reference"),
    ("onoise_n.x1.xrdec.nr1_body", "other"),
    ("onoise_r.x1.xcout.r1_thermal", "other"),
    ("onoise_r1_thermal", "other"),
])
def test_source_goes_to_its_row(name, row):
    assert noise_budget.contributor(name, COILS) == row


@pytest.mark.parametrize("name", ["onoise_spectrum", "inoise_spectrum", "frequency", "onoise_vp2"])
def test_totals_are_not_sources(name):
    with pytest.raises(SimError):
        noise_budget.contributor(name, COILS)


def test_coils_of_committed_cell():
    sizing = load(ROOT / "design" / "lna_sizing.toml")
    drawn = tuple(f"x{name}" for name in ("lpad", "l34", "lm", "l12", "ll") if getattr(sizing, name) is not None)

    assert noise_budget.coils_of(render(sizing)) == drawn


def test_device_total_is_not_a_source():
    names = ["frequency", "onoise_n.x1.xrf.nr1", "onoise_n.x1.xrf.nr1_body", "onoise_n.x1.xrf.nr1_body",
             "onoise_spectrum"]

    assert noise_budget.single_sources(names) == [2, 3]


# repeated names each count
def test_split_adds_repeated_names():
    names = ["frequency", "onoise_n.x1.xrf.nr1", "onoise_n.x1.xrf.nr1_end", "onoise_n.x1.xrf.nr1_end",
             "onoise_r.x1.xl34.r1", "onoise_r.x1.xl34.r1_thermal", "onoise_spectrum"]

    parts = noise_budget.split(names, [5e9, 3.0, 1.0, 2.0, 4.0, 4.0, 7.0], COILS)

    assert parts == {"RF": 3.0, "XL34": 4.0}


def test_sources_that_miss_the_total_fail():
    names = ["frequency", "onoise_r.x1.xl34.r1", "onoise_r.x1.xl34.r1_thermal", "onoise_spectrum"]

    with pytest.raises(SimError, match="add up"):
        noise_budget.split(names, [5e9, 4.0, 4.0, 8.0], COILS)


# garbled or missing output
def test_noise_without_device_vectors_fails():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]

    with pytest.raises(SimError, match="pts_per_summary"):
        noise_budget.split(names, [5e9, 1e-18, 1e-18], COILS)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimError, match="no such raw file"):
        noise_budget.read_raw(tmp_path / "noise.raw")


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    text = raw_text(["frequency", "onoise_spectrum"], [[3e9, 5e9], [1e-18, 2e-18]])
    path.write_text(text.rsplit("\n", 2)[0] + "\n", encoding="utf-8")

    with pytest.raises(SimError, match="values"):
        noise_budget.read_raw(path)


@pytest.mark.parametrize("text", [
    "Title: test\nNo. Variables: 2\n",
    raw_text(["frequency", "onoise_spectrum"], [[5e9], [1e-18]]).replace("1.000000000000000e-18", "nan"),
    raw_text(["frequency", "onoise_spectrum"], [[5e9], [1e-18]]).replace("e-18", "e-18,0.0"),
    raw_text(["frequency", "onoise_spectrum"], [[5e9], [1e-18]], flags="complex"),
])
def test_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text, encoding="utf-8")

    with pytest.raises(SimError):
        noise_budget.read_raw(path)


def test_raw_reads_by_point(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum"], [[3e9, 5e9], [1e-18, 2e-18]]), encoding="utf-8")

    names, values = noise_budget.read_raw(path)

    assert names == ["frequency", "onoise_spectrum"]
    assert values.tolist() == [[3e9, 5e9], [1e-18, 2e-18]]


def budget_of(rf_hand=0.1, bench_offset_db=0.0, coils=("XL34",)):
    parts = {"M1 channel": 1.0, "M1 gate and substrate network": 0.2, "M2": 0.3, "RF": 0.1, "XL34": 0.2}
    factor = 1.0 + sum(parts.values())
    return noise_budget.Budget(corner="tt", temp_c=27.0, freq_hz=7.92e9, coils=coils, parts=parts,
                               total=factor - 1.0, source=1.0, bench_nf_db=10 * math.log10(factor) + bench_offset_db,
                               rf_ohm=800.0, rf_hand=rf_hand)


def test_check_passes_a_matching_budget():
    noise_budget.check(budget_of())


def test_check_catches_twice_the_rf_noise():
    with pytest.raises(noise_budget.BudgetError, match="RF"):
        noise_budget.check(budget_of(rf_hand=0.05))


def test_check_catches_a_budget_off_the_bench_nf():
    with pytest.raises(noise_budget.BudgetError, match="bench"):
        noise_budget.check(budget_of(bench_offset_db=0.1))


def test_coil_without_sources_fails():
    with pytest.raises(noise_budget.BudgetError, match="XL12"):
        noise_budget.rows(budget_of(coils=("XL34", "XL12")))


def test_committed_sizing_at_tt(tmp_path):
    spec = specification.load()
    sizing = load(ROOT / "design" / "lna_sizing.toml")

    result = noise_budget.budget(sizing, corners()["tt"], spec, tmp_path)

    assert 0.8 <= result.hand_ratio <= 1.25
    assert sum(result.parts.values()) == pytest.approx(result.total, rel=0.01)
    drawn = tuple(f"X{name.upper()}" for name in ("lpad", "l34", "lm", "l12", "ll") if getattr(sizing, name) is not None)
    assert result.coils == drawn
    noise_budget.check(result)
    noise_budget.rows(result)
