"""The block's specification file: band, ports, supply lead and two-tone plan."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "uwb_lna.toml"


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    band_hz: tuple           # multiband OFDM band edges
    rows_hz: tuple           # in-band rows hold over this range
    flat_hz: tuple
    stability_hz: tuple
    z0_ohm: float
    lead_h: float
    f1_hz: float
    f2_hz: float
    levels_dbm: tuple
    settle_s: float
    record_s: float


def _number(path, data, key, positive=True):
    table = data
    for part in key.split("."):
        if not isinstance(table, dict) or part not in table:
            raise SpecError(f"{path}: {key} is missing")
        table = table[part]
    if isinstance(table, bool) or not isinstance(table, (int, float)) or not math.isfinite(table):
        raise SpecError(f"{path}: {key} = {table!r} is not a number")
    if positive and table <= 0:
        raise SpecError(f"{path}: {key} = {table!r} must be above zero")
    return float(table)


def _range(path, data, low, high):
    pair = (_number(path, data, low) * 1e9, _number(path, data, high) * 1e9)
    if pair[0] >= pair[1]:
        raise SpecError(f"{path}: {low} must lie below {high}")
    return pair


def load(path=SPEC):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None

    rfin, rfout = _number(path, data, "ports.rfin_ohm"), _number(path, data, "ports.rfout_ohm")
    if rfin != rfout:
        raise SpecError(f"{path}: the benches take one port impedance, not {rfin:g} and {rfout:g} ohm")
    levels = data.get("two_tone", {}).get("levels_dbm")
    if not isinstance(levels, list) or len(levels) != 2:
        raise SpecError(f"{path}: two_tone.levels_dbm must list two input levels")
    for level in levels:
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise SpecError(f"{path}: two_tone.levels_dbm holds {level!r}, not a level in dBm")
    if levels[0] >= levels[1]:
        raise SpecError(f"{path}: two_tone.levels_dbm must rise")
    f1, f2 = _number(path, data, "two_tone.f1_ghz") * 1e9, _number(path, data, "two_tone.f2_ghz") * 1e9
    if f2 <= f1:
        raise SpecError(f"{path}: two_tone.f2_ghz must lie above f1_ghz")

    spec = Spec(
        band_hz=_range(path, data, "band.low_ghz", "band.high_ghz"),
        rows_hz=_range(path, data, "band.rows_low_ghz", "band.rows_high_ghz"),
        flat_hz=_range(path, data, "band.flat_low_ghz", "band.flat_high_ghz"),
        stability_hz=_range(path, data, "band.stability_low_ghz", "band.stability_high_ghz"),
        z0_ohm=rfin,
        lead_h=_number(path, data, "supply.lead_nh", positive=False) * 1e-9,
        f1_hz=f1,
        f2_hz=f2,
        levels_dbm=(float(levels[0]), float(levels[1])),
        settle_s=_number(path, data, "two_tone.settle_ns") * 1e-9,
        record_s=_number(path, data, "two_tone.record_ns") * 1e-9,
    )
    if spec.lead_h < 0:
        raise SpecError(f"{path}: supply.lead_nh must not be negative")
    return spec
