"""Closed-form noise factor of the sizing study against ngspice's .noise on one biased M1."""

import math
from pathlib import Path
from string import Template

import pytest

from hespeak import peaking
from hespeak.measure import T0_K, read_noise_factor
from hespeak.sim import Job, SimError, figures, run

CASES = Path(__file__).resolve().parent / "cases" / "noise_sizing"

# M1 as sized, at the study's tt bias
M1 = "w=40.02u l=0.13u ng=6"
COUNT = 3
VGS = 0.568
VDS = 0.48

F0_HZ = 5e9
Z0_OHM = 50.0
TEMP_K = 300.15
TOLERANCE = 0.35

# No coil loss and no feedback in the fixture: RF = 1 Tohm with Av = 0 leaves the tap term
# (LX omega0)^2 (1 - Av)/RF of eq. (17) below a micro-ohm.
OPEN_RF = 1e12

FIGURES = ["gm", "gd0", "rg", "rin", "xin", "cgate", "q", "rsource", "cshunt", "lseries"]


def deck(rfmode, q):
    def instances(prefix, drain, gate):
        return "\n".join(f"X{prefix}{index} {drain} {gate} 0 0 sg13_lv_nmos {M1} rfmode={rfmode}"
                         for index in range(COUNT))

    def total(prefix, name):
        return " + ".join(f"@n.x{prefix}{index}.nsg13_lv_nmos[{name}]" for index in range(COUNT))

    conductance = " + ".join(f"1/@n.xm1{index}.nsg13_lv_nmos[rg]" for index in range(COUNT))
    return Template((CASES / "fixture.cir").read_text(encoding="utf-8")).substitute(
        rfmode=rfmode, f0=f"{F0_HZ:g}", z0=f"{Z0_OHM:g}", vgs=f"{VGS:g}", vds=f"{VDS:g}",
        m1=instances("M1", "D", "G"), m1_triode=instances("T", "DT", "GT"),
        gm=total("m1", "gm"), gd0=total("t", "gds"), rg=f"1/({conductance})", q=q,
    )


def read_fixture(folder, log):
    facts = figures(log, FIGURES, source=f"{folder}/ngspice.log")
    _, factor = read_noise_factor(Path(folder) / "noise.txt", Z0_OHM)
    facts["factor"] = float(factor[0])
    return facts


def simulate(folder, rfmode, q):
    return read_fixture(folder, run(Job(f"noise_sizing_rfmode{rfmode}", deck(rfmode, q), folder)))


def equation_factor(facts):
    """noise_factor with the fixture's values, its excess scaled from T0 to the devices' 27 C."""
    omega0 = 2 * math.pi * F0_HZ
    rs = facts["rsource"]

    # alpha and QT as the study takes them: gd0 no lower than gm, and QT of eq. (12) without Rg
    gd0 = max(facts["gd0"], facts["gm"])
    q_t = 1 / (omega0 * facts["cgate"] * rs)

    factor = peaking.noise_factor(omega0, rs, facts["gm"], gd0, facts["cgate"], q_t, facts["rg"],
                                  0.0, 0.0, facts["lseries"], OPEN_RF, 0.0)
    return 1 + (factor - 1) * TEMP_K / T0_K


def report(name, facts, equation):
    return (f"{name}: F equation {equation:.3f}, ngspice {facts['factor']:.3f}; "
            f"gm {facts['gm'] * 1e3:.2f} mS, gd0 {facts['gd0'] * 1e3:.2f} mS, Rg {facts['rg']:.2f} ohm, "
            f"gate {facts['cgate'] * 1e15:.1f} fF, source {facts['rsource']:.2f} ohm")


@pytest.fixture(scope="module")
def with_gate_resistance(tmp_path_factory):
    # The match takes the source resistance at the gate equal to the gate's own real part.
    return simulate(tmp_path_factory.mktemp("rfmode1"), 1, f"sqrt({Z0_OHM:g}/rin - 1)")


@pytest.fixture(scope="module")
def without_gate_resistance(tmp_path_factory, with_gate_resistance):
    # Keep the source resistance of the rfmode=1 match and retune only the series L, so that
    # the step between the two runs is the device card alone.
    return simulate(tmp_path_factory.mktemp("rfmode0"), 0, repr(with_gate_resistance["q"]))


# R2: the kit's RF card and the sizing equation
def test_rf_card_adds_gate_resistance(with_gate_resistance):
    assert with_gate_resistance["rg"] * COUNT == pytest.approx(45, rel=0.1)
    assert with_gate_resistance["rsource"] == pytest.approx(with_gate_resistance["rin"], rel=1e-6)


def test_noise_factor_with_gate_resistance(with_gate_resistance):
    facts = with_gate_resistance
    equation = equation_factor(facts)

    assert equation - 1 == pytest.approx(facts["factor"] - 1, rel=TOLERANCE), (
        report("rfmode=1", facts, equation))


def test_noise_factor_without_gate_resistance(without_gate_resistance):
    facts = without_gate_resistance
    equation = equation_factor(facts)

    assert equation - 1 == pytest.approx(facts["factor"] - 1, rel=TOLERANCE), (
        report("rfmode=0", facts, equation))


def test_gate_resistance_step_in_simulation(with_gate_resistance, without_gate_resistance):
    simulated = with_gate_resistance["factor"] - without_gate_resistance["factor"]
    term = (with_gate_resistance["rg"] - without_gate_resistance["rg"]) / with_gate_resistance["rsource"]

    assert simulated == pytest.approx(term * TEMP_K / T0_K, rel=TOLERANCE)


def test_gate_resistance_step_in_equation(with_gate_resistance, without_gate_resistance):
    simulated = with_gate_resistance["factor"] - without_gate_resistance["factor"]
    equation = equation_factor(with_gate_resistance) - equation_factor(without_gate_resistance)

    assert equation == pytest.approx(simulated, rel=TOLERANCE), (
        f"F step from rfmode=0 to rfmode=1: equation {equation:.3f}, ngspice {simulated:.3f}")


# garbled results
def complete_log():
    return "\n".join(f"{name} = 1.000000e+00" for name in FIGURES) + "\n"


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(SimError, match="no such result file"):
        read_fixture(tmp_path, complete_log())


def test_unparsed_op_value_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("5e9 1e-19\n")
    log = complete_log().replace("rg = 1.000000e+00", "rg = -nan")
    with pytest.raises(SimError, match="rg = -nan"):
        read_fixture(tmp_path, log)


def test_missing_op_value_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("5e9 1e-19\n")
    log = complete_log().replace("gd0 = 1.000000e+00\n", "")
    with pytest.raises(SimError, match="no value printed for gd0"):
        read_fixture(tmp_path, log)
