"""ngspice decks of the LNA's benches, rendered from Jinja2 templates and the spec file."""

import math
import os
import sys
from pathlib import Path

import jinja2

from .. import spec as specification
from .. import twotone

HERE = Path(__file__).resolve().parent
BENCHES = ("rf", "ip3")

# frequency grids
SP_POINTS = 400
NOISE_POINTS = 50

# two-tone transient: output step, and the largest time step as a part of it
STEPS_PER_PERIOD = 30
# A largest step of 5 or 2.5 ps leaves the step to the error control at reltol 1e-5, and
# linearize then interpolates uneven steps into products next to the IM3 bins. A quarter
# of the output step keeps every step at the largest.
SUBSTEPS = 4


def tone_emf(level_dbm, z0):
    """Peak EMF behind z0 of a sine with this available power."""
    return math.sqrt(8 * z0 * 10 ** (level_dbm / 10) * 1e-3)


def two_tone_step(spec):
    """A step that divides the record, at least STEPS_PER_PERIOD to the upper tone's period."""
    samples = math.ceil(spec.record_s * spec.f2_hz * STEPS_PER_PERIOD / 10000) * 10000
    return spec.record_s / samples


def context(spec, deck_folder):
    """Values a template may use; paths are relative to the folder the deck is written to."""
    root = specification.ROOT
    cgm_ref = root / "tests" / "cases" / "study" / "cgm_ref.spice"
    return {
        "cgm_ref": os.path.relpath(cgm_ref, Path(deck_folder).resolve()),
        "z0": f"{spec.z0_ohm:g}",
        "lead_h": f"{spec.lead_h:g}",
        "sp_points": SP_POINTS,
        "sp_start": f"{spec.stability_hz[0]:g}",
        "sp_stop": f"{spec.stability_hz[1]:g}",
        "noise_points": NOISE_POINTS,
        "noise_start": f"{spec.rows_hz[0]:g}",
        "noise_stop": f"{spec.rows_hz[1]:g}",
        "f1": f"{spec.f1_hz:g}",
        "f2": f"{spec.f2_hz:g}",
        "tones": [f"{spec.f1_hz:.12g}", f"{spec.f2_hz:.12g}"],
        "amplitudes": [f"{tone_emf(level, spec.z0_ohm):.6g}" for level in spec.levels_dbm],
        "tstep": f"{two_tone_step(spec):.12g}",
        "tmax": f"{two_tone_step(spec) / SUBSTEPS:.12g}",
        "settle": f"{spec.settle_s:.12g}",
        "tstop": f"{spec.settle_s + spec.record_s:.12g}",
        "files": twotone.FILES,
    }


def render(name, spec, deck_folder):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(f"{name}.sp.j2").render(**context(spec, deck_folder))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m hespeak.decks BENCH_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        spec = specification.load()
    except specification.SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name, spec, folder), encoding="utf-8")
        print(f"wrote {path}")
    return 0
