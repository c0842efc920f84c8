"""Headroom of the input device under the cascode, read from an ngspice .op."""

import math
from dataclasses import dataclass

# VDS1 - VDsat1 at every corner
MARGIN_MIN_V = 0.1

# Printed by a bench's .op as 'name = value'; vdsat1 is the PSP model's vdss of M1.
OP_NAMES = ("vds1", "vdsat1")


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Headroom:
    corner: str
    vds_v: float
    vdsat_v: float

    @property
    def margin_v(self):
        return self.vds_v - self.vdsat_v


def read(corner, op):
    """A corner's headroom from the .op figures; a missing or garbled figure is an error."""
    values = []
    for name in OP_NAMES:
        if name not in op:
            raise HeadroomError(f"{corner}: the .op printed no {name}")
        value = op[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HeadroomError(f"{corner}: {name} = {value!r} is not a finite number")
        values.append(float(value))
    vds, vdsat = values
    if vdsat <= 0:
        raise HeadroomError(f"{corner}: vdsat1 = {vdsat} is not positive, so M1 is not in strong inversion")
    return Headroom(corner, vds, vdsat)


def tightest(headrooms):
    """The corner with the least margin."""
    headrooms = list(headrooms)
    if not headrooms:
        raise HeadroomError("no corner to judge")
    return min(headrooms, key=lambda headroom: headroom.margin_v)


def check(headrooms, minimum=MARGIN_MIN_V):
    """Refuse a stack whose margin falls under the minimum at any corner."""
    headrooms = list(headrooms)
    worst = tightest(headrooms)
    short = [headroom for headroom in headrooms if headroom.margin_v < minimum]
    if short:
        listed = ", ".join(
            f"{headroom.corner} {headroom.margin_v * 1e3:.0f} mV "
            f"(VDS1 {headroom.vds_v:.3f} V, VDsat1 {headroom.vdsat_v:.3f} V)"
            for headroom in short
        )
        raise HeadroomError(f"VDS1 - VDsat1 under {minimum * 1e3:.0f} mV at {listed}")
    return worst
