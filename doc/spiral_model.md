# Own spiral model for the kit's coils

The kit ships `inductor2` and `inductor3` as layout PCells with no simulation model, and no field
solver is installed here. We therefore model each coil as a lumped single-pi network whose
element values follow from the PCell's w, s, d (inner diameter) and nr_r by the equations below.
The Python form is `hespeak/spiral.py`. The SPICE form is `models/inductors.spice`, written from
the same equations by `hespeak/spiral_spice.py` (`make models`) and included by signoff through
`[spice] include`, so schematic benches and extracted netlists use the same subcircuits:

| Subcircuit | Terminals | Parameters |
|---|---|---|
| `inductor2` | LA LB SUB | w, s, d, nr_r in metres and turns |
| `inductor3` | LA LC LB SUB | as above; LC is the centre tap, nr_r must be even |

The terminal order is the one that the kit's LVS and KLayout-PEX write
(for the PCell default, `XL1 LA LC LB sub! inductor3 w=2e-06 s=2.097e-06 d=2.5866e-05 nr_r=2`).

## Network

Between LA and LB sits the series inductance, a DC resistance R_a and one skin-effect section
(R_b in parallel with L_b). `inductor3` splits this branch at LC into two equal halves coupled
by k. The interwinding capacitance C_s is placed from LA to LB. Each terminal sees its share of
the oxide capacitance (half each for `inductor2`; a quarter, a half and a quarter at LA, LC and
LB for `inductor3`), and behind it the silicon as R_si in parallel with C_si to SUB. Every
series resistor carries aluminium's temperature coefficient of 0.39 %/K from 27 C, skin part
included.

## Equations

Geometry. The PCell draws concentric octagonal turns whose centre lines have the flat-to-flat
diameters D_i = d + w + 2i(w + s), so the outer diameter is d + 2 nr w + 2 (nr - 1) s. Each
turn's centre line is 8 tan(pi/8) D_i long. The leads run from the pins 30 um below the outer
turn to the inner turn, on TopMetal1 except for the one-turn `inductor2`, whose leads are on
TopMetal2.

Inductance. The winding uses the modified Wheeler formula with the octagonal coefficients
(K1 = 2.25, K2 = 3.55) of Mohan et al., "Simple accurate expressions for planar spiral
inductances", section II. The current-sheet expression of the same paper is computed as a check.
Each lead adds the partial self-inductance of a rectangular bar less its mutual inductance with
the other lead (Greenhouse, "Design of planar rectangular microelectronic inductors", section
II). A one-turn coil of low fill strains both fitted formulas. For the 0.744 nH pad coil they
part by 9 %, and the filament sum below lands 3 % above Wheeler, so the current-sheet value is
the outlier.

Coupling of the halves. We sum the partial inductances of the centre-line filaments of each
half (the PCell crosses every turn over to the next on the other side, so one half holds the
left side of the even turns and the right side of the odd ones). Because the sum is numerical,
the SPICE form uses a least-squares fit of k in 1/n, the fill ratio and its logarithm over 136
geometries (2 to 8 turns, w 2 to 12 um, s 2.1 and 4 um, d from the minimum to 300 um). The
largest error of the fit is 0.050 in k. The same filament sum gives a total inductance about 5 %
below the Wheeler formula on the LNA's two inductor3 coils, and 18 % below on the tiny PCell default.

Resistance. TopMetal2 has 11 mohm/sq at 3 um and TopMetal1 18 mohm/sq at 2 um, and a TopVia2
cut is 1.1 ohm, from the kit's typical interconnect technology file; KLayout-PEX's nominal
catalogue for the kit holds the same values. The DC resistance counts the turns on TopMetal2,
the underpass of each crossing and the leads on TopMetal1, and the via arrays in the path (two
per crossing and one per lead on TopMetal1), with round((w + 0.06)/1.96 - 0.5)² cuts per array
as the PCell draws them. The skin effect follows the strip formula of Yue and Wong, "On-chip
spiral inductors with patterned ground shields for Si-based RF ICs", section II (R = rho l /
(w delta (1 - exp(-t/delta)))), which crowds the current onto one face. SPICE has no
frequency-dependent resistor, so one R_b-L_b section is sized in closed form to equal that
formula exactly at 5 and 20 GHz. The main inductance is reduced by the section's reactance at
5 GHz, so the total inductance is exact there.

Capacitance. The winding band (width nr w + (nr - 1) s) is treated as one line 11.23 um above
the silicon in oxide of permittivity 4.1, with the fringe of Sakurai and Tamaru, "Simple
formulas for two- and three-dimensional capacitances", section II
(C/eps = 1.15 W/h + 2.80 (t/h)^0.222). Neighbouring turns couple by the two-line formula of the
same paper. The PCell's symmetric winding puts turns i and i + 1 (nr - i - 1)/nr of the coil
voltage apart, much more than the 1/nr of a plain spiral, and their energy sets C_s together
with the underpasses (nr - 1 crossings and 2 (nr - 1) lead passes of w² each under 2.8 um of
oxide). Note that s/h = 0.19 is below the range Sakurai and Tamaru fitted.

Substrate. The silicon under each oxide share has the area that the share's capacitance would
have as a parallel plate, and conducts straight down through 3.75 um of epitaxy at 5 S/m and
280 um of bulk at 2 S/m to a grounded back side, as in the SG13G2 stack-up of the kit's openEMS
inductor example. Lateral spreading to surface taps is left out, and that would lower R_si.
The substrate resistance has no temperature coefficient.

## What could be checked, and what could not

The kit's own estimates at the PCell defaults are the only anchor on this machine (table below).
Wheeler's inductance of the winding lies within 10 % of the kit's lEstim for both cells. The
complete model between the pins does not: the leads add 28.6 pH to `inductor3` and 15.2 pH to
`inductor2`, and the four single TopVia2 cuts of the default `inductor3` add 4.4 ohm. No part of
the model's resistance meets rEstim for both cells either, because the kit's two estimates
disagree with each other. inductor2's 0.5777 ohm needs its TopMetal2 leads counted (the ring
alone is 0.319 ohm, ring and leads 0.660 ohm), while inductor3's 1.386 ohm lies between its
turns and underpasses alone (1.202 ohm) and those with the TopMetal1 leads (1.83 ohm), with no
room for any via. We keep
the leads and vias because they are in the PCell between its pins and KLayout-PEX extracts
nothing under the coil's marker. Those anchor cases stay in `tests/test_spiral.py` as listed
misses (`tests/misses.txt`).

KLayout-PEX (2.5D engine, RC mode, run from the Python 3.12 venv that `make pex-venv` builds)
extracts a one-coil `inductor3` cell (w = 5 um, d = 100 um, 4 turns). `tests/test_spiral_pex.py`
simulates the extracted netlist with `models/inductors.spice` in ngspice and holds L and Q at
5 GHz to the Python form within 2 %, with the two halves equal and the whole inductance between
LA and LB. This checks the SPICE transcription, the terminal order and the units, not the
physics. Nothing here checks the substrate branch, the skin-effect formula or the coupling fit
against a measurement or a field solver, and the substrate branch is where an error costs the LNA
most. The kit's substrate-etching option (`subE`) is not modelled.

## Coils of the LNA

The committed sizing comes from `hespeak size`, which searches each coil's w, d and turns
through this model ("Sizing run of lna_core"). The coil table below is generated for that sizing.

Before the search, `tests/cases/study/write_sizing.py` picked the study's coils with
`spiral.choose`: for a target inductance it takes, over widths of 2 to 12 um in 0.5 um steps,
s = 2.1 um and every allowed number of turns, the inner diameter on the PCell's 0.01 um grid that
reaches the target within 1 %, keeps the coils that stay inductive up to the top of the band
(7.92 GHz, from `specs/uwb_lna.toml`) and returns the one with the highest Q at the band centre.
The study's targets were set with ideal coils and did not all suit real ones. Its 8 nH input coil
resonated at 8.0 GHz with a Q of 5.6 at 5 GHz, far below the 12 the study assumed, and the output
coil's halves coupled with k = 0.59 where the study wanted 0.37. Note also that the study's first
geometry picker used K1 = 3.57 in the Wheeler formula instead of 2.25, so the coils drawn before
the model had only about 63 % of their target inductance.

With those coils and the own model in place of the ideal stand-ins, the study's rf bench
(`python tests/cases/study/corners.py --model-coils` on the study's sizing, commit eda8014) gave
at the worst locked corner S21 5.93 dB and S11 -7.17 dB at fast_cold, NF 4.92 dB at slow_hot
(referred to 290 K), 3.64 mA at hot_lowres, least K 1.37 and mu above 1 by 0.00001. The
ideal-coil figures of the same sizing were 8.36 dB, -8.36 dB and 4.86 dB.

<!-- spiral report: generated by hespeak/spiral_report.py (make spiral-report); edits below are lost -->

Coils of design/lna_sizing.toml, at 27 C unless a temperature is given.

### Kit estimate at the PCell defaults

| cell | kit L (pH) | winding L | model L | kit R (ohm) | winding R | model R (DC) |
|---|---|---|---|---|---|---|
| inductor3 | 221.5 | 215.3 | 243.9 | 1.386 | 1.202 | 6.233 |
| inductor2 | 33.303 | 35.1 | 50.4 | 0.5777 | 0.319 | 0.660 |

### pad coil (lpad, inductor2)

w = 2.93 um, s = 2.1 um, d = 54.64 um, 2 turns, outer diameter 70.6 um. Target 0.5087 nH; the model gives 0.509 nH at low frequency (leads 20.9 pH) and resonates at 121.0 GHz with LB on ground.

DC resistance 6.44 ohm: TopMetal2 1.51, TopMetal1 0.53, TopVia2 4.40. Oxide capacitance 21.9 fF, interwinding 3.2 fF.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 0.547 | 7.82 | 1.32 | none |
| 4 | 0.528 | 8.59 | 1.54 | none |
| 5 | 0.509 | 9.34 | 1.71 | none |
| 6 | 0.493 | 10.02 | 1.86 | none |
| 7 | 0.479 | 10.61 | 1.99 | none |
| 8 | 0.467 | 11.11 | 2.11 | none |

Q at 5 GHz: 1.96 at -40 C, 1.71 at 27 C, 1.56 at 85 C.

### L3,4 (l34, inductor3)

w = 6.77 um, s = 2.1 um, d = 265.66 um, 4 turns, outer diameter 332.4 um. Target 9.7483 nH; the model gives 9.748 nH at low frequency (leads 59.4 pH) and resonates at 6.3 GHz with LB on ground.

DC resistance 7.82 ohm: TopMetal2 6.31, TopMetal1 0.53, TopVia2 0.98. Oxide capacitance 198.1 fF, interwinding 57.6 fF. Halves coupled with k = 0.794 (filament sum 0.801), against the sizing's target of 0.7937.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 12.761 | 29.20 | 8.24 | 11.5 to 13.9 |
| 4 | 16.250 | 66.01 | 6.19 | 11.5 to 13.9 |
| 5 | 24.816 | 212.18 | 3.67 | 11.5 to 13.9 |
| 6 | 46.217 | 1908.74 | 0.91 | 11.5 to 13.9 |
| 7 | -34.885 | 753.63 | -2.04 | 11.5 to 13.9 |
| 8 | -15.726 | 153.74 | -5.14 | 11.5 to 13.9 |

Q at 5 GHz: 3.97 at -40 C, 3.67 at 27 C, 3.51 at 85 C.

### L1,2 (l12, inductor3)

w = 5.08 um, s = 2.1 um, d = 128.56 um, 4 turns, outer diameter 181.8 um. Target 4.4176 nH; the model gives 4.418 nH at low frequency (leads 54.4 pH) and resonates at 13.7 GHz with LB on ground.

DC resistance 7.12 ohm: TopMetal2 4.32, TopMetal1 0.61, TopVia2 2.20. Oxide capacitance 89.9 fF, interwinding 28.5 fF. Halves coupled with k = 0.761 (filament sum 0.774), against the sizing's target of 0.7612.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 4.750 | 12.31 | 7.28 | 8.8 to 10.7 |
| 4 | 4.895 | 16.11 | 7.64 | 8.8 to 10.7 |
| 5 | 5.113 | 21.07 | 7.62 | 8.8 to 10.7 |
| 6 | 5.430 | 27.64 | 7.40 | 8.8 to 10.7 |
| 7 | 5.882 | 36.82 | 7.03 | 8.8 to 10.7 |
| 8 | 6.531 | 50.57 | 6.49 | 8.8 to 10.7 |

Q at 5 GHz: 8.46 at -40 C, 7.62 at 27 C, 7.15 at 85 C.

### LL (ll, inductor2)

w = 7.99 um, s = 2.1 um, d = 269.93 um, 3 turns, outer diameter 326.3 um. Target 5.7317 nH; the model gives 5.732 nH at low frequency (leads 51.5 pH) and resonates at 9.7 GHz with LB on ground.

DC resistance 4.79 ohm: TopMetal2 3.99, TopMetal1 0.38, TopVia2 0.41. Oxide capacitance 178.3 fF, interwinding 39.0 fF.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 6.449 | 12.16 | 9.99 | 8 to 11.8 |
| 4 | 6.976 | 19.18 | 9.14 | 8 to 11.8 |
| 5 | 7.816 | 31.12 | 7.89 | 8 to 11.8 |
| 6 | 9.190 | 53.76 | 6.44 | 8 to 11.8 |
| 7 | 11.610 | 105.12 | 4.86 | 8 to 11.8 |
| 8 | 16.496 | 263.96 | 3.14 | 8 to 11.8 |

Q at 5 GHz: 8.46 at -40 C, 7.89 at 27 C, 7.58 at 85 C.

<!-- end of spiral report -->
