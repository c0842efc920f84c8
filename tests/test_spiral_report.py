from pathlib import Path

from hespeak import spiral_report

ROOT = Path(__file__).resolve().parents[1]
ETCHED = Path(__file__).resolve().parent / "cases" / "sizing_etched.toml"


def test_committed_report_is_current():
    document = (ROOT / "doc" / "spiral_model.md").read_text(encoding="utf-8")
    assert spiral_report.report("design/lna_sizing.toml") in document


def test_etched_coil_is_reported_at_both_ends_of_the_bracket():
    text = spiral_report.report(str(ETCHED))
    l34 = text[text.index("### L3,4"):text.index("### L1,2")]
    assert "over LBE, oxide kept" in l34
    assert "(oxide kept) to" in l34 and "(oxide removed)" in l34
    assert "rest on the etched-substrate equations alone" in l34
    l12 = text[text.index("### L1,2"):]
    assert "over LBE, oxide kept" not in l12
    assert "Over LBE it would give" in l12


def test_makeup_coil_is_reported_where_the_sizing_has_one():
    text = spiral_report.report(str(Path(__file__).resolve().parent / "cases" / "sizing_options.toml"))
    assert "### make-up coil" in text
    assert text.index("### L3,4") < text.index("### make-up coil") < text.index("### L1,2")
    plain = Path(__file__).resolve().parent / "cases" / "sizing_good.toml"
    assert "### make-up coil" not in spiral_report.report(str(plain))
