"""Sizes of lna_core, read and checked from design/lna_sizing.toml."""

# KLayout's own Python imports this module too, so it stays on the standard library.
import math
import tomllib
from dataclasses import MISSING, dataclass, field, fields
from pathlib import Path

# transistors, sg13_lv_nmos
MOS_FINGERS = 6
MOS_L_MIN_UM = 0.13
MOS_FINGER_W_MIN_UM = 0.15

# The cascode runs out of headroom at slow_hot below this width.
CASCODE_W_MIN_UM = 40.0

# Where RFIN, the gate and the feedback meet the input coil. The autotransformer adds a pad
# coil and a pad capacitor and ties the input coil's far end to VSS.
ARRANGEMENTS = ("paper order", "gate on tap", "input autotransformer")
ARRANGEMENT_PARTS = {"paper order": (), "gate on tap": (), "input autotransformer": ("lpad", "cpad")}

# constant-gm reference of the benches, whose rppd is 4 um wide
BIAS_RPPD_W_UM = 4.0

# coils, inductor2 and inductor3
COIL_W_MIN_UM = 2.0
COIL_S_MIN_UM = 2.1
COIL_GRID_UM = 0.01
INDUCTOR2_TURNS_MIN = 1
INDUCTOR3_TURNS_MIN = 2

# layout grid of the other PCells, which round every length to it
LAYOUT_GRID_UM = 0.005

# resistors
RPPD_W_MIN_UM = 0.5
RPPD_L_MIN_UM = 0.5
RHIGH_W_MIN_UM = 0.5
RHIGH_L_MIN_UM = 0.96

# capacitors, cap_cmim
CMIM_SIDE_MIN_UM = 1.14
CMIM_PF_PER_UM2 = 1.5e-3
CMIM_MAX_PF = 8.0
DECOUPLING_COUNT_MIN = 1

# rounding as in the kit PCells
_KIT_EPSILON = 0.001

# The coil PCells draw IND, and LBE when etched, as one octagon 30 um wider than the
# winding on every side. Their own GridFix works on the 5 nm layout grid.
IND_MARGIN_UM = 30.0

# kit rules on the IND and LBE octagons: GFil.i on the no-fill layers that follow IND, and the
# LBE area as LBE.b2 and LBE.b1 are worded
NOFILL_WIDTH_MAX_UM = 400.0
LBE_AREA_MIN_UM2 = 30000.0
LBE_AREA_MAX_UM2 = 250000.0
_PCELL_GRID_UM = 0.005

# Bounds are compared with this much slack so that a value typed at the bound
# is not refused over float noise (0.9 / 6 and the like).
_SLACK = 1e-9


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    w_um: float
    l_um: float
    ng: int


# A coil's target values are what the study benches simulate until the spiral model gives
# them from the geometry; the netlist and the layout read only the geometry and etched.
# etched is keyword-only so that the tapped coil's target_k keeps its place.
@dataclass(frozen=True)
class Coil:
    w_um: float
    s_um: float
    d_um: float
    turns: int
    target_nh: float
    target_q: float
    etched: bool = field(default=False, kw_only=True)


@dataclass(frozen=True)
class TappedCoil(Coil):
    target_k: float


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Mim:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Bias:
    rs_l_um: float


@dataclass(frozen=True)
class MimBank:
    w_um: float
    l_um: float
    count: int


@dataclass(frozen=True)
class Sizing:
    arrangement: str
    m1: Mos
    m2: Mos
    l34: TappedCoil
    l12: TappedCoil
    ll: Coil
    rf: Resistor
    rb: Resistor
    cb: Mim
    cf: Mim
    cout: Mim
    cbyp: Mim
    cdec: MimBank
    rdec: Resistor
    bias: Bias
    lpad: Coil | None = None
    cpad: Mim | None = None
    ctap: Mim | None = None
    cdrain: Mim | None = None
    lm: Coil | None = None


# parts that only some arrangements have, and parts the sizing may leave out
_ARRANGEMENT_TABLES = {"lpad", "cpad"}
_OPTIONAL_TABLES = {"ctap", "cdrain", "lm"}

COIL_CELLS = {"l34": "inductor3", "l12": "inductor3", "ll": "inductor2", "lpad": "inductor2", "lm": "inductor2"}
_COIL_TURNS_MIN = {"inductor2": INDUCTOR2_TURNS_MIN, "inductor3": INDUCTOR3_TURNS_MIN}


# This is inductor_minD from the kit's ihp/utility_functions.py, GridFix included
# (a floor on the 5 nm layout grid with a small nudge, not a rounding). Keep its arithmetic
# as it is: the PCell silently enlarges a smaller d to this value, and the layout would then
# no longer match the netlist.
def pcell_min_d_um(w_um, s_um, turns):
    """Least inner diameter that the PCell draws as given, on its 5 nm grid."""
    sqrt2 = math.sqrt(2)
    fix = _pcell_fix

    if turns == 1:
        return fix((s_um + w_um + w_um) * (1 + sqrt2) / 2 + COIL_GRID_UM * 2) * 2
    if turns == 2:
        return fix((fix(w_um / sqrt2 + s_um / 2) + fix(s_um * 0.4143) + 0.02 + w_um) * 2 * (1 + sqrt2) + 0.01)
    if turns > 2:
        return fix(((fix(w_um / sqrt2 + s_um / 2) + fix(s_um * 0.4143)) * 2 + 2 * s_um + 4 * w_um) * (1 + sqrt2))
    return 0.0


def coil_min_d_um(w_um, s_um, turns):
    """Least inner diameter a sizing can give: the PCell's minimum, up to the 0.01 um coil grid."""
    least = pcell_min_d_um(w_um, s_um, turns)
    return round(math.ceil(least / COIL_GRID_UM - _KIT_EPSILON) * COIL_GRID_UM, 4)


def _pcell_fix(value):
    return math.floor(value / _PCELL_GRID_UM + _KIT_EPSILON) * _PCELL_GRID_UM


# The PCell's own arithmetic (genLayout in ihp/inductors_code.py): w and d are halved,
# snapped and doubled, and every turn adds 2 (s + w + 0.01) to the diameter. A d under
# the kit minimum, which the PCell would enlarge, is taken as given.
def ind_width_um(w_um, s_um, d_um, turns):
    """Flat-to-flat width of a coil's IND octagon, which LBE repeats when etched."""
    w = _pcell_fix(w_um / 2) * 2
    s = _pcell_fix(s_um)
    d = _pcell_fix(d_um / 2) * 2
    for _ in range(turns):
        d = d + 2 * (s + w + COIL_GRID_UM)
    return d - 2 * s + 2 * IND_MARGIN_UM


def coil_max_d_um(w_um, s_um, turns):
    """Greatest inner diameter on the 0.01 um coil grid whose IND octagon meets GFil.i."""
    d = ind_width_um(w_um, s_um, 0.0, turns)
    d = math.floor((NOFILL_WIDTH_MAX_UM - d) / COIL_GRID_UM + _KIT_EPSILON) * COIL_GRID_UM
    while d > 0 and ind_width_um(w_um, s_um, d, turns) > NOFILL_WIDTH_MAX_UM + _SLACK:
        d -= COIL_GRID_UM
    return round(d, 4)


def lbe_area_um2(w_um, s_um, d_um, turns):
    """Area of a coil's IND octagon, and so of its LBE when etched."""
    width = ind_width_um(w_um, s_um, d_um, turns)
    flat = _pcell_fix(width / (2 * (1 + math.sqrt(2)))) * 2
    corner = (width - flat) / 2
    return width * width - 2 * corner * corner


def load(path):
    source = str(path)

    def fail(message):
        return SizingError(f"{source}: {message}")

    try:
        raw = Path(path).read_bytes()
    except FileNotFoundError:
        raise fail("no such file") from None
    except OSError as error:
        raise fail(f"cannot read the file ({error.strerror or error})") from None

    try:
        document = tomllib.loads(raw.decode("utf-8"))
    except UnicodeDecodeError:
        raise fail("not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise fail(f"not valid TOML ({error})") from None

    return from_document(document, source)


def from_document(document, source):
    """A checked Sizing from the tables of a sizing file, already parsed."""

    def fail(message):
        return SizingError(f"{source}: {message}")

    sizing = _read_sizing(document, fail)
    _check_bounds(sizing, fail)
    return sizing


# reading and typing
def _read_sizing(document, fail):
    parts = [part for part in fields(Sizing) if part.name != "arrangement"]
    known = {part.name for part in parts} | {"arrangement"}
    for name, value in document.items():
        if name not in known:
            if isinstance(value, dict):
                raise fail(f"unknown table [{name}]")
            raise fail(f"unknown key {name}")

    if "arrangement" not in document:
        raise fail("arrangement is missing")
    arrangement = document["arrangement"]
    if arrangement not in ARRANGEMENTS:
        named = ", ".join(f'"{name}"' for name in ARRANGEMENTS)
        raise fail(f"arrangement = {_show(arrangement)} is not one of {named}")
    wanted = set(ARRANGEMENT_PARTS[arrangement])

    tables = {"arrangement": arrangement}
    for part in parts:
        name = part.name
        if name in _ARRANGEMENT_TABLES and name not in wanted:
            if name in document:
                raise fail(f"table [{name}] is not part of the {arrangement}")
            continue
        if name not in document:
            if name in _OPTIONAL_TABLES:
                continue
            raise fail(f"table [{name}] is missing")
        table = document[name]
        if not isinstance(table, dict):
            raise fail(f"{name} is not a table")
        kind = part.type if part.default is MISSING else _OPTIONAL_KINDS[name]
        if name in ("m1", "m2"):
            table = _single_device(name, table, fail)
        tables[name] = _read_table(name, table, kind, fail)
    return Sizing(**tables)


_OPTIONAL_KINDS = {"lpad": Coil, "cpad": Mim, "ctap": Mim, "cdrain": Mim, "lm": Coil}


# Both attempts before the third drew M1 as three instances, which is a device of 18 fingers
# with a third of the kit's fixed gate resistance. A count of one is the only one read.
def _single_device(name, table, fail):
    if "count" not in table:
        return table
    count = table["count"]
    if isinstance(count, bool) or count != 1:
        raise fail(f"{name}.count = {_show(count)}; {name} is one device of {MOS_FINGERS} gate fingers, "
                   f"so give its whole width in {name}.w_um and no count")
    return {key: value for key, value in table.items() if key != "count"}


def _read_table(name, table, kind, fail):
    entries = fields(kind)
    known = {entry.name for entry in entries}
    for key in table:
        if key not in known:
            raise fail(f"unknown key {name}.{key}")

    values = {}
    for entry in entries:
        dotted = f"{name}.{entry.name}"
        if entry.name not in table:
            if entry.default is not MISSING:
                continue
            raise fail(f"{dotted} is missing")
        value = table[entry.name]
        if entry.type is bool:
            values[entry.name] = _read_flag(dotted, value, fail)
        else:
            values[entry.name] = _read_value(dotted, value, entry.type is int, fail)
    return kind(**values)


def _read_flag(dotted, value, fail):
    if not isinstance(value, bool):
        raise fail(f"{dotted} = {_show(value)} is not true or false")
    return value


def _read_value(dotted, value, whole, fail):
    wanted = "an integer" if whole else "a number"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise fail(f"{dotted} = {_show(value)} is not {wanted}")
    if whole and not isinstance(value, int):
        raise fail(f"{dotted} = {_show(value)} is not {wanted}")

    if not whole:
        try:
            value = float(value)
        except OverflowError:
            raise fail(f"{dotted} = {value} is not finite") from None
        if not math.isfinite(value):
            raise fail(f"{dotted} = {value} is not finite")
    if value <= 0:
        raise fail(f"{dotted} = {value} is not positive")
    return value


def _show(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return repr(value)


# kit and block limits
def _check_bounds(sizing, fail):
    if sizing.m2.w_um < CASCODE_W_MIN_UM - _SLACK:
        raise fail(f"m2.w_um = {sizing.m2.w_um} is under {CASCODE_W_MIN_UM:g} um")
    for name in ("m1", "m2"):
        _check_mos(name, getattr(sizing, name), fail)

    for name, cell in COIL_CELLS.items():
        coil = getattr(sizing, name)
        if coil is not None:
            _check_coil(name, cell, coil, fail)

    _check_resistor("rf", "rppd", sizing.rf, RPPD_W_MIN_UM, RPPD_L_MIN_UM, fail)
    _check_resistor("rb", "rhigh", sizing.rb, RHIGH_W_MIN_UM, RHIGH_L_MIN_UM, fail)
    _check_resistor("rdec", "rppd", sizing.rdec, RPPD_W_MIN_UM, RPPD_L_MIN_UM, fail)
    _on_grid("bias.rs_l_um", sizing.bias.rs_l_um, LAYOUT_GRID_UM, fail)
    _at_least("bias.rs_l_um", sizing.bias.rs_l_um, RPPD_L_MIN_UM, "rppd Lmin", fail)

    for name in ("cb", "cf", "cout", "cbyp", "cdec", "cpad", "ctap", "cdrain"):
        mim = getattr(sizing, name)
        if mim is not None:
            _check_mim(name, mim, fail)
    if sizing.cdec.count < DECOUPLING_COUNT_MIN:
        raise fail(f"cdec.count = {sizing.cdec.count} is under {DECOUPLING_COUNT_MIN}")


def _at_least(name, value, bound, what, fail):
    if value < bound - _SLACK:
        raise fail(f"{name} = {value} is under {bound:g} um ({what})")


def _off_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) > 1e-6


def _on_grid(name, value, grid, fail):
    if _off_grid(value, grid):
        raise fail(f"{name} = {value} is off the {grid:g} um grid")


def _check_mos(name, mos, fail):
    if mos.ng != MOS_FINGERS:
        raise fail(f"{name}.ng = {mos.ng}; the block is laid out with {MOS_FINGERS} gate fingers")
    _at_least(f"{name}.l_um", mos.l_um, MOS_L_MIN_UM, "sg13_lv_nmos Lmin", fail)
    _on_grid(f"{name}.l_um", mos.l_um, LAYOUT_GRID_UM, fail)

    finger = mos.w_um / mos.ng
    if finger < MOS_FINGER_W_MIN_UM - _SLACK:
        raise fail(
            f"{name}.w_um = {mos.w_um} gives {finger:.4g} um per finger, "
            f"under {MOS_FINGER_W_MIN_UM:g} um (sg13_lv_nmos Wmin)"
        )

    # The PCell rounds the finger width to the grid, which would part layout and netlist.
    if _off_grid(finger, LAYOUT_GRID_UM):
        raise fail(
            f"{name}.w_um = {mos.w_um} gives {finger:.6g} um per finger, "
            f"off the {LAYOUT_GRID_UM:g} um grid"
        )


def _check_coil(name, cell, coil, fail):
    for key in ("w_um", "s_um", "d_um"):
        _on_grid(f"{name}.{key}", getattr(coil, key), COIL_GRID_UM, fail)

    # a centre-tapped coil's halves can couple no more than fully
    coupling = getattr(coil, "target_k", None)
    if coupling is not None and coupling >= 1:
        raise fail(f"{name}.target_k = {coupling} is not under 1")

    _at_least(f"{name}.w_um", coil.w_um, COIL_W_MIN_UM, f"{cell} Wmin", fail)
    _at_least(f"{name}.s_um", coil.s_um, COIL_S_MIN_UM, f"{cell} Smin", fail)

    turns_min = _COIL_TURNS_MIN[cell]
    if coil.turns < turns_min:
        raise fail(f"{name}.turns = {coil.turns} is under {turns_min} ({cell})")

    # The kit's inductor3 PCell draws an odd turn count with TopMetal2 width and space
    # errors, and its LVS then reads the coil with no spacing.
    if cell == "inductor3" and coil.turns % 2:
        raise fail(f"{name}.turns = {coil.turns} is odd; {cell} is drawn clean only with even turns")

    d_min = coil_min_d_um(coil.w_um, coil.s_um, coil.turns)
    if coil.d_um < d_min - _SLACK:
        raise fail(
            f"{name}.d_um = {coil.d_um} is under {d_min:.2f} um, the {cell} minimum "
            f"for w {coil.w_um:g}, s {coil.s_um:g} and {coil.turns} turns"
        )

    # The PCell's no-fill octagon is the IND outline, so GFil.i bounds every coil.
    width = ind_width_um(coil.w_um, coil.s_um, coil.d_um, coil.turns)
    if width > NOFILL_WIDTH_MAX_UM + _SLACK:
        raise fail(f"{name} draws an IND octagon {width:.2f} um wide, over {NOFILL_WIDTH_MAX_UM:g} um (GFil.i)")
    if coil.etched:
        area = lbe_area_um2(coil.w_um, coil.s_um, coil.d_um, coil.turns)
        if area < LBE_AREA_MIN_UM2:
            raise fail(f"{name}.etched: its LBE octagon holds {area:.0f} um2, under {LBE_AREA_MIN_UM2:g} um2 (LBE.b2)")
        if area > LBE_AREA_MAX_UM2:
            raise fail(f"{name}.etched: its LBE octagon holds {area:.0f} um2, over {LBE_AREA_MAX_UM2:g} um2 (LBE.b1)")


def _check_resistor(name, cell, resistor, w_min, l_min, fail):
    _on_grid(f"{name}.w_um", resistor.w_um, LAYOUT_GRID_UM, fail)
    _on_grid(f"{name}.l_um", resistor.l_um, LAYOUT_GRID_UM, fail)
    _at_least(f"{name}.w_um", resistor.w_um, w_min, f"{cell} Wmin", fail)
    _at_least(f"{name}.l_um", resistor.l_um, l_min, f"{cell} Lmin", fail)


def _check_mim(name, mim, fail):
    _on_grid(f"{name}.w_um", mim.w_um, LAYOUT_GRID_UM, fail)
    _on_grid(f"{name}.l_um", mim.l_um, LAYOUT_GRID_UM, fail)
    _at_least(f"{name}.w_um", mim.w_um, CMIM_SIDE_MIN_UM, "cap_cmim Wmin", fail)
    _at_least(f"{name}.l_um", mim.l_um, CMIM_SIDE_MIN_UM, "cap_cmim Lmin", fail)

    capacitance = mim.w_um * mim.l_um * CMIM_PF_PER_UM2
    if capacitance > CMIM_MAX_PF + _SLACK:
        raise fail(
            f"{name}.w_um x {name}.l_um = {mim.w_um:g} x {mim.l_um:g} um gives "
            f"{capacitance:.4g} pF, over {CMIM_MAX_PF:g} pF (cap_cmim Cmax)"
        )
