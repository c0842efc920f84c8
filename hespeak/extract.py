"""Post-layout netlist of lna_core from KLayout-PEX, with the kit's device calls of the schematic."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from .netlist import render
from .sizing import SizingError, load

ROOT = Path(__file__).resolve().parents[1]
KPEX = ROOT / "build" / "pexvenv" / "bin" / "kpex"
CELL = "lna_core"
KPEX_TIMEOUT_S = 1800

# Kit cell of each class that the PEX-LVS deck extracts; it calls inductor2 plain "inductor".
# The coil PCells carry no-extraction markers, so their metal stays out of the wiring
# parasitics and models/inductors.spice alone stands for each coil.
KIT_CELLS = {
    "inductor": "inductor2",
    "inductor2": "inductor2",
    "inductor3": "inductor3",
    "sg13_lv_nmos": "sg13_lv_nmos",
    "cap_cmim": "cap_cmim",
    "rppd": "rppd",
    "rhigh": "rhigh",
}

# Substrate ties have no schematic device: their bulk side is the VSS port node already, so
# we drop them rather than count them against the schematic.
TIES = {"ptap1", "ntap1"}

# parameters that must agree, and the integer ones among them
KEYS = {
    "inductor2": ("w", "s", "d", "nr_r"),
    "inductor3": ("w", "s", "d", "nr_r"),
    "sg13_lv_nmos": ("w", "l", "ng"),
    "cap_cmim": ("w", "l"),
    "rppd": ("w", "l", "b"),
    "rhigh": ("w", "l", "b"),
}
WHOLE = {"nr_r", "ng", "b"}
SYMMETRIC = {"cap_cmim", "rppd", "rhigh"}

# The coil PCells come out of LVS with w, s and d measured off the octagon grid, some 0.2 %
# from the drawn values, so we match within 1 % and write the schematic's own values.
TOLERANCE = 0.01

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
_FINGER_NODE = re.compile(r"^(.*)\.P\d+\.\w+$")


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    cell: str
    parameters: dict = field(default_factory=dict)
    text: str = ""
    fingers: list = field(default_factory=list)

    def value(self, key):
        return number(self.parameters[key])


@dataclass
class Netlist:
    ports: list
    devices: list
    elements: list


def number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise ExtractError(f"not a SPICE number: {text!r}")
    scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# Parsing

def _logical_lines(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"line {line_number}: continuation with nothing to continue: {raw!r}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((line_number, line))
    return lines


def _device(line_number, line):
    tokens = line.split()
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise ExtractError(f"line {line_number}: unparsed device call: {line!r}")
    parameters = {}
    for token in tokens[split:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise ExtractError(f"line {line_number}: unparsed parameter {token!r} in {line!r}")
        parameters[key.lower()] = value
    text = " ".join(tokens[split:])
    return Device(tokens[0], tokens[1:split - 1], tokens[split - 1], parameters, text)


def parse(text, cell=CELL):
    """Ports, device calls and R/C elements of one subcircuit; any other line is an error."""
    ports, devices, elements = None, [], []
    ended = False
    for line_number, line in _logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            tokens = line.split()
            if ports is not None or len(tokens) < 3 or tokens[1] != cell:
                raise ExtractError(f"line {line_number}: expected one .subckt {cell}, got {line!r}")
            ports = tokens[2:]
        elif head == ".ends":
            if ports is None or ended:
                raise ExtractError(f"line {line_number}: .ends without .subckt {cell}")
            ended = True
        elif ports is None or ended:
            raise ExtractError(f"line {line_number}: outside .subckt {cell}: {line!r}")
        elif head[0] == "x":
            devices.append(_device(line_number, line))
        elif head[0] in "rc":
            tokens = line.split()
            if len(tokens) != 4:
                raise ExtractError(f"line {line_number}: unparsed element: {line!r}")
            number(tokens[3])
            elements.append(tokens)
        else:
            raise ExtractError(f"line {line_number}: unparsed line: {line!r}")
    if ports is None or not ended:
        raise ExtractError(f"no complete .subckt {cell} in the netlist")
    return Netlist(ports, devices, elements)


# Device matching

def _base(node):
    match = _FINGER_NODE.match(node)
    return match.group(1) if match else node


def _merge_fingers(devices):
    """One device per group of MOS fingers that share gate, drain/source nets, bulk and length."""
    groups = {}
    for device in devices:
        if len(device.nodes) != 4 or "w" not in device.parameters or "l" not in device.parameters:
            raise ExtractError(f"{device.name}: a MOS needs four nodes, w and l, got {device.nodes} {device.parameters}")
        drain, gate, source, bulk = device.nodes
        key = (frozenset((_base(drain), _base(source))), _base(gate), bulk, device.value("l"))
        groups.setdefault(key, []).append(device)
    merged = []
    for fingers in groups.values():
        first = fingers[0]
        width = sum(finger.value("w") for finger in fingers)
        ng = sum(int(number(finger.parameters.get("ng", "1"))) for finger in fingers)
        parameters = dict(first.parameters, w=repr(width), ng=str(ng))
        merged.append(Device(first.name, list(first.nodes), first.cell, parameters, fingers=fingers))
    return merged


def _close(extracted, schematic, cell):
    for key in KEYS[cell]:
        if key not in extracted.parameters or key not in schematic.parameters:
            return False
        a, b = extracted.value(key), schematic.value(key)
        if key in WHOLE:
            if round(a) != round(b):
                return False
        elif abs(a - b) > TOLERANCE * max(abs(b), 1e-30):
            return False
    return True


def _describe(device):
    values = " ".join(f"{key}={device.parameters.get(key, '?')}" for key in KEYS[device.cell])
    return f"{device.name} {device.cell} {values}"


def match_devices(extracted, schematic):
    """Pairs (schematic device, extracted device); raises naming every device left unpaired."""
    unknown = sorted({device.cell for device in extracted if device.cell not in KIT_CELLS and device.cell not in TIES})
    if unknown:
        raise ExtractError(f"extracted devices of unknown class: {', '.join(unknown)}")
    by_cell = {}
    for device in extracted:
        if device.cell in TIES:
            continue
        device.cell = KIT_CELLS[device.cell]
        by_cell.setdefault(device.cell, []).append(device)
    if "sg13_lv_nmos" in by_cell:
        by_cell["sg13_lv_nmos"] = _merge_fingers(by_cell["sg13_lv_nmos"])

    pairs, missing = [], []
    for reference in schematic:
        if reference.cell not in KEYS:
            raise ExtractError(f"schematic device {reference.name} has a cell we cannot check: {reference.cell}")
        pool = by_cell.get(reference.cell, [])
        found = next((device for device in pool if _close(device, reference, reference.cell)), None)
        if found is None:
            missing.append(_describe(reference))
            continue
        pool.remove(found)
        pairs.append((reference, found))
    extra = [_describe(device) for pool in by_cell.values() for device in pool]
    if missing or extra:
        lines = ["the extracted devices differ from the schematic's"]
        lines += [f"  only in the schematic: {text}" for text in missing]
        lines += [f"  only in the layout: {text}" for text in extra]
        raise ExtractError("\n".join(lines))
    return pairs


# MOS terminals and node joins

def _orient(pairs):
    """Drain and source base nets of each merged MOS, following the schematic's nets.

    A source on a port (M1's VSS) fixes a device; a source on another device's drain (M2 on
    M1) follows that device. Whatever is left keeps its first finger's orientation.
    """
    mos = [(reference, device) for reference, device in pairs if reference.cell == "sg13_lv_nmos"]
    drains = {reference.nodes[0]: reference.name for reference, _ in mos}
    oriented = {}
    progress = True
    while progress:
        progress = False
        for reference, device in mos:
            if reference.name in oriented:
                continue
            first = device.fingers[0]
            nets = [_base(first.nodes[0]), _base(first.nodes[2])]
            drain_net, source_net = reference.nodes[0], reference.nodes[2]
            if source_net in nets:
                source = source_net
            elif drain_net in nets:
                source = nets[1 - nets.index(drain_net)]
            elif drains.get(source_net) in oriented and oriented[drains[source_net]][0] in nets:
                source = oriented[drains[source_net]][0]
            else:
                continue
            oriented[reference.name] = (nets[1 - nets.index(source)], source)
            progress = True

    for reference, device in mos:
        if reference.name not in oriented:
            first = device.fingers[0]
            oriented[reference.name] = (_base(first.nodes[0]), _base(first.nodes[2]))
    return oriented


def _join_fingers(pairs):
    """Node renames that join each MOS's finger terminals, and each MOS's (d, g, s, b) nodes."""
    oriented = _orient(pairs)
    renames, terminals = {}, {}
    for reference, device in pairs:
        if reference.cell != "sg13_lv_nmos":
            continue
        by_net = {}
        for finger in device.fingers:
            for node in finger.nodes[:3]:
                by_net.setdefault(_base(node), set()).add(node)
        chosen = {}
        for net, nodes in by_net.items():
            keep = sorted(nodes)[0]
            chosen[net] = keep
            for node in nodes:
                if node != keep:
                    renames[node] = keep
        drain, source = oriented[reference.name]
        gate = _base(device.fingers[0].nodes[1])
        terminals[reference.name] = [chosen[drain], chosen[gate], chosen[source], device.nodes[3]]
    return renames, terminals


def _schematic_names(calls, ports):
    """Schematic net names for one terminal node of each net, MOS terminals first.

    The benches probe internal nodes such as x1.d1, so M1's drain node must carry D1. Each
    extracted net must also stand for one schematic net and the other way round; capacitors
    and resistors may come out turned round, so we take them in whichever order fits the nets
    already paired, once one of their nets is.
    """
    forward, backward, names = {}, {}, {}

    def fits(net, node):
        base = _base(node)
        if (net in ports or base in ports) and base != net:
            return False
        return forward.get(base, net) == net and backward.get(net, base) == base

    def pair(reference, nodes):
        for net, node in zip(reference.nodes, nodes):
            if not fits(net, node):
                raise ExtractError(f"{reference.name}: extracted net {_base(node)} is where the schematic has {net} "
                                   f"(paired so far: {_base(node)} with {forward.get(_base(node), 'nothing')}, "
                                   f"{net} with {backward.get(net, 'nothing')})")
            forward[_base(node)], backward[net] = net, _base(node)
            if net not in ports and net not in names.values() and node not in names:
                names[node] = net

    fixed = [call for call in calls if call[0].cell not in SYMMETRIC]
    for reference, nodes in sorted(fixed, key=lambda call: call[0].cell != "sg13_lv_nmos"):
        pair(reference, nodes)

    pending = [call for call in calls if call[0].cell in SYMMETRIC]
    while pending:
        known = [call for call in pending
                 if any(_base(node) in forward or net in backward for net, node in zip(call[0].nodes, call[1][:2]))]
        reference, nodes = (known or pending)[0]
        pending.remove((reference, nodes))
        turned = [nodes[1], nodes[0], *nodes[2:]]
        direct = all(fits(net, node) for net, node in zip(reference.nodes, nodes))
        pair(reference, nodes if direct else turned)
    return names


def _clean_names(nodes, ports, preferred):
    """ngspice-safe node names: kpex escapes '$' and joins pin labels with '|'."""
    taken = set(ports) | set(preferred.values())
    names = {port: port for port in ports}
    names.update(preferred)
    for node in sorted(nodes):
        if node in names:
            continue
        name = re.sub(r"[^A-Za-z0-9_.]", "_", node.replace("\\$", "$"))
        candidate, count = name, 1
        while candidate in taken:
            candidate, count = f"{name}_{count}", count + 1
        taken.add(candidate)
        names[node] = candidate
    return names


# Conversion

@dataclass
class Result:
    text: str
    pairs: list
    source_resistance_ohm: float
    resistors: int
    capacitors: int


def m1_source_resistance(elements, terminals, references, ground="VSS"):
    """DC resistance from M1's joined source to the VSS port through the extracted resistors.

    M2 is the nmos with its gate on VDD; M1 is the one whose drain is M2's source.
    """
    mos = {reference.name: reference for reference in references if reference.cell == "sg13_lv_nmos"}
    upper = [name for name, reference in mos.items() if reference.nodes[1] == "VDD"]
    if len(upper) != 1:
        raise ExtractError(f"expected one nmos with its gate on VDD, found {upper or 'none'}")
    lower = [name for name, reference in mos.items() if reference.nodes[0] == mos[upper[0]].nodes[2]]
    if len(lower) != 1:
        raise ExtractError(f"expected one nmos under {upper[0]}, found {lower or 'none'}")
    start = terminals[lower[0]][2]

    resistors = [element for element in elements if element[0][0].lower() == "r"]
    index = {}
    for _, a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    if start not in index or ground not in index:
        raise ExtractError(f"no resistor path from {lower[0]}'s source {start} to {ground}")
    rows = np.array([index[a] for _, a, _, _ in resistors])
    columns = np.array([index[b] for _, _, b, _ in resistors])
    conductance = np.array([1.0 / number(value) for *_, value in resistors])
    size = len(index)
    graph = coo_matrix((conductance, (rows, columns)), shape=(size, size)).tocsr()
    _, label = connected_components(graph, directed=False)
    if label[index[start]] != label[index[ground]]:
        raise ExtractError(f"{lower[0]}'s source {start} has no resistor path to {ground}")

    # Nodal solve on the one connected part, with the ground node removed.
    keep = np.flatnonzero(label == label[index[ground]])
    keep = keep[keep != index[ground]]
    position = {node: i for i, node in enumerate(keep)}
    symmetric = graph + graph.T
    degree = np.asarray(symmetric.sum(axis=1)).ravel()
    laplacian = (coo_matrix((degree, (np.arange(size), np.arange(size))), shape=(size, size)) - symmetric).tocsr()
    reduced = laplacian[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    current[position[index[start]]] = 1.0
    resistance = float(spsolve(reduced, current)[position[index[start]]])
    if not np.isfinite(resistance) or resistance < 0:
        raise ExtractError(f"the resistor network gives {resistance} ohm from {lower[0]}'s source to {ground}")
    return resistance


def convert(extracted_text, schematic_text, header=(), cell=CELL):
    """The extracted netlist with the schematic's device calls; raises when the two disagree."""
    extracted = parse(extracted_text, cell)
    schematic = parse(schematic_text, cell)
    if extracted.ports != schematic.ports:
        raise ExtractError(f"extracted ports {' '.join(extracted.ports)} differ from the schematic's "
                           f"{' '.join(schematic.ports)}")
    if schematic.elements:
        raise ExtractError(f"the schematic has bare R/C elements we cannot check: {schematic.elements[0][0]}")

    pairs = match_devices(extracted.devices, schematic.devices)
    renames, terminals = _join_fingers(pairs)

    elements = []
    for name, a, b, value in extracted.elements:
        a, b = renames.get(a, a), renames.get(b, b)
        if a != b:
            elements.append([name, a, b, value])
    calls = []
    for reference, device in pairs:
        nodes = terminals.get(reference.name, device.nodes)
        calls.append((reference, [renames.get(node, node) for node in nodes]))

    used = {node for _, nodes in calls for node in nodes} | {node for element in elements for node in element[1:3]}
    names = _clean_names(used, extracted.ports, _schematic_names(calls, extracted.ports))
    resistance = m1_source_resistance(elements, terminals, schematic.devices)

    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {cell} {' '.join(extracted.ports)}")
    lines.append("* kit devices, parameters as in the schematic")
    for reference, nodes in calls:
        lines.append(f"{reference.name} {' '.join(names[node] for node in nodes)} {reference.cell} {reference.text}")
    lines.append("* wiring parasitics")
    for name, a, b, value in elements:
        lines.append(f"{name} {names[a]} {names[b]} {value}")
    lines.append(f".ends {cell}")
    count = {kind: sum(1 for element in elements if element[0][0].lower() == kind) for kind in "rc"}
    return Result("\n".join(lines) + "\n", pairs, resistance, count["r"], count["c"])


# Running KLayout-PEX

def run_kpex(gds, schematic, folder, kpex=KPEX, cell=CELL):
    """The 2.5D RC netlist of the cell and the seconds kpex took; any failure raises."""
    kpex, gds = Path(kpex).absolute(), Path(gds).absolute()
    if not kpex.is_file():
        raise ExtractError(f"no KLayout-PEX at {kpex}; make pex-venv builds it")
    if not gds.is_file():
        raise ExtractError(f"no layout at {gds}; make layout draws it")
    if not shutil.which(os.environ.get("KPEX_KLAYOUT_EXE", "klayout")):
        raise ExtractError("klayout is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "tmp").mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", TMPDIR=str(folder / "tmp"),
               KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", OMP_NUM_THREADS="1")
    result_file = folder / "kpex_result.json"

    # MIMs stay black boxes, so that cap_cmim's model alone carries their capacitance.
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds),
               "--schematic", str(Path(schematic).absolute()), "--cell", cell, "--2.5D", "--mode", "RC",
               "--blackbox", "y", "--threads", "1", "--out-dir", str(folder.absolute() / "pex"),
               "--out-result", str(result_file.absolute())]
    start = time.monotonic()
    try:
        run = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=KPEX_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"KLayout-PEX ran past {KPEX_TIMEOUT_S} s on {gds}") from None
    seconds = time.monotonic() - start
    (folder / "kpex.out").write_text(run.stdout + run.stderr, encoding="utf-8")
    if run.returncode != 0:
        raise ExtractError(f"KLayout-PEX exited {run.returncode}; see {folder / 'kpex.out'}:\n"
                           f"{(run.stdout + run.stderr)[-2000:]}")
    try:
        result = json.loads(result_file.read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError) as error:
        raise ExtractError(f"{result_file}: no readable KLayout-PEX result ({error})") from None
    if result.get("exit_code") != 0 or result.get("errors") or result.get("check_problems"):
        raise ExtractError(f"KLayout-PEX reports a failed run in {result_file}: exit code "
                           f"{result.get('exit_code')}, errors {result.get('errors')}, "
                           f"check problems {result.get('check_problems')}")
    netlists = [entry["path"] for entry in result.get("files", [])
                if entry.get("kind") == "netlist" and not entry.get("reduced")]
    if len(netlists) != 1:
        raise ExtractError(f"KLayout-PEX listed {len(netlists)} 2.5D netlists in {result_file}")
    return Path(netlists[0]), seconds, result.get("warnings", [])


def extract(sizing_path, gds, output, work, kpex=KPEX):
    sizing = load(sizing_path)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    schematic = work / f"{CELL}_schematic.spice"
    schematic.write_text(render(sizing, source=str(sizing_path)), encoding="utf-8")
    netlist, seconds, warnings = run_kpex(gds, schematic, work / "kpex", kpex)
    header = [f"{CELL}: extracted by KLayout-PEX (2.5D, RC) from {gds}, devices from {sizing_path}",
              "Generated by hespeak/extract.py; rerun make extract."]
    result = convert(netlist.read_text(encoding="utf-8"), schematic.read_text(encoding="utf-8"), header)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(result.text, encoding="utf-8")
    return result, seconds, warnings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hespeak.extract",
                                     description="Extract lna_core with KLayout-PEX into a netlist for ngspice.")
    parser.add_argument("sizing", help="sizing file, e.g. design/lna_sizing.toml")
    parser.add_argument("gds", help="layout, e.g. build/gds/lna_core.gds")
    parser.add_argument("output", help="netlist to write, e.g. build/extracted/lna_core.spice")
    parser.add_argument("--work", default="build/extracted/work", help="KLayout-PEX run folder")
    parser.add_argument("--kpex", default=os.environ.get("KPEX", str(KPEX)), help="kpex executable")
    args = parser.parse_args(argv)

    try:
        result, seconds, warnings = extract(args.sizing, args.gds, args.output, args.work, args.kpex)
    except (ExtractError, SizingError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for warning in warnings:
        print(f"KLayout-PEX: {warning.splitlines()[0]}")
    print(f"KLayout-PEX took {seconds:.0f} s")
    print(f"devices: {len(result.pairs)} as in the schematic; parasitics: {result.resistors} R, {result.capacitors} C")
    print(f"M1 source to VSS through the wiring: {result.source_resistance_ohm:.3g} Ohm")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
