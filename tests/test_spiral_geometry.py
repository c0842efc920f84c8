import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hespeak import spiral as sp

ROOT = Path(__file__).resolve().parents[1]
TM2, TM1, TOPVIA2 = (134, 0), (126, 0), (133, 0)

COILS = [
    ("inductor3", 2, 2.1, 25.84, 2),
    ("inductor2", 2, 2.1, 15.48, 1),
    ("inductor3", 5, 2.1, 100, 4),
    ("inductor2", 10, 2.1, 152.72, 4),
]


def drawn(folder, cell, w, s, d, turns):
    assert shutil.which("klayout"), "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    gds = folder / "coil.gds"
    result = subprocess.run(
        ["klayout", "-zz", "-r", ROOT / "hespeak" / "layout" / "one_coil.py", "-rd", f"cell={cell}", "-rd", f"w={w}",
         "-rd", f"s={s}", "-rd", f"d={d}", "-rd", f"turns={turns}", "-rd", f"output={gds}"],
        cwd=folder, env=env, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(pair):
        index = layout.find_layer(*pair)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    return region(TM2), region(TM1), region(TOPVIA2)


@pytest.mark.parametrize("coil", COILS, ids=lambda coil: f"{coil[0]}_w{coil[1]}_d{coil[3]}_n{coil[4]}")
def test_model_lengths_and_vias_match_the_drawn_pcell(coil, tmp_path):
    cell, w, s, d, turns = coil
    geometry = sp.Geometry.from_um(cell, w, s, d, turns)
    tm2, tm1, vias = drawn(tmp_path, cell, w, s, d, turns)
    on_tm2, on_tm1 = sp.metal_lengths(geometry)
    dbu = 1e-3

    # inductor3's centre-tap stub is drawn on TopMetal2 but carries no series current
    stub = (sp.LEAD_BASE + geometry.w / 2) if cell == "inductor3" else 0.0
    drawn_tm2 = tm2.area() * dbu * dbu / w * 1e-6 - stub
    drawn_tm1 = tm1.area() * dbu * dbu / w * 1e-6
    assert on_tm2 == pytest.approx(drawn_tm2, rel=0.05)
    assert on_tm1 == pytest.approx(drawn_tm1, rel=0.15, abs=1e-6)
    assert vias.count() == sp.via_arrays(geometry) * sp.via_count(geometry)
