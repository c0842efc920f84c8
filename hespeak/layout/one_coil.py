"""One kit coil with its terminals labelled; run as klayout -zz -r hespeak/layout/one_coil.py
-rd cell=inductor3 -rd w=5 -rd s=2.1 -rd d=100 -rd turns=4 -rd output=FILE.gds (lengths in um),
and -rd subE=1 for an etched coil."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hespeak.layout.geometry import Canvas, um  # noqa: E402
from hespeak.layout.lna_core import coil_terminals  # noqa: E402


def main():
    try:
        cell = globals()["cell"]
        w, s, d = (float(globals()[name]) for name in ("w", "s", "d"))
        turns = int(globals()["turns"])
        output = pathlib.Path(globals()["output"])
    except (KeyError, ValueError) as error:
        print(f"error: one_coil.py needs cell, w, s, d, turns and output ({error})", file=sys.stderr)
        sys.exit(1)
    etched = globals().get("subE", "0")
    if etched not in ("0", "1"):
        print(f"error: one_coil.py takes subE=0 or subE=1, not subE={etched}", file=sys.stderr)
        sys.exit(1)

    params = {"w": um(w), "s": um(s), "d": um(d), "nr_r": turns}
    if etched == "1":
        params["subE"] = True
    canvas = Canvas("coil_test")
    instance = canvas.pcell(cell, params, 0.0, 0.0)
    terminals = coil_terminals(canvas, instance)
    wanted = {"LA", "LB", "LC"} if cell == "inductor3" else {"LA", "LB"}
    if set(terminals) != wanted:
        print(f"error: {cell} shows terminals {sorted(terminals)}, expected {sorted(wanted)}", file=sys.stderr)
        sys.exit(1)
    for name, (level, box) in terminals.items():
        canvas.label(level, name, box.left, box.bottom, box.right, box.top)
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(output)
    print(f"wrote {output}")


main()
