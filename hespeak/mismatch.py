"""Term-by-term mismatch budget of the current in the LNA's input device."""
from __future__ import annotations

import math
from dataclasses import MISSING, dataclass, field, fields, replace
from numbers import Real
from typing import Iterable, Mapping

# sigma/mean of M1's current that a design must meet
TARGET = 0.028


@dataclass(frozen=True)
class Coefficients:
    """Per-instance mismatch coefficients of one device kind, in SI units."""

    avt: float
    abeta: float
    sigma_l: float
    sigma_w: float


# sg13g2_moslv_mismatch.lib: 3.9 mV um and 0.5 % um for nmos, 2.2 mV um and
# 0.33 % um for pmos, 2 nm of length and 4 nm of width per instance
KIT = {
    "nmos": Coefficients(avt=3.9e-3 * 1e-6, abeta=0.005 * 1e-6, sigma_l=2e-9, sigma_w=4e-9),
    "pmos": Coefficients(avt=2.2e-3 * 1e-6, abeta=0.0033 * 1e-6, sigma_l=2e-9, sigma_w=4e-9),
}

SOURCES = ("vt", "beta", "length", "width")


def _number(owner, label, value, *, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{owner}: {label} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{owner}: {label} is not finite ({value})")
    if positive and value <= 0.0:
        raise ValueError(f"{owner}: {label} must be positive, got {value}")
    if nonnegative and value < 0.0:
        raise ValueError(f"{owner}: {label} must not be negative, got {value}")
    return value


def _count(owner, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{owner}: count must be a whole number of instances, got {value!r}")
    return value


def _sign(owner, value):
    if isinstance(value, bool) or value not in (1, -1):
        raise ValueError(f"{owner}: sign must be +1 or -1, got {value!r}")
    return int(value)


def _name(value):
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"device name must be a non-empty string, got {value!r}")
    return value


@dataclass(frozen=True)
class Device:
    """A group of identical MOS instances that sets part of M1's current.

    w and l are those of one instance (all its fingers together), in metres, and
    every instance is a draw of its own. gm_id is the device's gm/Id at its
    operating point (1/V) and dl_sens its own dI/I per metre of length, both at
    fixed terminal voltages. gain is the share of the group's own relative current
    error that reaches M1's current, and sign says whether it adds or subtracts.
    dw_sens is dI/I per metre of width, taken as 1/w when not given.
    """

    name: str
    kind: str
    w: float
    l: float
    count: int
    gm_id: float
    dl_sens: float
    gain: float = 1.0
    sign: int = 1
    dw_sens: float | None = None

    def __post_init__(self):
        name = _name(self.name)
        if self.kind not in KIT:
            raise ValueError(f"{name}: kind must be one of {sorted(KIT)}, got {self.kind!r}")
        object.__setattr__(self, "w", _number(name, "w", self.w, positive=True))
        object.__setattr__(self, "l", _number(name, "l", self.l, positive=True))
        object.__setattr__(self, "count", _count(name, self.count))
        object.__setattr__(self, "gm_id", _number(name, "gm_id", self.gm_id, positive=True))
        object.__setattr__(self, "dl_sens", _number(name, "dl_sens", self.dl_sens))
        object.__setattr__(self, "gain", _number(name, "gain", self.gain, nonnegative=True))
        object.__setattr__(self, "sign", _sign(name, self.sign))
        if self.dw_sens is not None:
            object.__setattr__(self, "dw_sens", _number(name, "dw_sens", self.dw_sens))

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Resistor:
    """A resistor whose own mismatch (relative sigma of one instance) reaches M1."""

    name: str
    sigma: float
    count: int = 1
    gain: float = 1.0
    sign: int = 1

    def __post_init__(self):
        name = _name(self.name)
        object.__setattr__(self, "sigma", _number(name, "sigma", self.sigma, nonnegative=True))
        object.__setattr__(self, "count", _count(name, self.count))
        object.__setattr__(self, "gain", _number(name, "gain", self.gain, nonnegative=True))
        object.__setattr__(self, "sign", _sign(name, self.sign))


@dataclass(frozen=True)
class Term:
    device: str
    source: str
    value: float

    @property
    def size(self):
        return abs(self.value)


@dataclass(frozen=True)
class Budget:
    terms: tuple[Term, ...]
    target: float
    total: float = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "total", math.sqrt(sum(t.value ** 2 for t in self.terms)))

    @property
    def meets(self):
        return self.total <= self.target

    @property
    def largest(self):
        return max(self.terms, key=lambda t: t.size)

    def by_device(self):
        """Root-sum-square of each device's own terms, in input order."""
        sums = {}
        for term in self.terms:
            sums[term.device] = sums.get(term.device, 0.0) + term.value ** 2
        return {name: math.sqrt(value) for name, value in sums.items()}

    def without(self, *names):
        """The total with the named devices left out."""
        return math.sqrt(sum(t.value ** 2 for t in self.terms if t.device not in names))


def _from_mapping(entry: Mapping):
    keys = set(entry)
    kind = Resistor if "sigma" in keys else Device
    known = {f.name for f in fields(kind)}
    required = {f.name for f in fields(kind) if f.default is MISSING}
    if keys - known:
        raise ValueError(f"unknown fields {sorted(keys - known)} in {dict(entry)}")
    if required - keys:
        raise ValueError(f"missing fields {sorted(required - keys)} in {dict(entry)}")
    return kind(**entry)


def device_terms(device: Device, coefficients=KIT):
    """The four terms of one device group, each as a signed share of M1's current."""
    kit = coefficients[device.kind]
    root = math.sqrt(device.count)
    scale = device.sign * device.gain / root
    per_area = 1.0 / math.sqrt(device.area)
    dw_sens = 1.0 / device.w if device.dw_sens is None else device.dw_sens
    values = {
        "vt": device.gm_id * kit.avt * per_area,
        "beta": kit.abeta * per_area,
        "length": abs(device.dl_sens) * kit.sigma_l,
        "width": abs(dw_sens) * kit.sigma_w,
    }
    return [Term(device.name, source, scale * values[source]) for source in SOURCES]


def budget(devices: Iterable, target: float = TARGET, coefficients=KIT) -> Budget:
    """Each term's share of sigma(Id)/mean for M1, and their root-sum-square."""
    target = _number("budget", "target", target, positive=True)
    terms = []
    names = set()
    for entry in devices:
        if isinstance(entry, Mapping):
            entry = _from_mapping(entry)
        if isinstance(entry, Device):
            terms += device_terms(entry, coefficients)
        elif isinstance(entry, Resistor):
            value = entry.sign * entry.gain * entry.sigma / math.sqrt(entry.count)
            terms.append(Term(entry.name, "resistance", value))
        else:
            raise ValueError(f"not a device: {entry!r}")
        if entry.name in names:
            raise ValueError(f"device {entry.name} is listed twice")
        names.add(entry.name)
    if not terms:
        raise ValueError("no devices given")
    return Budget(tuple(terms), target)


def split(device: Device, parts: int) -> Device:
    """The same device drawn as parts repeated instances of equal width."""
    parts = _count(device.name, parts)
    dw_sens = None if device.dw_sens is None else device.dw_sens * parts
    return replace(device, w=device.w / parts, count=device.count * parts, dw_sens=dw_sens)


def sample_sigma_error(samples: int) -> float:
    """Relative standard error of a sample sigma from a normal population."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"need at least two samples, got {samples!r}")
    return 1.0 / math.sqrt(2.0 * (samples - 1))
