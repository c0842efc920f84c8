import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hespeak import spiral as sp
from hespeak import spiral_bench as bench

ROOT = Path(__file__).resolve().parents[1]
KPEX = Path(os.environ.get("KPEX", ROOT / "build" / "pexvenv" / "bin" / "kpex"))
GEOMETRY = sp.Geometry.from_um("inductor3", 5, 2.1, 100, 4)
FREQUENCY = 5e9


def run(command, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise AssertionError(f"{' '.join(map(str, command))} exited {result.returncode}:\n{result.stdout[-2000:]}"
                             f"\n{result.stderr[-2000:]}")
    return result


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert KPEX.is_file(), f"no KLayout-PEX at {KPEX}; make pex-venv builds it"
    assert shutil.which("klayout"), "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("one_coil")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2",
               KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    gds = folder / "coil_test.gds"
    run(["klayout", "-zz", "-r", ROOT / "hespeak" / "layout" / "one_coil.py", "-rd", "cell=inductor3",
         "-rd", "w=5", "-rd", "s=2.1", "-rd", "d=100", "-rd", "turns=4", "-rd", f"output={gds}"], folder, env)
    schematic = folder / "coil_test.spice"
    schematic.write_text(".subckt coil_test LA LC LB sub!\n"
                         "XL1 LA LC LB sub! inductor3 w=5u s=2.1u d=100u nr_r=4\n"
                         ".ends coil_test\n", encoding="utf-8")
    run([KPEX, "extract", "--pdk", "ihp-sg13g2", "--gds", gds, "--schematic", schematic, "--cell", "coil_test",
         "--2.5D", "--mode", "RC", "--threads", "1", "--out-dir", folder / "pex"], folder, env)
    found = sorted((folder / "pex").rglob("coil_test_k25d_pex_netlist.spice"))
    assert len(found) == 1, f"KLayout-PEX left {len(found)} 2.5D netlists in {folder / 'pex'}"
    return found[0], folder


@pytest.fixture(scope="module")
def measured(extracted):
    netlist, folder = extracted
    line = "X{tag} {LA} {LC} {LB} {SUB} coil_test"
    return bench.measure(line, ("LA", "LC", "LB"), FREQUENCY, folder / "bench", includes=[netlist])


def test_extracted_coil_keeps_the_kit_terminal_order_in_si_units(extracted):
    text = extracted[0].read_text(encoding="utf-8")
    match = re.search(r"^X\S*\s+LA\s+LC\s+LB\s+sub!\s+inductor3\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, text
    values = dict(pair.split("=") for pair in match.group(1).split())
    assert float(values["w"]) == pytest.approx(GEOMETRY.w, rel=0.01)
    assert float(values["d"]) == pytest.approx(GEOMETRY.d, rel=0.01)
    assert int(values["nr_r"]) == GEOMETRY.turns


def test_extracted_coil_matches_the_python_form(measured):
    inductance, q = bench.inductance_and_q(measured["ab"], FREQUENCY)
    expected = sp.figures(GEOMETRY, FREQUENCY, drive="LA", ground="LB")
    assert inductance == pytest.approx(expected.inductance, rel=0.02)
    assert q == pytest.approx(expected.q, rel=0.02)


def test_extracted_halves_are_equal_and_the_whole_sits_between_the_ends(measured):
    first, q_first = bench.inductance_and_q(measured["ac"], FREQUENCY)
    second, q_second = bench.inductance_and_q(measured["bc"], FREQUENCY)
    whole, _ = bench.inductance_and_q(measured["ab"], FREQUENCY)
    assert first == pytest.approx(second, rel=0.02)
    assert q_first == pytest.approx(q_second, rel=0.02)
    assert whole > 2 * first
    expected = sp.figures(GEOMETRY, FREQUENCY, drive="LA", ground="LC")
    assert first == pytest.approx(expected.inductance, rel=0.02)
