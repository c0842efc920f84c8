"""ngspice decks of the LNA's benches, rendered from Jinja2 templates and the spec file."""

import sys
from pathlib import Path

import jinja2

from .. import spec as specification

HERE = Path(__file__).resolve().parent
BENCHES = ("rf",)

# frequency grids
SP_POINTS = 400
NOISE_POINTS = 50


def context(spec, deck_folder):
    """Values a template may use; paths are relative to the folder the deck is written to."""
    root = specification.ROOT
    cgm_ref = root / "tests" / "cases" / "study" / "cgm_ref.spice"
    return {
        "cgm_ref": Path(*[".."] * len(Path(deck_folder).resolve().relative_to(root).parts), cgm_ref.relative_to(root)),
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
