"""Noise contributions of the committed lna_core sizing on the ideal-coil rf bench, by device."""

import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna  # noqa: E402

from hespeak.measure import K_BOLTZMANN, T0_K  # noqa: E402
from hespeak.sim import SimError, run  # noqa: E402
from hespeak.sizing import load  # noqa: E402

# band edges and centre
POINTS = 3


def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, as name -> list of values."""
    text = Path(path).read_text(encoding="utf-8")
    try:
        header, values = text.split("\nValues:\n", 1)
        names = [line.split()[1] for line in header.split("\nVariables:\n", 1)[1].splitlines()]
    except (ValueError, IndexError):
        raise SimError(f"{path}: not an ASCII raw file of one plot") from None
    numbers = [float(line.split()[-1]) for line in values.splitlines() if line.strip()]
    if len(numbers) % len(names):
        raise SimError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    return {name: numbers[index::len(names)] for index, name in enumerate(names)}


def device_of(name):
    """Group of a per-device noise vector: onoise_n.x1.xm1.nsg13_lv_nmos -> XM1."""
    parts = name[len("onoise_"):].split(".")
    if len(parts) < 3:
        return None
    if parts[1] == "xref":
        return "bias reference"
    return parts[2].upper()


def main(argv=None):
    corner_name = argv[0] if argv else "slow_hot"
    corner = lna.corners(with_crossings=True)[corner_name]
    sizing = load(lna.ROOT / "design" / "lna_sizing.toml")
    bench = lna.plan()
    folder = lna.BUILD / "noise" / corner_name

    job = lna.rf_job(sizing, corner, folder)
    job.deck = job.deck.replace(
        f"noise v(RFOUT) VP1 lin {lna.NOISE_POINTS} ", f"noise v(RFOUT) VP1 lin {POINTS} "
    ).replace("wrdata noise.txt inoise_spectrum", "wrdata noise.txt inoise_spectrum\nset filetype=ascii\nwrite noise.raw all")
    run(job)
    vectors = read_raw(folder / "noise.raw")

    # a device's total is the vector whose name begins each of its sources' names
    total = vectors["onoise_spectrum"]
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if any(other.startswith(name + "_") for other in names)]
    shares = defaultdict(lambda: [0.0] * len(total))
    for name in devices:
        device = device_of(name)
        if device is None:
            raise SimError(f"{folder}/noise.raw: cannot place {name}")
        shares[device] = [share + value / whole for share, value, whole in zip(shares[device], vectors[name], total)]
        gate = vectors.get(name + "_rgate")
        if gate is not None:
            key = f"{device} gate resistance"
            shares[key] = [share + value / whole for share, value, whole in zip(shares[key], gate, total)]

    freq = vectors["frequency"]
    factor = [1 + value / (4 * K_BOLTZMANN * T0_K * bench.z0_ohm) for value in vectors["inoise_spectrum"]]
    print(f"Noise of {sizing.arrangement} at {corner_name}, share of the output noise in %")
    print("| Device | " + " | ".join(f"{f / 1e9:.2f} GHz" for f in freq) + " |")
    print("|---|" + "---|" * len(freq))
    for device, values in sorted(shares.items(), key=lambda item: -max(item[1])):
        if max(values) >= 0.005:
            print(f"| {device} | " + " | ".join(f"{100 * value:.1f}" for value in values) + " |")
    print("| NF (dB) | " + " | ".join(f"{10 * math.log10(value):.2f}" for value in factor) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
