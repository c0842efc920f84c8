"""Paper-order seed of lna_core from the peaking equations, against the ideal-coil rf bench."""

import json
import math
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna  # noqa: E402
import search  # noqa: E402

from hespeak import peaking  # noqa: E402
from hespeak.measure import read_noise_factor, read_sp  # noqa: E402
from hespeak.sim import Job, figures, run  # noqa: E402
from hespeak.sizing import Sizing, load  # noqa: E402

# DC blocks of the seed, large beside the nodes they feed
BLOCK_PF = 2.0


def device_facts(sizing, corner, f0_hz):
    m1 = sizing.m1
    size = f"w={m1.w_um:g}u l={m1.l_um:g}u ng={m1.ng} rfmode=1"
    deck = Template((lna.HERE / "device.cir").read_text(encoding="utf-8")).substitute(
        corner=corner.name, process=corner.process, res=corner.res, cap=corner.cap,
        vdd=f"{corner.vdd:g}", temp=f"{corner.temp:g}", f0=f"{f0_hz:.6g}",
        m1=f"XM1 D1 G1 0 0 sg13_lv_nmos {size}", m1_triode=f"XT VDD_T GT 0 0 sg13_lv_nmos {size}",
        m2_w=f"{sizing.m2.w_um:g}", m2_l=f"{sizing.m2.l_um:g}", m2_ng=sizing.m2.ng,
        gm1="@n.xm1.nsg13_lv_nmos[gm]", gd0="@n.xt.nsg13_lv_nmos[gds]", rg1="@n.xm1.nsg13_lv_nmos[rg]",
    )
    folder = lna.BUILD / "seed" / "device"
    job = Job("device", deck, folder, {"cgm_ref.spice": (lna.HERE / "cgm_ref.spice").read_text(encoding="utf-8")})
    return figures(run(job), ["gm1", "gd0", "rg1", "vgs1", "cgate", "cdrain"], source=f"{folder}/ngspice.log")


def seeded_sizing(sizing, seed):
    return Sizing(
        arrangement="paper order",
        m1=sizing.m1,
        m2=sizing.m2,
        l34=search.coil("l34", seed["l34"] * 1e9, seed["k_in"]),
        l12=search.coil("l12", seed["l12"] * 1e9, 0.5),
        ll=search.coil("ll", seed["ll"] * 1e9),
        rf=search.rppd(seed["rf"]),
        rb=search.RB,
        cb=search.mim(seed["cb"] * 1e12),
        cf=search.mim(BLOCK_PF),
        cout=search.mim(BLOCK_PF),
        cbyp=sizing.cbyp,
        cdec=search.CDEC,
        rdec=search.RDEC,
        bias=sizing.bias,
    )


def main():
    bench = lna.plan()
    corner = lna.corners()["tt"]
    sizing = load(lna.ROOT / "design" / "lna_sizing.toml")
    f0 = peaking.band_centre(*bench.band_hz)
    omega0 = 2 * math.pi * f0

    device = device_facts(sizing, corner, f0)
    seed = peaking.paper_order_seed(device["gm1"], device["cgate"], device["cdrain"],
                                    bench.z0_ohm, bench.z0_ohm, *bench.band_hz)
    candidate = seeded_sizing(sizing, seed)

    # equations
    half, k_in = seed["l34_half"], seed["k_in"]
    lx, ly, lz = peaking.tcoil_split(half, k_in)
    r_half = 2 * math.pi * 5e9 * candidate.l34.target_nh * 1e-9 / 2 / candidate.l34.target_q
    z_eq = complex(peaking.input_impedance(omega0, lx, ly, lz, r_half, r_half, seed["rf"], seed["av"],
                                           device["cgate"], seed["cb"]))
    f_eq = peaking.input_resonance(lx, ly, lz, seed["rf"], seed["av"], device["cgate"], seed["cb"]) / (2 * math.pi)
    q_t = peaking.input_q(bench.z0_ohm, lx, ly, lz, r_half, r_half, seed["rf"], seed["av"], device["cgate"], seed["cb"])
    # The terminal conductance at VDS = 10 mV carries the source and drain resistances and can
    # read below gm, so the seed then takes alpha = gm/gd0 = 1.
    gd0 = max(device["gd0"], device["gm1"])
    f_noise = peaking.noise_factor(omega0, bench.z0_ohm, device["gm1"], gd0, device["cgate"], q_t,
                                   device["rg1"], r_half, r_half, lx, seed["rf"], seed["av"])

    # simulation of the same seed
    folder = lna.BUILD / "seed" / "rf"
    log = run(lna.rf_job(candidate, corner, folder))
    row = lna.rf_figures(folder, log, corner)
    two_port = read_sp(folder / "sp.txt")
    s11_f0 = complex(np.interp(f0, two_port.freq_hz, two_port.s11.real), np.interp(f0, two_port.freq_hz, two_port.s11.imag))
    s21_f0 = complex(np.interp(f0, two_port.freq_hz, two_port.s21.real), np.interp(f0, two_port.freq_hz, two_port.s21.imag))
    z_sim = bench.z0_ohm * (1 + s11_f0) / (1 - s11_f0)
    z_band = bench.z0_ohm * (1 + two_port.s11) / (1 - two_port.s11)
    crossings = [two_port.freq_hz[index] for index in range(len(z_band) - 1)
                 if z_band[index].imag < 0 <= z_band[index + 1].imag]
    f_sim = min(crossings, key=lambda f: abs(f - f0)) if crossings else math.nan
    freq_noise, factor = read_noise_factor(folder / "noise.txt", bench.z0_ohm)
    nf_sim = 10 * math.log10(np.interp(f0, freq_noise, factor))

    print(f"Paper-order seed at tt, band centre {f0 / 1e9:.3f} GHz")
    print(f"  device: gm {device['gm1'] * 1e3:.2f} mS, gd0 {device['gd0'] * 1e3:.2f} mS, "
          f"Rg {device['rg1']:.1f} ohm, gate {device['cgate'] * 1e15:.1f} fF, "
          f"drain {device['cdrain'] * 1e15:.1f} fF, VGS {device['vgs1']:.3f} V")
    print(f"  seed: RF {seed['rf']:.0f} ohm, CB {seed['cb'] * 1e12:.2f} pF, L3,4 {seed['l34'] * 1e9:.3f} nH "
          f"(k {k_in}), L1,2 {seed['l12'] * 1e9:.3f} nH, LL {seed['ll'] * 1e9:.3f} nH")
    print("  | Quantity | Equations | ngspice |")
    print("  |---|---|---|")
    print(f"  | input resonance (GHz) | {f_eq / 1e9:.2f} (eq. 13) | {f_sim / 1e9:.2f} (Im ZIN = 0) |")
    print(f"  | ZIN at the centre (ohm) | {z_eq.real:.1f} {z_eq.imag:+.1f}j (eq. 10) | {z_sim.real:.1f} {z_sim.imag:+.1f}j |")
    print(f"  | S21 at the centre (dB) | {20 * math.log10(abs(seed['s21'])):.1f} (gain law) | {20 * math.log10(abs(s21_f0)):.1f} |")
    print(f"  | NF at the centre (dB) | {10 * math.log10(f_noise):.2f} (eq. 14) | {nf_sim:.2f} |")
    print(f"  | S21 min, S11 max, NF max in band (dB) | | {row['s21_min_db']:.1f}, {row['s11_max_db']:.1f}, {row['nf_max_db']:.2f} |")
    print(f"  | supply current (mA) | | {row['idd_ma']:.2f} |")

    output = lna.BUILD / "seed" / "seed.json"
    output.write_text(json.dumps({key: value for key, value in seed.items()}, indent=2) + "\n", encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
