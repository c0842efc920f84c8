"""Two-tone intermodulation and input IP3 from the output waveforms of the ip3 bench."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sim import SimError, columns

FILES = ("ip3_low.txt", "ip3_high.txt")

# refusal limits
SPLIT_DB = 1.0
CLEARANCE_DB = 10.0
SLOPE = (2.7, 3.3)

# A few steps are rejected while the bias settles; more than this share of the accepted ones
# means the error control, not the largest step, set the step.
REJECTED_SHARE = 0.01

# Read the floor 20 to 200 MHz either side of the tone pair. Closer in, every bin holds an
# intermodulation product of some order.
FLOOR_OFFSET_HZ = (20e6, 200e6)

_RUN_TIME = re.compile(r"^\s*Total elapsed time \(seconds\) = (\S+)", re.MULTILINE)
_STEPS = re.compile(r"^\s*(Accepted|Rejected) timepoints = (\S+)", re.MULTILINE)


@dataclass(frozen=True)
class Tones:
    level_dbm: float         # available input power of each tone
    fundamental_dbm: tuple   # output at f1, f2
    im3_dbm: tuple           # output at 2f1-f2, 2f2-f1
    floor_dbm: float


def read_waveform(path, record_s):
    """The last exact record of a uniform waveform file (time, value), as (step, values)."""
    path = Path(path)
    data = columns(path, 2)
    time = data[:, 0]
    if len(time) < 2:
        raise SimError(f"{path}: {len(time)} sample, not a waveform")

    # wrdata prints nine or ten digits, so the times of a step of a few ps carry a few tenths of
    # a percent of rounding
    step = (time[-1] - time[0]) / (len(time) - 1)
    drift = np.abs(time - time[0] - step * np.arange(len(time)))
    if not step > 0 or np.any(np.diff(time) <= 0) or drift.max() > 0.01 * step:
        raise SimError(f"{path}: the time steps are not uniform")

    count = round(record_s / step)
    if abs(record_s / step - count) > 0.01:
        raise SimError(f"{path}: a step of {step:.6g} s does not divide the record of {record_s:.6g} s")
    if len(time) < count:
        raise SimError(f"{path}: {len(time)} samples, fewer than the {count} of one record of {record_s:.6g} s")
    return step, data[-count:, 1]


def _bin(frequency, record_s, count, path):
    index = frequency * record_s
    if abs(index - round(index)) > 1e-6:
        raise SimError(f"{path}: {frequency:.9g} Hz is not a whole number of cycles in {record_s:.6g} s")
    if round(index) >= count // 2:
        raise SimError(f"{path}: {frequency:.9g} Hz lies above half the sample rate")
    return round(index)


def spectrum_dbm(values, z0):
    """Power of each bin of one exact record into z0, in dBm; bin k is k cycles per record."""
    amplitude = np.abs(np.fft.rfft(values)) * 2 / len(values)
    amplitude[0] /= 2
    return 10 * np.log10(np.maximum(amplitude ** 2 / (2 * z0) / 1e-3, 1e-300))


def measure(path, level_dbm, spec):
    """Tones, IM3 products and floor of one level's waveform file."""
    _, values = read_waveform(path, spec.record_s)
    count = len(values)
    f1, f2 = spec.f1_hz, spec.f2_hz
    power = spectrum_dbm(values, spec.z0_ohm)

    def at(frequency):
        return float(power[_bin(frequency, spec.record_s, count, path)])

    near, far = FLOOR_OFFSET_HZ
    below = range(_bin(f1 - far, spec.record_s, count, path), _bin(f1 - near, spec.record_s, count, path) + 1)
    above = range(_bin(f2 + near, spec.record_s, count, path), _bin(f2 + far, spec.record_s, count, path) + 1)
    floor = float(np.median(power[[*below, *above]]))
    return Tones(level_dbm, (at(f1), at(f2)), (at(2 * f1 - f2), at(2 * f2 - f1)), floor)


def intercept(low, high):
    """Figures of the two levels; a run that cannot give a trustworthy IIP3 raises SimError."""
    if not high.level_dbm > low.level_dbm:
        raise SimError(f"the levels {low.level_dbm:g} and {high.level_dbm:g} dBm do not rise")

    # products clear of the floor
    for tones in (low, high):
        clearance = min(tones.im3_dbm) - tones.floor_dbm
        if clearance < CLEARANCE_DB:
            raise SimError(f"at {tones.level_dbm:g} dBm an IM3 product stands {clearance:.1f} dB above the floor "
                           f"of {tones.floor_dbm:.1f} dBm, less than {CLEARANCE_DB:g} dB")

    # the two products agree
    splits = [abs(tones.im3_dbm[0] - tones.im3_dbm[1]) for tones in (low, high)]
    for tones, split in zip((low, high), splits):
        if split > SPLIT_DB:
            raise SimError(f"at {tones.level_dbm:g} dBm the IM3 products at 2f1-f2 and 2f2-f1 "
                           f"({tones.im3_dbm[0]:.2f} and {tones.im3_dbm[1]:.2f} dBm) are {split:.2f} dB apart, "
                           f"more than {SPLIT_DB:g} dB")

    # third-order growth
    rise = high.level_dbm - low.level_dbm
    slopes = [(high.im3_dbm[i] - low.im3_dbm[i]) / rise for i in (0, 1)]
    for name, slope in zip(("2f1-f2", "2f2-f1"), slopes):
        if not SLOPE[0] <= slope <= SLOPE[1]:
            raise SimError(f"the IM3 product at {name} grows {slope:.2f} dB/dB from {low.level_dbm:g} to "
                           f"{high.level_dbm:g} dBm, outside {SLOPE[0]:g} to {SLOPE[1]:g}: not third order")

    # IIP3 from the lower level, each product against the tone beside it; the stronger product sets it
    iip3 = [low.level_dbm + (low.fundamental_dbm[i] - low.im3_dbm[i]) / 2 for i in (0, 1)]
    return {
        "iip3_dbm": min(iip3),
        "im3_lower_dbm": low.im3_dbm[0],
        "im3_upper_dbm": low.im3_dbm[1],
        "im3_split_db": max(splits),
        "floor_dbm": max(low.floor_dbm, high.floor_dbm),
        "im3_slope": max(slopes, key=lambda slope: abs(slope - 3)),
    }


def run_seconds(log, source="ngspice log"):
    """ngspice's elapsed time, from the last 'rusage' report of the log."""
    found = _RUN_TIME.findall(log)
    if not found:
        raise SimError(f"{source}: no run time printed (rusage)")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise SimError(f"{source}: run time {found[-1]} is not a number") from None
    if not math.isfinite(seconds):
        raise SimError(f"{source}: run time {found[-1]} is not finite")
    return seconds


def check_steps(log, runs, source="ngspice log"):
    """Refuse runs whose steps the error control set: linearize interpolates uneven steps into
    products beside the tones."""
    counts = {"Accepted": [], "Rejected": []}
    for kind, text in _STEPS.findall(log):
        try:
            counts[kind].append(int(text))
        except ValueError:
            raise SimError(f"{source}: {kind.lower()} timepoints = {text} is not a count") from None
    accepted, rejected = counts["Accepted"], counts["Rejected"]
    if len(accepted) != runs or len(rejected) != runs:
        raise SimError(f"{source}: {len(accepted)} accepted and {len(rejected)} rejected step counts printed "
                       f"(rusage accept rejected), not {runs} of each")
    for run, (good, bad) in enumerate(zip(accepted, rejected), 1):
        if bad > REJECTED_SHARE * good:
            raise SimError(f"{source}: run {run} rejected {bad} of {good + bad} steps, so the error control set "
                           f"uneven steps; lower the largest step")
