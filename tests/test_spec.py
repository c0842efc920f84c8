import pytest

from hespeak import spec as specification

SPEC = specification.SPEC.read_text(encoding="utf-8")


def changed(tmp_path, old, new):
    assert old in SPEC
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.replace(old, new), encoding="utf-8")
    return path


def test_the_committed_spec_reads():
    spec = specification.load()
    assert spec.rows_hz == (3.1e9, 7.92e9)
    assert spec.z0_ohm == 50.0
    assert spec.f2_hz - spec.f1_hz == pytest.approx(1e6)


@pytest.mark.parametrize("old, new, words", [
    ("lead_nh = 1.0", "", "supply.lead_nh is missing"),
    ("lead_nh = 1.0", 'lead_nh = "1n"', "is not a number"),
    ("lead_nh = 1.0", "lead_nh = -0.1", "must not be negative"),
    ("rows_high_ghz = 7.92", "rows_high_ghz = 3.0", "must lie below"),
    ("rfout_ohm = 50.0", "rfout_ohm = 75.0", "one port impedance"),
    ("levels_dbm = [-30.0, -25.0]", "levels_dbm = [-25.0, -30.0]", "must rise"),
    ("levels_dbm = [-30.0, -25.0]", "levels_dbm = [-30.0]", "two input levels"),
    ("f2_ghz = 6.501", "f2_ghz = 6.499", "must lie above"),
    ("[band]", "[band", "spec.toml"),
])
def test_garbled_spec_is_refused(tmp_path, old, new, words):
    with pytest.raises(specification.SpecError, match=words):
        specification.load(changed(tmp_path, old, new))


def test_missing_spec_is_named(tmp_path):
    with pytest.raises(specification.SpecError, match="no such specification file"):
        specification.load(tmp_path / "absent.toml")
