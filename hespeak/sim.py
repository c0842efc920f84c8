"""Batch ngspice runs, one process and one thread each, in a folder of their own."""

import os
import re
import shutil
import subprocess
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PDK = "ihp-sg13g2"

# A clean run of the kit's models prints none of these; a solver that needed gmin stepping
# to get past a singular matrix has found no trustworthy point either.
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|no convergence",
    re.IGNORECASE | re.MULTILINE,
)
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class SimError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str
    folder: Path
    files: dict = field(default_factory=dict)
    timeout: float = 600.0
    seed: int = 1


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit():
    path = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimError(f"no ngspice .spiceinit at {path}")
    return path


def run(job):
    """Run one deck and return its log; a failed run raises SimError naming the deck."""
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    for name, text in job.files.items():
        (folder / name).write_text(text, encoding="utf-8")
    # every random source of the run starts from the job's seed, set under the title line
    title, separator, body = job.deck.partition("\n")
    deck = folder / "deck.cir"
    deck.write_text(f"{title}\n.option seed={int(job.seed)}\n{body}" if separator else job.deck, encoding="utf-8")

    if shutil.which("ngspice") is None:
        raise SimError(f"{deck}: ngspice is not on PATH")
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(
            ["ngspice", "-b", "deck.cir"],
            cwd=folder, env=env, capture_output=True, text=True, timeout=job.timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck}: ngspice ran past {job.timeout:g} s") from None

    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log, encoding="utf-8")
    if proc.returncode != 0:
        raise SimError(f"{deck}: ngspice exited with {proc.returncode}")
    bad = _ERROR.search(log)
    if bad:
        line = log[bad.start():].splitlines()[0].strip()
        raise SimError(f"{deck}: ngspice reported '{line}'")
    return log


def run_all(jobs, workers=None):
    """Run jobs in a pool as wide as the machine; results come back in job order."""
    jobs = list(jobs)
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        return [future.result() for future in futures]


def figures(log, names, source="ngspice log"):
    """Values printed as 'name = number'; a name missing or not a number is an error."""
    found = {}
    for match in _FIGURE.finditer(log):
        found.setdefault(match.group(1).lower(), match.group(2))
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise SimError(f"{source}: no value printed for {name}")
        try:
            value = float(text)
        except ValueError:
            raise SimError(f"{source}: {name} = {text} is not a number") from None
        if not np.isfinite(value):
            raise SimError(f"{source}: {name} = {text} is not finite")
        values[name] = value
    return values


def columns(path, count):
    """A wrdata file as an array; missing, empty, ragged or non-finite data is an error."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no such result file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path}: cannot read the data ({error})") from None
    if data.shape[0] == 0 or data.shape[1] != count:
        raise SimError(f"{path}: {data.shape[1] if data.size else 0} columns in {data.shape[0]} rows, "
                       f"expected {count} columns")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: holds values that are not finite")
    return data
