"""Write build/gds/lna_core.gds; run as klayout -zz -r hespeak/layout/build.py."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hespeak.layout.lna_core import draw  # noqa: E402
from hespeak.sizing import SizingError, load  # noqa: E402


def main():
    sizing_path = globals().get("sizing", "design/lna_sizing.toml")
    output = pathlib.Path(globals().get("output", "build/gds/lna_core.gds"))
    cell = globals().get("cell", "lna_core")
    try:
        sizing = load(sizing_path)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    try:
        canvas = draw(sizing, cell)
    except ValueError as error:
        print(f"error: {sizing_path}: {error}", file=sys.stderr)
        sys.exit(1)
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(output)
    print(f"wrote {output}")


main()
