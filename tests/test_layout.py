import collections
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GOOD = Path(__file__).resolve().parent / "cases" / "sizing_good.toml"
AUTOTRANSFORMER = Path(__file__).resolve().parent / "cases" / "sizing_autotransformer.toml"
OPTIONS = Path(__file__).resolve().parent / "cases" / "sizing_options.toml"
PORTS = {"RFIN": 126, "RFOUT": 67, "VB": 8, "VDD": 126, "VSS": 8}


def build(sizing, output, cell=None):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"

    # the kit's PCell library writes fixed file names under TMPDIR while it loads
    scratch = Path(output).parent / "tmp"
    scratch.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    command = [klayout, "-zz", "-r", "hespeak/layout/build.py", "-rd", f"sizing={sizing}", "-rd", f"output={output}"]
    if cell is not None:
        command += ["-rd", f"cell={cell}"]
    return subprocess.run(
        command,
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )


def built(tmp_path_factory, sizing, cell=None):
    output = tmp_path_factory.mktemp("gds") / "lna_core.gds"
    result = build(sizing, output, cell)
    assert result.returncode == 0, result.stderr
    loaded = db.Layout()
    loaded.read(str(output))
    return loaded


def kit_devices(layout):
    kinds = collections.Counter()
    for instance in layout.top_cells()[0].each_inst():
        kinds[instance.cell.name.split("$")[0]] += 1
    return kinds


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return built(tmp_path_factory, GOOD)


@pytest.fixture(scope="module")
def autotransformer(tmp_path_factory):
    return built(tmp_path_factory, AUTOTRANSFORMER)


@pytest.fixture(scope="module")
def options(tmp_path_factory):
    return built(tmp_path_factory, OPTIONS, "lna_core_options")


# paper order with a make-up coil of two turns, whose leads are on TopMetal1
MAKEUP = """
[lm]
target_nh = 0.52
target_q = 8.0
w_um = 4.0
s_um = 2.1
d_um = 60.0
turns = 2
"""


@pytest.fixture(scope="module")
def makeup(tmp_path_factory):
    sizing = tmp_path_factory.mktemp("makeup") / "makeup.toml"
    sizing.write_text(GOOD.read_text() + MAKEUP)
    return built(tmp_path_factory, sizing)


def test_single_top_cell(layout):
    assert [cell.name for cell in layout.top_cells()] == ["lna_core"]


def test_top_cell_takes_the_given_name(options):
    assert [cell.name for cell in options.top_cells()] == ["lna_core_options"]


def test_kit_devices_placed(layout):
    kinds = kit_devices(layout)

    # CB, CF, COUT, four decoupling MIMs and the bypass MIM
    assert kinds["rfnmos"] == 2
    assert kinds["inductor3"] == 2
    assert kinds["inductor2"] == 1
    assert kinds["cmim"] == 8
    assert kinds["rppd"] == 2
    assert kinds["rhigh"] == 1
    assert kinds["ptap1"] >= 5


def test_autotransformer_devices_placed(autotransformer):
    kinds = kit_devices(autotransformer)

    # M1 and M2; pad coil and LL; pad, tap, drain, CB, CF, COUT, four decoupling MIMs and the bypass MIM
    assert kinds["rfnmos"] == 2
    assert kinds["inductor3"] == 2
    assert kinds["inductor2"] == 2
    assert kinds["cmim"] == 11
    assert kinds["rppd"] == 2
    assert kinds["rhigh"] == 1


def test_options_devices_placed(options):
    kinds = kit_devices(options)

    # make-up coil and LL; drain, CB, CF, COUT, four decoupling MIMs and the bypass MIM
    assert kinds["rfnmos"] == 2
    assert kinds["inductor3"] == 2
    assert kinds["inductor2"] == 2
    assert kinds["cmim"] == 9
    assert kinds["rppd"] == 2
    assert kinds["rhigh"] == 1


def test_makeup_devices_placed(makeup):
    kinds = kit_devices(makeup)

    assert kinds["rfnmos"] == 2
    assert kinds["inductor3"] == 2
    assert kinds["inductor2"] == 2
    assert kinds["cmim"] == 8


def test_options_etch_only_the_input_coil(options):
    top = options.top_cells()[0]
    etched = [instance.cell.name.split("$")[0] for instance in top.each_inst()
              if not db.Region(instance.cell.begin_shapes_rec(options.layer(157, 0))).is_empty()]

    assert etched == ["inductor3"]


@pytest.mark.parametrize("which", ["layout", "autotransformer", "options", "makeup"])
def test_ports_labelled_on_metal(request, which):
    layout = request.getfixturevalue(which)
    top = layout.top_cells()[0]
    for name, number in PORTS.items():
        texts = [
            shape.dtext
            for shape in top.shapes(layout.layer(number, 25)).each()
            if shape.is_text() and shape.text_string == name
        ]
        assert len(texts) == 1, name
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        point = texts[0].position().to_itype(layout.dbu)
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0, name


def test_refused_sizing_stops_the_build(tmp_path):
    narrow = tmp_path / "narrow.toml"
    narrow.write_text(GOOD.read_text().replace("w_um = 42.0", "w_um = 20.0"))
    output = tmp_path / "lna_core.gds"

    result = build(narrow, output)

    assert result.returncode != 0
    assert "m2.w_um" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("case", [GOOD, OPTIONS], ids=["paper order", "gate on tap"])
def test_centre_tap_capacitor_only_in_the_autotransformer(tmp_path, case):
    sizing = tmp_path / "with_ctap.toml"
    sizing.write_text(case.read_text() + "\n[ctap]\nw_um = 10.0\nl_um = 10.0\n")
    output = tmp_path / "lna_core.gds"

    result = build(sizing, output)

    assert result.returncode == 1
    refusal = "the layout draws a centre-tap capacitor only in the input autotransformer"
    assert f"error: {sizing}: {refusal}" in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists()


def test_tap_capacitor_into_the_cascode_pair_is_refused(tmp_path):
    sizing = tmp_path / "wide_cb.toml"
    sizing.write_text(OPTIONS.read_text().replace("[cb]\nw_um = 32.0\nl_um = 32.0", "[cb]\nw_um = 110.0\nl_um = 30.0"))
    output = tmp_path / "lna_core.gds"

    result = build(sizing, output)

    assert result.returncode == 1
    assert "the input capacitors reach the cascode pair" in result.stderr
    assert not output.exists()


def test_make_layout_stops_on_a_refused_sizing(tmp_path):
    sizing = tmp_path / "with_ctap.toml"
    sizing.write_text(OPTIONS.read_text() + "\n[ctap]\nw_um = 10.0\nl_um = 10.0\n")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"

    # the refused sizing is drawn first, so make stops before it writes any GDS
    result = subprocess.run(["make", "--no-print-directory", "layout", f"SIZING={sizing}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=600)

    assert result.returncode != 0
    assert "centre-tap capacitor only in the input autotransformer" in result.stderr
    assert "output=build/gds/lna_core_options.gds" not in result.stdout


# substrate etching of a single coil
def one_coil(folder, *extra):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"
    environment["TMPDIR"] = str(folder)
    output = folder / "coil.gds"
    command = [klayout, "-zz", "-r", "hespeak/layout/one_coil.py", "-rd", "cell=inductor3", "-rd", "w=5",
               "-rd", "s=2.1", "-rd", "d=90", "-rd", "turns=4", "-rd", f"output={output}"]
    for value in extra:
        command += ["-rd", value]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    return result, output


def drawn_region(output, pair):
    loaded = db.Layout()
    loaded.read(str(output))
    index = loaded.find_layer(*pair)

    # merged() copies the shapes out, since a region on a recursive iterator reads the layout lazily
    return db.Region() if index is None else db.Region(loaded.top_cell().begin_shapes_rec(index)).merged()


def test_one_coil_with_sube_draws_lbe_over_its_ind(tmp_path):
    result, output = one_coil(tmp_path, "subE=1")

    assert result.returncode == 0, result.stderr
    lbe, ind = drawn_region(output, (157, 0)), drawn_region(output, (27, 0))
    assert not lbe.is_empty()
    assert (lbe ^ ind).is_empty()


@pytest.mark.parametrize("extra", [(), ("subE=0",)], ids=["absent", "off"])
def test_one_coil_is_plain_by_default(tmp_path, extra):
    result, output = one_coil(tmp_path, *extra)

    assert result.returncode == 0, result.stderr
    assert drawn_region(output, (157, 0)).is_empty()


@pytest.mark.parametrize("value", ["yes", "2"])
def test_one_coil_refuses_a_garbled_sube(tmp_path, value):
    result, output = one_coil(tmp_path, f"subE={value}")

    assert result.returncode != 0
    assert "subE=0 or subE=1" in result.stderr
    assert not output.exists()
