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

w = 12 um, s = 2.1 um, d = 282.12 um, 1 turns, outer diameter 306.1 um. Target 0.744 nH; the model gives 0.744 nH at low frequency (leads 17.6 pH) and resonates at 78.2 GHz with LB on ground.

DC resistance 0.96 ohm: TopMetal2 0.96, TopMetal1 0.00, TopVia2 0.00. Oxide capacitance 117.4 fF, interwinding 0.0 fF.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 0.765 | 1.71 | 8.43 | none |
| 4 | 0.756 | 2.13 | 8.91 | none |
| 5 | 0.747 | 2.55 | 9.21 | none |
| 6 | 0.740 | 2.93 | 9.51 | none |
| 7 | 0.733 | 3.28 | 9.85 | none |
| 8 | 0.729 | 3.58 | 10.24 | none |

Q at 5 GHz: 9.89 at -40 C, 9.21 at 27 C, 8.89 at 85 C.

### L3,4 (l34, inductor3)

w = 5 um, s = 2.1 um, d = 111.22 um, 6 turns, outer diameter 192.2 um. Target 7.9999 nH; the model gives 8.000 nH at low frequency (leads 70.7 pH) and resonates at 8.0 GHz with LB on ground.

DC resistance 10.57 ohm: TopMetal2 6.41, TopMetal1 0.87, TopVia2 3.30. Oxide capacitance 113.8 fF, interwinding 45.9 fF. Halves coupled with k = 0.811 (filament sum 0.826), against the sizing's target of 0.75.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 9.491 | 24.03 | 7.44 | 11.5 to 13.9 |
| 4 | 10.769 | 39.26 | 6.89 | 11.5 to 13.9 |
| 5 | 13.061 | 71.53 | 5.74 | 11.5 to 13.9 |
| 6 | 17.652 | 159.79 | 4.16 | 11.5 to 13.9 |
| 7 | 29.046 | 570.44 | 2.24 | 11.5 to 13.9 |
| 8 | -1.613 | 3926.29 | -0.02 | 11.5 to 13.9 |

Q at 5 GHz: 6.36 at -40 C, 5.74 at 27 C, 5.38 at 85 C.

### L1,2 (l12, inductor3)

w = 12 um, s = 2.1 um, d = 225.23 um, 2 turns, outer diameter 277.4 um. Target 2.1131 nH; the model gives 2.113 nH at low frequency (leads 36.2 pH) and resonates at 22.5 GHz with LB on ground.

DC resistance 1.83 ohm: TopMetal2 1.49, TopMetal1 0.22, TopVia2 0.12. Oxide capacitance 144.0 fF, interwinding 19.2 fF. Halves coupled with k = 0.585 (filament sum 0.609), against the sizing's target of 0.3709.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 2.187 | 3.32 | 12.41 | 8.8 to 10.7 |
| 4 | 2.202 | 4.27 | 12.97 | 8.8 to 10.7 |
| 5 | 2.226 | 5.32 | 13.15 | 8.8 to 10.7 |
| 6 | 2.263 | 6.46 | 13.21 | 8.8 to 10.7 |
| 7 | 2.314 | 7.71 | 13.20 | 8.8 to 10.7 |
| 8 | 2.380 | 9.12 | 13.12 | 8.8 to 10.7 |

Q at 5 GHz: 14.29 at -40 C, 13.15 at 27 C, 12.56 at 85 C.

### LL (ll, inductor2)

w = 10 um, s = 2.1 um, d = 152.72 um, 4 turns, outer diameter 245.3 um. Target 5 nH; the model gives 5.000 nH at low frequency (leads 69.0 pH) and resonates at 9.8 GHz with LB on ground.

DC resistance 3.59 ohm: TopMetal2 2.78, TopMetal1 0.46, TopVia2 0.35. Oxide capacitance 163.5 fF, interwinding 45.5 fF.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 5.601 | 8.83 | 11.96 | 8 to 11.8 |
| 4 | 6.056 | 13.77 | 11.05 | 8 to 11.8 |
| 5 | 6.779 | 22.13 | 9.62 | 8 to 11.8 |
| 6 | 7.957 | 37.78 | 7.94 | 8 to 11.8 |
| 7 | 10.028 | 72.72 | 6.07 | 8 to 11.8 |
| 8 | 14.260 | 178.33 | 4.02 | 8 to 11.8 |

Q at 5 GHz: 10.35 at -40 C, 9.62 at 27 C, 9.23 at 85 C.

<!-- end of spiral report -->
