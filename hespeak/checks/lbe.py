"""Substrate etching (LBE) of a layout against the coils that its sizing marks as etched.

Run as python -m hespeak.checks.lbe SIZING GDS, or as
klayout -zz -r hespeak/checks/lbe.py -rd sizing=SIZING -rd gds=GDS.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from hespeak.layout.geometry import LIBRARY  # noqa: E402
from hespeak.sizing import COIL_CELLS, SizingError, ind_width_um, load  # noqa: E402

IND = (27, 0)
IND_PIN = (27, 2)
LBE = (157, 0)
TEXT = (63, 0)

# The coil PCells write their name and a parameter label (the one the kit's LVS reads) on
# TEXT by the IND outline; the label rounds s to 0.1 um and d to 0.01 um. w is read exactly
# from the width of the lead pins.
COIL_KINDS = ("inductor2", "inductor3")
PARAMETER_LABEL = re.compile(r"width=(\S+)\s+space=(\S+)\s+diameter=(\S+)\s+turns=(\d+)")
LABEL_S_STEP_UM = 0.1
LABEL_D_STEP_UM = 0.01

# measured lengths are on the 1 nm database grid, and the outline's half widths round there
MEASURED_TOLERANCE_UM = 0.003


class CheckError(Exception):
    pass


@dataclass
class DrawnCoil:
    kind: str
    w_um: float
    s_label_um: float
    d_label_um: float
    turns: int
    width_um: float
    outline: db.Polygon
    place: str


@dataclass
class Result:
    coils: int
    etched: list
    lbe_um2: float
    problems: list


def _layer_shapes(layout, top, pair):
    """Shapes of one layer under the top cell, as (shape, transformation into the top)."""
    index = layout.find_layer(*pair)
    if index is None:
        return []
    found = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append((iterator.shape(), iterator.trans()))
        iterator.next()
    return found


def _texts(layout, top, pair):
    return [
        (shape.text_string, shape.text.transformed(trans).position())
        for shape, trans in _layer_shapes(layout, top, pair)
        if shape.is_text()
    ]


def _polygons(layout, top, pair):
    return [
        shape.polygon.transformed(trans)
        for shape, trans in _layer_shapes(layout, top, pair)
        if not shape.is_text() and shape.polygon is not None
    ]


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")

    # With the kit's library loaded, KLayout rebuilds every coil from its PCell on reading
    # and would hide what the GDS holds, so the library is dropped from this process first.
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        library.unregister()

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read the layout ({error})") from None

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path}: has {len(tops)} top cells ({names}); one is expected")
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: the cell {top.name} is empty")
    return layout, top


def drawn_coils(layout, top):
    """Every IND outline of the layout as a coil, with its kind and geometry from the kit's marks."""
    dbu = layout.dbu
    names = [(text, point) for text, point in _texts(layout, top, TEXT) if text in COIL_KINDS]
    labels = [(PARAMETER_LABEL.search(text), point) for text, point in _texts(layout, top, TEXT)]
    labels = [(match, point) for match, point in labels if match]
    pins = _polygons(layout, top, IND_PIN)

    coils, problems = [], []
    for outline in _polygons(layout, top, IND):
        box = outline.bbox()
        centre = box.center()
        place = f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"

        # The parameter label of a many-turn coil sits beside a corner of the octagon, so marks
        # are taken from the outline's bounding box. A mark shared by two boxes fails both coils.
        kinds = [text for text, point in names if box.contains(point)]
        found = [match for match, point in labels if box.contains(point)]
        widths = [max(pin.bbox().width(), pin.bbox().height()) * dbu
                  for pin in pins if box.contains(pin.bbox().center())]
        if len(kinds) != 1 or len(found) != 1 or not widths:
            problems.append(f"the IND outline at {place} does not carry the marks of one kit coil")
            continue
        if max(widths) - min(widths) > MEASURED_TOLERANCE_UM:
            problems.append(f"the coil at {place} has lead pins of unequal width")
            continue

        try:
            s_label, d_label = float(found[0].group(2)), float(found[0].group(3))
            turns = int(found[0].group(4))
        except ValueError:
            problems.append(f"the coil at {place} has an unreadable parameter label")
            continue
        coils.append(DrawnCoil(kinds[0], min(widths), s_label, d_label, turns,
                               box.width() * dbu, outline, place))
    return coils, problems


def _near(value, wanted, tolerance):
    return abs(value - wanted) <= tolerance + 1e-6


def matches(drawn, kind, coil):
    return (
        drawn.kind == kind
        and drawn.turns == coil.turns
        and _near(drawn.w_um, coil.w_um, MEASURED_TOLERANCE_UM)
        and _near(drawn.s_label_um, coil.s_um, LABEL_S_STEP_UM / 2)
        and _near(drawn.d_label_um, coil.d_um, LABEL_D_STEP_UM / 2)
        and _near(drawn.width_um, ind_width_um(coil.w_um, coil.s_um, coil.d_um, coil.turns),
                  MEASURED_TOLERANCE_UM)
    )


def _describe(kind, coil):
    return f"{kind}, w {coil.w_um:g}, s {coil.s_um:g}, d {coil.d_um:g}, {coil.turns} turns"


def _area_um2(region, dbu):
    return region.area() * dbu * dbu


def _first_place(region, dbu):
    centre = next(iter(region.each())).bbox().center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"


def check(sizing_path, gds_path):
    try:
        sizing = load(sizing_path)
    except SizingError as error:
        raise CheckError(str(error)) from None
    planned = {name: (kind, getattr(sizing, name)) for name, kind in COIL_CELLS.items()
               if getattr(sizing, name) is not None}

    layout, top = read_layout(gds_path)
    dbu = layout.dbu
    coils, problems = drawn_coils(layout, top)
    if not coils and not problems:
        raise CheckError(f"{gds_path}: no coil found (no IND outline in {top.name})")

    # sizing coils to drawn coils, by kind and geometry
    groups = {}
    for drawn in coils:
        names = frozenset(name for name, (kind, coil) in planned.items() if matches(drawn, kind, coil))
        if not names:
            problems.append(f"the {drawn.kind} at {drawn.place} (w {drawn.w_um:g}, d {drawn.d_label_um:g}, "
                            f"{drawn.turns} turns) is not a coil of the sizing")
            continue
        groups.setdefault(names, []).append(drawn)

    for name, (kind, coil) in planned.items():
        keys = [names for names in groups if name in names]
        if not keys:
            problems.append(f"{name} ({_describe(kind, coil)}) is not in the layout")
        elif len(keys) > 1:
            problems.append(f"{name} ({_describe(kind, coil)}) matches coils of different geometry")

    for names, drawn in groups.items():
        listed = ", ".join(sorted(names))
        if len({planned[name][1].etched for name in names}) > 1:
            raise CheckError(f"{sizing_path}: {listed} have the same kind and geometry but differ in etched, "
                             "so the layout cannot tell which coil is which")
        if len(drawn) != len(names):
            problems.append(f"the layout holds {len(drawn)} coils like {listed}; the sizing has {len(names)}")

    # LBE over exactly the etched coils
    lbe_index = layout.find_layer(*LBE)
    lbe = db.Region(top.begin_shapes_rec(lbe_index)) if lbe_index is not None else db.Region()
    lbe.merge()
    footprints = db.Region()
    etched_names = []
    for names, drawn in groups.items():
        listed = " or ".join(sorted(names))
        etched = planned[next(iter(names))][1].etched
        for coil in drawn:
            footprint = db.Region(coil.outline)
            footprints.insert(coil.outline)
            if etched:
                etched_names.append(listed)
                bare = footprint - lbe
                if not bare.is_empty():
                    problems.append(f"{listed} is etched in the sizing, but {_area_um2(bare, dbu):.1f} um2 of "
                                    f"its IND outline at {coil.place} has no LBE")
            else:
                covered = footprint & lbe
                if not covered.is_empty():
                    problems.append(f"{listed} is plain in the sizing, but LBE covers {_area_um2(covered, dbu):.1f} "
                                    f"um2 of its IND outline at {coil.place}")

    stray = lbe - footprints
    if not stray.is_empty():
        problems.append(f"{_area_um2(stray, dbu):.1f} um2 of LBE lies off the coils of the sizing "
                        f"({stray.count()} polygons, the first at {_first_place(stray, dbu)})")

    return Result(len(coils), sorted(etched_names), _area_um2(lbe, dbu), problems)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hespeak.checks.lbe",
        description="Check that LBE is drawn under exactly the coils that the sizing marks as etched.",
    )
    parser.add_argument("sizing", help="sizing file, e.g. design/lna_sizing.toml")
    parser.add_argument("gds", help="layout to check, e.g. build/gds/lna_core.gds")
    args = parser.parse_args(argv)

    try:
        result = check(args.sizing, args.gds)
    except CheckError as error:
        print(f"LBE check cannot run: {error}", file=sys.stderr)
        return 1

    if result.problems:
        for problem in result.problems:
            print(f"{args.gds}: {problem}", file=sys.stderr)
        print("LBE check FAILED", file=sys.stderr)
        return 1

    etched = ", ".join(result.etched) if result.etched else "none"
    print(f"LBE check passed: {result.coils} coils, etched: {etched}, LBE {result.lbe_um2:.1f} um2")
    return 0


def _klayout_run():
    values = [globals().get(name) for name in ("sizing", "gds")]
    if not all(values):
        print("LBE check cannot run: klayout -r needs -rd sizing=FILE and -rd gds=FILE", file=sys.stderr)
        return 1
    return main(values)


if __name__ == "__main__":
    # klayout -r hands its -rd values to the script as globals
    if "sizing" in globals() or "gds" in globals():
        sys.exit(_klayout_run())
    sys.exit(main())
