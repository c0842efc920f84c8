"""Lumped model of the kit's inductor2 and inductor3, computed from their PCell geometry.

The equations, their sources and what they leave out are in doc/spiral_model.md. Lengths are in
metres throughout, as the kit's LVS and KLayout-PEX write them.
"""

import math
import sys
from dataclasses import dataclass

import numpy as np

from .sizing import COIL_GRID_UM, COIL_S_MIN_UM, COIL_W_MIN_UM, coil_min_d_um, pcell_min_d_um

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
OCTAGON = 8 * math.tan(math.pi / 8)

# layer stack of the kit's typical interconnect technology file and KLayout-PEX's nominal stack
TM2_SHEET = 0.011
TM2_THICK = 3.0e-6
TM2_HEIGHT = 11.23e-6
TM1_SHEET = 0.018
TM1_THICK = 2.0e-6
TM1_HEIGHT = 6.43e-6
TOPVIA2_OHM = 1.1
EPS_OXIDE = 4.1

# substrate of the kit's openEMS stack, grounded at the back
EPS_SILICON = 11.9
EPI_THICK = 3.75e-6
EPI_SIEMENS_PER_M = 5.0
BULK_THICK = 280e-6
BULK_SIEMENS_PER_M = 2.0

# aluminium, per kelvin, on the whole series resistance
TC_METAL = 3.9e-3
TNOM = 27.0

# the skin-effect ladder matches the strip formula at these two frequencies
LADDER_F1 = 5e9
LADDER_F2 = 20e9

# the PCell draws leads from its pins 30 um below the outer turn
LEAD_BASE = 30e-6

CELLS = ("inductor2", "inductor3")

# Coupling of inductor3's halves: a least-squares fit of fit_coupling() over its grid, in
# 1, 1/n, fill, fill/n, ln fill and ln(fill)/n. Rerun python -m hespeak.spiral fit after a change
# to the filament sum; tests/test_spiral.py refits and compares.
COUPLING_FIT = (0.901591, -0.794849, 0.107617, -1.152222, -0.044023, -0.026415)
COUPLING_FIT_TURNS = (2, 4, 6, 8)
COUPLING_FIT_WIDTHS_UM = (2, 3, 5, 8, 12)
COUPLING_FIT_DIAMETERS_UM = (40, 80, 150, 300)
COUPLING_FIT_SPACES_UM = (2.1, 4.0)

# Pin-to-pin inductance: a least-squares fit of filament_inductance() over its grid, as a factor on
# Wheeler and the lead pair. Rerun python -m hespeak.spiral fit after a change to the drawn path.
INDUCTANCE_FIT_ONE = (0.715795, -0.12588, -0.095729, -0.379192, 2.654111)
INDUCTANCE_FIT = (0.711166, -0.536224, 0.512174, 1.303817, -0.097599, -0.12478, -0.193221, 0.136324)
INDUCTANCE_FIT_TURNS_2 = (1, 2, 3, 4, 5, 6, 8)
INDUCTANCE_FIT_TURNS_3 = (2, 4, 6, 8)
INDUCTANCE_FIT_WIDTHS_UM = (2, 3, 5, 8, 12)
INDUCTANCE_FIT_SPACES_UM = (2.1, 3.3, 4.0)
INDUCTANCE_FIT_DIAMETERS_UM = (40, 80, 150, 300)

SRF_SEARCH_MAX = 1e12

# The SPICE form writes the lead-pass sum term by term, so it stops at this many turns.
TURNS_MAX = 10

# Substrate under the coil: the silicon, or LBE's cavity at either end of the bracket in
# doc/spiral_model.md. The SPICE subcircuits take the same numbers as etched=.
SILICON = 0
ETCHED_OXIDE_KEPT = 1
ETCHED_OXIDE_REMOVED = 2
ETCH_CHOICES = (SILICON, ETCHED_OXIDE_KEPT, ETCHED_OXIDE_REMOVED)


class SpiralError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    """One kit coil: w, s and d (the inner diameter) in metres, turns as nr_r, and what lies under it."""

    cell: str
    w: float
    s: float
    d: float
    turns: int
    etched: int = SILICON

    def __post_init__(self):
        if self.cell not in CELLS:
            raise SpiralError(f"{self.cell!r} is not a kit coil; expected one of {', '.join(CELLS)}")
        for name in ("w", "s", "d"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiralError(f"{self.cell} {name} = {value!r} is not a length in metres")
            if value <= 0 or value > 1e-3:
                raise SpiralError(f"{self.cell} {name} = {value!r} m is not a coil length (give metres)")
        if isinstance(self.turns, bool) or not isinstance(self.turns, int):
            raise SpiralError(f"{self.cell} nr_r = {self.turns!r} is not a whole number of turns")
        if self.etched not in ETCH_CHOICES or isinstance(self.etched, bool):
            raise SpiralError(f"{self.cell} etched = {self.etched!r} is not one of {ETCH_CHOICES}")
        least = 1 if self.cell == "inductor2" else 2
        if self.turns > TURNS_MAX:
            raise SpiralError(f"{self.cell} nr_r = {self.turns} is over the model's {TURNS_MAX} turns")
        if self.turns < least:
            raise SpiralError(f"{self.cell} nr_r = {self.turns} is under the PCell's minimum of {least}")
        if self.cell == "inductor3" and self.turns % 2:
            raise SpiralError(f"inductor3 nr_r = {self.turns}: the model splits the winding at its "
                              "centre tap and takes even turns only")
        w_um, s_um, d_um = self.w * 1e6, self.s * 1e6, self.d * 1e6
        slack = 1e-6
        if w_um < COIL_W_MIN_UM - slack:
            raise SpiralError(f"{self.cell} w = {w_um:.4g} um is under the PCell's minimum of {COIL_W_MIN_UM} um")
        if s_um < COIL_S_MIN_UM - slack:
            raise SpiralError(f"{self.cell} s = {s_um:.4g} um is under the PCell's minimum of {COIL_S_MIN_UM} um")
        d_min = pcell_min_d_um(w_um, s_um, self.turns)
        if d_um < d_min - slack:
            raise SpiralError(f"{self.cell} d = {d_um:.4g} um is under the PCell's minimum of {d_min:.2f} um "
                              f"for w = {w_um:g} um, s = {s_um:g} um and {self.turns} turns")

    @classmethod
    def from_um(cls, cell, w_um, s_um, d_um, turns, etched=SILICON):
        values = {"w": w_um, "s": s_um, "d": d_um}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpiralError(f"{cell} {name} = {value!r} is not a length in um")
        return cls(cell, w_um * 1e-6, s_um * 1e-6, d_um * 1e-6, turns, etched)

    @property
    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def average(self):
        return (self.outer + self.d) / 2

    @property
    def fill(self):
        return (self.outer - self.d) / (self.outer + self.d)

    @property
    def band(self):
        """Width of the winding from the inner to the outer edge."""
        return self.turns * self.w + (self.turns - 1) * self.s

    def centre_diameter(self, turn):
        return self.d + self.w + 2 * turn * (self.w + self.s)

    @property
    def leads_on_tm1(self):
        return not (self.cell == "inductor2" and self.turns == 1)


# inductance

def wheeler(geometry):
    """Modified Wheeler formula with the octagonal coefficients."""
    n = geometry.turns
    return 2.25 * MU0 * n * n * geometry.average / (1 + 3.55 * geometry.fill)


def current_sheet(geometry):
    """Current-sheet formula with the octagonal coefficients, as a cross-check of wheeler()."""
    n, fill = geometry.turns, geometry.fill
    return MU0 * n * n * geometry.average * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill * fill)


def bar_self(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar."""
    return MU0 * length / (2 * math.pi) * (
        math.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))


def filament_mutual(length, distance):
    """Mutual inductance of two parallel filaments of equal length, side by side."""
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (
        math.log(ratio + math.sqrt(1 + ratio * ratio)) - math.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)


def lead_length(geometry):
    return LEAD_BASE + (geometry.turns - 1) * (geometry.w + geometry.s) + geometry.w / 2


def lead_pitch(geometry):
    """Distance between the two leads' centre lines."""
    w, s, n = geometry.w, geometry.s, geometry.turns
    if n > 2:
        return 2 * (w / math.sqrt(2) + s / 2 + 0.4143 * s + 1.5 * w + s)
    if geometry.cell == "inductor3":
        return 2 * (w + s)
    return w + s


def lead_inductance(geometry):
    """Both leads together; their currents run in opposite directions."""
    length = lead_length(geometry)
    thickness = TM1_THICK if geometry.leads_on_tm1 else TM2_THICK
    return 2 * (bar_self(length, geometry.w, thickness) - filament_mutual(length, lead_pitch(geometry)))


def coupling(geometry):
    """k of inductor3's two halves, from the fit of the filament sum."""
    n, fill = geometry.turns, geometry.fill
    c = COUPLING_FIT
    return c[0] + c[1] / n + c[2] * fill + c[3] * fill / n + c[4] * math.log(fill) + c[5] * math.log(fill) / n


def _octagon_halves(diameter):
    half, side = diameter / 2, diameter * math.tan(math.pi / 8)
    points = [(0, -half), (side / 2, -half), (half, -side / 2), (half, side / 2), (side / 2, half), (0, half),
              (-side / 2, half), (-half, side / 2), (-half, -side / 2), (-side / 2, -half), (0, -half)]
    pieces = [(np.array(points[i]), np.array(points[i + 1])) for i in range(10)]
    return pieces[:5], pieces[5:]


def winding_halves(geometry):
    """Centre-line pieces of the two halves, LA to LC and LC to LB, in one sense of rotation.

    The PCell crosses each turn over to the next on the other side, so the first half holds the
    left side of the even turns and the right side of the odd ones.
    """
    first, second = [], []
    for turn in range(geometry.turns):
        right, left = _octagon_halves(geometry.centre_diameter(turn))
        if turn % 2 == 0:
            first += left
            second += right
        else:
            first += right
            second += left
    return first, second


_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(16)
_GAUSS_X = (_GAUSS_X + 1) / 2
_GAUSS_W = _GAUSS_W / 2


def _piece_mutual(one, other, gmd):
    start, end = one
    other_start, other_end = other
    p = start + np.outer(_GAUSS_X, end - start)
    q = other_start + np.outer(_GAUSS_X, other_end - other_start)
    distance = np.sqrt(((p[:, None, :] - q[None, :, :]) ** 2).sum(-1) + gmd * gmd)
    weights = _GAUSS_W[:, None] * _GAUSS_W[None, :]
    return MU0 / (4 * math.pi) * float(np.dot(end - start, other_end - other_start)) * float((weights / distance).sum())


def _partial_sum(pieces, others, width, same):
    gmd = 0.2235 * (width + TM2_THICK)
    total = 0.0
    for i, piece in enumerate(pieces):
        for j, other in enumerate(others):
            if same and i == j:
                total += bar_self(float(np.linalg.norm(piece[1] - piece[0])), width, TM2_THICK)
            else:
                total += _piece_mutual(piece, other, gmd)
    return total


def filament_sum(geometry):
    """Self inductance of each half, their mutual inductance and k, by summing partial inductances."""
    first, second = winding_halves(geometry)
    own = _partial_sum(first, first, geometry.w, True)
    mutual = _partial_sum(first, second, geometry.w, False)
    return own, mutual, mutual / own


def fit_coupling():
    """Least-squares coefficients of coupling() over the fit grid, with the largest error."""
    rows, targets = [], []
    for turns in COUPLING_FIT_TURNS:
        for w_um in COUPLING_FIT_WIDTHS_UM:
            for s_um in COUPLING_FIT_SPACES_UM:
                least = coil_min_d_um(w_um, s_um, turns)
                for d_um in sorted({max(least, d) for d in COUPLING_FIT_DIAMETERS_UM} | {least}):
                    geometry = Geometry.from_um("inductor3", w_um, s_um, d_um, turns)
                    fill = geometry.fill
                    rows.append([1, 1 / turns, fill, fill / turns, math.log(fill), math.log(fill) / turns])
                    targets.append(filament_sum(geometry)[2])
    matrix, targets = np.array(rows), np.array(targets)
    coefficients, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    worst = float(np.abs(matrix @ coefficients - targets).max())
    return tuple(float(c) for c in coefficients), worst, len(targets)


def _octagon_pieces(diameter, gap=0.0):
    """Centre line of one turn in the rotation of winding_halves(), open at the bottom by +-gap."""
    half, side = diameter / 2, diameter * math.tan(math.pi / 8)
    points = [(gap, -half), (side / 2, -half), (half, -side / 2), (half, side / 2), (side / 2, half),
              (-side / 2, half), (-half, side / 2), (-half, -side / 2), (-side / 2, -half), (-gap, -half)]
    points = [np.array(point, dtype=float) for point in points]
    return [(points[i], points[i + 1]) for i in range(len(points) - 1)]


def drawn_path(geometry):
    """Centre-line pieces from pin to pin and the thickness of each.

    The outer turns are closed octagons. The inner turn is open between the two leads, which
    run from the pins 30 um below the outer turn straight up to it.
    """
    pitch = lead_pitch(geometry) / 2
    pieces = []
    for turn in range(1, geometry.turns):
        pieces += _octagon_pieces(geometry.centre_diameter(turn))
    inner = geometry.centre_diameter(0) / 2
    pieces += _octagon_pieces(2 * inner, pitch)
    thickness = [TM2_THICK] * len(pieces)
    pin = -geometry.outer / 2 - LEAD_BASE
    pieces.append((np.array((pitch, pin)), np.array((pitch, -inner))))
    pieces.append((np.array((-pitch, -inner)), np.array((-pitch, pin))))
    thickness += [TM1_THICK if geometry.leads_on_tm1 else TM2_THICK] * 2
    return pieces, thickness


def filament_inductance(geometry):
    """Inductance from pin to pin, summing the partial inductances of the drawn path."""
    pieces, thickness = drawn_path(geometry)
    starts = np.array([piece[0] for piece in pieces])
    vectors = np.array([piece[1] - piece[0] for piece in pieces])
    points = (starts[:, None, :] + _GAUSS_X[None, :, None] * vectors[:, None, :]).reshape(-1, 2)
    gmd = 0.2235 * (geometry.w + TM2_THICK)
    distance = np.sqrt(((points[:, None, :] - points[None, :, :]) ** 2).sum(-1) + gmd * gmd)
    count = len(pieces)
    weights = np.outer(np.tile(_GAUSS_W, count), np.tile(_GAUSS_W, count))
    inverse = (weights / distance).reshape(count, len(_GAUSS_X), count, len(_GAUSS_X)).sum(axis=(1, 3))
    mutual = MU0 / (4 * math.pi) * (vectors @ vectors.T) * inverse
    lengths = np.linalg.norm(vectors, axis=1)
    np.fill_diagonal(mutual, [bar_self(length, geometry.w, t) for length, t in zip(lengths, thickness)])
    return float(mutual.sum())


def _inductance_basis(geometry):
    n, fill, lead = geometry.turns, geometry.fill, LEAD_BASE / geometry.average
    if n == 1:
        return [1, fill, math.log(fill), lead, lead * fill]
    return [1, 1 / n, fill, fill / n, math.log(fill), math.log(fill) / n, lead, lead / n]


def inductance(geometry):
    """Pin-to-pin inductance at DC: Wheeler and the lead pair, scaled by the fit of the filament sum."""
    fit = INDUCTANCE_FIT_ONE if geometry.turns == 1 else INDUCTANCE_FIT
    ratio = sum(c * x for c, x in zip(fit, _inductance_basis(geometry)))
    return (wheeler(geometry) + lead_inductance(geometry)) * ratio


def inductance_fit_grid():
    """Geometries of the inductance fit, both cells, with the one-turn coils apart."""
    for cell, turns_list in (("inductor2", INDUCTANCE_FIT_TURNS_2), ("inductor3", INDUCTANCE_FIT_TURNS_3)):
        for turns in turns_list:
            for w_um in INDUCTANCE_FIT_WIDTHS_UM:
                for s_um in INDUCTANCE_FIT_SPACES_UM:
                    least = coil_min_d_um(w_um, s_um, turns)
                    for d_um in sorted({max(least, d) for d in INDUCTANCE_FIT_DIAMETERS_UM} | {least}):
                        yield Geometry.from_um(cell, w_um, s_um, d_um, turns)


def fit_inductance():
    """Least-squares coefficients of inductance() for one turn and for more, with the largest
    relative error of each and the number of geometries."""
    groups = {True: ([], []), False: ([], [])}
    for geometry in inductance_fit_grid():
        rows, targets = groups[geometry.turns == 1]
        rows.append(_inductance_basis(geometry))
        targets.append(filament_inductance(geometry) / (wheeler(geometry) + lead_inductance(geometry)))
    results = []
    for one in (True, False):
        matrix, targets = np.array(groups[one][0]), np.array(groups[one][1])
        coefficients, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
        worst = float(np.abs(matrix @ coefficients / targets - 1).max())
        results.append((tuple(float(c) for c in coefficients), worst, len(targets)))
    return results


# resistance

def via_count(geometry):
    """TopVia2 cuts in one of the PCell's via arrays."""
    across = round((geometry.w * 1e6 + 0.06) / 1.96 - 0.5)
    return max(1, across) ** 2


def via_arrays(geometry):
    """Via arrays in the path from LA to LB: two per crossing, one per lead on TopMetal1."""
    return 2 * (geometry.turns - 1) + (2 if geometry.leads_on_tm1 else 0)


def crossing_length(geometry):
    w, s = geometry.w, geometry.s
    return 2 * (w / math.sqrt(2) + (0.5 + 0.4143) * s + w)


def winding_length(geometry):
    """Turns on TopMetal2; each crossing's underpass takes the place of a piece of turn."""
    crossings = (geometry.turns - 1) * crossing_length(geometry)
    return sum(OCTAGON * geometry.centre_diameter(turn) for turn in range(geometry.turns)) - crossings


def metal_lengths(geometry):
    """Conductor length on TopMetal2 and on TopMetal1 between the pins."""
    crossings = (geometry.turns - 1) * crossing_length(geometry)
    turns = winding_length(geometry)
    leads = 2 * lead_length(geometry)
    if geometry.leads_on_tm1:
        return turns, crossings + leads
    return turns + leads, crossings


def resistance_parts(geometry):
    """DC resistance of the turns, the underpasses and leads on TopMetal1, and the vias."""
    on_tm2, on_tm1 = metal_lengths(geometry)
    return {
        "tm2": TM2_SHEET * on_tm2 / geometry.w,
        "tm1": TM1_SHEET * on_tm1 / geometry.w,
        "vias": via_arrays(geometry) * TOPVIA2_OHM / via_count(geometry),
    }


def winding_resistance(geometry):
    """DC resistance of the turns and their underpasses alone, without leads and vias."""
    crossings = (geometry.turns - 1) * crossing_length(geometry)
    return (TM2_SHEET * winding_length(geometry) + TM1_SHEET * crossings) / geometry.w


def skin_factor(sheet, thickness, frequency):
    """R(f)/R(0) of a strip carrying its current on both faces, each a skin depth deep."""
    if frequency <= 0:
        return 1.0
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    half = thickness / (2 * depth)
    return half / (1 - math.exp(-half))


def series_resistance(geometry, frequency):
    """Series resistance by the strip formula, before the ladder that SPICE uses."""
    parts = resistance_parts(geometry)
    return (parts["tm2"] * skin_factor(TM2_SHEET, TM2_THICK, frequency)
            + parts["tm1"] * skin_factor(TM1_SHEET, TM1_THICK, frequency) + parts["vias"])


def ladder(geometry):
    """R_a, R_b and L_b of R_a + (R_b parallel L_b), equal to series_resistance() at F1 and F2."""
    dc = series_resistance(geometry, 0.0)
    rise_1 = series_resistance(geometry, LADDER_F1) - dc
    rise_2 = series_resistance(geometry, LADDER_F2) - dc
    ratio = LADDER_F2 / LADDER_F1
    growth = rise_2 / rise_1
    if not 1 < growth < ratio * ratio:
        raise SpiralError(f"{geometry}: skin-effect rise {growth:.3f} cannot be matched by one ladder section")
    x_squared = (ratio * ratio - growth) / (ratio * ratio * (growth - 1))
    r_b = rise_1 * (1 + x_squared) / x_squared
    l_b = math.sqrt(x_squared) * r_b / (2 * math.pi * LADDER_F1)
    return dc, r_b, l_b


def _ladder_impedance(r_a, r_b, l_b, omega):
    return r_a + r_b * 1j * omega * l_b / (r_b + 1j * omega * l_b)


# capacitance

def line_over_plane(width, thickness, height):
    """Capacitance per length of a line over a plane with its fringe (Sakurai and Tamaru)."""
    return EPS0 * EPS_OXIDE * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


def lead_oxide_capacitance(geometry):
    """Both leads from the pins to the outer turn, on TopMetal1 or, for one turn, TopMetal2."""
    if geometry.leads_on_tm1:
        per_length = line_over_plane(geometry.w, TM1_THICK, TM1_HEIGHT)
    else:
        per_length = line_over_plane(geometry.w, TM2_THICK, TM2_HEIGHT)
    return 2 * LEAD_BASE * per_length


def oxide_capacitance(geometry):
    """Winding band as one line over the silicon surface, and the leads outside it."""
    band = line_over_plane(geometry.band, TM2_THICK, TM2_HEIGHT) * OCTAGON * (geometry.d + geometry.band)
    return band + lead_oxide_capacitance(geometry)


def neighbour_capacitance_per_length(geometry):
    """Side-by-side turns on TopMetal2, two lines over a plane (Chern et al.)."""
    w, s, t, h = geometry.w, geometry.s, TM2_THICK, TM2_HEIGHT
    return EPS0 * EPS_OXIDE * (
        1.144 * (t / s) * (h / (h + 2.059 * s)) ** 0.0944
        + 0.7428 * (w / (w + 1.592 * s)) ** 1.144
        + 1.158 * (w / (w + 1.874 * s)) ** 0.1612 * (h / (h + 0.9801 * s)) ** 1.179)


def lead_pass_weights(geometry):
    """Squared voltage between a lead and each turn it passes under, as fractions of the coil's.

    A lead runs from the inner turn out under every other turn on its own side. Turn j from the
    inside lies j + 1/2 half turns down the path on that side when j is even, and j + 1/2 half
    turns from the far end when j is odd.
    """
    n = geometry.turns
    weights = []
    for turn in range(1, n):
        position = (turn + 0.5) / (2 * n) if turn % 2 == 0 else 1 - (turn + 0.5) / (2 * n)
        weights.append(position ** 2)
    return weights


def interwinding_capacitance(geometry):
    """Turn-to-turn, underpass and lead-pass capacitance, lumped from LA to LB by stored energy.

    In the PCell's symmetric winding turns i and i + 1 from the inside sit (n - i - 1)/n of the
    coil's voltage apart, far more than the 1/n of a plain spiral, and so do the two paths
    that cross between them.
    """
    n = geometry.turns
    per_length = neighbour_capacitance_per_length(geometry)
    pairs = [((n - i - 1) / n) ** 2 for i in range(n - 1)]
    side = sum(per_length * OCTAGON * geometry.centre_diameter(i) * weight for i, weight in enumerate(pairs))
    gap = TM2_HEIGHT - (TM1_HEIGHT + TM1_THICK)
    overlap = geometry.w ** 2 * EPS0 * EPS_OXIDE / gap
    passes = 2 * sum(lead_pass_weights(geometry)) if geometry.leads_on_tm1 else 0.0
    return side + overlap * (sum(pairs) + passes)


def spreading(geometry):
    """Resistance and capacitance of the silicon from under the winding to the grounded back side.

    The winding's outer octagon is taken as a disc electrode on the bulk. Its spreading
    resistance runs from rho/(4 a) on a thick wafer to rho T/(pi a^2) on a thin one, joined by
    tanh(4 T/(pi a)); the same field sets the capacitance, so R C is the bulk's own eps/sigma.
    """
    radius = geometry.outer * math.sqrt(2 * (math.sqrt(2) - 1) / math.pi)
    bulk = 1 / (BULK_SIEMENS_PER_M * 4 * radius) * math.tanh(4 * BULK_THICK / (math.pi * radius))
    epi = EPI_THICK / (EPI_SIEMENS_PER_M * math.pi * radius * radius)
    resistance = bulk + epi
    return resistance, EPS0 * EPS_SILICON / BULK_SIEMENS_PER_M / bulk


def substrate(geometry):
    """Resistance and capacitance from the silicon node under the winding to SUB.

    Under LBE the silicon is gone. At the kept end of the bracket the oxide ends on an
    equipotential tied to SUB (a resistance of zero); at the removed end there is no oxide.
    """
    if geometry.etched == SILICON:
        return spreading(geometry)
    return 0.0, 0.0


def shares(geometry):
    """Fraction of the oxide at LA, LC and LB (inductor2 has no LC)."""
    if geometry.cell == "inductor3":
        return 0.25, 0.5, 0.25
    return 0.5, 0.0, 0.5


def oxide_shares(geometry):
    """Oxide capacitance at LA, LC and LB."""
    total = 0.0 if geometry.etched == ETCHED_OXIDE_REMOVED else oxide_capacitance(geometry)
    return tuple(total * share for share in shares(geometry))


# elements

@dataclass(frozen=True)
class Elements:
    inductance: float        # LA to LB at DC, leads included
    half: float              # each main inductor of inductor3; the single one of inductor2
    k: float
    r_a: float
    r_b: float
    l_b: float
    cs: float
    oxide: tuple
    substrate: tuple         # silicon node to SUB, resistance and capacitance


def elements(geometry):
    total = inductance(geometry)
    r_a, r_b, l_b = ladder(geometry)
    if geometry.cell == "inductor3":
        k = coupling(geometry)
        if not 0 < k < 1:
            raise SpiralError(f"{geometry}: coupling fit gives k = {k:.3f}, outside the fit's range")
        main = (total - l_b) / (2 * (1 + k))
    else:
        k = 0.0
        main = total - l_b
    if main <= 0:
        raise SpiralError(f"{geometry}: the skin-effect ladder leaves no main inductance")
    return Elements(total, main, k, r_a, r_b, l_b, interwinding_capacitance(geometry), oxide_shares(geometry),
                    substrate(geometry))


def impedance(geometry, frequency, temperature=TNOM, drive="LA", ground="LB"):
    """Impedance into one terminal with another and SUB on ground and the third open."""
    terminals = ["LA", "LC", "LB"] if geometry.cell == "inductor3" else ["LA", "LB"]
    if drive not in terminals or ground not in terminals or drive == ground:
        raise SpiralError(f"{geometry.cell} has no terminal pair {drive}, {ground}")
    nodes = terminals + ["silicon"]
    parts = elements(geometry)
    omega = 2 * math.pi * frequency
    heat = 1 + TC_METAL * (temperature - TNOM)
    index = {name: i for i, name in enumerate(nodes)}
    admittance = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def stamp(a, b, y):
        i, j = index[a], index[b]
        admittance[i, i] += y
        admittance[j, j] += y
        admittance[i, j] -= y
        admittance[j, i] -= y

    if geometry.cell == "inductor3":
        own = _ladder_impedance(parts.r_a * heat, parts.r_b * heat, parts.l_b, omega) / 2 + 1j * omega * parts.half
        mutual = 1j * omega * parts.k * parts.half
        branch = np.linalg.inv(np.array([[own, mutual], [mutual, own]]))
        incidence = np.zeros((len(nodes), 2))
        incidence[index["LA"], 0], incidence[index["LC"], 0] = 1, -1
        incidence[index["LC"], 1], incidence[index["LB"], 1] = 1, -1
        admittance += incidence @ branch @ incidence.T
    else:
        series = _ladder_impedance(parts.r_a * heat, parts.r_b * heat, parts.l_b, omega) + 1j * omega * parts.half
        stamp("LA", "LB", 1 / series)
    stamp("LA", "LB", 1j * omega * parts.cs)
    resistance, capacitance = parts.substrate
    for name, oxide in zip(("LA", "LC", "LB"), parts.oxide):
        if name in index:
            if resistance > 0:
                stamp(name, "silicon", 1j * omega * oxide)
            else:
                admittance[index[name], index[name]] += 1j * omega * oxide
    if resistance > 0:
        admittance[index["silicon"], index["silicon"]] += 1 / resistance + 1j * omega * capacitance
    else:
        admittance[index["silicon"], index["silicon"]] += 1.0

    keep = [i for name, i in index.items() if name != ground]
    reduced = admittance[np.ix_(keep, keep)]
    current = np.zeros(len(keep), dtype=complex)
    current[keep.index(index[drive])] = 1
    voltage = np.linalg.solve(reduced, current)
    return complex(voltage[keep.index(index[drive])])


@dataclass(frozen=True)
class Figures:
    inductance: float
    resistance: float
    q: float


def figures(geometry, frequency, temperature=TNOM, drive="LA", ground="LB"):
    z = impedance(geometry, frequency, temperature, drive, ground)
    return Figures(z.imag / (2 * math.pi * frequency), z.real, z.imag / z.real)


def self_resonance(geometry, temperature=TNOM):
    """First frequency where the reactance into LA, with LB on ground, turns capacitive."""
    grid = np.geomspace(1e8, SRF_SEARCH_MAX, 400)
    previous = grid[0]
    for frequency in grid[1:]:
        if impedance(geometry, frequency, temperature).imag < 0:
            low, high = previous, frequency
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if impedance(geometry, middle, temperature).imag > 0 else (low, middle)
            return math.sqrt(low * high)
        previous = frequency
    raise SpiralError(f"{geometry}: no self-resonance found up to {SRF_SEARCH_MAX / 1e9:g} GHz")


# choosing a geometry

CHOOSER_WIDTHS_UM = tuple(2.0 + 0.5 * i for i in range(21))
CHOOSER_TURNS = {"inductor2": (1, 2, 3, 4, 5, 6, 7, 8), "inductor3": (2, 4, 6, 8)}
CHOOSER_D_MAX_UM = 400.0
CHOOSER_TOLERANCE = 0.01


@dataclass(frozen=True)
class Choice:
    geometry: Geometry
    inductance: float
    q: float
    srf: float


def _diameter_for(cell, w_um, s_um, turns, target):
    """Inner diameter on the PCell grid that gives the target inductance, or None."""
    least = coil_min_d_um(w_um, s_um, turns)

    def inductance(d_um):
        return elements(Geometry.from_um(cell, w_um, s_um, d_um, turns)).inductance

    if inductance(least) > target * (1 + CHOOSER_TOLERANCE) or inductance(CHOOSER_D_MAX_UM) < target:
        return None
    low, high = least, CHOOSER_D_MAX_UM
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if inductance(middle) < target else (low, middle)
    d_um = max(round(round((low + high) / 2 / COIL_GRID_UM) * COIL_GRID_UM, 2), least)
    if abs(inductance(d_um) / target - 1) > CHOOSER_TOLERANCE:
        return None
    return d_um


def choose(cell, target, frequency, srf_min, widths_um=CHOOSER_WIDTHS_UM, s_um=COIL_S_MIN_UM):
    """The coil of highest Q at the frequency that reaches the target inductance within 1 %
    and resonates no lower than srf_min."""
    if not isinstance(target, (int, float)) or isinstance(target, bool) or not target > 0:
        raise SpiralError(f"{cell}: target inductance {target!r} is not a positive number of henries")
    if cell not in CHOOSER_TURNS:
        raise SpiralError(f"{cell!r} is not a kit coil; expected one of {', '.join(CELLS)}")
    best = None
    for turns in CHOOSER_TURNS[cell]:
        for w_um in widths_um:
            d_um = _diameter_for(cell, w_um, s_um, turns, target)
            if d_um is None:
                continue
            geometry = Geometry.from_um(cell, w_um, s_um, d_um, turns)
            try:
                srf = self_resonance(geometry)
            except SpiralError:
                continue
            if srf < srf_min:
                continue
            result = figures(geometry, frequency)
            choice = Choice(geometry, elements(geometry).inductance, result.q, srf)
            if best is None or (choice.q, -geometry.outer) > (best.q, -best.geometry.outer):
                best = choice
    if best is None:
        raise SpiralError(f"no {cell} reaches {target * 1e9:.3f} nH with a self-resonance above "
                          f"{srf_min / 1e9:.2f} GHz")
    return best


def choose_coils(requests, frequency, srf_min):
    """A choice for each (name, cell, target) request, by name."""
    return {name: choose(cell, target, frequency, srf_min) for name, cell, target in requests}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["fit"]:
        print("usage: python -m hespeak.spiral fit", file=sys.stderr)
        return 2
    coefficients, worst, count = fit_coupling()
    print(f"COUPLING_FIT = {tuple(round(c, 6) for c in coefficients)}  # {count} geometries, worst {worst:.4f} in k")
    for name, (coefficients, worst, count) in zip(("INDUCTANCE_FIT_ONE", "INDUCTANCE_FIT"), fit_inductance()):
        print(f"{name} = {tuple(round(c, 6) for c in coefficients)}  # {count} geometries, worst {worst:.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
