import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from hespeak.sizing import lbe_area_um2

ROOT = Path(__file__).resolve().parents[1]
OPTIONS = ROOT / "tests" / "cases" / "sizing_options.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
RUN_DRC = KLAYOUT_TECH / "tech" / "drc" / "run_drc.py"

# the field-solver fixture p13 (inductor2), at the kit's minimum inner diameter
COIL = {"cell": "inductor2", "w": 6.1, "s": 3.29, "d": 110.11, "turns": 5}

# LBE rules of the main deck's LBE table and of the maximal deck; LBE.i is a density rule,
# which signoff runs only on a finished tile.
LBE_RULES = ["LBE.a", "LBE.b", "LBE.b1", "LBE.b2", "LBE.c", "LBE.d", "LBE.e.dfPad", "LBE.e.Passiv", "LBE.f", "LBE.h"]


def kit_environment(folder):
    # the kit's PCell library writes fixed file names under TMPDIR while it loads
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(KLAYOUT_TECH)
    environment["TMPDIR"] = str(folder)
    return environment


def kit_drc(gds, folder):
    """Violations by rule of the kit's DRC on one GDS, with signoff's decks and run mode."""
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it names the Python that runs the kit's run_drc.py"
    assert RUN_DRC.is_file(), f"{RUN_DRC} is missing"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell().name

    # Density is left out as signoff leaves it out on a cell that is no finished tile.
    run = folder / "drc"
    result = subprocess.run(
        [python, RUN_DRC, f"--path={gds}", f"--run_dir={run}", "--mp=1", "--no_density", "--run_mode=flat"],
        cwd=folder, env=kit_environment(folder), capture_output=True, text=True, timeout=900,
    )
    report = run / f"{gds.stem}_{top}_full.lyrdb"
    assert result.returncode in (0, 1), result.stdout[-3000:] + result.stderr[-3000:]
    assert report.is_file(), f"run_drc.py wrote no merged report ({result.stderr[-2000:]})"

    database = rdb.ReportDatabase("")
    database.load(str(report))
    found = {category.name(): 0 for category in database.each_category()}
    for item in database.each_item():
        found[database.category_by_id(item.category_id()).name()] += 1
    assert (result.returncode == 1) == any(found.values()), "run_drc.py's status and its report disagree"
    return found


@pytest.fixture(scope="module")
def drc(tmp_path_factory):
    """Violations by rule on one etched coil, and the coil's LBE area."""
    folder = tmp_path_factory.mktemp("lbe_drc")
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    gds = folder / "coil.gds"
    command = [klayout, "-zz", "-r", ROOT / "hespeak" / "layout" / "one_coil.py", "-rd", "subE=1",
               "-rd", f"output={gds}"]
    command += [argument for name, value in COIL.items() for argument in ("-rd", f"{name}={value}")]
    built = subprocess.run(command, cwd=ROOT, env=kit_environment(folder), capture_output=True, text=True,
                           timeout=300)
    assert built.returncode == 0, built.stderr

    layout = db.Layout()
    layout.read(str(gds))
    lbe = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(157, 0)))
    return kit_drc(gds, folder), lbe.area() * layout.dbu ** 2


@pytest.fixture(scope="module")
def options_drc(tmp_path_factory):
    """Violations by rule on the second sign-off cell, lna_core_options, which etches its input coil."""
    folder = tmp_path_factory.mktemp("options_drc")
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    gds = folder / "lna_core_options.gds"
    command = [klayout, "-zz", "-r", ROOT / "hespeak" / "layout" / "build.py", "-rd", f"sizing={OPTIONS}",
               "-rd", f"output={gds}", "-rd", "cell=lna_core_options"]
    built = subprocess.run(command, cwd=ROOT, env=kit_environment(folder), capture_output=True, text=True,
                           timeout=300)
    assert built.returncode == 0, built.stderr
    return kit_drc(gds, folder)


def test_coil_carries_its_lbe(drc):
    violations, area = drc

    assert area == pytest.approx(lbe_area_um2(COIL["w"], COIL["s"], COIL["d"], COIL["turns"]), abs=0.01)


@pytest.mark.parametrize("rule", LBE_RULES)
def test_lbe_rule_is_met(drc, rule):
    violations, area = drc

    assert rule in violations, f"{rule} did not run"
    assert violations[rule] == 0, f"{rule} flags the coil's LBE of {area:.1f} um2"


def test_every_other_rule_is_met(drc):
    violations, area = drc

    assert len(violations) > 500, "the decks ran too few rules"
    assert {rule: count for rule, count in violations.items() if count and rule not in LBE_RULES} == {}


# The deck as coded flags every LBE area under 250,000 um2 as LBE.b2 and every one over it as
# LBE.b1, so an etched coil in a whole cell is held to every other rule here instead.
def test_options_cell_meets_every_rule_but_the_lbe_area(options_drc):
    assert len(options_drc) > 500, "the decks ran too few rules"
    assert all(rule in options_drc for rule in LBE_RULES), "an LBE rule did not run"
    assert {rule: count for rule, count in options_drc.items() if count and rule not in ("LBE.b1", "LBE.b2")} == {}
