"""RF mode and gate resistance in the extracted netlist of lna_core (hespeak:check:extracted_rfmode).

Run as python -m hespeak.checks.extracted NETLIST, e.g. on build/extracted/lna_core.spice.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL = "lna_core"
NMOS = "sg13_lv_nmos"
SUPPLY = "VDD"
INPUT = "RFIN"

# KLayout-PEX names the pieces of a net that its resistors split after the net, as NET.n3,
# NET#piece0 or NET__1, so a node belongs to the net named before the first separator.
# hespeak.extract makes names ngspice-safe, and NET#piece0 comes out of it as NET_piece0.
PIECE_SEPARATOR = re.compile(r"\.|#|__|_(?:piece|marker)\d")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PARAMETER_NAME = re.compile(r"[a-z_][a-z0-9_]*", re.IGNORECASE)

# positional tokens after the element name: (fewest, most), the model counted where it has one
POSITIONALS = {"R": (3, 4), "C": (3, 4), "L": (3, 4), "K": (3, 3), "D": (3, 3), "Q": (4, 6), "M": (5, 5),
               "X": (2, None)}
TWO_TERMINALS = "RCL"


class CheckError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    value: float
    parameters: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    elements: list = field(default_factory=list)


@dataclass
class Result:
    m1: str
    m2: str
    resistors: dict
    elements: int
    problems: list


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def base_net(node):
    base = PIECE_SEPARATOR.split(node, maxsplit=1)[0]
    return (base or node).upper()


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: a continuation '{line}' with no line before it")
            start, joined = lines[-1]
            lines[-1] = (start, f"{joined} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def parse_element(text, number):
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    name = tokens[0]
    kind = name[0].upper()
    if kind not in POSITIONALS:
        raise ValueError(f"'{name}' is no element kind that an extraction writes")

    positional, parameters = [], {}
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        if not equals:
            if parameters:
                raise ValueError(f"'{token}' follows the parameters")
            positional.append(token)
            continue
        if not PARAMETER_NAME.fullmatch(key) or not value:
            raise ValueError(f"'{token}' is not a parameter")
        parameters[key.lower()] = spice_number(value)

    fewest, most = POSITIONALS[kind]
    if len(positional) < fewest or (most is not None and len(positional) > most):
        wanted = f"{fewest} or more" if most is None else str(fewest) if fewest == most else f"{fewest} to {most}"
        raise ValueError(f"{len(positional)} fields after the name, where {kind} takes {wanted}")

    # R, C and L carry a value after their two nodes and may name a model; the others end in one
    if kind in TWO_TERMINALS:
        nodes, value = positional[:2], spice_number(positional[2])
        model = positional[3] if len(positional) > 3 else ""
    elif kind == "K":
        nodes, value, model = positional[:2], spice_number(positional[2]), ""
    else:
        nodes, value, model = positional[:-1], None, positional[-1]
    return Element(name, nodes, model, value, parameters, number)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the netlist ({error})") from None
    if not text.strip():
        raise CheckError(f"{path}: is empty")

    try:
        lines = _logical_lines(text)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None

    subcircuits, unreadable = [], []
    current = None
    for number, line in lines:
        card = line.split()[0].lower()
        if card == ".subckt":
            words = line.split()
            if current is not None:
                unreadable.append(f"line {number}: .subckt inside {current.name}, which line {current.line} opens")
            elif len(words) < 2:
                unreadable.append(f"line {number}: .subckt without a name")
            else:
                current = Subcircuit(words[1], words[2:], number)
            continue
        if card == ".ends":
            if current is None:
                unreadable.append(f"line {number}: .ends with no open .subckt")
            else:
                subcircuits.append(current)
                current = None
            continue
        if card.startswith("."):
            if current is not None:
                unreadable.append(f"line {number}: '{line}' inside {current.name}")
            continue
        try:
            element = parse_element(line, number)
        except ValueError as error:
            unreadable.append(f"line {number}: cannot read '{line}' ({error})")
            continue
        if current is not None:
            current.elements.append(element)

    if current is not None:
        unreadable.append(f"line {current.line}: .subckt {current.name} has no .ends")
    if unreadable:
        raise CheckError("\n".join(f"{path}: {reason}" for reason in unreadable))

    cells = [subcircuit for subcircuit in subcircuits if subcircuit.name.lower() == CELL]
    if not cells:
        raise CheckError(f"{path}: holds no .subckt {CELL}")
    if len(cells) > 1:
        raise CheckError(f"{path}: defines .subckt {CELL} {len(cells)} times")
    return cells[0]


def _describe(element):
    return f"{element.name} (line {element.line})"


def rfmode_problems(devices):
    problems = []
    for device in devices:
        rfmode = device.parameters.get("rfmode")
        if rfmode is None:
            problems.append(f"{_describe(device)} has no rfmode; {NMOS} defaults to rfmode=0, "
                            "which drops the gate resistance")
        elif rfmode != 1:
            problems.append(f"{_describe(device)} has rfmode={rfmode:g}; it must be rfmode=1")
    return problems


def wiring(elements):
    """Net of a node: the pieces that parasitic resistors join, found by union over R elements.

    The extraction renames only one piece of a split net after the schematic, so the others
    carry the extractor's own names and are joined to it by the wiring resistors alone.
    """
    parent = {}

    def root(node):
        node = base_net(node)
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for element in elements:
        if element.name[0].upper() == "R":
            first, second = (root(node) for node in element.nodes[:2])
            if first != second:
                parent[max(first, second)] = min(first, second)
    return root


def cascode_pair(devices, net=base_net):
    """M1 and M2 of the cascode by how they are wired, or a reason why they cannot be told."""
    if len(devices) != 2:
        names = ", ".join(device.name for device in devices) or "none"
        return None, None, f"{len(devices)} {NMOS} instances ({names}); the cascode has two, M1 and M2"

    wrong = [device for device in devices if len(device.nodes) != 4]
    if wrong:
        return None, None, f"{_describe(wrong[0])} has {len(wrong[0].nodes)} terminals; {NMOS} has d g s b"

    on_supply = [device for device in devices if net(device.nodes[1]) == net(SUPPLY)]
    if len(on_supply) != 1:
        gates = ", ".join(f"{device.name} on {device.nodes[1]}" for device in devices)
        return None, None, (f"{len(on_supply)} of the {NMOS} instances have the gate on {SUPPLY} ({gates}); "
                            "only the cascode M2 should")
    m2 = on_supply[0]
    m1 = next(device for device in devices if device is not m2)

    if net(m1.nodes[0]) != net(m2.nodes[2]):
        return None, None, (f"the drain of {m1.name} ({m1.nodes[0]}) and the source of {m2.name} "
                            f"({m2.nodes[2]}) are on different nets, so they are no cascode")
    return m1, m2, None


def check(netlist_path):
    cell = read_netlist(netlist_path)
    problems = []

    # ports the check leans on
    ports = {port.upper() for port in cell.ports}
    for port in (INPUT, SUPPLY):
        if port not in ports:
            problems.append(f".subckt {cell.name} (line {cell.line}) has no port {port}")

    # rfmode of every nmos
    devices = [element for element in cell.elements
               if element.name[0].upper() in "XM" and element.model.lower() == NMOS]
    problems += rfmode_problems(devices)

    # which is M1
    net = wiring(cell.elements)
    m1, m2, reason = cascode_pair(devices, net)
    if reason:
        problems.append(f"cannot tell M1 from M2: {reason}")

    # parasitic resistors on the input path
    resistors = {}
    for element in cell.elements:
        if element.name[0].upper() == "R":
            for name in {net(node) for node in element.nodes}:
                resistors[name] = resistors.get(name, 0) + 1

    wanted = [(INPUT, INPUT)]
    if m1 is not None:
        wanted += [(f"the gate net of {m1.name}", base_net(m1.nodes[1])),
                   (f"the source net of {m1.name}", base_net(m1.nodes[2]))]
    found = {}
    for role, name in wanted:
        found[name] = resistors.get(net(name), 0)
        if not found[name]:
            named = role if role == name else f"{role}, {name},"
            problems.append(f"{named} holds no parasitic resistor; extraction must run in RC mode")

    return Result(m1.name if m1 else None, m2.name if m2 else None, found, len(cell.elements), problems)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hespeak.checks.extracted",
        description="Check that the extracted M1 and M2 of lna_core carry rfmode=1 and that RFIN, "
                    "M1's gate and M1's source hold parasitic resistors.",
    )
    parser.add_argument("netlist", help="extracted netlist, e.g. build/extracted/lna_core.spice")
    args = parser.parse_args(argv)

    try:
        result = check(args.netlist)
    except CheckError as error:
        print(f"extracted check cannot run: {error}", file=sys.stderr)
        return 1

    if result.problems:
        for problem in result.problems:
            print(f"{args.netlist}: {problem}", file=sys.stderr)
        print("extracted check FAILED", file=sys.stderr)
        return 1

    counts = ", ".join(f"{net} {count}" for net, count in result.resistors.items())
    print(f"extracted check passed: M1 {result.m1} and M2 {result.m2} at rfmode=1, "
          f"resistors on {counts}, {result.elements} elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
