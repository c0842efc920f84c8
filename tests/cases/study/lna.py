"""Ideal-coil rf bench of lna_core, shared by the sizing study's scripts."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from hespeak import decks  # noqa: E402
from hespeak.headroom import Headroom  # noqa: E402
from hespeak.measure import (  # noqa: E402
    band_greatest,
    band_least,
    db20,
    edwards_mu,
    read_noise_factor,
    read_sp,
    rollett_k,
)
from hespeak.netlist import render  # noqa: E402
from hespeak.optimise import Corner  # noqa: E402
from hespeak.optimise import corners as locked_corners  # noqa: E402
from hespeak.sim import Job, SimError, figures  # noqa: E402

BUILD = ROOT / "build" / "study"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SPEC = ROOT / "specs" / "uwb_lna.toml"

# one crossing beside the locked corners, where constant-gm bias draws the most
CROSSINGS = [dict(name="ff_hot_lowres", process="ff", vdd=1.26, temp=85, res="bcs", cap="bcs")]

SP_POINTS = 400
NOISE_POINTS = 25


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from None


def corners(with_crossings=False):
    found = locked_corners(LIMITS)
    if with_crossings:
        found.update({row["name"]: Corner(**row) for row in CROSSINGS})
    return found


def limit(row, bound):
    for spec in _read_toml(LIMITS)["spec"]:
        if spec["name"] == row:
            return float(spec[bound])
    raise SystemExit(f"{LIMITS}: no row {row}")


@dataclass(frozen=True)
class Plan:
    band_hz: tuple
    flat_hz: tuple
    stability_hz: tuple
    z0_ohm: float


def plan():
    spec = _read_toml(SPEC)
    band, ports = spec["band"], spec["ports"]
    if ports["rfin_ohm"] != ports["rfout_ohm"]:
        raise SystemExit(f"{SPEC}: the bench takes one port impedance")
    return Plan(
        (band["rows_low_ghz"] * 1e9, band["rows_high_ghz"] * 1e9),
        (band["flat_low_ghz"] * 1e9, band["flat_high_ghz"] * 1e9),
        (band["stability_low_ghz"] * 1e9, band["stability_high_ghz"] * 1e9),
        float(ports["rfin_ohm"]),
    )


def study_cell(sizing):
    """The block netlist with each coil's target L, Q and k handed to the stand-ins."""
    targets = {"XL34": sizing.l34, "XL12": sizing.l12, "XLL": sizing.ll, "XLPAD": sizing.lpad, "XLM": sizing.lm}
    lines = []
    for line in render(sizing).splitlines():
        name = line.split()[0] if line.strip() else ""
        coil = targets.get(name)
        if coil is not None:
            line += f" lt={coil.target_nh:.6g}n q={coil.target_q:.6g}"
            if hasattr(coil, "target_k"):
                line += f" k={coil.target_k:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# M1's instance in the cell netlist
M1_NAME = "xm1"


def rf_job(sizing, corner, folder, model_coils=False):
    """With model_coils the cell keeps its kit coils and the own spiral model stands in for them."""
    bench = plan()
    device = f"@n.x1.{M1_NAME}.nsg13_lv_nmos"
    deck = Template((HERE / "rf.cir").read_text(encoding="utf-8")).substitute(
        corner=corner.name, process=corner.process, res=corner.res, cap=corner.cap,
        vdd=f"{corner.vdd:g}", temp=f"{corner.temp:g}", z0=f"{bench.z0_ohm:g}",
        id1=f"{device}[ids]", gm1=f"{device}[gm]", vdsat1=f"{device}[vdss]",
        sp_points=SP_POINTS, sp_start=f"{bench.stability_hz[0]:g}", sp_stop=f"{bench.stability_hz[1]:g}",
        noise_points=NOISE_POINTS, noise_start=f"{bench.band_hz[0]:g}", noise_stop=f"{bench.band_hz[1]:g}",
    )
    coils = ROOT / "models" / "inductors.spice" if model_coils else HERE / "coils.spice"
    files = {
        "coils.spice": coils.read_text(encoding="utf-8"),
        "cgm_ref.spice": decks.reference(sizing.bias),
        "lna_core.spice": render(sizing) if model_coils else study_cell(sizing),
    }
    return Job(f"rf {corner.name}", deck, folder, files, timeout=300)


def rf_figures(folder, log, corner):
    """The rf bench's figures; an unparsed or missing result raises SimError."""
    bench = plan()
    op = figures(log, ["idd", "id1", "gm1", "vds1", "vdsat1"], source=f"{folder}/ngspice.log")
    two_port = read_sp(Path(folder) / "sp.txt")
    freq_noise, factor = read_noise_factor(Path(folder) / "noise.txt", bench.z0_ohm)

    freq = two_port.freq_hz
    s21_db, s11_db = db20(two_port.s21), db20(two_port.s11)
    return dict(
        corner=corner.name,
        idd_ma=op["idd"] * 1e3,
        id1_ma=op["id1"] * 1e3,
        gm1_ms=op["gm1"] * 1e3,
        s21_min_db=band_least(freq, s21_db, *bench.band_hz),
        s11_max_db=band_greatest(freq, s11_db, *bench.band_hz),
        nf_max_db=10 * math.log10(band_greatest(freq_noise, factor, *bench.band_hz)),
        k_min=band_least(freq, rollett_k(two_port), *bench.stability_hz),
        mu_min=band_least(freq, edwards_mu(two_port), *bench.stability_hz),
        flat_db=band_greatest(freq, s21_db, *bench.flat_hz) - band_least(freq, s21_db, *bench.flat_hz),
        headroom=Headroom(corner.name, op["vds1"], op["vdsat1"]),
    )


__all__ = ["BUILD", "Corner", "SimError", "corners", "limit", "plan", "rf_figures", "rf_job", "study_cell"]
