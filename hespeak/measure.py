"""S-parameter, stability and noise figures from ngspice output."""

import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sim import SimError, columns

K_BOLTZMANN = 1.380649e-23
T0_K = 290.0

# wrdata of S_1_1 S_2_1 S_1_2 S_2_2 writes frequency, real and imaginary part for each
SP_COLUMNS = 12
# wrdata of inoise_spectrum after a .noise run
NOISE_COLUMNS = 2


@dataclass(frozen=True)
class TwoPort:
    freq_hz: np.ndarray
    s: np.ndarray  # shape (points, 2, 2)

    @property
    def s11(self):
        return self.s[:, 0, 0]

    @property
    def s21(self):
        return self.s[:, 1, 0]

    @property
    def s12(self):
        return self.s[:, 0, 1]

    @property
    def s22(self):
        return self.s[:, 1, 1]


def read_sp(path):
    data = columns(path, SP_COLUMNS)
    freq = data[:, 0]
    for column in (3, 6, 9):
        if not np.allclose(data[:, column], freq, rtol=1e-9, atol=0):
            raise SimError(f"{path}: the four S-parameters are not on one frequency grid")
    if np.any(np.diff(freq) <= 0):
        raise SimError(f"{path}: frequencies do not rise")

    s11, s21, s12, s22 = (data[:, i + 1] + 1j * data[:, i + 2] for i in (0, 3, 6, 9))
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=1)
    return TwoPort(freq, s)


def db20(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude <= 0):
        raise ValueError("a zero magnitude has no value in dB")
    return 20.0 * np.log10(magnitude)


def _band(freq, low_hz, high_hz):
    if not low_hz < high_hz:
        raise ValueError(f"band {low_hz:g} to {high_hz:g} Hz is empty")
    # a point on a band edge counts, within a part in 1e9
    inside = (freq >= low_hz * (1 - 1e-9)) & (freq <= high_hz * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"no frequency point in {low_hz:g} to {high_hz:g} Hz")
    return inside


def band_least(freq, values, low_hz, high_hz):
    inside = _band(np.asarray(freq), low_hz, high_hz)
    return float(np.min(np.asarray(values)[inside]))


def band_greatest(freq, values, low_hz, high_hz):
    inside = _band(np.asarray(freq), low_hz, high_hz)
    return float(np.max(np.asarray(values)[inside]))


def rollett_k(two_port):
    s11, s21, s12, s22 = two_port.s11, two_port.s21, two_port.s12, two_port.s22
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def edwards_mu(two_port):
    s11, s21, s12, s22 = two_port.s11, two_port.s21, two_port.s12, two_port.s22
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def read_noise_factor(path, source_ohm):
    """Noise factor referred to a source at 290 K, from ngspice's input-referred noise.

    ngspice holds the source at the circuit temperature and leaves a port's own resistance
    noiseless, so inoise_spectrum is the added noise alone. Dividing it by 4 k T0 Rs refers it
    to a 290 K source at every corner.
    """
    data = columns(path, NOISE_COLUMNS)
    if np.any(data[:, 1] < 0):
        raise SimError(f"{path}: negative noise density")
    return data[:, 0], 1.0 + data[:, 1] / (4.0 * K_BOLTZMANN * T0_K * source_ohm)


def read_touchstone(path):
    """A two-port Touchstone file, as ngspice's wrs2p writes it, read with scikit-rf."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no such Touchstone file")
    if not path.read_text(encoding="utf-8", errors="replace").strip():
        raise SimError(f"{path}: the Touchstone file is empty")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise SimError(f"{path}: cannot read the Touchstone data ({error})") from None
    if network.nports != 2 or len(network.f) == 0:
        raise SimError(f"{path}: holds {network.nports} ports and {len(network.f)} points, not a two-port")
    if not np.all(np.isfinite(network.s)) or np.any(np.diff(network.f) <= 0):
        raise SimError(f"{path}: holds values that are not finite or frequencies that do not rise")
    return TwoPort(np.asarray(network.f, dtype=float), np.asarray(network.s))


def bandwidth_3db(freq, s21_db):
    """Width of the band around the S21 peak that stays within 3 dB of it, edges interpolated."""
    freq, s21_db = np.asarray(freq, dtype=float), np.asarray(s21_db, dtype=float)
    peak = int(np.argmax(s21_db))
    floor = s21_db[peak] - 10 * np.log10(2)
    edges = []
    for step in (-1, 1):
        index = peak
        while 0 <= index + step < len(freq) and s21_db[index + step] >= floor:
            index += step
        outside = index + step
        if not 0 <= outside < len(freq):
            raise SimError(f"S21 stays within 3 dB of its peak up to the edge of the data at "
                           f"{freq[index] / 1e9:g} GHz")
        edges.append(np.interp(floor, sorted([s21_db[index], s21_db[outside]]),
                               [freq[index], freq[outside]] if s21_db[index] < s21_db[outside]
                               else [freq[outside], freq[index]]))
    return edges[1] - edges[0]
