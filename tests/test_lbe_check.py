import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hespeak.checks.lbe import CheckError, check
from hespeak.sizing import ind_width_um, lbe_area_um2, load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = ROOT / "design" / "lna_sizing.toml"
ETCHED = CASES / "sizing_etched.toml"
GOOD = CASES / "sizing_good.toml"
OPTIONS = CASES / "sizing_options.toml"
GARBLED = CASES / "sizing_garbled.toml"

IND = (27, 0)
LBE = (157, 0)


def kit_environment(scratch):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"

    # the kit's PCell library writes fixed file names under TMPDIR while it loads
    scratch.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    return environment


def build(sizing, output, cell="lna_core"):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    result = subprocess.run(
        [klayout, "-zz", "-r", "hespeak/layout/build.py", "-rd", f"sizing={sizing}", "-rd", f"output={output}",
         "-rd", f"cell={cell}"],
        cwd=ROOT,
        env=kit_environment(Path(output).parent / "tmp"),
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stderr
    return output


@pytest.fixture(scope="module")
def committed_gds(tmp_path_factory):
    return build(COMMITTED, tmp_path_factory.mktemp("committed") / "lna_core.gds")


@pytest.fixture(scope="module")
def etched_gds(tmp_path_factory):
    return build(ETCHED, tmp_path_factory.mktemp("etched") / "lna_core.gds")


@pytest.fixture(scope="module")
def options_gds(tmp_path_factory):
    return build(OPTIONS, tmp_path_factory.mktemp("options") / "lna_core_options.gds", "lna_core_options")


def edited(source, target, edit):
    """A copy of a GDS after edit(layout, top) has changed it."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    edit(layout, top)
    layout.write(str(target))
    return target


def coil_outline(layout, top, kind, index=0):
    """IND outline of a placed coil PCell, in the top cell's coordinates."""
    instances = [instance for instance in top.each_inst() if instance.cell.basic_name() == kind]
    instances.sort(key=lambda instance: instance.cplx_trans.disp.x)
    instance = instances[index]
    shapes = list(instance.cell.shapes(layout.layer(*IND)).each())
    assert len(shapes) == 1
    return shapes[0].polygon.transformed(instance.cplx_trans)


def drop_lbe(layout, top):
    for cell in layout.each_cell():
        cell.shapes(layout.layer(*LBE)).clear()


def lbe_region(layout, top):
    return db.Region(top.begin_shapes_rec(layout.layer(*LBE)))


def replace_lbe(layout, top, region):
    drop_lbe(layout, top)
    top.shapes(layout.layer(*LBE)).insert(region)


def problems(sizing, gds):
    return check(sizing, gds).problems


# layouts that pass
def test_committed_layout_passes(committed_gds):
    sizing = load(COMMITTED)
    coils = [name for name in ("lpad", "l34", "lm", "l12", "ll") if getattr(sizing, name) is not None]
    etched = [name for name in coils if getattr(sizing, name).etched]
    result = check(COMMITTED, committed_gds)

    assert result.problems == []
    assert result.coils == len(coils)
    assert sorted(result.etched) == sorted(etched)
    assert (result.lbe_um2 > 0) == bool(etched)


def test_etched_case_passes(etched_gds):
    result = check(ETCHED, etched_gds)

    assert result.problems == []
    assert result.coils == 3
    assert result.etched == ["l34"]


# the make-up coil is a fourth coil, plain beside the etched input coil
def test_options_cell_passes(options_gds):
    result = check(OPTIONS, options_gds)

    assert result.problems == []
    assert result.coils == 4
    assert result.etched == ["l34"]


def test_options_cell_without_lbe_fails(options_gds, tmp_path):
    found = problems(OPTIONS, edited(options_gds, tmp_path / "no_lbe.gds", drop_lbe))

    assert len(found) == 1
    assert "l34 is etched in the sizing, but" in found[0]


def test_drawn_lbe_area_is_the_ind_octagon(etched_gds):
    coil = load(ETCHED).l34
    wanted = lbe_area_um2(coil.w_um, coil.s_um, coil.d_um, coil.turns)

    assert check(ETCHED, etched_gds).lbe_um2 == pytest.approx(wanted, abs=0.01)


@pytest.mark.parametrize(("name", "kind", "index"), [("lpad", "inductor2", 0), ("lm", "inductor2", 1),
                                                     ("ll", "inductor2", 2), ("l34", "inductor3", 0),
                                                     ("l12", "inductor3", 1)])
def test_ind_width_of_each_committed_coil(committed_gds, name, kind, index):
    coil = getattr(load(COMMITTED), name)
    layout = db.Layout()
    layout.read(str(committed_gds))
    outline = coil_outline(layout, layout.top_cell(), kind, index)

    drawn = outline.bbox().width() * layout.dbu
    assert drawn == pytest.approx(ind_width_um(coil.w_um, coil.s_um, coil.d_um, coil.turns), abs=0.002)


# planted faults, each on a copy of a built layout
def test_etched_coil_without_lbe_fails(etched_gds, tmp_path):
    gds = edited(etched_gds, tmp_path / "no_lbe.gds", drop_lbe)

    found = problems(ETCHED, gds)
    assert len(found) == 1
    assert "l34 is etched in the sizing, but" in found[0]


def test_lbe_short_of_the_outline_fails(etched_gds, tmp_path):
    def shrink(layout, top):
        replace_lbe(layout, top, lbe_region(layout, top).sized(-10))

    found = problems(ETCHED, edited(etched_gds, tmp_path / "short.gds", shrink))
    assert len(found) == 1
    assert "l34 is etched in the sizing, but" in found[0]


def test_lbe_past_the_outline_fails(etched_gds, tmp_path):
    def grow(layout, top):
        replace_lbe(layout, top, lbe_region(layout, top).sized(10))

    found = problems(ETCHED, edited(etched_gds, tmp_path / "past.gds", grow))
    assert len(found) == 1
    assert "LBE lies off the coils of the sizing" in found[0]


def test_plain_coil_with_lbe_fails(etched_gds, tmp_path):
    def etch_the_load_coil(layout, top):
        top.shapes(layout.layer(*LBE)).insert(coil_outline(layout, top, "inductor2"))

    found = problems(ETCHED, edited(etched_gds, tmp_path / "extra.gds", etch_the_load_coil))
    assert len(found) == 1
    assert "ll is plain in the sizing, but LBE covers" in found[0]


def test_stray_lbe_fails(committed_gds, tmp_path):
    def stray(layout, top):
        corner = top.dbbox().p2
        box = db.DBox(corner.x + 200, corner.y + 200, corner.x + 400, corner.y + 400)
        top.shapes(layout.layer(*LBE)).insert(box.to_itype(layout.dbu))

    found = problems(COMMITTED, edited(committed_gds, tmp_path / "stray.gds", stray))
    assert len(found) == 1
    assert "40000.0 um2 of LBE lies off the coils of the sizing (1 polygons" in found[0]


def test_layout_etched_where_the_sizing_is_plain(etched_gds):
    found = problems(GOOD, etched_gds)

    assert len(found) == 1
    assert "l34 is plain in the sizing, but LBE covers" in found[0]


# coils the check cannot place
def test_coil_missing_from_the_layout_fails(etched_gds, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(ETCHED.read_text().replace("d_um = 67.6", "d_um = 67.7"))

    found = problems(sizing, etched_gds)
    assert "ll (inductor2, w 3, s 2.1, d 67.7, 3 turns) is not in the layout" in found
    assert any("is not a coil of the sizing" in problem for problem in found)


def test_alike_coils_etched_differently_are_refused(tmp_path):
    sizing = tmp_path / "sizing.toml"
    output_coil = "w_um = 4.0\ns_um = 2.1\nd_um = 72.0\nturns = 8"
    sizing.write_text(ETCHED.read_text().replace(output_coil, "w_um = 5.0\ns_um = 2.1\nd_um = 90.0\nturns = 4"))
    assert load(sizing).l12.d_um == load(sizing).l34.d_um
    gds = build(sizing, tmp_path / "lna_core.gds")

    with pytest.raises(CheckError, match="l12, l34 have the same kind and geometry but differ in etched"):
        check(sizing, gds)


# inputs the check cannot read
def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="absent.gds: no such file"):
        check(COMMITTED, tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")

    with pytest.raises(CheckError, match="cannot read the layout"):
        check(COMMITTED, gds)


def test_gds_without_cells_fails(tmp_path):
    gds = tmp_path / "no_cells.gds"
    db.Layout().write(str(gds))

    with pytest.raises(CheckError, match="holds no cell"):
        check(COMMITTED, gds)


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("lna_core")
    layout.write(str(gds))

    with pytest.raises(CheckError, match="the cell lna_core is empty"):
        check(COMMITTED, gds)


def test_layout_without_coils_fails(tmp_path):
    gds = tmp_path / "no_coils.gds"
    layout = db.Layout()
    top = layout.create_cell("lna_core")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 10000))
    layout.write(str(gds))

    with pytest.raises(CheckError, match="no coil found"):
        check(COMMITTED, gds)


def test_unreadable_sizing_fails(committed_gds):
    with pytest.raises(CheckError, match="not valid TOML"):
        check(GARBLED, committed_gds)


def test_missing_sizing_fails(committed_gds, tmp_path):
    with pytest.raises(CheckError, match="absent.toml: no such file"):
        check(tmp_path / "absent.toml", committed_gds)


# command lines
def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "hespeak.checks.lbe", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def run_klayout(scratch, **values):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    command = [klayout, "-zz", "-r", "hespeak/checks/lbe.py"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=ROOT, env=kit_environment(scratch), capture_output=True, text=True, timeout=120)


def test_module_passes_the_etched_case(etched_gds):
    result = run_module(ETCHED, etched_gds)

    assert result.returncode == 0, result.stderr
    assert "LBE check passed: 3 coils, etched: l34" in result.stdout


def test_module_fails_a_missing_lbe(etched_gds, tmp_path):
    result = run_module(ETCHED, edited(etched_gds, tmp_path / "no_lbe.gds", drop_lbe))

    assert result.returncode == 1
    assert "l34 is etched in the sizing" in result.stderr
    assert "LBE check FAILED" in result.stderr


def test_module_fails_a_missing_gds(tmp_path):
    result = run_module(COMMITTED, tmp_path / "absent.gds")

    assert result.returncode == 1
    assert "LBE check cannot run" in result.stderr
    assert "Traceback" not in result.stderr


# KLayout with the kit loaded would rebuild the coils from the PCells; the check must still see the edit.
def test_klayout_run_fails_a_missing_lbe(etched_gds, tmp_path):
    result = run_klayout(tmp_path / "tmp", sizing=ETCHED, gds=edited(etched_gds, tmp_path / "no_lbe.gds", drop_lbe))

    assert result.returncode == 1
    assert "l34 is etched in the sizing" in result.stderr


def test_klayout_run_passes_the_etched_case(etched_gds, tmp_path):
    result = run_klayout(tmp_path / "tmp", sizing=ETCHED, gds=etched_gds)

    assert result.returncode == 0, result.stderr
    assert "LBE check passed" in result.stdout


def test_klayout_run_without_arguments_fails(tmp_path):
    result = run_klayout(tmp_path / "tmp", sizing=COMMITTED)

    assert result.returncode == 1
    assert "needs -rd sizing=FILE and -rd gds=FILE" in result.stderr
