"""A copy of a layout without the kit's inductor recognition layers.

The kit's LVS, and KLayout-PEX with it, connects TopMetal1 and TopMetal2 only outside IND.drawing
and takes the metal inside it as the coil device. Without IND the coil's metal is plain wiring,
and its pins LA, LB and LC fall on one net through the winding.
"""

import sys

import klayout.db as db

# IND drawing, pin and text
INDUCTOR_LAYERS = ((27, 0), (27, 2), (27, 25))


def strip_inductor_markers(source, target):
    """Write source to target without IND shapes; return how many were removed."""
    layout = db.Layout()
    layout.read(str(source))
    removed = 0
    for layer, datatype in INDUCTOR_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        removed += sum(cell.shapes(index).size() for cell in layout.each_cell())
        layout.clear_layer(index)
    if removed == 0:
        raise ValueError(f"{source} has no IND shapes to remove")
    layout.write(str(target))
    return removed


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m hespeak.layout.bare_coil SOURCE.gds TARGET.gds", file=sys.stderr)
        return 2
    removed = strip_inductor_markers(*arguments)
    print(f"wrote {arguments[1]} without {removed} IND shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
