"""Peaking, matching and noise equations of the T-coil LNA.

They follow "A Wideband Low Power Low-Noise Amplifier in CMOS Technology", sections II and III.
"""

import math
import numbers

import numpy as np


# argument checks
def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a real number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not finite")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise ValueError(f"{name} = {value} must be positive")
    return value


def _not_negative(name, value):
    value = _real(name, value)
    if value < 0:
        raise ValueError(f"{name} = {value} must not be negative")
    return value


def _between(name, value, low, high):
    value = _real(name, value)
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low:g} to {high:g}")
    return value


def _complex(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"{name} = {value} is not finite")
    return value


def _numeric_array(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} = {value!r} is not a number")
    array = np.asarray(value)
    if array.dtype.kind not in "iufc" or array.size == 0:
        raise ValueError(f"{name} = {value!r} is not a number or an array of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} = {value!r} holds a value that is not finite")
    return array


def _complex_frequency(name, value):
    return _numeric_array(name, value).astype(complex)


def _angular_frequency(name, value):
    array = _numeric_array(name, value)
    if array.dtype.kind == "c":
        raise ValueError(f"{name} = {value!r} must be real (rad/s)")
    array = array.astype(float)
    if np.any(array <= 0):
        raise ValueError(f"{name} = {value!r} must be positive (rad/s)")
    return array


def _scalar_or_array(array):
    return array[()] if array.ndim == 0 else array


def _open_loop_gain(av):
    av = _real("av", av)
    if av >= 1:
        raise ValueError(f"av = {av} makes 1 - av not positive; the inverting stage has av < 0")
    return av


def _tee(lx, ly, lz):
    lx = _positive("lx", lx)
    ly = _positive("ly", ly)
    lz = _real("lz", lz)
    if lz > 0:
        raise ValueError(f"lz = {lz} must not be positive (lz = -M for a series-aiding coil)")

    # The halves of the coil are L3 = LX + LZ and L4 = LY + LZ.
    l3 = lx + lz
    l4 = ly + lz
    if l3 <= 0 or l4 <= 0:
        raise ValueError(f"lx = {lx}, ly = {ly}, lz = {lz} give a coil half that is not positive")
    if lz * lz > l3 * l4:
        raise ValueError(f"lx = {lx}, ly = {ly}, lz = {lz} give a coupling above 1")
    return lx, ly, lz


def _gate_capacitance(c_gate, cb):
    c_gate = _positive("c_gate", c_gate)
    if cb is None:
        return c_gate
    cb = _positive("cb", cb)
    return c_gate * cb / (c_gate + cb)


def _poles(scale, m):
    root = np.sqrt(complex(4 * m - 1))
    return scale * np.array([-1 + 1j * root, -1 - 1j * root], dtype=complex)


# section II, series peaking
def series_peaking(s, r, c, m):
    """Series-peaking transimpedance H1(s) = R / (s^2 L C + s R C + 1) with L = m R^2 C.

    This is eq. (1) of "A Wideband Low Power Low-Noise Amplifier in CMOS Technology", section II.
    The complex frequency s can be a scalar or an array, and m = 0 leaves the plain RC pole.
    """
    s = _complex_frequency("s", s)
    r = _positive("r", r)
    c = _positive("c", c)
    m = _not_negative("m", m)

    inductance = m * r * r * c
    return _scalar_or_array(r / (s * s * inductance * c + s * r * c + 1))


def series_peaking_poles(r, c, m):
    """Pole pair of series peaking, (-1 +/- j sqrt(4m - 1)) / (2 m R C), from eq. (2).

    The poles are a double pole at -2/(R C) for m = 0.25, and they sit at 45 degrees
    (the Butterworth pair) for m = 0.5. Below m = 0.25 the pair splits along the real axis.
    """
    r = _positive("r", r)
    c = _positive("c", c)
    m = _positive("m", m)
    return _poles(1 / (2 * m * r * c), m)


# section II, shunt-series peaking
def shunt_series_peaking(s, r, c, m1, m2):
    """Shunt-series transimpedance H2(s) of eq. (3) with La = m1 R^2 C and Lb = m2 R^2 C (eq. 5).

    H2(s) = (s La + R) / (s^2 C (La + Lb) + s C R + 1), which has a real zero at -R/La.
    The paper picks m2 < m1 for a flat response, which is a design choice and is not enforced.
    """
    s = _complex_frequency("s", s)
    r = _positive("r", r)
    c = _positive("c", c)
    m1 = _not_negative("m1", m1)
    m2 = _not_negative("m2", m2)

    la = m1 * r * r * c
    lb = m2 * r * r * c
    return _scalar_or_array((s * la + r) / (s * s * c * (la + lb) + s * c * r + 1))


def shunt_series_poles(r, c, m1, m2):
    """Pole pair of eq. (4), which is the series-peaking pair of eq. (2) with m = m1 + m2."""
    r = _positive("r", r)
    c = _positive("c", c)
    m1 = _not_negative("m1", m1)
    m2 = _not_negative("m2", m2)
    if m1 + m2 <= 0:
        raise ValueError(f"m1 + m2 = {m1 + m2} must be positive")
    return _poles(1 / (2 * (m1 + m2) * r * c), m1 + m2)


# section II, series-shunt-series peaking
def series_shunt_series(s, ra, c1, c2, m1, m2):
    """Case-1 transfer function of the series-shunt-series network, eq. (6), with Zi = Ra.

    It is the product of eq. (1) on (Ra, C1, m1) and eq. (3) normalized to C2, as printed.
    Note that the printed zero is at -1/(m1 Ra C1), while eq. (3) with C = C2 would place it
    at -1/(m1 Ra C2), so the low-frequency value is Ra^2 C2/C1 (ohm^2) rather than Ra^2.
    """
    s = _complex_frequency("s", s)
    ra = _positive("ra", ra)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    m1 = _positive("m1", m1)
    m2 = _not_negative("m2", m2)

    m12 = m1 + m2
    series = (ra / (m1 * ra**2 * c1**2)) / (s * s + s / (m1 * ra * c1) + 1 / (m1 * ra**2 * c1**2))
    shunt = (m1 * (s + 1 / (m1 * ra * c1)) / (c2 * m12)) / (
        s * s + s / (ra * c2 * m12) + 1 / (ra**2 * c2**2 * m12)
    )
    return _scalar_or_array(series * shunt)


def series_shunt_series_poles(ra, c1, c2, m1, m2):
    """The four poles of eq. (6): s1, s2 from eq. (8), then s3, s4 from eq. (9).

    Replacing Ra by Ra + jb gives the case-2 poles of eq. (7), which are not computed here.
    """
    ra = _positive("ra", ra)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    m1 = _positive("m1", m1)
    m2 = _not_negative("m2", m2)

    m12 = m1 + m2
    first = _poles(1 / (2 * ra * c1 * m1), m1)
    second = _poles(1 / (2 * ra * c2 * m12), m12)
    return np.concatenate([first, second])


# centre-tapped coil and output capacitance
def tcoil_split(l, k):
    """T model of a symmetric centre-tapped coil with halves L and coupling k = M/L.

    Returns (LX, LY, LZ) = (L (k + 1), L (k + 1), -k L), as in section III-A of the paper.
    """
    l = _positive("l", l)
    k = _between("k", k, 0.0, 1.0)
    return l * (k + 1), l * (k + 1), -k * l


def capacitor_split(c, alpha):
    """Split of the output capacitance, C1 = (1 - alpha) C/2 and C2 = (1 + alpha) C/2.

    The paper uses 0 < alpha < 1. Both ends are accepted here, alpha = 0 being the even split.
    """
    c = _positive("c", c)
    alpha = _between("alpha", alpha, 0.0, 1.0)
    return (1 - alpha) * c / 2, (1 + alpha) * c / 2


# section III-B, input network
def input_impedance(omega, lx, ly, lz, r_x, r_y, rf, av, c_gate, cb=None):
    """Input impedance of the T-coil input network, eq. (10).

    ZIN = (s LX + rX) + [s LZ + RF/(1 - Av)] || [s LY + rY + 1/(s C)] at s = j omega, where
    LX = L3 + M, LY = L4 + M and LZ = -M are the T model of the coupled halves L3, L4 (Fig. 9),
    and RF/(1 - Av) is the Miller image of the feedback resistor at the tap. The capacitance C
    is c_gate (Cgs + Cmu). The printed eq. (10) has no CB. When cb is given it is placed in
    series with c_gate, as in eq. (12) and (13).
    """
    omega = _angular_frequency("omega", omega)
    lx, ly, lz = _tee(lx, ly, lz)
    r_x = _not_negative("r_x", r_x)
    r_y = _not_negative("r_y", r_y)
    rf = _positive("rf", rf)
    av = _open_loop_gain(av)
    capacitance = _gate_capacitance(c_gate, cb)

    s = 1j * omega
    tap = s * lz + rf / (1 - av)
    gate = s * ly + r_y + 1 / (s * capacitance)
    return _scalar_or_array(s * lx + r_x + tap * gate / (tap + gate))


def tap_branch_parallel(omega, lz, rf, av):
    """Parallel form (LZ', RP, Q_LZ) of the tap branch LZ + RF/(1 - Av) at omega.

    We read Fig. 9 and eq. (12) as the usual series-to-parallel conversion at one frequency.
    With R = RF/(1 - Av) and Q_LZ = omega |LZ| / R, the parallel pair is RP = R (1 + Q_LZ^2)
    and LZ' = LZ (1 + 1/Q_LZ^2), and LZ' || RP has the impedance of the series branch at omega.
    """
    omega = _positive("omega", omega)
    lz = _real("lz", lz)
    if lz >= 0:
        raise ValueError(f"lz = {lz} must be negative (lz = -M) for a parallel form")
    rf = _positive("rf", rf)
    av = _open_loop_gain(av)

    resistance = rf / (1 - av)
    q_lz = omega * abs(lz) / resistance
    return lz * (1 + 1 / q_lz**2), resistance * (1 + q_lz**2), q_lz


def input_resonance(lx, ly, lz, rf, av, c_gate, cb=None):
    """Resonance omega0 of the input network from eq. (13), in rad/s.

    omega0 = 1 / sqrt(C [LX + (LZ' || LY)]) with C = c_gate in series with cb. LZ' is the
    parallel form of the tap branch (see tap_branch_parallel) and depends on omega0 itself,
    so eq. (13) is solved for a consistent omega0. With x = omega0^2 it turns into a quadratic
    whose real roots are both positive. The lower root is returned, because it tends to
    1/sqrt(C (LX + LY)) as the coupling goes to zero, while the upper root runs off to infinity.
    LZ = 0 (no coupling) opens the tap branch and gives exactly that value.
    """
    lx, ly, lz = _tee(lx, ly, lz)
    rf = _positive("rf", rf)
    av = _open_loop_gain(av)
    capacitance = _gate_capacitance(c_gate, cb)

    # quadratic a x^2 + b x + c = 0 in x = omega0^2
    resistance = rf / (1 - av)
    a = capacitance * lz * (lx * lz + lx * ly + lz * ly)
    b = capacitance * resistance**2 * (lx + ly) - lz * (lz + ly)
    c = -(resistance**2)
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        raise ValueError(
            f"eq. (13) has no real omega0 for lx = {lx}, ly = {ly}, lz = {lz}, "
            f"RF/(1 - Av) = {resistance:.6g}"
        )

    # b > 0 for every accepted coil, and this form keeps the lower root exact when a is tiny
    x = 2 * -c / (b + math.sqrt(discriminant))
    return math.sqrt(x)


def input_q(rs, lx, ly, lz, r_x, r_y, rf, av, c_gate, cb=None):
    """Quality factor QT of the input network, eq. (12), at omega0 from eq. (13).

    QT = [1/(omega0 C)] / [Rs + rX + rY + omega0^2 LX^2 / RP], with C = c_gate in series with
    cb and RP = (RF/(1 - Av)) (1 + Q_LZ^2), Q_LZ = omega0 |LZ| / (RF/(1 - Av)). The paper
    writes L (k + 1) for the inductance in the last term, which is LX (and LY) of the
    symmetric coil. LX is used here.
    """
    rs = _positive("rs", rs)
    r_x = _not_negative("r_x", r_x)
    r_y = _not_negative("r_y", r_y)
    omega0 = input_resonance(lx, ly, lz, rf, av, c_gate, cb)
    capacitance = _gate_capacitance(c_gate, cb)

    if lz == 0:
        loss = 0.0
    else:
        _, rp, _ = tap_branch_parallel(omega0, lz, rf, av)
        loss = (omega0 * lx) ** 2 / rp
    return (1 / (omega0 * capacitance)) / (rs + r_x + r_y + loss)


# section III-C, noise
def noise_resistance(omega0, rg, r_x, r_y, lx, rf, av):
    """Lumped series resistance REQ = Rg + rX + rY + (LX omega0)^2 / (RF/(1 - Av)), eq. (17).

    Rg is the gate resistance of M1, and rX, rY are the losses of the two coil halves.
    """
    omega0 = _positive("omega0", omega0)
    rg = _not_negative("rg", rg)
    r_x = _not_negative("r_x", r_x)
    r_y = _not_negative("r_y", r_y)
    lx = _positive("lx", lx)
    rf = _positive("rf", rf)
    av = _open_loop_gain(av)
    return rg + r_x + r_y + (lx * omega0) ** 2 / (rf / (1 - av))


def noise_factor(
    omega0, rs, gm, gd0, c_gate, q_t, rg, r_x, r_y, lx, rf, av, delta=2.0, gamma=1.0, c=0.4j
):
    """Noise factor F (linear) of the matched LNA, eq. (14) to (17).

    F = (R/Rs) [1 + (R/Rs) omega0^2 Rs gm gamma chi / (alpha omegaT0^2)] with R = Rs + REQ
    (eq. 17, see noise_resistance), alpha = gm/gd0 and omegaT0 = gm/c_gate, c_gate being
    Cgs + Cmu. chi = (delta alpha^2 / 5 gamma)(1 + QT^2) + 1 - 2 |c| sqrt(delta alpha^2 / 5 gamma)
    is eq. (15). The text copy of eq. (14) can be read as alpha/chi, but we use chi/alpha
    because only that form grows with the gate noise and matches gamma gd0 Rs chi (omega0/omegaT)^2
    of the usual derivation. The defaults delta = 2 and gamma = 1 lie in the stated ranges
    (delta 1.33 to 4, gamma 0.67 to 1.33) and keep delta = 2 gamma. Only |c| is used.
    """
    omega0 = _positive("omega0", omega0)
    rs = _positive("rs", rs)
    gm = _positive("gm", gm)
    gd0 = _positive("gd0", gd0)
    if gd0 < gm:
        raise ValueError(f"gd0 = {gd0} is below gm = {gm}; alpha = gm/gd0 must not exceed 1")
    c_gate = _positive("c_gate", c_gate)
    q_t = _not_negative("q_t", q_t)
    delta = _positive("delta", delta)
    gamma = _positive("gamma", gamma)
    correlation = abs(_complex("c", c))
    if correlation > 1:
        raise ValueError(f"c = {c} has a magnitude above 1")

    r_eq = noise_resistance(omega0, rg, r_x, r_y, lx, rf, av)
    alpha = gm / gd0
    omega_t0 = gm / c_gate
    gate_term = delta * alpha**2 / (5 * gamma)
    chi = gate_term * (1 + q_t**2) + 1 - 2 * correlation * math.sqrt(gate_term)

    ratio = (rs + r_eq) / rs
    drain = ratio * omega0**2 * rs * gm * gamma * chi / (alpha * omega_t0**2)
    return ratio * (1 + drain)


# section III-D, gain
def voltage_gain(omega, gm, cgs, rs, z_in, rf, l_out, k_out, c2):
    """Voltage gain vout/vs of eq. (18) at s = j omega.

    vout/vs = -gm / (s Cgs (Rs + ZIN)) * (RF || s L) / (s^2 LZ C2 + s C2 (RF || s L) + 1),
    where L is one half of the output coil, LZ = -k L its tap inductance and C2 the output
    capacitance.
    z_in is the input impedance at the same frequency (a scalar or an array shaped like omega),
    for example from input_impedance. As in the paper, R, LL and C1 are left out.
    """
    omega = _angular_frequency("omega", omega)
    gm = _positive("gm", gm)
    cgs = _positive("cgs", cgs)
    rs = _positive("rs", rs)
    z_in = _complex_frequency("z_in", z_in)
    rf = _positive("rf", rf)
    l_out = _positive("l_out", l_out)
    k_out = _between("k_out", k_out, 0.0, 1.0)
    c2 = _positive("c2", c2)

    s = 1j * omega
    lz = -k_out * l_out
    load = rf * s * l_out / (rf + s * l_out)
    gain = -gm / (s * cgs * (rs + z_in)) * load / (s * s * lz * c2 + s * c2 * load + 1)
    return _scalar_or_array(gain)


# figure of merit, eq. (19)
def fom(s21_db, bandwidth_hz, power_w, nf_db):
    """Figure of merit |S21| BW_GHz / ((F - 1) P_mW) of eq. (19).

    |S21| is the linear peak gain, so with a list of S21 values in dB the greatest is used.
    F is taken at the worst in-band NF, so with a list of NF values in dB the greatest is used.
    The bandwidth is the -3 dB bandwidth in Hz and the power is in W.
    """
    s21_db = _numeric_array("s21_db", s21_db)
    nf_db = _numeric_array("nf_db", nf_db)
    if s21_db.dtype.kind == "c" or nf_db.dtype.kind == "c":
        raise ValueError("s21_db and nf_db must be real (dB)")
    bandwidth_hz = _positive("bandwidth_hz", bandwidth_hz)
    power_w = _positive("power_w", power_w)

    peak_db = float(np.max(s21_db))
    worst_db = float(np.max(nf_db))
    excess = 10 ** (worst_db / 10) - 1
    if excess <= 0:
        raise ValueError(f"nf_db = {worst_db} dB gives F - 1 <= 0")
    return 10 ** (peak_db / 20) * (bandwidth_hz / 1e9) / (excess * power_w * 1e3)


# resistive-feedback match
def feedback_input_resistance(gm, rf, z_load):
    """Input resistance (RF + ZL) / (1 + gm ZL) of a stage with shunt feedback RF and load ZL."""
    gm = _positive("gm", gm)
    rf = _positive("rf", rf)
    z_load = _positive("z_load", z_load)
    return (rf + z_load) / (1 + gm * z_load)


def feedback_match_rf(gm, rs, z_load):
    """Feedback resistor RF = Rs (1 + gm ZL) - ZL that makes the input resistance equal Rs."""
    gm = _positive("gm", gm)
    rs = _positive("rs", rs)
    z_load = _positive("z_load", z_load)

    rf = rs * (1 + gm * z_load) - z_load
    if rf <= 0:
        raise ValueError(
            f"gm = {gm}, rs = {rs}, z_load = {z_load} need RF = {rf:.6g}; no positive RF matches"
        )
    return rf


def feedback_match_s21(gm, rs, z_load):
    """Gain S21 = -(gm Rs - 1) ZL / Rs of the directly matched feedback stage.

    S21 is the voltage gain vout/vin, which is 2 vout/vs when the input is matched to Rs.
    It is zero at gm Rs = 1, because the feedforward current through RF then cancels gm vin.
    """
    gm = _positive("gm", gm)
    rs = _positive("rs", rs)
    z_load = _positive("z_load", z_load)
    return -(gm * rs - 1) * z_load / rs


def transducer_gain_bound(gm, r_source, r_load):
    """Lossless bound gm^2 Rg Rd on the transducer power gain (linear).

    r_source (Rg) is the source resistance seen from the gate through a lossless match, with
    the gate matched to it, and r_load (Rd) is the load resistance seen from the drain.
    """
    gm = _positive("gm", gm)
    r_source = _positive("r_source", r_source)
    r_load = _positive("r_load", r_load)
    return gm * gm * r_source * r_load


def source_load_product(gain_db, gm):
    """Product Rg Rd (ohm^2) that the bound gm^2 Rg Rd needs for a power gain in dB."""
    gain_db = _real("gain_db", gain_db)
    gm = _positive("gm", gm)
    return 10 ** (gain_db / 10) / (gm * gm)


# seeding of the paper order
def band_centre(low_hz, high_hz):
    """Geometric centre of a band, in Hz."""
    low_hz = _positive("low_hz", low_hz)
    high_hz = _positive("high_hz", high_hz)
    if high_hz <= low_hz:
        raise ValueError(f"band {low_hz:g} to {high_hz:g} Hz is empty")
    return math.sqrt(low_hz * high_hz)


def input_coil_for_resonance(omega0, k, rf, av, c_gate, cb=None):
    """Half inductance L of the symmetric input coil that puts eq. (13) at omega0."""
    omega0 = _positive("omega0", omega0)
    k = _between("k", k, 0.0, 1.0)

    def error(half):
        lx, ly, lz = tcoil_split(half, k)
        return input_resonance(lx, ly, lz, rf, av, c_gate, cb) - omega0

    low, high = 1e-13, 1e-6
    if error(low) < 0 or error(high) > 0:
        raise ValueError(f"no input coil from {low:g} to {high:g} H resonates at {omega0:g} rad/s")

    # eq. (13) falls monotonically with L, so bisection is enough
    for _ in range(200):
        middle = math.sqrt(low * high)
        if error(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def paper_order_seed(gm, c_gate, c_drain, rs, r_load, low_hz, high_hz, k_in=0.5, cb=1.5e-12):
    """Starting values of the paper order from the gain law and eq. (2), (10) and (13).

    RF gives the direct match with the drain loaded by r_load. The input coil resonates the
    gate capacitance behind CB at the band centre (eq. 13, with Av = -gm r_load). The output
    coils peak the drain capacitance at 45 degrees (m = 0.5 in eq. 2) and are split evenly
    between the output coil and LL. Returns a dict in SI units.
    """
    gm = _positive("gm", gm)
    c_gate = _positive("c_gate", c_gate)
    c_drain = _positive("c_drain", c_drain)
    rs = _positive("rs", rs)
    r_load = _positive("r_load", r_load)
    cb = _positive("cb", cb)

    omega0 = 2 * math.pi * band_centre(low_hz, high_hz)
    av = -gm * r_load
    rf = feedback_match_rf(gm, rs, r_load)
    half = input_coil_for_resonance(omega0, k_in, rf, av, c_gate, cb)
    output = 0.5 * r_load**2 * c_drain
    return dict(
        omega0=omega0,
        av=av,
        rf=rf,
        cb=cb,
        l34=2 * half * (1 + k_in),
        l34_half=half,
        k_in=k_in,
        l12=output / 2,
        ll=output / 2,
        s21=feedback_match_s21(gm, rs, r_load),
    )
