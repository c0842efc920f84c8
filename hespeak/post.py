"""Figures of one bench run from what ngspice left in its folder; signoff runs this after the deck.

    python -m hespeak.post rf|ip3 [FOLDER]      FOLDER defaults to $SIGNOFF_DIR
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import peaking
from . import spec as specification
from . import twotone
from .measure import (band_greatest, band_least, bandwidth_3db, db20, edwards_mu, read_noise_factor,
                      read_touchstone, rollett_k)
from .sim import SimError, figures


def rf_figures(two_port, noise_freq, noise_factor, spec):
    freq = two_port.freq_hz
    s21_db = db20(two_port.s21)
    worst_factor = band_greatest(noise_freq, noise_factor, *spec.rows_hz)
    return {
        "s21_min_db": band_least(freq, s21_db, *spec.rows_hz),
        "s11_max_db": band_greatest(freq, db20(two_port.s11), *spec.rows_hz),
        "k_min": band_least(freq, rollett_k(two_port), *spec.stability_hz),
        "mu_min": band_least(freq, edwards_mu(two_port), *spec.stability_hz),
        "nf_max_db": 10 * math.log10(worst_factor),
        "flat_db": band_greatest(freq, s21_db, *spec.flat_hz) - band_least(freq, s21_db, *spec.flat_hz),
    }


def rf_fom(two_port, noise_freq, noise_factor, idd_ma, vdd, spec):
    """Linear peak S21, -3 dB bandwidth and the worst in-band noise figure, at the block's power."""
    s21_db = db20(two_port.s21)
    in_band = (noise_freq >= spec.rows_hz[0]) & (noise_freq <= spec.rows_hz[1])
    return peaking.fom(s21_db, bandwidth_3db(two_port.freq_hz, s21_db), vdd * idd_ma * 1e-3,
                       10 * np.log10(noise_factor[in_band]))


def rf(folder, vdd, spec):
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise SimError(f"{log_path}: no ngspice log")
    idd_ma = figures(log_path.read_text(encoding="utf-8", errors="replace"), ["idd_ma"], str(log_path))["idd_ma"]
    two_port = read_touchstone(folder / "rf.s2p")
    noise_freq, noise_factor = read_noise_factor(folder / "noise.txt", spec.z0_ohm)
    values = rf_figures(two_port, noise_freq, noise_factor, spec)
    values["fom"] = rf_fom(two_port, noise_freq, noise_factor, idd_ma, vdd, spec)
    return values


def ip3(folder, vdd, spec):
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise SimError(f"{log_path}: no ngspice log")
    log = log_path.read_text(encoding="utf-8", errors="replace")
    twotone.check_steps(log, len(twotone.FILES), str(log_path))
    run_s = twotone.run_seconds(log, str(log_path))
    low, high = (twotone.measure(folder / name, level, spec) for name, level in zip(twotone.FILES, spec.levels_dbm))
    return {**twotone.intercept(low, high), "ip3_run_s": run_s}


BENCHES = {"rf": rf, "ip3": ip3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python -m hespeak.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not str(folder) or not folder.is_dir():
            raise SimError(f"no run folder '{folder}' (give one or set SIGNOFF_DIR)")
        vdd_text = os.environ.get("SIGNOFF_VDD")
        if vdd_text is None:
            raise SimError("SIGNOFF_VDD is not set")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise SimError(f"SIGNOFF_VDD = {vdd_text!r} is not a number") from None
        values = BENCHES[argv[0]](folder, vdd, specification.load())
    except (SimError, specification.SpecError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
