"""Study benches for the NF temperature and supply lead cases."""
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from string import Template

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
BUILD = ROOT / "build" / "review"
BLOCK = ROOT / "cells" / "lna_core.spice"
SIZING = ROOT / "design" / "lna_sizing.toml"

PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0

ATTENUATION_DB = 6.0
CASE_READING_DB = 4.5
HOT_C = 85.0

IDD_TARGET = 1.3e-3
LEADS_NH = (0.0, 1.0)
BAND = (3.1e9, 7.92e9)
# decoupling as drawn, without its damping resistor, as first drawn (two plain
# capacitors) and left out
DECOUPLING = ("drawn", "undamped", "first cut", "none")


def fail(message):
    sys.exit(f"run.py: {message}")


def render(name, **values):
    return Template((HERE / name).read_text()).substitute(values)


def run_ngspice(case, deck, extra=None):
    folder = BUILD / case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not SPICEINIT.is_file():
        fail(f"no .spiceinit at {SPICEINIT}")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.cir").write_text(deck)

    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT))
    proc = subprocess.run(
        ["ngspice", "-b", "-o", "ngspice.log", "deck.cir"],
        cwd=folder, env=env, capture_output=True, text=True, timeout=600,
    )
    (folder / "stdout.log").write_text(proc.stdout + proc.stderr)
    log = (folder / "ngspice.log").read_text() if (folder / "ngspice.log").exists() else ""
    if proc.returncode != 0:
        fail(f"{case}: ngspice exited with {proc.returncode}, see {folder}")
    if "Error" in log or "Error" in proc.stdout + proc.stderr:
        fail(f"{case}: ngspice log holds an Error, see {folder}")
    return folder, log


def read_columns(path, ncols):
    if not path.is_file():
        fail(f"missing result file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        fail(f"cannot parse {path}: {err}")
    if data.shape[0] == 0 or data.shape[1] != ncols:
        fail(f"{path} has shape {data.shape}, expected {ncols} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds non-finite values")
    return data


def read_print(log, name):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError:
                break
    fail(f"no value for {name} in the ngspice log")


def db10(x):
    return 10.0 * math.log10(x)


# case 1

def referred(f_read, temp_k):
    return 1.0 + (f_read - 1.0) * temp_k / T0


def nf_case():
    k = 10.0 ** (ATTENUATION_DB / 20.0)
    r_shunt = R_SOURCE * (k + 1.0) / (k - 1.0)
    r_series = R_SOURCE * (k * k - 1.0) / (2.0 * k)
    loss = k * k

    rows = {}
    for case, temp_c in (("nf_290k", T0 - 273.15), ("nf_85c", HOT_C)):
        deck = render("attenuator_noise.cir", temp=f"{temp_c:.2f}",
                      rshunt=f"{r_shunt:.4f}", rseries=f"{r_series:.4f}")
        folder, _ = run_ngspice(case, deck)
        data = read_columns(folder / "noise.txt", 6)
        onoise, onoise_rs, inoise = data[0, 1], data[0, 3], data[0, 5]
        rows[case] = dict(
            temp_k=temp_c + 273.15,
            f_read=onoise / onoise_rs,
            f_inoise=inoise / (4.0 * K_BOLTZMANN * T0 * R_SOURCE),
        )

    hot = rows["nf_85c"]
    t_hot = hot["temp_k"]
    case_f = referred(10.0 ** (CASE_READING_DB / 10.0), t_hot)
    table = [
        ("NF at 290 K, ngspice ratio", db10(rows["nf_290k"]["f_read"])),
        ("NF at 85 C, ngspice ratio", db10(hot["f_read"])),
        ("NF at 85 C, formula 1 + (L - 1) T/T0", db10(referred(loss, t_hot))),
        ("NF at 85 C, ngspice ratio referred to 290 K", db10(referred(hot["f_read"], t_hot))),
        ("NF at 85 C, inoise against 4kT0R", db10(hot["f_inoise"])),
        (f"case reading {CASE_READING_DB} dB at 85 C, referred to 290 K", db10(case_f)),
    ]
    print(f"Case 1: {ATTENUATION_DB} dB pi attenuator, R shunt {r_shunt:.2f} ohm, "
          f"R series {r_series:.2f} ohm, 5 GHz")
    for label, value in table:
        print(f"  {label:<56s} {value:6.2f} dB")
    print()


# case 3

def decoupling_variant(line, variant):
    """One netlist line of the decoupling bank as the variant has it, or None to leave it out."""
    words = line.split()
    name = words[0].upper()
    if variant == "drawn":
        return line
    if variant == "none" or name == "XRDEC":
        return None
    if variant == "first cut" and name not in ("XCDEC1", "XCDEC2"):
        return None
    return " ".join(["VSS" if word == "NDEC" else word for word in words])


def block_copy(variant="drawn"):
    """The block netlist with coil targets added and the decoupling bank as the variant has it."""
    targets = tomllib.loads(SIZING.read_text())
    lines, coils, bank = [], 0, 0
    for line in BLOCK.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith(("XCDEC", "XRDEC")):
            bank += 1
            line = decoupling_variant(line, variant)
            if line is None:
                continue
        if len(words) > 1 and any(w in ("inductor3", "inductor2") for w in words):
            key = words[0][1:].lower()
            if key not in targets or "target_nh" not in targets[key]:
                fail(f"no target_nh for {words[0]} in {SIZING}")
            line = f"{line} lt={targets[key]['target_nh']}n"
            coils += 1
        lines.append(line)
    expected = sum(1 for table in targets.values() if isinstance(table, dict) and "target_nh" in table)
    if coils != expected:
        fail(f"expected {expected} coil instances in {BLOCK}, found {coils}")
    if bank != targets["cdec"]["count"] + 1:
        fail(f"expected {targets['cdec']['count']} XCDEC and one XRDEC in {BLOCK}, found {bank}")
    return f"* study copy of lna_core, coil targets added, decoupling {variant}\n" + "\n".join(lines) + "\n"


def find_vb():
    files = {"coils.spice": (HERE / "coils.spice").read_text(),
             "lna_core.spice": block_copy()}
    folder, _ = run_ngspice("bias", (HERE / "bias_sweep.cir").read_text(), files)
    data = read_columns(folder / "bias.txt", 2)
    vb, idd = data[:, 0], data[:, 1]
    if np.any(np.diff(idd) <= 0):
        fail("supply current is not monotonic in VB")
    if not idd[0] < IDD_TARGET < idd[-1]:
        fail(f"{IDD_TARGET} A is outside the swept current range")
    return round(float(np.interp(IDD_TARGET, idd, vb)), 3)


def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def lead_case():
    vb = find_vb()
    print(f"Case 3: lna_core, tt, 27 C, 1.2 V, VB = {vb:.3f} V for {IDD_TARGET * 1e3:.1f} mA")
    print(f"  {'lead':>5s} {'decoupling':>10s} {'IDD mA':>7s} {'S21 min dB':>10s} "
          f"{'S11 max dB':>10s} {'S21 peak':>9s} {'at GHz':>7s} {'S11 dip':>8s} "
          f"{'K min':>7s} {'at GHz':>7s} {'|D| max':>7s} {'S21 shift':>9s}")
    no_lead = {}
    for lead_nh in LEADS_NH:
        for variant in DECOUPLING:
            if lead_nh:
                lead = f"LLEAD VSUP VDD {lead_nh:g}n"
            else:
                lead = "VLEAD VSUP VDD dc 0"
            deck = render("supply_lead.cir", lead_nh=f"{lead_nh:g}", dec=f"decoupling {variant}",
                          vb=f"{vb:.3f}", lead=lead)
            files = {"coils.spice": (HERE / "coils.spice").read_text(),
                     "lna_core.spice": block_copy(variant)}
            case = f"lead_{lead_nh:g}nh_{variant.replace(' ', '_')}"
            folder, log = run_ngspice(case, deck, files)
            idd = read_print(log, "idd")

            data = read_columns(folder / "sp.txt", 12)
            f = data[:, 0]
            s11, s21, s12, s22 = (data[:, i + 1] + 1j * data[:, i + 2] for i in (0, 3, 6, 9))
            band = (f >= BAND[0] - 1.0) & (f <= BAND[1] + 1.0)
            if not band.any():
                fail(f"{case}: no points in the band")
            s21_db = 20 * np.log10(np.abs(s21[band]))
            if not lead_nh:
                no_lead[variant] = s21_db
            if variant not in no_lead or len(no_lead[variant]) != len(s21_db):
                fail(f"{case}: no run without a lead to compare with")
            shift = np.abs(s21_db - no_lead[variant]).max()
            s21_min = s21_db.min()
            s11_max = 20 * np.log10(np.abs(s11[band])).max()
            peak = int(np.argmax(np.abs(s21)))
            dip = int(np.argmin(np.abs(s11)))
            k, delta = rollett(s11, s21, s12, s22)
            i = int(np.argmin(k))
            print(f"  {lead_nh:4g}n {variant:>10s} {idd * 1e3:7.3f} "
                  f"{s21_min:10.2f} {s11_max:10.2f} "
                  f"{20 * np.log10(abs(s21[peak])):9.2f} {f[peak] / 1e9:7.2f} "
                  f"{f[dip] / 1e9:8.2f} {k[i]:7.3f} {f[i] / 1e9:7.2f} {delta.max():7.3f} {shift:9.2f}")
    print()


if __name__ == "__main__":
    nf_case()
    lead_case()
