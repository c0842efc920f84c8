import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hespeak import spiral as sp
from hespeak.layout.bare_coil import strip_inductor_markers

ROOT = Path(__file__).resolve().parents[1]
KPEX = Path(os.environ.get("KPEX", ROOT / "build" / "pexvenv" / "bin" / "kpex"))

# the LNA's large coils, lengths in um
COILS = {
    "ll": ("inductor2", 7.99, 2.1, 269.93, 3),
    "l34": ("inductor3", 6.77, 2.1, 265.66, 4),
}

# The marked coil keeps only the pin stubs below IND, about 1.5 fF against some 200 fF of winding.
LEAST_MARKER_RATIO = 10


def run(command, cwd, env):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise AssertionError(f"{' '.join(map(str, command))} exited {result.returncode}:\n{result.stdout[-2000:]}"
                             f"\n{result.stderr[-2000:]}")
    return result


def extract(gds, folder, env):
    run([KPEX, "extract", "--pdk", "ihp-sg13g2", "--gds", gds, "--cell", "coil_test", "--2.5D", "--mode", "C",
         "--threads", "1", "--out-dir", folder], folder.parent, env)
    found = sorted(folder.rglob("coil_test_k25d_pex_netlist.spice"))
    assert len(found) == 1, f"KLayout-PEX left {len(found)} 2.5D netlists in {folder}"
    return found[0].read_text(encoding="utf-8")


def substrate_capacitance(netlist):
    """Sum of the capacitors to sub!, in fF."""
    values = re.findall(r"^C\S*\s+\S+\s+sub!\s+([\d.eE+-]+)([afp])\s*$", netlist, re.MULTILINE | re.IGNORECASE)
    assert values, f"no capacitance to sub! in the extracted netlist:\n{netlist}"
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3}
    return sum(float(number) * scale[unit.lower()] for number, unit in values)


def devices(netlist):
    return [line for line in netlist.splitlines() if line.upper().startswith("X")]


@pytest.fixture(scope="module", params=sorted(COILS))
def coil(request, tmp_path_factory):
    assert KPEX.is_file(), f"no KLayout-PEX at {KPEX}; make pex-venv builds it"
    assert shutil.which("klayout"), "klayout is not on PATH"
    name = request.param
    cell, w, s, d, turns = COILS[name]
    folder = tmp_path_factory.mktemp(f"coil_{name}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2",
               KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))

    marked = folder / "coil_test.gds"
    run(["klayout", "-zz", "-r", ROOT / "hespeak" / "layout" / "one_coil.py", "-rd", f"cell={cell}",
         "-rd", f"w={w}", "-rd", f"s={s}", "-rd", f"d={d}", "-rd", f"turns={turns}", "-rd", f"output={marked}"],
        folder, env)
    assert marked.is_file(), f"one_coil.py wrote no {marked}"
    bare = folder / "coil_test_bare.gds"
    strip_inductor_markers(marked, bare)

    return {
        "name": name,
        "geometry": sp.Geometry.from_um(cell, w, s, d, turns),
        "marked": extract(marked, folder / "pex_marked", env),
        "bare": extract(bare, folder / "pex_bare", env),
    }


def test_bare_coil_is_one_net_of_plain_metal(coil):
    bare = coil["bare"]
    assert not devices(bare), f"{coil['name']}: the bare coil still extracts devices:\n{bare}"
    ports = re.search(r"^\.SUBCKT\s+coil_test\s+(.*)$", bare, re.MULTILINE | re.IGNORECASE)
    assert ports, bare
    nets = [port for port in ports.group(1).split() if port.lower() != "sub!"]
    expected = {"LA", "LB", "LC"} if coil["geometry"].cell == "inductor3" else {"LA", "LB"}
    assert len(nets) == 1 and set(nets[0].split("|")) == expected, \
        f"{coil['name']}: expected one net joining {sorted(expected)}, got ports {ports.group(1)}"


def test_markers_hide_the_coil_metal(coil):
    marked, bare = coil["marked"], coil["bare"]
    # the kit's LVS names the inductor2 device class plain "inductor"
    kit_class = "inductor3" if coil["geometry"].cell == "inductor3" else "inductor"
    assert any(re.search(rf"\s{kit_class}\s", line, re.IGNORECASE) for line in devices(marked)), \
        f"{coil['name']}: the marked run extracted no {kit_class}:\n{marked}"
    hidden = substrate_capacitance(marked)
    shown = substrate_capacitance(bare)
    assert shown >= LEAST_MARKER_RATIO * hidden, (
        f"{coil['name']}: {shown:.2f} fF to substrate without IND and {hidden:.2f} fF with it; "
        f"stripping the markers should expose at least {LEAST_MARKER_RATIO} times as much")


def test_oxide_capacitance_matches_the_extracted_coil(coil):
    extracted = substrate_capacitance(coil["bare"])
    model = sp.oxide_capacitance(coil["geometry"]) * 1e15
    assert model == pytest.approx(extracted, rel=0.2), (
        f"{coil['name']}: model oxide capacitance {model:.1f} fF, KLayout-PEX 2.5D {extracted:.1f} fF "
        f"(ratio {model / extracted:.3f})")
