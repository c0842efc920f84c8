"""The committed sizing of lna_core on the ideal-coil rf bench at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna  # noqa: E402

from hespeak.headroom import HeadroomError, check  # noqa: E402
from hespeak.sim import run_all  # noqa: E402
from hespeak.sizing import load  # noqa: E402

ROWS = [
    ("s21_min", "s21_min_db", "min"),
    ("s11_max", "s11_max_db", "max"),
    ("nf_max", "nf_max_db", "max"),
    ("idd", "idd_ma", "max"),
    ("k_min", "k_min", "min"),
    ("mu_min", "mu_min", "min"),
]


def misses(row):
    found = []
    for name, key, bound in ROWS:
        value, edge = row[key], lna.limit(name, bound)
        if (bound == "min" and value < edge) or (bound == "max" and value > edge):
            found.append(f"{name} {value:.2f}")
    return found


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    model_coils = "--model-coils" in argv
    argv = [arg for arg in argv if arg != "--model-coils"]
    path = Path(argv[0]) if argv else lna.ROOT / "design" / "lna_sizing.toml"
    sizing = load(path)
    corners = lna.corners(with_crossings=True)
    folders = {name: lna.BUILD / ("corners_model" if model_coils else "corners") / name for name in corners}
    jobs = [lna.rf_job(sizing, corner, folders[name], model_coils) for name, corner in corners.items()]
    rows = [lna.rf_figures(folders[job.folder.name], log, corners[job.folder.name])
            for job, log in zip(jobs, run_all(jobs))]

    stand_ins = "own spiral model" if model_coils else "ideal-coil stand-ins"
    print(f"{path.relative_to(lna.ROOT) if path.is_absolute() else path}, {sizing.arrangement}, {stand_ins}")
    print("| Corner | IDD (mA) | ID1 (mA) | gm1 (mS) | S21 min (dB) | S11 max (dB) | NF max (dB) | K min | mu min "
          "| Flatness (dB) | VDS1 - VDsat1 (V) | Misses |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        missed = misses(row)
        print(f"| {row['corner']} | {row['idd_ma']:.2f} | {row['id1_ma']:.2f} | {row['gm1_ms']:.1f} "
              f"| {row['s21_min_db']:.2f} | {row['s11_max_db']:.2f} | {row['nf_max_db']:.2f} "
              f"| {row['k_min']:.2f} | {row['mu_min']:.3f} | {row['flat_db']:.2f} "
              f"| {row['headroom'].margin_v:.3f} | {', '.join(missed) or 'none'} |")

    # a refused stack is a miss of the design, printed like the others
    try:
        worst = check(row["headroom"] for row in rows)
        print(f"headroom: least VDS1 - VDsat1 {worst.margin_v:.3f} V at {worst.corner}")
    except HeadroomError as error:
        print(f"headroom: refused, {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
