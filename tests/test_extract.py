import os
import re
import subprocess
from pathlib import Path

import pytest

from hespeak.extract import ExtractError, convert, main, parse, run_kpex

ROOT = Path(__file__).resolve().parents[1]
KPEX = Path(os.environ.get("KPEX", ROOT / "build" / "pexvenv" / "bin" / "kpex"))
GDS = ROOT / "build" / "gds" / "lna_core.gds"
SIZING = ROOT / "design" / "lna_sizing.toml"

SCHEMATIC = """\
* small cascode
.subckt lna_core RFIN RFOUT VB VDD VSS
XLM D2 DL12 VSS inductor2 w=9.02u s=2.1u d=172.81u nr_r=1 etched=1
XL12 DL12 TAPOUT RFOUT VSS inductor3 w=7.23u s=2.1u d=172.29u nr_r=2
XCB RFIN G1 cap_cmim w=65.32u l=65.32u
XRB VB G1 VSS rhigh w=0.5u l=20u b=0
XM1 D1 G1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1
XM2 D2 VDD D1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1
.ends lna_core
"""

EXTRACTED = """\
*** NGSPICE file created by KLayout-PEX
.SUBCKT lna_core RFIN RFOUT VB VDD VSS
X$1 LA LA|LB VSS inductor w=9.02e-06 s=2.097e-06 d=0.00017281 nr_r=1
X$2 LA|LB.P0.TopMetal1 LA|LC RFOUT.P0.TopMetal2 VSS inductor3 w=7.23e-06
+ s=2.097e-06 d=0.000172316 nr_r=2
X$3 RFIN.P0.MIM \\$11.P0.Metal5 cap_cmim w=6.532e-05 l=6.532e-05 m=1
X$4 VB.P0.GatPoly \\$11 VSS rhigh w=5e-07 l=2e-05 ps=0 b=0 m=1
X$5 VSS.P0.pSD VSS ptap1
X$6 \\$17 \\$11.P1.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1e-12
X$7 VSS.P1.nSD \\$11.P2.GatPoly \\$17.P2.nSD VSS sg13_lv_nmos w=1e-06 l=1.3e-07
X$8 LA.P0.nSD VDD.P0.GatPoly \\$17.P3.nSD VSS sg13_lv_nmos w=1e-06 l=1.3e-07 rfmode=1
Rext_1 VSS VSS.$1.Metal1 2
Rext_2 VSS.$1.Metal1 VSS.P0.nSD 4
Rext_3 VSS.$1.Metal1 VSS.P1.nSD 4
Rext_4 \\$17 \\$17.P2.nSD 0.5
Rext_5 \\$17.P2.nSD \\$17.P3.nSD 0.5
Cext_1 LA|LB VSS 1.5f
.ENDS lna_core
"""


def calls(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


@pytest.fixture(scope="module")
def converted():
    return convert(EXTRACTED, SCHEMATIC)


def test_coils_keep_the_schematic_geometry_and_kit_cells(converted):
    lines = calls(converted.text)
    assert lines["XLM"].endswith("inductor2 w=9.02u s=2.1u d=172.81u nr_r=1 etched=1")
    assert lines["XL12"].split()[1:5] == ["LA_LB.P0.TopMetal1", "TAPOUT", "RFOUT.P0.TopMetal2", "VSS"]
    assert lines["XL12"].endswith("inductor3 w=7.23u s=2.1u d=172.29u nr_r=2")
    assert "etched" not in lines["XL12"]


def test_etched_follows_the_schematic():
    plain = convert(EXTRACTED, SCHEMATIC.replace(" etched=1", ""))
    assert "etched" not in calls(plain.text)["XLM"]


def test_fingers_merge_into_one_rf_device_per_schematic_mos(converted):
    lines = calls(converted.text)
    assert lines["XM1"].endswith("sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1")
    assert lines["XM2"].endswith("sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1")
    drain, gate, source, bulk = lines["XM1"].split()[1:5]
    assert (drain, gate, source, bulk) == ("D1", "G1", "VSS.P0.nSD", "VSS")
    assert lines["XM2"].split()[1:4] == ["D2", "VDD.P0.GatPoly", "_17.P3.nSD"]
    assert "ptap1" not in converted.text and "$" not in converted.text and "|" not in converted.text


def test_joined_finger_nodes_leave_no_shorted_resistor(converted):
    resistors = [line.split() for line in converted.text.splitlines() if line.startswith("R")]
    assert all(a != b for _, a, b, _ in resistors)
    assert len(resistors) == 4


def test_m1_source_resistance(converted):
    assert converted.source_resistance_ohm == pytest.approx(2 + 4 / 2)


def test_a_missing_device_fails_naming_it():
    text = re.sub(r"^X\$4 .*\n", "", EXTRACTED, flags=re.MULTILINE)
    with pytest.raises(ExtractError, match=r"only in the schematic: XRB rhigh"):
        convert(text, SCHEMATIC)


def test_a_changed_parameter_fails_naming_both_sides():
    text = EXTRACTED.replace("nr_r=1", "nr_r=2")
    with pytest.raises(ExtractError, match=r"(?s)only in the schematic: XLM.*only in the layout: X\$1 inductor2"):
        convert(text, SCHEMATIC)


def test_a_miswired_device_fails():
    text = EXTRACTED.replace("LA|LC RFOUT.P0.TopMetal2", "RFOUT.P0.TopMetal2 LA|LC")
    with pytest.raises(ExtractError, match="XL12: extracted net RFOUT"):
        convert(text, SCHEMATIC)


def test_an_unknown_device_class_fails():
    with pytest.raises(ExtractError, match="unknown class: dantenna"):
        convert(EXTRACTED.replace("VSS ptap1", "VSS dantenna"), SCHEMATIC)


@pytest.mark.parametrize("garbled", [
    "Rext_9 VSS\n",
    "X$9 VSS VDD sg13_lv_nmos w=1u l=0.13u\n",
    "Rext_9 VSS VDD 1x2\n",
    "L1 VSS VDD 1n\n",
    "X$9 VSS VDD\n",
    "X$9 VSS VDD cap_cmim w=\n",
])
def test_a_garbled_line_fails(garbled):
    with pytest.raises(ExtractError):
        convert(EXTRACTED.replace(".ENDS", garbled + ".ENDS"), SCHEMATIC)


def test_an_empty_or_cut_netlist_fails():
    with pytest.raises(ExtractError, match="no complete"):
        parse("")
    with pytest.raises(ExtractError, match="no complete"):
        convert(EXTRACTED.split(".ENDS")[0], SCHEMATIC)


def test_other_ports_fail():
    with pytest.raises(ExtractError, match="ports"):
        convert(EXTRACTED.replace("RFIN RFOUT VB VDD VSS", "RFIN RFOUT VB VSS VDD"), SCHEMATIC)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractError, match="no layout"):
        run_kpex(tmp_path / "none.gds", tmp_path / "none.spice", tmp_path / "work", KPEX)
    assert main([str(SIZING), str(tmp_path / "none.gds"), str(tmp_path / "out.spice"),
                 "--work", str(tmp_path / "work"), "--kpex", str(KPEX)]) == 1


# The whole cell takes KLayout-PEX some three minutes on one thread. We draw the layout
# first when it is missing, so that a fresh checkout runs the extraction rather than skipping it.
def test_real_extraction_keeps_the_schematic_devices(tmp_path):
    if not GDS.is_file():
        subprocess.run(["make", "layout"], cwd=ROOT, check=True, timeout=600)
    assert GDS.is_file(), f"make layout wrote no {GDS}"
    output = tmp_path / "lna_core.spice"
    assert main([str(SIZING), str(GDS), str(output), "--work", str(tmp_path / "work"),
                 "--kpex", str(KPEX)]) == 0
    extracted = {device.name: device for device in parse(output.read_text(encoding="utf-8")).devices}
    schematic = {device.name: device for device in parse((ROOT / "cells" / "lna_core.spice").read_text(encoding="utf-8")).devices}
    assert sorted(extracted) == sorted(schematic)
    for name, device in schematic.items():
        assert (extracted[name].cell, extracted[name].text) == (device.cell, device.text), name
