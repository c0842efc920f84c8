"""Noise budget of an lna_core sizing on the rf bench, by contributor, at the worst in-band NF."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hespeak import spec as specification
from hespeak.decks import DeckError
from hespeak.measure import K_BOLTZMANN, T0_K, read_noise_factor
from hespeak.optimise import OptimiseError, corners, rf_deck
from hespeak.sim import Job, SimError, figures, run
from hespeak.sizing import SizingError, load

ROOT = specification.ROOT
BUILD = ROOT / "build" / "study" / "noise_budget"
SIZING = Path("design") / "lna_sizing.toml"
CORNERS = ("tt", "slow_hot")
CELSIUS_K = 273.15

# instances of the rf bench and of the cell
CELL = "x1"
REFERENCE = "xref"
INPUT_PORT = "vp1"
PORTS = (INPUT_PORT, "vp2")
OUTPUT_NODE = "RFOUT"
M1 = "xm1"
M2 = "xm2"
RF = "xrf"
BIAS = ("xcb", "xrb")
COIL_CELLS = ("inductor2", "inductor3")

# RF's kit device inside the rppd subcircuit, and the probe put across RF
RF_DEVICE = f"@n.{CELL}.{RF}.nr1"
PROBE = "irfprobe"

# PSP103 sources of the rfmode=1 gate resistor and substrate network
GATE_NETWORK = ("rgate", "rbulk", "rjund", "rjuns", "rwell")

SOURCE_ROW = "source (input port, 290 K)"
OUTPUT_ROW = "output port (50 ohm load)"
FIRST_ROWS = ("M1 channel", "M1 gate and substrate network", "M2", "RF")
LAST_ROWS = ("CB and RB", "bias reference", "other")

NF_TOLERANCE_DB = 0.05
SUM_TOLERANCE = 0.01
HAND_RATIO = (0.8, 1.25)


class BudgetError(RuntimeError):
    pass


def read_raw(path):
    """Names and values of an ASCII raw file of one real plot.

    Names are kept as a list because ngspice repeats some of them (a PSP103 device has two
    flicker sources, an r3_cmc one two body and four end sources), so a dict would drop vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no such raw file")
    text = path.read_text(encoding="utf-8", errors="replace")
    try:
        header, body = text.split("\nValues:\n", 1)
        fields = dict(re.findall(r"^(Flags|No\. Variables|No\. Points): *(.+)$", header, re.MULTILINE))
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        rows = header.split("\nVariables:\n", 1)[1].splitlines()
        names = [row.split()[1] for row in rows if row.strip()]
        numbers = [float(line.split()[-1]) for line in body.splitlines() if line.strip()]
    except (ValueError, IndexError, KeyError):
        raise SimError(f"{path}: not an ASCII raw file") from None
    if fields["Flags"].strip() != "real":
        raise SimError(f"{path}: holds a {fields['Flags'].strip()} plot, not a real one")
    if len(names) != count or len(numbers) != count * points or points == 0:
        raise SimError(f"{path}: {len(names)} names and {len(numbers)} values for "
                       f"{count} vectors of {points} points")
    values = np.array(numbers).reshape(points, count).T
    if not np.all(np.isfinite(values)):
        raise SimError(f"{path}: holds values that are not finite")
    return names, values


def contributor(name, coils):
    """Row of the budget that a single noise source of the rf bench belongs to.

    ngspice names a source onoise_<letter>.<subcircuit path>.<device>_<source>, for example
    onoise_n.x1.xm1.nsg13_lv_nmos_rgate or onoise_r.x1.xl34.rsi_thermal.
    """
    if not name.startswith("onoise_") or name == "onoise_spectrum":
        raise SimError(f"{name} is not the noise of a single source")
    path = name[len("onoise_"):].split(".")
    # The budget adds the source itself and leaves the load out, so a port with noise of
    # its own would be counted twice or wrongly.
    if len(path) == 1 and path[0].split("_")[0] in PORTS:
        raise SimError(f"{name}: ngspice gives a port noise of its own")
    if len(path) >= 3 and path[1] == REFERENCE:
        return "bias reference"
    if len(path) < 4 or path[1] != CELL:
        return "other"
    instance, source = path[2], path[-1].rsplit("_", 1)[-1]
    if instance == M1:
        return "M1 gate and substrate network" if source in GATE_NETWORK else "M1 channel"
    if instance == M2:
        return "M2"
    if instance == RF:
        return "RF"
    if instance in BIAS:
        return "CB and RB"
    if instance in coils:
        return instance.upper()
    return "other"


def coils_of(cell):
    """Instance names of the coils in a cell netlist, lower case as ngspice prints them."""
    return tuple(words[0].lower() for words in (line.split() for line in cell.splitlines())
                 if words and words[0].upper().startswith("X") and any(word in COIL_CELLS for word in words[1:]))


def single_sources(names):
    """Indices of the single noise sources, leaving out each device's total."""
    prefixes = set()
    for name in names:
        for match in re.finditer("_", name):
            prefixes.add(name[:match.start()])
    return [index for index, name in enumerate(names)
            if name.startswith("onoise_") and name != "onoise_spectrum" and name not in prefixes]


def split(names, column, coils, source=""):
    """Output noise of each row at one frequency from a raw file's column, in V^2/Hz."""
    if "onoise_spectrum" not in names:
        raise SimError(f"{source}: no onoise_spectrum vector")
    total = column[names.index("onoise_spectrum")]
    indices = single_sources(names)
    if not indices:
        raise SimError(f"{source}: no per-device noise vectors, so noise ran without pts_per_summary")
    parts = {}
    for index in indices:
        row = contributor(names[index], coils)
        parts[row] = parts.get(row, 0.0) + column[index]
    found = sum(parts.values())
    if not total > 0 or abs(found / total - 1) > SUM_TOLERANCE:
        raise SimError(f"{source}: the sources add up to {found:.4g} V^2/Hz, "
                       f"not ngspice's total of {total:.4g} V^2/Hz")
    return parts


def noise_job(text, files, folder):
    anchor = "wrdata noise.txt inoise_spectrum\n"
    if text.count(anchor) != 1:
        raise BudgetError("the rf bench no longer ends its noise run with one wrdata of noise.txt")
    text = text.replace(anchor, anchor + "set filetype=ascii\nwrite noise.raw all\n")
    return Job("noise budget", text, folder, files, timeout=300)


def transfer_job(text, files, folder, freq_hz):
    """The rf bench with its ports quiet, a 1 A probe across RF and one AC point.

    The second AC run turns the probe off and the input port on, for the source's gain.
    """
    rf = [line.split() for line in files["cell.spice"].splitlines() if line.upper().startswith(RF.upper() + " ")]
    if len(rf) != 1:
        raise BudgetError(f"the cell netlist holds {len(rf)} {RF.upper()} lines, not one")
    ends = [f"{CELL}.{node.lower()}" for node in rf[0][1:3]]

    lines, quiet = [], 0
    for line in text.split("\n"):
        if re.match(r"VP[12]\s", line, re.IGNORECASE):
            line, changed = re.subn(r"\bac\s+\S+", "ac 0", line, flags=re.IGNORECASE)
            quiet += changed
        lines.append(line)
    if quiet != 2:
        raise BudgetError(f"found an AC source on {quiet} ports of the rf bench, not 2")

    point = f"{freq_hz!r} {freq_hz!r}"
    control = "\n".join([
        f"{PROBE} {ends[0]} {ends[1]} dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        f"let rf_ohm = {RF_DEVICE}[r_dc]",
        "print rf_ohm",
        f"ac lin 1 {point}",
        "let probe_hz = mag(frequency)",
        f"let rf_transfer_sq = mag(v({OUTPUT_NODE}))^2",
        "print probe_hz rf_transfer_sq",
        f"alter @{PROBE}[acmag] = 0",
        f"alter @{INPUT_PORT}[acmag] = 1",
        f"ac lin 1 {point}",
        f"let source_gain_sq = mag(v({OUTPUT_NODE}))^2",
        "print source_gain_sq",
        ".endc",
        "",
    ])
    text, found = re.subn(r"^\.control\n.*?^\.endc\n", lambda match: control, "\n".join(lines),
                          flags=re.DOTALL | re.MULTILINE)
    if found != 1:
        raise BudgetError(f"the rf bench holds {found} control sections, not one")
    return Job("rf transfer", text, folder, files, timeout=300)


@dataclass(frozen=True)
class Budget:
    corner: str
    temp_c: float
    freq_hz: float
    coils: tuple
    parts: dict
    total: float
    source: float
    bench_nf_db: float
    rf_ohm: float
    rf_hand: float

    @property
    def factor(self):
        return (sum(self.parts.values()) + self.source) / self.source

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)

    @property
    def hand_ratio(self):
        return self.parts["RF"] / self.rf_hand


def budget(sizing, corner, spec, folder):
    """Budget of one corner at the greatest in-band NF of its rf bench run."""
    folder = Path(folder)
    text, files = rf_deck(sizing, corner, folder / "noise", spec)
    coils = coils_of(files["cell.spice"])
    run(noise_job(text, files, folder / "noise"))

    names, values = read_raw(folder / "noise" / "noise.raw")
    freq, factor = read_noise_factor(folder / "noise" / "noise.txt", spec.z0_ohm)
    if len(freq) != values.shape[1] or not np.allclose(freq, values[0], rtol=1e-7, atol=0):
        raise SimError(f"{folder / 'noise'}: noise.txt and noise.raw are not on one frequency grid")
    inside = (freq >= spec.band_hz[0] * (1 - 1e-9)) & (freq <= spec.band_hz[1] * (1 + 1e-9))
    if not inside.any():
        raise SimError(f"{folder / 'noise'}: no noise point in the band")
    worst = int(np.flatnonzero(inside)[np.argmax(factor[inside])])
    parts = split(names, values[:, worst], coils, source=str(folder / "noise" / "noise.raw"))

    log = run(transfer_job(text, files, folder / "transfer", float(freq[worst])))
    found = figures(log, ["rf_ohm", "probe_hz", "rf_transfer_sq", "source_gain_sq"], source=str(folder / "transfer"))
    if abs(found["probe_hz"] / freq[worst] - 1) > 1e-6:
        raise SimError(f"{folder / 'transfer'}: AC point at {found['probe_hz']:g} Hz, not {freq[worst]:g} Hz")
    temp_k = corner.temp + CELSIUS_K
    return Budget(
        corner=corner.name,
        temp_c=corner.temp,
        freq_hz=float(freq[worst]),
        coils=tuple(coil.upper() for coil in coils),
        parts=parts,
        total=float(values[names.index("onoise_spectrum"), worst]),
        source=4 * K_BOLTZMANN * T0_K * spec.z0_ohm * found["source_gain_sq"],
        bench_nf_db=float(10 * math.log10(factor[worst])),
        rf_ohm=found["rf_ohm"],
        rf_hand=4 * K_BOLTZMANN * temp_k / found["rf_ohm"] * found["rf_transfer_sq"],
    )


def check(result):
    """A budget that misses the bench's NF or the hand check of RF raises BudgetError."""
    if abs(result.nf_db - result.bench_nf_db) > NF_TOLERANCE_DB:
        raise BudgetError(f"{result.corner}: the budget adds up to NF {result.nf_db:.3f} dB, the bench gives "
                          f"{result.bench_nf_db:.3f} dB at {result.freq_hz / 1e9:.3f} GHz")
    low, high = HAND_RATIO
    if not low <= result.hand_ratio <= high:
        raise BudgetError(f"{result.corner}: RF's output noise is {result.hand_ratio:.3f} times 4kT/RF |Z|^2, "
                          f"outside {low} to {high}")


def rows(result):
    order = [*FIRST_ROWS, *result.coils, *LAST_ROWS]
    unknown = set(result.parts) - set(order)
    if unknown:
        raise BudgetError(f"{result.corner}: no row for {', '.join(sorted(unknown))}")
    silent = [row for row in (*FIRST_ROWS, *result.coils) if row not in result.parts]
    if silent:
        raise BudgetError(f"{result.corner}: no noise source found for {', '.join(silent)}")
    return [(row, result.parts.get(row, 0.0)) for row in order]


def table(result):
    whole = sum(result.parts.values()) + result.source
    lines = [
        f"### {result.corner}, {result.temp_c:g} C, worst in-band NF at {result.freq_hz / 1e9:.3f} GHz",
        "",
        "| Contributor | Output noise (V^2/Hz) | Share (%) | Part of F-1 |",
        "|---|---:|---:|---:|",
        f"| {SOURCE_ROW} | {result.source:.3e} | {100 * result.source / whole:.1f} | |",
    ]
    for row, value in rows(result):
        lines.append(f"| {row} | {value:.3e} | {100 * value / whole:.1f} | {value / result.source:.4f} |")
    lines += [
        f"| {OUTPUT_ROW} | 0 | 0.0 | 0.0000 |",
        f"| total | {whole:.3e} | 100.0 | {result.factor - 1:.4f} |",
        "",
        f"F = total / source = {result.factor:.4f}, so NF = {result.nf_db:.3f} dB. "
        f"The bench's noise.txt gives {result.bench_nf_db:.3f} dB at this frequency.",
        "ngspice leaves both ports noiseless, so the output port's load has no noise vector and adds nothing to F.",
        f"RF hand check: 4kT/RF |Z|^2 with RF = {result.rf_ohm:.1f} ohm at {result.temp_c:g} C gives "
        f"{result.rf_hand:.3e} V^2/Hz, ngspice gives {result.parts['RF']:.3e} V^2/Hz, "
        f"ratio {result.hand_ratio:.3f}.",
    ]
    return "\n".join(lines)


def shown(path):
    # abspath keeps the venv's python link, which resolve() would follow out of the tree
    path = Path(os.path.abspath(path))
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise budget of a sizing on the rf bench at tt and slow_hot.")
    parser.add_argument("sizing", nargs="?", default=str(SIZING), help=f"sizing file (default {SIZING})")
    args = parser.parse_args(argv)

    sizing_path = Path(args.sizing)
    if not sizing_path.is_absolute() and not sizing_path.exists():
        sizing_path = ROOT / sizing_path
    try:
        spec = specification.load()
        sizing = load(sizing_path)
        locked = corners()
        print(f"Noise budget of {shown(sizing_path)} ({sizing.arrangement}) on the rf bench.")
        print(f"Printed by `{shown(sys.executable)} {shown(__file__)} {args.sizing}`.")
        missing = [name for name in CORNERS if name not in locked]
        if missing:
            raise BudgetError(f"no locked corner {', '.join(missing)}")
        for name in CORNERS:
            result = budget(sizing, locked[name], spec, BUILD / name)
            print()
            print(table(result))
            check(result)
    except (SimError, BudgetError, OptimiseError, SizingError, DeckError, specification.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
