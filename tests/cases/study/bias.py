"""Corners, start-up, mismatch budget and Monte Carlo of the cgm_ref bias for the LNA stack."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

import numpy as np
from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna  # noqa: E402

from hespeak import mismatch  # noqa: E402
from hespeak.headroom import Headroom, HeadroomError, check  # noqa: E402
from hespeak.netlist import render  # noqa: E402
from hespeak.sim import Job, SimError, columns, figures, run_all  # noqa: E402
from hespeak.sizing import LAYOUT_GRID_UM, SizingError, load  # noqa: E402

BUILD = lna.BUILD / "bias"
REFERENCE = lna.HERE / "cgm_ref.spice"

CORNERS = lna.corners(with_crossings=True)
LOCKED = lna.corners()

# supply current (the limits file is in mA)
IDD_LIMIT = lna.limit("idd", "max") * 1e-3
IDD_DESIGN = 3.85e-3
HELD = ("hot_lowres", "ff_hot_lowres")

# study targets
CHAIN_WINDOW = (0.2e-3, 0.3e-3)
GM_SPREAD = 0.10
GM_CORNERS = ("tt", "slow_hot", "fast_cold")

# below this M1 current an .op has found the zero-current state
ON_CURRENT = 0.1e-3

# sensitivity steps
VT_SHIFT = 1e-3
LENGTH_STEP = 2e-9
RESISTOR_STEP = 1.01

# Monte Carlo
MC_RUNS = 8
MC_RUN_SAMPLES = 25
MC_SEED = 1001
RPPD_SAMPLES = 400
RPPD_SEED = 77

# supply rise times, each held to five times the rise
RAMPS = (10e-6, 10e-3)

# M1 instance counts for the budget at the same total width
SPLITS = (1, 2, 3, 4, 5, 6)


class StudyError(Exception):
    pass


# LNA stack

def read_sizing():
    path = lna.ROOT / "design" / "lna_sizing.toml"
    try:
        return load(path)
    except SizingError as error:
        raise SystemExit(f"bias.py: {error}") from None


SIZING = read_sizing()
M1, M2 = SIZING.m1, SIZING.m2
STACK = "\n".join(line for line in render(SIZING).splitlines() if line.startswith(("XRB", "XM1", "XM2")))


def probe(owner, kind, quantity):
    return f"@n.{owner.lower()}.nsg13_lv_{kind}[{quantity}]"


def m1_probe(quantity):
    return probe(lna.M1_NAME, "nmos", quantity)


def describe_stack():
    return (f"M1 {M1.w_um:g}u/{M1.l_um:g}u ng={M1.ng}, "
            f"M2 {M2.w_um:g}u/{M2.l_um:g}u ng={M2.ng}, rfmode=1")


# reference netlist

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def si_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise StudyError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


def read_instances(text, source):
    found, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1:] != ["cgm_ref", "VB", "VDD", "VSS"]:
                raise StudyError(f"{source}:{number}: expected .subckt cgm_ref VB VDD VSS")
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            raise StudyError(f"{source}:{number}: line outside the subcircuit: {line}")
        if not head.startswith("x"):
            raise StudyError(f"{source}:{number}: only kit subcircuits belong here: {line}")
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        # m= would make the instances one mismatch draw
        if "m" in params:
            raise StudyError(f"{source}:{number}: m= is not allowed, repeat the instance")
        if plain[-1] not in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"):
            raise StudyError(f"{source}:{number}: {plain[-1]} is not one of the kit devices allowed here")
        found.append(Instance(words[0], tuple(plain[:-1]), plain[-1], params))
    if not found:
        raise StudyError(f"no instances in {source}")
    return found


def is_startup(name):
    return name.upper().startswith("XSU")


def is_replica(name):
    return name.upper().startswith("XRP")


@dataclass(frozen=True)
class Group:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    members: tuple
    nodes: tuple

    @property
    def count(self):
        return len(self.members)

    @property
    def area(self):
        return self.w * self.l * self.count


def mos_groups(instances):
    grouped = {}
    for instance in instances:
        if instance.model == "rppd":
            continue
        # start-up devices differ from each other, so each is a group of its own
        key = instance.name.upper() if is_startup(instance.name) else re.sub(r"\d+$", "", instance.name.upper())
        grouped.setdefault(key, []).append(instance)
    groups = []
    for name, members in grouped.items():
        first = members[0]
        for other in members[1:]:
            if (other.model, other.nodes, other.params) != (first.model, first.nodes, first.params):
                raise StudyError(f"{other.name} differs from {first.name} in the same group")
        groups.append(Group(name, first.model.removeprefix("sg13_lv_"), si_value(first.params["w"]),
                            si_value(first.params["l"]), int(first.params.get("ng", "1")),
                            tuple(member.name for member in members), first.nodes))
    return groups


@dataclass(frozen=True)
class Circuit:
    """A reference netlist with the facts the benches need about it."""

    label: str
    text: str
    groups: tuple
    resistor: Instance

    @classmethod
    def parse(cls, label, text):
        instances = read_instances(text, label)
        groups = tuple(mos_groups(instances))
        names = [group.name for group in groups]
        if not any(is_replica(name) for name in names):
            raise StudyError(f"{label}: no replica (XRP) in the reference")
        if "XRC" not in names:
            raise StudyError(f"{label}: no replica cascode (XRC) in the reference")
        if sum(is_startup(name) for name in names) != 3:
            raise StudyError(f"{label}: expected three start-up devices")
        resistors = [instance for instance in instances if instance.model == "rppd"]
        if len(resistors) != 1:
            raise StudyError(f"{label}: expected one rppd, found {len(resistors)}")
        return cls(label, text, groups, resistors[0])

    @property
    def replica(self):
        return [group for group in self.groups if is_replica(group.name)]

    @property
    def budget_groups(self):
        return [group for group in self.groups if not is_startup(group.name)]

    @property
    def replica_top(self):
        """The replica level whose drain is on the cascode's source."""
        cascode = next(group for group in self.groups if group.name == "XRC")
        return next(group for group in self.replica if group.nodes[0] == cascode.nodes[2])

    @property
    def internal_nodes(self):
        nodes = {node for group in self.groups for node in group.nodes} | set(self.resistor.nodes)
        return sorted(nodes - {"VB", "VDD", "VSS"})

    @property
    def pmos_gates(self):
        return sorted({group.nodes[1] for group in self.budget_groups if group.kind == "pmos"})

    @property
    def without_startup(self):
        return "\n".join(line for line in self.text.splitlines() if not is_startup(line)) + "\n"

    def guess(self, vdd, prefix=""):
        """Nodeset values near the on state, a starting point for the .op only."""
        return " ".join([f"v({prefix}vb)=0.6", f"v({prefix}g1)=0.6"]
                        + [f"v({prefix}xref.{node})={vdd - 0.6:.3g}" for node in self.pmos_gates])

    def start(self, values):
        """Nodeset values at a solved operating point, so that small changes converge from there."""
        nodes = {"vb": values["v_b"], "g1": values["v_g1"], "d1": values["v_ds1"], "d2": values["node_d2"]}
        nodes.update({f"xref.{node}": values[f"node_{node}"] for node in self.internal_nodes})
        return " ".join(f"v({node})={volts:.9g}" for node, volts in nodes.items())


def reference():
    return Circuit.parse(REFERENCE.name, REFERENCE.read_text())


# replica options

CORE_NMOS = dict(w=10e-6, l=10e-6, diode_units=2, ratio=8)
PMOS_UNIT = dict(w=40e-6, l=5e-6, ng=4)
BRANCH_UNITS = 2
RPPD_WIDTH = 4e-6

# tuned field, its grid step and a first guess of M1's current as a power of it
TUNING = {"width": ("width", 0.01e-6, -1.0), "resistor": ("resistor_length", 0.1e-6, -1.5)}


@dataclass(frozen=True)
class Design:
    """One sizing of the reference for the option study.

    The replica is levels segments in series, each level units instances of
    width by length. With output_units at 0 the replica is the core's own
    resistor device, each instance ratio times as wide.
    """

    label: str
    length: float
    levels: int
    width: float
    units: int
    output_units: int
    resistor_length: float
    cascode_width: float
    branch_units: int = BRANCH_UNITS
    tune: str = "width"

    @property
    def in_core(self):
        return self.output_units == 0


def um(value):
    return f"{value * 1e6:.6g}u"


def nmos_line(name, drain, gate, source, w, l, ng=1):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={um(w)} l={um(l)} ng={ng}"


def pmos_line(name, drain, gate):
    return (f"{name} {drain} {gate} VDD VDD sg13_lv_pmos w={um(PMOS_UNIT['w'])} l={um(PMOS_UNIT['l'])} "
            f"ng={PMOS_UNIT['ng']}")


def segment_stack(prefix, tag, drain, gate, source, design, fingers=1):
    width = design.width * fingers
    if design.levels == 1:
        return [nmos_line(f"{prefix}{k + 1}", drain, gate, source, width, design.length, fingers)
                for k in range(design.units)]
    if design.levels > 26:
        raise StudyError(f"{design.label}: too many levels")
    nodes = [drain] + [f"{tag}{j}" for j in range(1, design.levels)] + [source]
    return [nmos_line(f"{prefix}{chr(ord('A') + j)}{k + 1}", nodes[j], gate, nodes[j + 1], width,
                      design.length, fingers)
            for j in range(design.levels) for k in range(design.units)]


def design_netlist(design):
    lines = [f"* {design.label}", ".subckt cgm_ref VB VDD VSS"]
    if design.in_core:
        lines += segment_stack("XNR", "b", "gp", "VB", "rs", design, CORE_NMOS["ratio"])
        sense = "VB"
    else:
        lines += [nmos_line(f"XND{k + 1}", "gn", "gn", "VSS", CORE_NMOS["w"], CORE_NMOS["l"])
                  for k in range(CORE_NMOS["diode_units"])]
        lines += [nmos_line(f"XNR{k + 1}", "gp", "gn", "rs", CORE_NMOS["w"], CORE_NMOS["l"])
                  for k in range(CORE_NMOS["diode_units"] * CORE_NMOS["ratio"])]
        sense = "gn"
    lines.append(f"XRS rs VSS VSS rppd w={um(RPPD_WIDTH)} l={um(design.resistor_length)} b=0")
    lines += [pmos_line(f"XPD{k + 1}", "gp", "gp") for k in range(design.branch_units)]
    lines += [pmos_line(f"XPN{k + 1}", sense, "gp") for k in range(design.branch_units)]
    lines += [pmos_line(f"XPO{k + 1}", "VB", "gp") for k in range(design.output_units)]
    lines.append(nmos_line("XRC1", "VB", "VDD", "rep", design.cascode_width, M2.l_um * 1e-6))
    lines += segment_stack("XRP", "r", "rep", "VB", "VSS", design)
    lines += ["XSU1 kick VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1",
              f"XSU2 kick {sense} VSS VSS sg13_lv_nmos w=1u l=1u ng=1",
              "XSU3 gp kick VSS VSS sg13_lv_nmos w=1u l=1u ng=1",
              ".ends cgm_ref"]
    return "\n".join(lines) + "\n"


# Every option draws about 0.25 mA at tt in its bias chain (six output units into the replica).
# In the core, the core's resistor device is the replica, each instance eight times as wide.
OPTIONS = (
    Design("one device, L 0.13", 0.13e-6, 1, 8e-6, 1, 6, 71e-6, 4e-6),
    Design("one device, L 0.26", 0.26e-6, 1, 6e-6, 1, 6, 71e-6, 4e-6),
    Design("one device, L 0.5", 0.5e-6, 1, 7.4e-6, 1, 6, 71e-6, 4e-6),
    Design("one device, L 1", 1e-6, 1, 11e-6, 1, 6, 71e-6, 4e-6),
    Design("2 x 0.13 in series", 0.13e-6, 2, 8e-6, 2, 6, 71e-6, 4e-6),
    Design("8 x 0.13 in series", 0.13e-6, 8, 8e-6, 8, 6, 71e-6, 4e-6),
    Design("in the core, 8 x 0.13", 0.13e-6, 8, 10e-6, 4, 0, 16e-6, 3.5e-6, branch_units=5, tune="resistor"),
)


def chosen(circuit):
    """cgm_ref.spice's family, replica fingers as long as M1's and as wide as the reference's."""
    # The replica keeps the 6.67 um finger of the first attempt's M1 (40.02 um over six fingers),
    # which no longer matches M1's own finger, so its width comes from the reference.
    finger = round(circuit.replica[0].w * 1e6 / LAYOUT_GRID_UM) * LAYOUT_GRID_UM
    return Design(f"4 x {M1.l_um:g} in series", M1.l_um * 1e-6, 4, finger * 1e-6, 5, 6,
                  si_value(circuit.resistor.params["l"]), 4e-6, tune="resistor")


# benches

def fill(deck, **values):
    return Template((lna.HERE / deck).read_text()).substitute(values)


def read_figures(names):
    return lambda folder, log: figures(log, names, f"{folder}/ngspice.log")


def simulate(benches, workers):
    """Run (job, reader) pairs and give each key its figures; a failed run or missing figure stops the study."""
    keys = list(benches)
    logs = run_all([benches[key][0] for key in keys], workers)
    results = {}
    for key, log in zip(keys, logs):
        job, read = benches[key]
        results[key] = read(job.folder, log)
    return results


def corner_values(corner):
    return dict(corner=corner.name, process=corner.process, res=corner.res, cap=corner.cap,
                temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}")


OP_NAMES = ["i_total", "i_reference", "i_stack", "i_m1", "g_m1", "v_dsat1", "v_b", "v_g1", "v_ds1",
            "v_replica", "v_kick", "i_core", "r_core"]


def op_bench(case, corner, circuit):
    resistor = circuit.resistor
    top = resistor.nodes[0] if resistor.nodes[1] == "VSS" else resistor.nodes[1]
    feeding = [group for group in circuit.groups if group.nodes[2] == top]
    if not feeding:
        raise StudyError(f"no device has its source on {top}, the top of {resistor.name}")
    core = " + ".join(f"abs({probe('xref.' + member, group.kind, 'ids')})"
                      for group in feeding for member in group.members)

    lines, names = [], []
    for group in circuit.groups:
        key, owner = group.name.lower(), "xref." + group.members[0]
        lines += [f"let ids_{key} = abs({probe(owner, group.kind, 'ids')})",
                  f"let gm_{key} = abs({probe(owner, group.kind, 'gm')})"]
        names += [f"ids_{key}", f"gm_{key}"]
    for node in circuit.internal_nodes:
        lines.append(f"let node_{node} = v(xref.{node})")
        names.append(f"node_{node}")
    lines += ["let node_d2 = v(d2)", "let node_vdd = v(vdd)"]
    names += ["node_d2", "node_vdd"]
    lines += [f"print {name}" for name in names]

    deck = fill("bias_op.cir", **corner_values(corner), stack=STACK, guess=circuit.guess(corner.vdd),
                m1_current=m1_probe("ids"), m1_gm=m1_probe("gm"), m1_vdsat=m1_probe("vdss"), core_current=core,
                probes="\n".join(lines))
    return Job(case, deck, BUILD / case, {"cgm_ref.spice": circuit.text}), read_figures(OP_NAMES + names)


def startup_bench(corner, circuit, variant, ramp):
    with_startup = variant == "with start-up"
    case = f"startup_{corner.name}_{'with' if with_startup else 'without'}_{ramp * 1e6:g}us"
    stop = 5 * ramp
    high = set(circuit.pmos_gates)
    nodeset = " ".join(f"v(xref.{node})={corner.vdd if node in high else 0}"
                       for node in circuit.internal_nodes if node != "kick")
    deck = fill("bias_startup.cir", **corner_values(corner), stack=STACK, variant=variant, nodeset=nodeset,
                ramp=f"{ramp:g}", step=f"{stop / 2000:g}", stop=f"{stop:g}")
    text = circuit.text if with_startup else circuit.without_startup

    def read(folder, log):
        values = figures(log, ["i_offset_op"], f"{folder}/ngspice.log")
        data = columns(folder / "release.txt", 2)
        if data.shape[0] < 10 or data[-1, 0] < 0.99 * stop:
            raise StudyError(f"{folder}/release.txt: the transient stopped at {data[-1, 0]:g} s "
                             f"after {data.shape[0]} points")
        values["time"], values["current"] = data.T
        return values

    return Job(case, deck, BUILD / case, {"cgm_ref.spice": text}), read


def shift_bench(circuit, tt, prefix=""):
    case = f"{prefix}shift_tt"
    lines, names = [], []

    def shifted(key, moves, restore):
        for direction, move in zip(("up", "down"), moves):
            name = f"shift_{key}_{direction}"
            lines.extend(move + ["op", f"let {name} = {m1_probe('ids')}", f"print {name}"] + restore)
            names.append(name)

    devices = [(group.name, group.kind, ["xref." + member for member in group.members]) for group in circuit.groups]
    devices += [("XM1", "nmos", [lna.M1_NAME]), ("XM2", "nmos", ["xm2"])]
    for name, kind, owners in devices:
        moves = [[f"alter {probe(owner, kind, 'delvto')} = {sign * VT_SHIFT:g}" for owner in owners]
                 for sign in (1, -1)]
        shifted(name.lower(), moves, [f"alter {probe(owner, kind, 'delvto')} = 0" for owner in owners])
    owner = f"@n.xref.{circuit.resistor.name.lower()}.nr1[m]"
    shifted(circuit.resistor.name.lower(),
            [[f"alter {owner} = {RESISTOR_STEP}"], [f"alter {owner} = {1 / RESISTOR_STEP}"]],
            [f"alter {owner} = 1"])

    deck = fill("bias_sens.cir", stack=STACK, m1_current=m1_probe("ids"), guess=circuit.start(tt),
                shifts="\n".join(lines))
    return Job(case, deck, BUILD / case, {"cgm_ref.spice": circuit.text}), read_figures(["i_nominal"] + names)


def device_specs(circuit, tt):
    """Each budget device's size, rfmode and d, g, s, b voltages at tt."""
    def volts(node):
        if node == "VSS":
            return 0.0
        if node == "VDD":
            return tt["node_vdd"]
        if node == "VB":
            return tt["v_b"]
        return tt[f"node_{node}"]

    devices = {group.name: dict(kind=group.kind, w=group.w, l=group.l, ng=group.ng, rfmode=0,
                                volts=[volts(node) for node in group.nodes],
                                rfcheck=is_replica(group.name) or group.name == "XRC")
               for group in circuit.budget_groups}
    devices["XM1"] = dict(kind="nmos", w=M1.w_um * 1e-6, l=M1.l_um * 1e-6, ng=M1.ng, rfmode=1, rfcheck=False,
                          volts=[tt["v_ds1"], tt["v_g1"], 0.0, 0.0])
    devices["XM2"] = dict(kind="nmos", w=M2.w_um * 1e-6, l=M2.l_um * 1e-6, ng=M2.ng, rfmode=1, rfcheck=False,
                          volts=[tt["node_d2"], tt["node_vdd"], tt["v_ds1"], 0.0])
    return devices


def device_bench(devices, case="device_tt"):
    lines, probes, names = [], [], []
    for name, spec in devices.items():
        key, kind = name.lower(), spec["kind"]
        lines += [f"V{key}_{terminal} {key}_{terminal} 0 dc {volts:.9g}"
                  for terminal, volts in zip("dgsb", spec["volts"])]
        variants = {"n": (spec["l"], spec["rfmode"]), "p": (spec["l"] + LENGTH_STEP, spec["rfmode"]),
                    "m": (spec["l"] - LENGTH_STEP, spec["rfmode"])}
        if spec["rfcheck"]:
            variants["r"] = (spec["l"], 1)
        terminals = " ".join(f"{key}_{terminal}" for terminal in "dgsb")
        for suffix, (length, rfmode) in variants.items():
            extra = f" rfmode={rfmode}" if rfmode else ""
            lines.append(f"X{key}{suffix} {terminals} sg13_lv_{kind} w={spec['w']:.6g} l={length:.6g} "
                         f"ng={spec['ng']}{extra}")
        current = {suffix: f"abs({probe(f'x{key}{suffix}', kind, 'ids')})" for suffix in variants}
        probes += [f"let dl_{key} = ({current['p']} - {current['m']}) / ({2 * LENGTH_STEP:g} * {current['n']})",
                   f"let gmid_{key} = abs({probe(f'x{key}n', kind, 'gm')}) / {current['n']}"]
        names += [f"dl_{key}", f"gmid_{key}"]
        if "r" in current:
            probes.append(f"let rf_{key} = {current['r']} / {current['n']}")
            names.append(f"rf_{key}")
    probes += [f"print {name}" for name in names]
    deck = fill("device_sens.cir", devices="\n".join(lines), probes="\n".join(probes))
    return Job(case, deck, BUILD / case), read_figures(names)


def rppd_bench(resistor, case="rppd_mc"):
    size = f"w={resistor.params['w']} l={resistor.params['l']} b=0"
    copies, probes = [], []
    for index in range(RPPD_SAMPLES):
        copies += [f"XRS{index} top sense{index} 0 rppd {size}", f"VS{index} sense{index} 0 dc 0"]
        probes.append(f"let conductance[{index}] = i(VS{index})")
    deck = fill("rppd_mc.cir", samples=RPPD_SAMPLES, copies="\n".join(copies), probes="\n".join(probes))
    return Job(case, deck, BUILD / case, seed=RPPD_SEED), read_figures(["average", "relative"])


def mc_bench(run, circuit):
    replica = "xref." + circuit.replica_top.members[0]
    copies, guesses, probes = [], [], []
    for index in range(MC_RUN_SAMPLES):
        copy = f"xs{index}"
        copies.append(f"XS{index} supply sample")
        guesses.append(circuit.guess(CORNERS["tt"].vdd, prefix=f"{copy}."))
        probes += [f"let current[{index}] = {probe(f'{copy}.{lna.M1_NAME}', 'nmos', 'ids')}",
                   f"let total[{index}] = i(v.{copy}.vsample)",
                   f"let draw[{index}] = {probe(f'{copy}.{lna.M1_NAME}', 'nmos', 'delvto')}",
                   f"let replica[{index}] = {probe(f'{copy}.{replica}', 'nmos', 'delvto')}"]
    deck = fill("bias_mc.cir", stack=STACK, samples=MC_RUN_SAMPLES, copies="\n".join(copies),
                guess=" ".join(guesses), probes="\n".join(probes))

    def read(folder, log):
        data = columns(folder / "mc.txt", 5)
        if not np.array_equal(data[:, 0], np.arange(MC_RUN_SAMPLES)):
            raise StudyError(f"{folder}/mc.txt: expected samples 0 to {MC_RUN_SAMPLES - 1}")
        return data[:, 1:]

    case = f"mc_{run}"
    return Job(case, deck, BUILD / case, {"cgm_ref.spice": circuit.text}, seed=MC_SEED + run), read


# budget

@dataclass
class Budget:
    result: mismatch.Budget
    entries: list
    rows: list
    resistor_slope: float
    resistor_sigma: float
    startup_slope: float
    rf_ratios: dict


def mismatch_budget(circuit, tt, shifts, sens, rppd):
    # Two solves from different nodesets agree only to about reltol (1e-6), so we allow ten times that.
    base = shifts["i_nominal"]
    if abs(base - tt["i_m1"]) > 1e-5 * tt["i_m1"]:
        raise StudyError(f"{circuit.label}: the shift bench and the tt corner disagree on M1's current")

    def slope(key):
        return (shifts[f"shift_{key}_up"] - shifts[f"shift_{key}_down"]) / (2 * VT_SHIFT * base)

    gm_id = {group.name: tt[f"gm_{group.name.lower()}"] / tt[f"ids_{group.name.lower()}"] for group in circuit.groups}
    gm_id["XM1"] = tt["g_m1"] / tt["i_m1"]
    gm_id["XM2"] = sens["gmid_xm2"]
    sizes = {group.name: (group.kind, group.w, group.l, group.count) for group in circuit.budget_groups}
    sizes["XM1"] = ("nmos", M1.w_um * 1e-6, M1.l_um * 1e-6, 1)
    sizes["XM2"] = ("nmos", M2.w_um * 1e-6, M2.l_um * 1e-6, 1)

    entries, rows = [], []
    for name, (kind, w, l, count) in sizes.items():
        key = name.lower()
        vt_slope = slope(key)
        gain = abs(vt_slope) / gm_id[name]
        entries.append(mismatch.Device(name=name, kind=kind, w=w, l=l, count=count, gm_id=gm_id[name],
                                       dl_sens=sens[f"dl_{key}"], gain=gain, sign=1 if vt_slope <= 0 else -1))
        rows.append((name, kind, w * 1e6, l * 1e6, count, gm_id[name], sens[f"gmid_{key}"],
                     sens[f"dl_{key}"] * LENGTH_STEP * 100, vt_slope * 1e-3 * 100, gain))

    key = circuit.resistor.name.lower()
    resistor_slope = ((shifts[f"shift_{key}_up"] - shifts[f"shift_{key}_down"])
                      / ((1 / RESISTOR_STEP - RESISTOR_STEP) * base))
    entries.append(mismatch.Resistor(name=circuit.resistor.name, sigma=rppd["relative"], gain=abs(resistor_slope),
                                     sign=1 if resistor_slope <= 0 else -1))
    startup = max(abs(slope(group.name.lower())) for group in circuit.groups if is_startup(group.name))
    rf_ratios = {group.name: sens[f"rf_{group.name.lower()}"] for group in circuit.budget_groups
                 if is_replica(group.name) or group.name == "XRC"}
    return Budget(mismatch.budget(entries), entries, rows, resistor_slope, rppd["relative"], startup, rf_ratios)


def gm_spread(ops):
    return {name: ops[name]["g_m1"] / ops["tt"]["g_m1"] - 1 for name in ops}


# reports

def table(header, rows, formats):
    widths = [max(len(h), *(len(f.format(row[i])) for row in rows)) for i, (h, f) in enumerate(zip(header, formats))]
    print("  " + "  ".join(h.rjust(w) for h, w in zip(header, widths)))
    for row in rows:
        print("  " + "  ".join(f.format(value).rjust(w) for value, f, w in zip(row, formats, widths)))


def corner_label(name):
    return name if name in LOCKED else f"{name} (crossing)"


def held_text():
    return " and ".join(HELD) + f" at or under {IDD_DESIGN * 1e3:.2f} mA"


def report_area(circuit):
    print(f"Gate area of {REFERENCE.name}")
    rows = [(group.name, group.kind, group.w * 1e6, group.l * 1e6, group.ng, group.count, group.area * 1e12)
            for group in circuit.groups]
    table(("group", "kind", "w um", "l um", "ng", "count", "area um2"), rows,
          ("{}", "{}", "{:.3f}", "{:.2f}", "{}", "{}", "{:.1f}"))
    total = sum(group.area for group in circuit.groups)
    mirror = sum(group.area for group in circuit.budget_groups if group.kind == "pmos")
    replica = sum(group.area for group in circuit.replica)
    print(f"  total {total * 1e12:.0f} um2, PMOS mirror {mirror * 1e12:.0f} um2, replica {replica * 1e12:.1f} um2")
    print()


def report_corners(circuit, ops, misses):
    print(f"Corners: LNA stack ({describe_stack()}) biased from {REFERENCE.name}")
    print(f"  VDsat1 is {m1_probe('vdss')}, gm is M1's, ref is the whole bias chain")
    replica = circuit.replica_top
    tt = ops["tt"]
    rows = []
    for name, values in ops.items():
        rows.append((corner_label(name), values["i_total"] * 1e3, values["i_m1"] * 1e3,
                     values["i_reference"] * 1e3, values["v_b"], values["v_ds1"], values["v_dsat1"],
                     values["v_ds1"] - values["v_dsat1"], values["g_m1"] * 1e3, values["g_m1"] / tt["g_m1"],
                     values["v_replica"], values["i_m1"] / values[f"ids_{replica.name.lower()}"] / replica.count,
                     values["i_core"] * 1e6, values["r_core"] / 1e3))
    table(("corner", "total mA", "M1 mA", "ref mA", "VB V", "VDS1 V", "VDsat1 V", "VDS1-VDsat1", "gm1 mS",
           "gm1/tt", "VDS rep V", "M1/rep", "core uA", "R kohm"), rows,
          ("{}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.2f}", "{:.3f}",
           "{:.3f}", "{:.2f}", "{:.1f}", "{:.3f}"))

    for name, values in ops.items():
        if abs(values["i_total"] - values["i_reference"] - values["i_stack"]) > 1e-3 * values["i_total"]:
            raise StudyError(f"op_{name}: supply current does not add up")
        if values["i_m1"] < ON_CURRENT:
            misses.append(f".op at {name} found the zero-current state")
        if name in LOCKED and values["i_total"] > IDD_LIMIT:
            misses.append(f"total current {values['i_total'] * 1e3:.3f} mA at {name}, "
                          f"over the {IDD_LIMIT * 1e3:.1f} mA limit")
    try:
        check(Headroom(name, ops[name]["v_ds1"], ops[name]["v_dsat1"]) for name in LOCKED)
    except HeadroomError as error:
        misses.append(str(error))

    chain = tt["i_reference"]
    spread = gm_spread(ops)
    print(f"  bias chain at tt {chain * 1e3:.3f} mA (window {CHAIN_WINDOW[0] * 1e3:.1f} to "
          f"{CHAIN_WINDOW[1] * 1e3:.1f} mA)")
    for name in HELD:
        total = ops[name]["i_total"]
        print(f"  {corner_label(name)} total {total * 1e3:.3f} mA against the {IDD_DESIGN * 1e3:.2f} mA design value "
              f"(margin {(IDD_DESIGN - total) * 1e3:.3f} mA) and the {IDD_LIMIT * 1e3:.1f} mA limit "
              f"(margin {(IDD_LIMIT - total) * 1e3:.3f} mA), {name} / tt = {total / tt['i_total']:.3f}")
        if total > IDD_DESIGN:
            misses.append(f"total current {total * 1e3:.3f} mA at {name}, over {IDD_DESIGN * 1e3:.2f} mA")
    print("  gm1 against tt: " + ", ".join(f"{name} {spread[name] * 100:+.1f} %" for name in spread))
    if not CHAIN_WINDOW[0] <= chain <= CHAIN_WINDOW[1]:
        misses.append(f"bias chain draws {chain * 1e3:.3f} mA at tt")
    for name in GM_CORNERS:
        if abs(spread[name]) > GM_SPREAD:
            misses.append(f"gm1 at {name} is {spread[name] * 100:+.1f} % from tt")
    print()


def report_startup(ops, ramps, misses):
    print("Start-up: .op from an off-state nodeset, and supply ramps from zero (held to five times the rise)")
    rows = []
    for name, op in ops.items():
        on = op["i_total"]
        for variant in ("with start-up", "without start-up"):
            row = [name, variant, on * 1e3, ramps[(name, variant, RAMPS[0])]["i_offset_op"] * 1e3]
            for ramp in RAMPS:
                values = ramps[(name, variant, ramp)]
                end = values["current"][-1]
                above = np.nonzero(values["current"] >= 0.9 * on)[0]
                row += [end * 1e3, f"{values['time'][above[0]] * 1e6:.1f}" if above.size else "never"]
                if variant == "with start-up":
                    if abs(values["i_offset_op"] - on) > 0.01 * on:
                        misses.append(f"off-state .op at {name} lands at {values['i_offset_op'] * 1e3:.3f} mA")
                    if abs(end - on) > 0.01 * on:
                        misses.append(f"{ramp * 1e6:g} us ramp at {name} ends at {end * 1e3:.4f} mA")
                    if not above.size:
                        misses.append(f"{ramp * 1e6:g} us ramp at {name} never reaches 90 %")
            rows.append(row)
    header = ["corner", "variant", "op mA", "op from off mA"]
    formats = ["{}", "{}", "{:.3f}", "{:.4f}"]
    for ramp in RAMPS:
        header += [f"{ramp * 1e6:g} us ramp, end mA", "90 % at us"]
        formats += ["{:.4f}", "{}"]
    table(header, rows, formats)
    dead = [name for name, op in ops.items()
            if abs(ramps[(name, "without start-up", RAMPS[0])]["i_offset_op"] - op["i_total"]) > 0.01 * op["i_total"]]
    if dead:
        print(f"  without XSU1 to XSU3 the off-state .op stays off at {', '.join(dead)}, "
              f"so the .op needs the start-up there")
    else:
        print("  the off-state .op reaches the on state without XSU1 to XSU3 at every corner")
    print()


def report_budget(circuit, budget, misses):
    print("Sensitivities at tt (gm/Id from the bench .op and alone, dI/I for +2 nm of L alone, "
          "dI1/I1 for +1 mV of VT on the whole group in the bench)")
    table(("group", "kind", "w um", "l um", "count", "gm/Id", "gm/Id alone", "dI/I %/2nm", "dI1/I1 %/mV",
           "gain"), budget.rows,
          ("{}", "{}", "{:.2f}", "{:.2f}", "{}", "{:.2f}", "{:.2f}", "{:+.3f}", "{:+.4f}", "{:.3f}"))
    print("  replica groups and cascode with rfmode=1 at the same bias draw "
          + ", ".join(f"{name} {ratio:.9f}" for name, ratio in budget.rf_ratios.items())
          + " times their rfmode=0 current")
    resistor = circuit.resistor
    print(f"  {resistor.name} rppd w={resistor.params['w']} l={resistor.params['l']}: sigma(R)/R "
          f"{budget.resistor_sigma * 100:.3f} % ({RPPD_SAMPLES} draws), dI1/I1 per dR/R {budget.resistor_slope:+.3f}")
    print(f"  start-up devices XSU1 to XSU3: largest dI1/I1 {budget.startup_slope * 1e-3 * 100:.1e} % per mV, "
          f"left out of the budget")
    print()

    result = budget.result
    by_device = result.by_device()
    print(f"Mismatch budget of M1's current at tt, M1 as one device of {M1.ng} fingers (sigma/mean in %, "
          f"a minus sign means the device moves M1's current against its own)")
    sources = mismatch.SOURCES + ("resistance",)
    rows = []
    for device, subtotal in by_device.items():
        values = {term.source: term.value * 100 for term in result.terms if term.device == device}
        rows.append([device] + [f"{values[source]:+.3f}" if source in values else "" for source in sources]
                    + [subtotal * 100])
    table(("device",) + sources + ("device",), rows, ("{}",) + ("{}",) * len(sources) + ("{:.3f}",))
    replica = math.sqrt(sum(by_device[group.name] ** 2 for group in circuit.replica))
    print(f"  total {result.total * 100:.2f} % against the target of {mismatch.TARGET * 100:.1f} %, largest term "
          f"{result.largest.device} {result.largest.source} {result.largest.size * 100:.2f} %, M1 alone "
          f"{by_device['XM1'] * 100:.2f} %, replica alone {replica * 100:.2f} %, "
          f"bias chain alone {result.without('XM1', 'XM2') * 100:.2f} %")
    if not result.meets:
        misses.append(f"budget {result.total * 100:.2f} % over the target")
    print()

    m1 = next(entry for entry in budget.entries if entry.name == "XM1")
    others = [entry for entry in budget.entries if entry.name != "XM1"]
    print(f"M1 drawn as {SPLITS[0]} to {SPLITS[-1]} instances of the same {m1.w * 1e6:g} um "
          f"(gm/Id and sensitivities kept)")
    rows = []
    for parts in SPLITS:
        entry = mismatch.split(m1, parts)
        split = mismatch.budget(others + [entry])
        rows.append((parts, entry.w * 1e6, split.total * 100, split.by_device()["XM1"] * 100,
                     "yes" if split.meets else "no"))
    table(("M1 instances", "w each um", "total %", "M1 own %", "meets"), rows,
          ("{}", "{:.2f}", "{:.2f}", "{:.2f}", "{}"))
    print()


def report_mc(budget, data, misses):
    samples = len(data)
    error = mismatch.sample_sigma_error(samples)
    print(f"Monte Carlo at tt, mos_tt_mismatch and res_typ_mismatch, {samples} samples ({MC_RUNS} runs of "
          f"{MC_RUN_SAMPLES}, seeds {MC_SEED} to {MC_SEED + MC_RUNS - 1})")
    print(f"  relative error of a sample sigma 1/sqrt(2(N-1)) = {error * 100:.1f} %, so agreement means "
          f"within {2 * error * 100:.1f} % (two standard errors)")
    currents, totals, draws, replica_draws = data.T
    if len(np.unique(draws)) != samples or len(np.unique(replica_draws)) != samples:
        raise StudyError("Monte Carlo samples repeat a draw, so reset did not redraw")
    if len(np.unique(currents)) != samples:
        raise StudyError("Monte Carlo samples repeat M1's current")

    mean = currents.mean()
    sigma = currents.std(ddof=1) / mean
    low = sigma * math.sqrt((samples - 1) / stats.chi2.ppf(0.975, samples - 1))
    high = sigma * math.sqrt((samples - 1) / stats.chi2.ppf(0.025, samples - 1))
    predicted = budget.result.total
    kit_draw = mismatch.KIT["nmos"].avt / math.sqrt(M1.w_um * M1.l_um * 1e-12)
    draw_sigma = draws.std(ddof=1)
    ratio = sigma / predicted
    table(("M1 mean mA", "sigma/mean %", "95 % interval %", "budget %", "MC/budget",
           "total mean mA", "total sigma %", "M1 VT draw mV", "kit mV"),
          [(mean * 1e3, sigma * 100, f"{low * 100:.2f} to {high * 100:.2f}", predicted * 100, ratio,
            totals.mean() * 1e3, totals.std(ddof=1) / totals.mean() * 100, draw_sigma * 1e3, kit_draw * 1e3)],
          ("{:.4f}", "{:.2f}", "{}", "{:.2f}", "{:.3f}", "{:.4f}", "{:.2f}", "{:.3f}", "{:.3f}"))
    inside = low <= predicted <= high
    print(f"  the budget's {predicted * 100:.2f} % lies {'inside' if inside else 'outside'} the 95 % interval; "
          f"every sample drew anew ({samples} distinct draws of M1's and the replica's VT)")
    if abs(ratio - 1) > 2 * error:
        misses.append(f"Monte Carlo {sigma * 100:.2f} % and budget {predicted * 100:.2f} % disagree")
    if high > mismatch.TARGET:
        print(f"  the interval's upper end {high * 100:.2f} % is over the {mismatch.TARGET * 100:.1f} % target")
    if abs(draw_sigma / kit_draw - 1) > 3 * error:
        misses.append("M1's VT draws do not follow the kit's coefficient")
    print()


# tuning

def slug(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


def tune_design(design, workers):
    """The design with its tuned field on the smallest grid step that holds every HELD corner."""
    field, quantum, slope = TUNING[design.tune]
    prefix = f"options/{slug(design.label)}/tune"
    seen = {}

    def at(step):
        if step not in seen:
            circuit = Circuit.parse(design.label, design_netlist(replace(design, **{field: step * quantum})))
            ops = simulate({name: op_bench(f"{prefix}_{step}_{name}", CORNERS[name], circuit) for name in HELD},
                           workers)
            for name, values in ops.items():
                if values["i_m1"] < ON_CURRENT:
                    raise StudyError(f"{design.label}: {name} .op found the zero-current state while tuning")
            seen[step] = ops
        return seen[step]

    def fits(step):
        return all(at(step)[name]["i_total"] <= IDD_DESIGN for name in HELD)

    # Newton steps on M1's current as a power of the tuned field
    step = round(getattr(design, field) / quantum)
    previous = None
    for _ in range(12):
        ops = at(step)
        factor = min((IDD_DESIGN - ops[name]["i_reference"]) / ops[name]["i_m1"] for name in HELD)
        m1 = ops[HELD[0]]["i_m1"]
        if previous is not None and previous[0] != step:
            estimate = math.log(m1 / previous[1]) / math.log(step / previous[0])
            if estimate < -0.1:
                slope = estimate
        previous = (step, m1)
        following = round(step * factor ** (1 / slope))
        if abs(following - step) < 1.5:
            break
        step = following
    else:
        raise StudyError(f"{design.label}: tuning did not settle")

    # a larger value always draws less, so walk to the smallest grid step that fits
    for _ in range(20):
        if not fits(step):
            step += 1
        elif fits(step - 1):
            step -= 1
        else:
            return replace(design, **{field: step * quantum})
    raise StudyError(f"{design.label}: tuning did not settle on the grid")


def options_main(workers):
    tuned = {design.label: tune_design(design, workers) for design in OPTIONS}
    circuits = {label: Circuit.parse(label, design_netlist(design)) for label, design in tuned.items()}
    circuits[f"{REFERENCE.name} (chosen)"] = reference()

    first, second = {}, {}
    for label, circuit in circuits.items():
        prefix = f"options/{slug(label)}/"
        first.update({(label, name): op_bench(f"{prefix}op_{name}", corner, circuit)
                      for name, corner in CORNERS.items()})
        first[(label, "rppd")] = rppd_bench(circuit.resistor, prefix + "rppd_mc")
    first = simulate(first, workers)
    for label, circuit in circuits.items():
        prefix = f"options/{slug(label)}/"
        tt = first[(label, "tt")]
        second[(label, "shift")] = shift_bench(circuit, tt, prefix)
        second[(label, "device")] = device_bench(device_specs(circuit, tt), prefix + "device_tt")
    second = simulate(second, workers)

    print(f"Replica options, each tuned to {held_text()} ({describe_stack()})")
    rows = []
    for label, circuit in circuits.items():
        ops = {name: first[(label, name)] for name in CORNERS}
        budget = mismatch_budget(circuit, ops["tt"], second[(label, "shift")], second[(label, "device")],
                                 first[(label, "rppd")])
        spread = gm_spread(ops)
        replica = circuit.replica
        rows.append((label, f"{len(replica)} x {replica[0].l * 1e6:g}", replica[0].w * 1e6,
                     sum(group.count for group in replica), sum(group.area for group in replica) * 1e12,
                     ops["tt"]["i_reference"] * 1e3, budget.result.total * 100,
                     "yes" if budget.result.meets else "no", ops["tt"]["i_m1"] * 1e3, ops["tt"]["i_total"] * 1e3,
                     ops["hot_lowres"]["i_total"] * 1e3, spread["slow_hot"] * 100, spread["fast_cold"] * 100,
                     spread["hot_lowres"] * 100, ops["ff_hot_lowres"]["i_total"] * 1e3))
    table(("option", "levels x L um", "w um", "instances", "area um2", "chain mA", "budget %", "meets",
           "M1 tt mA", "tt total mA", "hot_lowres mA", "gm slow_hot %", "gm fast_cold %", "gm hot_lowres %",
           "ff_hot_lowres mA"), rows,
          ("{}", "{}", "{:.2f}", "{}", "{:.1f}", "{:.3f}", "{:.2f}", "{}", "{:.3f}", "{:.3f}", "{:.3f}",
           "{:+.1f}", "{:+.1f}", "{:+.1f}", "{:.3f}"))
    print("  gm columns are M1's gm against its own tt value; the budget is the term-by-term total at tt")
    for design in tuned.values():
        field = TUNING[design.tune][0]
        print(f"  {design.label}: {field} {getattr(design, field) * 1e6:.2f} um after tuning")
    return 0


def tune_main(workers):
    circuit = reference()
    tuned = tune_design(chosen(circuit), workers)
    wanted = um(tuned.resistor_length)
    print(f"{tuned.label} with {describe_stack()}: XRS l={wanted} puts {held_text()}")
    expected = sorted(line.split() for line in design_netlist(tuned).splitlines() if line.startswith("X"))
    found = sorted(line.split() for line in circuit.text.splitlines() if line.startswith("X"))
    if expected == found:
        print(f"  {REFERENCE.name} holds exactly that netlist")
        return 0
    print(f"  {REFERENCE.name} differs from it (XRS l={circuit.resistor.params['l']} there); lines that differ:")
    for words in expected:
        if words not in found:
            print(f"    wanted  {' '.join(words)}")
    for words in found:
        if words not in expected:
            print(f"    found   {' '.join(words)}")
    return 1


# main run

def main(workers):
    circuit = reference()

    # first wave
    benches = {("op", name): op_bench(f"op_{name}", corner, circuit) for name, corner in CORNERS.items()}
    for corner in CORNERS.values():
        for variant in ("with start-up", "without start-up"):
            for ramp in RAMPS:
                benches[(corner.name, variant, ramp)] = startup_bench(corner, circuit, variant, ramp)
    benches["rppd"] = rppd_bench(circuit.resistor)
    benches.update({("mc", run): mc_bench(run, circuit) for run in range(MC_RUNS)})
    results = simulate(benches, workers)
    ops = {name: results[("op", name)] for name in CORNERS}

    # second wave, from the tt operating point
    second = simulate({"shift": shift_bench(circuit, ops["tt"]),
                       "device": device_bench(device_specs(circuit, ops["tt"]))}, workers)
    budget = mismatch_budget(circuit, ops["tt"], second["shift"], second["device"], results["rppd"])

    misses = []
    report_area(circuit)
    report_corners(circuit, ops, misses)
    report_startup(ops, results, misses)
    report_budget(circuit, budget, misses)
    report_mc(budget, np.vstack([results[("mc", run)] for run in range(MC_RUNS)]), misses)

    if misses:
        print("MISSES")
        for miss in misses:
            print(f"  {miss}")
        return 1
    print("every check passed")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--options", action="store_true",
                      help="tune and compare the replica options instead of checking cgm_ref.spice")
    mode.add_argument("--tune", action="store_true",
                      help="give the rppd length that puts cgm_ref.spice's family on the current rule")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default: one per CPU)")
    arguments = parser.parse_args()
    action = options_main if arguments.options else tune_main if arguments.tune else main
    try:
        sys.exit(action(arguments.workers))
    except (StudyError, SimError) as error:
        sys.exit(f"bias.py: {error}")
