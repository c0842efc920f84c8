import subprocess
import sys
from pathlib import Path

import pytest

from hespeak.checks.extracted import CheckError, base_net, check, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "extracted"
SCHEMATIC = ROOT / "cells" / "lna_core.spice"


def problems(case):
    return check(CASES / f"{case}.spice").problems


# netlists that pass
@pytest.mark.parametrize("case", ["good", "good_dotted", "good_renamed_pieces"])
def test_good_case_passes(case):
    result = check(CASES / f"{case}.spice")

    assert result.problems == []
    assert (result.m1, result.m2) == ("XM1", "XM2")
    assert result.resistors == {"RFIN": 1, "G1": 1, "VSS": 1}


@pytest.mark.parametrize("node, net", [
    ("G1", "G1"), ("G1__2", "G1"), ("g1.n7", "G1"), ("VSS#piece0", "VSS"), ("VSS_piece0_1", "VSS"),
    ("G10", "G10"), ("VDD_IO", "VDD_IO"), (r"\$12.n3", r"\$12"),
])
def test_pieces_belong_to_their_net(node, net):
    assert base_net(node) == net


@pytest.mark.parametrize("text, value", [("126.27u", 126.27e-6), ("12.0364f", 12.0364e-15), ("1.5meg", 1.5e6),
                                         ("0.412851", 0.412851), ("2e-3", 2e-3), ("3pF", 3e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


# every case but the good ones is a deliberate fault
@pytest.mark.parametrize("case, message", [
    ("m1_without_rfmode", "XM1 (line 14) has no rfmode"),
    ("m2_rfmode_zero", "XM2 (line 16) has rfmode=0; it must be rfmode=1"),
    ("rfin_without_resistor", "RFIN holds no parasitic resistor"),
    ("gate_without_resistor", "the gate net of XM1, G1, holds no parasitic resistor"),
    ("source_without_resistor", "the source net of XM1, VSS, holds no parasitic resistor"),
    ("cascode_gate_off_vdd", "cannot tell M1 from M2: 0 of the sg13_lv_nmos instances have the gate on VDD"),
    ("three_nmos", "cannot tell M1 from M2: 3 sg13_lv_nmos instances (XM1, XM2, XM3)"),
    ("no_shared_node", "the drain of XM1 (D1__1) and the source of XM2 (D1B) are on different nets"),
    ("m1_three_terminals", "cannot tell M1 from M2: XM1 (line 14) has 3 terminals"),
    ("no_vdd_port", ".subckt lna_core (line 5) has no port VDD"),
])
def test_fault_case_fails(case, message):
    found = problems(case)

    assert len(found) == 1, found
    assert message in found[0]


def test_fault_cases_say_what_they_carry():
    cases = sorted(CASES.glob("*.spice"))

    assert len(cases) == 15
    for case in cases:
        first = case.read_text(encoding="utf-8").splitlines()[0]
        assert first.startswith("* Deliberate test case: ") == (not case.stem.startswith("good")), case.name


# the schematic has rfmode=1 but no parasitics, as extraction in C mode would give
def test_schematic_fails_on_every_net():
    found = check(SCHEMATIC).problems

    assert [problem.split(" holds")[0] for problem in found] == [
        "RFIN", "the gate net of XM1, G1,", "the source net of XM1, VSS,"]


def test_garbled_lines_fail():
    with pytest.raises(CheckError) as error:
        check(CASES / "garbled_line.spice")

    reasons = str(error.value).splitlines()
    assert len(reasons) == 2
    assert "line 30: cannot read 'R2 G1__1 G1__2'" in reasons[0]
    assert "line 39: cannot read '8.51127f'" in reasons[1]


def test_missing_subckt_fails():
    with pytest.raises(CheckError, match="holds no .subckt lna_core"):
        check(CASES / "missing_subckt.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="absent.spice: no such file"):
        check(tmp_path / "absent.spice")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("\n", encoding="utf-8")

    with pytest.raises(CheckError, match="empty.spice: is empty"):
        check(empty)


def test_unclosed_subckt_fails(tmp_path):
    text = (CASES / "good.spice").read_text(encoding="utf-8")
    unclosed = tmp_path / "unclosed.spice"
    unclosed.write_text(text.replace(".ENDS lna_core\n", ""), encoding="utf-8")

    with pytest.raises(CheckError, match="line 4: .subckt lna_core has no .ends"):
        check(unclosed)


def test_leading_continuation_fails(tmp_path):
    stray = tmp_path / "stray.spice"
    stray.write_text("+ rfmode=1\n" + (CASES / "good.spice").read_text(encoding="utf-8"), encoding="utf-8")

    with pytest.raises(CheckError, match="line 1: a continuation"):
        check(stray)


# command lines
def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "hespeak.checks.extracted", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_module_passes_the_good_case():
    result = run_module(CASES / "good.spice")

    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ("extracted check passed: M1 XM1 and M2 XM2 at rfmode=1, "
                                     "resistors on RFIN 1, G1 1, VSS 1, 30 elements")


def test_module_fails_a_missing_rfmode():
    result = run_module(CASES / "m1_without_rfmode.spice")

    assert result.returncode == 1
    assert "m1_without_rfmode.spice: XM1 (line 14) has no rfmode" in result.stderr
    assert "extracted check FAILED" in result.stderr


def test_module_fails_a_garbled_line():
    result = run_module(CASES / "garbled_line.spice")

    assert result.returncode == 1
    assert "extracted check cannot run" in result.stderr
    assert "Traceback" not in result.stderr


def test_module_fails_a_missing_file(tmp_path):
    result = run_module(tmp_path / "absent.spice")

    assert result.returncode == 1
    assert "extracted check cannot run" in result.stderr
    assert "Traceback" not in result.stderr
