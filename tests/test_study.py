"""Headroom and current of the sized stack on the study's rf bench, from its .op."""

import dataclasses
import sys
from pathlib import Path

import pytest

from hespeak.headroom import HeadroomError, check, read
from hespeak.sim import SimError, figures, run
from hespeak.sizing import load

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "study"))

import lna  # noqa: E402


@pytest.fixture(scope="module")
def sizing():
    return load(ROOT / "design" / "lna_sizing.toml")


def operating_point(sizing, corner, folder):
    job = lna.rf_job(sizing, lna.corners()[corner], folder)
    return figures(run(job), ["idd", "vds1", "vdsat1"], source=str(folder))


# R6: the cascode must leave M1 its headroom
def test_narrow_cascode_is_refused_at_slow_hot(sizing, tmp_path):
    narrow = dataclasses.replace(sizing, m2=dataclasses.replace(sizing.m2, w_um=20.01))
    op = operating_point(narrow, "slow_hot", tmp_path / "narrow")

    with pytest.raises(HeadroomError, match="slow_hot"):
        check([read("slow_hot", op)])


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold", "hot_lowres"])
def test_sized_stack_keeps_its_headroom(sizing, tmp_path, corner):
    op = operating_point(sizing, corner, tmp_path / corner)

    check([read(corner, op)])


# R3: the hot, low-R corner draws the most and must hold the current row
def test_supply_current_at_hot_lowres(sizing, tmp_path):
    op = operating_point(sizing, "hot_lowres", tmp_path / "hot_lowres")

    assert op["idd"] * 1e3 <= lna.limit("idd", "max")


# R24: M1 is one device, and the bench reads its current and gm from that device alone
def test_bench_takes_m1_as_one_device(sizing, tmp_path):
    cell = [line.split() for line in lna.study_cell(sizing).splitlines()]
    m1 = [words for words in cell if words and words[0].startswith("XM1")]
    assert [words[0] for words in m1] == ["XM1"]
    assert f"w={sizing.m1.w_um:g}u" in m1[0] and f"ng={sizing.m1.ng}" in m1[0]

    deck = lna.rf_job(sizing, lna.corners()["tt"], tmp_path / "tt").deck
    assert "let id1 = @n.x1.xm1.nsg13_lv_nmos[ids]\n" in deck
    assert "let gm1 = @n.x1.xm1.nsg13_lv_nmos[gm]\n" in deck


# garbled results
def test_missing_op_figure_fails(tmp_path):
    log = "idd = 2e-3\nid1 = 1.8e-3\ngm1 = 2e-2\nvds1 = 0.5\n"
    with pytest.raises(SimError, match="vdsat1"):
        lna.rf_figures(tmp_path, log, lna.corners()["tt"])


def test_missing_sp_file_fails(tmp_path):
    log = "idd = 2e-3\nid1 = 1.8e-3\ngm1 = 2e-2\nvds1 = 0.5\nvdsat1 = 0.2\n"
    with pytest.raises(SimError, match="sp.txt"):
        lna.rf_figures(tmp_path, log, lna.corners()["tt"])
