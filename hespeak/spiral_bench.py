"""ngspice bench of one coil: impedance into each terminal pair at one frequency."""

import math
from pathlib import Path

from . import sim

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "models" / "inductors.spice"

# drive, ground and the open terminal of each measurement; inductor2 has the first only
PAIRS = (("ab", "LA", "LB"), ("ac", "LA", "LC"), ("bc", "LB", "LC"))


def deck(instance_line, terminals, frequency, temperature, includes=()):
    """instance_line has {LA}, {LC}, {LB} and {SUB} for the node names of each copy."""
    lines = ["* one-coil impedance bench", f".include {MODELS}"]
    lines += [f".include {path}" for path in includes]
    names = []
    for tag, drive, ground in PAIRS:
        if drive not in terminals or ground not in terminals:
            continue
        nodes = {name: f"{name.lower()}_{tag}" for name in ("LA", "LC", "LB")}
        nodes["SUB"] = "0"
        lines.append(instance_line.format(tag=tag, **nodes))
        lines.append(f"I{tag} 0 {nodes[drive]} dc 0 ac 1")
        lines.append(f"V{tag} {nodes[ground]} 0 0")
        names.append((tag, nodes[drive]))
    lines += [f".temp {temperature:g}", ".control", f"ac lin 1 {frequency:g} {frequency:g}"]
    for tag, node in names:
        lines.append(f"let zr_{tag} = real(v({node}))")
        lines.append(f"let zi_{tag} = imag(v({node}))")
        lines.append(f"print zr_{tag} zi_{tag}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [tag for tag, _ in names]


def measure(instance_line, terminals, frequency, folder, temperature=27.0, includes=()):
    """Complex impedance of each terminal pair, by tag."""
    text, tags = deck(instance_line, terminals, frequency, temperature, includes)
    log = sim.run(sim.Job("spiral", text, Path(folder)))
    names = [f"{part}_{tag}" for tag in tags for part in ("zr", "zi")]
    values = sim.figures(log, names, source=str(folder))
    return {tag: complex(values[f"zr_{tag}"], values[f"zi_{tag}"]) for tag in tags}


def inductance_and_q(z, frequency):
    return z.imag / (2 * math.pi * frequency), z.imag / z.real
