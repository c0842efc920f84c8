# Own spiral model for the kit's coils

The kit ships `inductor2` and `inductor3` as layout PCells with no simulation model, and no field
solver is installed here. We therefore model each coil as a lumped network whose element values
follow from the PCell's w, s, d (inner diameter) and nr_r by the equations below, and hold it
against an openEMS extraction of three `inductor2` coils made elsewhere. The Python form is
`hespeak/spiral.py`. The SPICE form is `models/inductors.spice`, written from the same equations
by `hespeak/spiral_spice.py` (`make models`) and included by signoff through `[spice] include`,
so schematic benches and extracted netlists use the same subcircuits:

| Subcircuit | Terminals | Parameters |
|---|---|---|
| `inductor2` | LA LB SUB | w, s, d, nr_r in metres and turns; etched |
| `inductor3` | LA LC LB SUB | as above; LC is the centre tap, nr_r must be even |

The terminal order is the one that the kit's LVS and KLayout-PEX write
(for the PCell default, `XL1 LA LC LB sub! inductor3 w=2e-06 s=2.097e-06 d=2.5866e-05 nr_r=2`).
`etched` is the project's own parameter for the substrate-etching option: 0 for a coil over
silicon, 1 and 2 for a coil over LBE at the two ends of the bracket described below. The netlist
writer gives `etched=1` to every coil that the sizing marks `etched = true`. The kit's LVS
ignores the parameter, so an etched and a plain coil extract alike.

## Network

Between LA and LB sits the series inductance, a DC resistance R_a and one skin-effect section
(R_b in parallel with L_b). `inductor3` splits this branch at LC into two equal halves coupled
by k. The interwinding capacitance C_s is placed from LA to LB. Each terminal sees its share of
the oxide capacitance (half each for `inductor2`; a quarter, a half and a quarter at LA, LC and
LB for `inductor3`), and all shares end on one silicon node, which reaches SUB through R_si in
parallel with C_si. Every series resistor carries aluminium's temperature coefficient of
0.39 %/K from 27 C, skin part included.

The single silicon node is the main change against the usual single-pi model, which gives each
terminal a substrate branch of its own. The PCell's winding is symmetric, so the two halves of
the path alternate from turn to turn and the silicon under any part of the coil sits within one
turn pitch of both ends. A separate branch for each end leaves the silicon under LA floating
behind R_si when LB is grounded. With such branches the equations below still put the fixture's
5-turn coil 15 % too high in self-resonance; the first version, which also had half the
interwinding capacitance, put the fixture's coils 1.5 times too high.

## Equations

Geometry. The PCell draws concentric octagonal turns whose centre lines have the flat-to-flat
diameters D_i = d + w + 2i(w + s), so the outer diameter is d + 2 nr w + 2 (nr - 1) s. Each
turn's centre line is 8 tan(pi/8) D_i long. The leads run from the pins 30 um below the outer
turn up to the inner turn, on TopMetal1 except for the one-turn `inductor2`, whose leads are on
TopMetal2. The PCell's least inner diameter is the kit's `inductor_minD`, whose rounding works on
the 5 nm layout grid; the sizing reader takes it up to the 0.01 um coil grid.

Inductance. We sum the partial inductances of the drawn path from pin to pin: the outer turns as
closed octagons, the inner turn open between the two leads, and both leads (Greenhouse, "Design
of planar rectangular microelectronic inductors", section II, with Grover's geometric mean
distance of 0.2235 (w + t) for the self terms). That sum is numerical, so both forms use a
least-squares fit of its ratio to the modified Wheeler formula (Mohan et al., "Simple accurate
expressions for planar spiral inductances", section II, octagonal coefficients) plus the
closed-form lead pair. The fit is in 1/n, the fill ratio, its logarithm and 30 um over the mean
diameter, one set for one turn and one for more, over 573 geometries of both cells (w 2 to
12 um, s 2.1 to 4 um, d from the minimum to 300 um). Its largest error is 6.4 % for one turn
and 3.3 % for more (`python -m hespeak.spiral fit`). On the fixture's 4- and 5-turn coils the
sum, leads included, lies 5 % under the Wheeler formula for the winding alone, and the field
solver 7 %. For a single turn Wheeler's closed ring is 22 % above the sum for the drawn ring,
which is open where its leads join.

Coupling of the halves. We sum the partial inductances of the centre-line filaments of each
half (the PCell crosses every turn over to the next on the other side, so one half holds the
left side of the even turns and the right side of the odd ones). The SPICE form uses a
least-squares fit of k in 1/n, the fill ratio and its logarithm over 136 geometries (2 to 8
turns, w 2 to 12 um, s 2.1 and 4 um, d from the minimum to 300 um). The largest error of the fit
is 0.050 in k.

Resistance. TopMetal2 has 11 mohm/sq at 3 um and TopMetal1 18 mohm/sq at 2 um, and a TopVia2
cut is 1.1 ohm, from the kit's typical interconnect technology file; KLayout-PEX's nominal
catalogue for the kit holds the same values. The DC resistance counts the turns on TopMetal2,
the underpass of each crossing and the leads on TopMetal1, and the via arrays in the path (two
per crossing and one per lead on TopMetal1), with round((w + 0.06)/1.96 - 0.5)² cuts per array
as the PCell draws them.

Skin effect. The current runs on both faces of a strip, each a skin depth deep, so
R = R_dc x / (1 - exp(-x)) with x = t / (2 delta). The first version crowded the current onto
one face (x = t / delta, after Yue and Wong, "On-chip spiral inductors with patterned ground
shields for Si-based RF ICs", section II), as over a close return plane. TopMetal2 lies 11 um
above the silicon. The fixture's L and Q of the one-turn coil give a resistance 1.5 times its DC
value at 5 GHz and 2.1 times at 10 GHz, against 1.7 and 2.0 for two faces and 2.6 and 3.4 for
one. SPICE has no
frequency-dependent resistor, so one R_b-L_b section is sized in closed form to equal the formula
at 5 and 20 GHz. L_b is taken from the DC inductance, so the inductance falls with frequency as
the current leaves the middle of the strip. The first version added L_b on top instead, which
with Wheeler's ring and the leads made the one-turn coil 37 % too large at 1 GHz.

Oxide capacitance. The winding band (width nr w + (nr - 1) s) is treated as one line 11.23 um
above the silicon in oxide of permittivity 4.1, with the fringe of Sakurai and Tamaru, "Simple
formulas for two- and three-dimensional capacitances", section II
(C/eps = 1.15 W/h + 2.80 (t/h)^0.222). The two leads add the same formula over the 30 um between
the pins and the outer turn, at the height and thickness of their own metal.

Interwinding capacitance. Neighbouring turns couple by the two-line formula of Chern et al.,
"Multilevel metal capacitance models for CAD design synthesis systems", section II:

    C/eps = 1.144 (t/s) (h/(h + 2.059 s))^0.0944 + 0.7428 (w/(w + 1.592 s))^1.144
            + 1.158 (w/(w + 1.874 s))^0.1612 (h/(h + 0.9801 s))^1.179

which keeps the side-wall term t/s that dominates at s/h of 0.2 to 0.3. The first version used
Sakurai and Tamaru's coupling formula, which was fitted for s/h of 0.5 and up and gave half the
capacitance here. In the PCell's symmetric winding turns i and i + 1 from the inside sit
(nr - i - 1)/nr of the coil's voltage apart, far more than the 1/nr of a plain spiral, and so do
the two paths that cross between them. The energy stored at those voltages sets C_s, together
with the crossings (w² each under 2.8 um of oxide, at the same weights) and the lead passes
(each lead passes under the other nr - 1 turns on its own side, at the voltage that the turn
has there).

Silicon. The silicon under the winding is a disc electrode of the outer octagon's area on 280 um
of bulk at 2 S/m (with 3.75 um of epitaxy at 5 S/m in series), grounded at the back as in the
SG13G2 stack of the kit's openEMS example. Its spreading resistance runs from rho/(4a) on a thick
wafer to rho T/(pi a²) on a thin one, and we join the two limits by
R_si = rho/(4a) tanh(4T/(pi a)). The same field sets the capacitance, so
C_si = eps_Si rho / R_si. The substrate has no temperature coefficient in the model.

What was fitted. No coefficient of the model was fitted to the field-solver data. The two fits
in the model (k, and the inductance factor) are fits to the project's own filament sums over
their grids. Every figure of the comparison below follows from the stated equations.

## Field-solver comparison

`tests/fixtures/field_solver_inductor2.csv` (copied from the shared fixtures by `make fixtures`)
holds an openEMS extraction of three `inductor2` coils, single-ended with LB and the substrate
grounded, at one typical process point and room temperature. It is simulated data from another
public SG13G2 project, not silicon, and its first lines give the source. The three coils sit at
the PCell's least inner diameter; the one-turn coil's 47.65 um is read at the PCell's 47.67 um,
since the kit's GridFix rounds on its 5 nm grid. `tests/test_spiral_fixture.py` runs each coil
through the SPICE form in ngspice and holds L at 1 GHz within 10 %, Q at 5 GHz within 25 %, the
self-resonance within 15 % (for the one-turn coil, none below 30 GHz) and the DC resistance within
25 %. The table comes from two runs of `python -m hespeak.spiral_fixture`: before is
`--models build/before/inductors.spice` with that file written by
`git show 67cb0e9:models/inductors.spice`, and after is the committed models file.

| geometry | figure | field solver | before | after | limit |
|---|---|---|---|---|---|
| p1, 1 turn | L at 1 GHz (nH) | 0.0985 | 0.1346 (+36.6%) | 0.1077 (+9.4%) | 10% |
| p1 | Q at 5 GHz | 6.32 | 4.39 (-30.6%) | 5.58 (-11.6%) | 25% |
| p1 | self-resonance (GHz) | none below 30 | none | none | none below 30 |
| p1 | DC resistance (ohm) | 0.314 | 0.339 (+8.0%) | 0.339 (+8.0%) | 25% |
| p13, 5 turns | L at 1 GHz (nH) | 5.1240 | 5.7033 (+11.3%) | 5.2699 (+2.8%) | 10% |
| p13 | Q at 5 GHz | 7.62 | 8.40 (+10.3%) | 7.48 (-1.8%) | 25% |
| p13 | self-resonance (GHz) | 8.07 | 12.63 (+56.5%) | 7.82 (-3.2%) | 15% |
| p13 | DC resistance (ohm) | 6.812 | 6.356 (-6.7%) | 6.356 (-6.7%) | 25% |
| p11, 4 turns | L at 1 GHz (nH) | 4.2760 | 4.7989 (+12.2%) | 4.4060 (+3.0%) | 10% |
| p11 | Q at 5 GHz | 10.28 | 10.07 (-2.0%) | 9.48 (-7.7%) | 25% |
| p11 | self-resonance (GHz) | 9.42 | 13.79 (+46.4%) | 8.35 (-11.3%) | 15% |
| p11 | DC resistance (ohm) | 4.386 | 4.246 (-3.2%) | 4.246 (-3.2%) | 25% |

Every figure now lies within its limit, so no fixture case is a listed miss and the search needs
no capacitance correction. The closest are the one-turn coil's inductance (9.4 % high) and p11's
self-resonance (11.3 % low, the side that keeps a search away from coils that resonate in band).
Note that the fixture's source rates its own Q as good to about 10 %, because its mesh resolves
the skin effect only in part.

## Large coils and inductor3

The fixture spans inner diameters of 48 to 142 um on `inductor2` only, while the LNA's coils run
to 270 um and two of them are `inductor3`. As a second calculation of the capacitance there,
`tests/test_coil_capacitance_pex.py` draws a coil, removes the IND drawing marker (27/0) so that
the kit's LVS and KLayout-PEX see its metal as one plain net, and extracts it with KLayout-PEX's
2.5D engine in C mode. The net's capacitance to substrate is the counterpart of the model's oxide
capacitance. With the marker in place KLayout-PEX keeps only the pin stubs (1.2 to 1.8 fF). The
test holds the model within 20 % of the extraction at the two large coils; the other rows were
run once in the same way.

| coil | cell, w/s/d (um), turns | KLayout-PEX, marker removed (fF) | model oxide (fF) | model / PEX |
|---|---|---|---|---|
| p1 | inductor2, 8.22/3.29/47.67, 1 | 22.3 | 26.1 | 1.17 |
| p13 | inductor2, 6.10/3.29/110.11, 5 | 171.0 | 128.4 | 0.75 |
| p11 | inductor2, 8.22/3.74/141.97, 4 | 196.1 | 155.7 | 0.79 |
| L1,2 | inductor3, 5.08/2.1/128.56, 4 | 119.1 | 96.6 | 0.81 |
| LL | inductor2, 7.99/2.1/269.93, 3 | 201.5 | 186.2 | 0.92 |
| L3,4 | inductor3, 6.77/2.1/265.66, 4 | 236.8 | 205.4 | 0.87 |

KLayout-PEX counts fringe at every turn edge and the TopMetal1 underpasses and leads in full,
which the single-band formula does not. On the fixture's coils it reads 25 % and 21 % above the
model's oxide term, while the complete model meets the field solver's self-resonance within 3 and
11 %, so part of what the band formula leaves out is carried by the other capacitance terms. On
the two large coils the gap is smaller (8 % and 13 %), so the large coils are no worse placed than
the fixture's. Taking KLayout-PEX's figure for the oxide term would put p11's self-resonance 16 %
low, past its limit, which is why the band formula stays.

This checks the oxide capacitance alone, not the interwinding and silicon terms that set a large
coil's self-resonance together with it, so it does not carry the whole model past the fixture.
The search bounds (`design/lna_bounds.toml`) therefore hold every coil's inner diameter to 1.5
times the fixture's largest, 212.96 um, and the bounds reader refuses a larger `d_max_um`. An
etched coil is searched with the oxide kept under the cavity, the conservative end of the bracket
below.

## Substrate etching

The PCells take `subE`, which draws LBE (157/0) over the same octagon as IND, 30 um (and
0.01 um a turn) outside the winding. LBE etches the silicon away from the back, so the oxide
under the coil ends on a cavity and the substrate loss goes. No field solver or measurement on
this machine covers an etched coil, so the model brackets it with two stated ends, and every
etched figure in the project rests on these equations alone:

| etched | End of the bracket | Network |
|---|---|---|
| 1 | oxide kept (the conservative end, which the sizing uses) | the oxide shares end on an equipotential tied to SUB; R_si and C_si go |
| 2 | oxide removed | no oxide and no silicon; only the series branch and C_s remain |

The kept end keeps all the capacitance and drops all the loss, the removed end drops both. The
true coil lies between them, with some capacitance left to the silicon at the rim of the cavity.
On the fixture's p13 coil the kept end gives Q 7.69 at 5 GHz and a self-resonance of 6.87 GHz,
the removed end Q 13.06 and 11.01 GHz, against Q 7.48 and 7.82 GHz over silicon. The kept end
resonates lower than the plain coil, because the oxide then reaches a solid ground, so over LBE
the model promises a lower substrate loss and nothing for the self-resonance until the rim is
modelled. `tests/test_spiral.py` holds both ends to the network above in closed form and the SPICE form
to the Python form at each end.

The sizing carries the choice as `etched = true` in a coil's table, the netlist writer adds
`etched=1`, and the layout draws the coil with `subE`. Because the kit's LVS does not read LBE,
`python -m hespeak.checks.lbe SIZING GDS` (`make check-lbe`) holds the layout to the sizing: LBE
must cover the IND octagon of every coil that the sizing marks as etched, no plain coil may carry
any, and no LBE may lie off the coils. `tests/test_lbe_check.py` runs it on the committed layout,
on a case with an etched L3,4, and on copies with the LBE removed, added to a plain coil, or
drawn away from the coils.

Which coils can carry LBE. LBE.b2 asks for at least 30,000 um² of LBE, which the octagon reaches
at 190.30 um across, so at an outer diameter of about 130 um. LBE.b1 caps the area at
250,000 um² (549 um across), but GFil.i caps the no-fill octagon that the PCell draws over the
same outline at 400 um across, for every coil, so the outer diameter of any coil stays under
about 340 um. The sizing reader refuses an etched coil under 30,000 um² of LBE and any coil over
400 um of IND. Of the committed coils, only the make-up coil LM is etched (52,137 um² of LBE as
`make check-lbe` measures it). The pad coil, at 131.4 um across, is just too small to be etched.

The kit's own deck does not read LBE.b2 as it is worded. Its maximal deck codes the rule as an
area under 250,000 um², and flags the one-coil cell of `tests/test_lbe_drc.py` (the p13 coil with
`subE`, 54,942 um² of LBE) although its message says 30,000 um². Since LBE.b1 flags everything over
250,000 um², no etched coil can pass the deck as coded, and signoff's drc, which runs that deck,
would fail any cell with an etched coil. That case is a listed miss (`tests/misses.txt`). The
other LBE rules (LBE.a to LBE.h, LBE.f among them) and the rest of the deck pass on the cell;
LBE.i is a density rule and runs only on a finished tile. One-coil runs made while the test was
written (run_drc.py as the test calls it, with the octagon 190.29, 190.30, 400.00, 400.01,
549.34 and 549.35 um across) flagged LBE.b2 at every size up to 549.34 um, LBE.b1 from
549.35 um, and GFil.i from 400.01 um.

## The kit's own estimate

The kit's lEstim and rEstim at the PCell defaults are the other anchor (table below). The model
between the pins misses both by more than 10 %: the filament sum of the drawn path gives 198.2 pH
for the default `inductor3` (10.5 % under 221.5 pH) and 39.3 pH for the default one-turn
`inductor2` (18 % over 33.3 pH), and the four single TopVia2 cuts of the default `inductor3` add
4.4 ohm. The kit's two resistance estimates also disagree with each other. inductor2's 0.5777 ohm
needs its TopMetal2 leads counted (the ring alone is 0.319 ohm, ring and leads 0.660 ohm), while
inductor3's 1.386 ohm lies between its turns and underpasses alone (1.202 ohm) and those with the
TopMetal1 leads (1.83 ohm), with no room for any via. Those anchor cases stay in
`tests/test_spiral.py` as listed misses (`tests/misses.txt`).

KLayout-PEX (2.5D engine, RC mode, run from the Python 3.12 venv that `make pex-venv` builds)
extracts a one-coil `inductor3` cell (w = 5 um, d = 100 um, 4 turns). `tests/test_spiral_pex.py`
simulates the extracted netlist with `models/inductors.spice` in ngspice and holds L and Q at
5 GHz to the Python form within 2 %, with the two halves equal and the whole inductance between
LA and LB. This checks the SPICE transcription, the terminal order and the units. The coupling
fit of `inductor3` has no field-solver data behind it.

## Coils of the LNA

The committed sizing comes from the third recorded `hespeak size` run, which searched each
coil's w, d and turns and its etching through this model, within the 212.96 um bound on the
inner diameter ("Sizing run of lna_core"). The coil table below is generated for that sizing.
L3,4 resonates at 6.9 GHz with LB on ground, inside the band, and the search kept it because in
the input autotransformer its resonance is part of the match.

Before the search, `tests/cases/study/write_sizing.py` picked the study's coils with
`spiral.choose`: for a target inductance it takes, over widths of 2 to 12 um in 0.5 um steps,
s = 2.1 um and every allowed number of turns, the inner diameter on the PCell's 0.01 um grid that
reaches the target within 1 %, keeps the coils that stay inductive up to the top of the band
(7.92 GHz, from `specs/uwb_lna.toml`) and returns the one with the highest Q at the band centre.
With the current model no `inductor3` reaches 8 nH and stays inductive to 7.92 GHz.

<!-- spiral report: generated by hespeak/spiral_report.py (make spiral-report); edits below are lost -->

Coils of design/lna_sizing.toml, at 27 C unless a temperature is given.

### Kit estimate at the PCell defaults

| cell | kit L (pH) | winding L | model L | kit R (ohm) | winding R | model R (DC) |
|---|---|---|---|---|---|---|
| inductor3 | 221.5 | 215.3 | 198.2 | 1.386 | 1.202 | 6.233 |
| inductor2 | 33.303 | 35.1 | 39.3 | 0.5777 | 0.319 | 0.660 |

### pad coil (lpad, inductor2)

w = 9.55 um, s = 2.1 um, d = 89.01 um, 2 turns, outer diameter 131.4 um. Target 0.6867 nH; the model gives 0.687 nH at low frequency (leads 25.2 pH) and resonates at 35.4 GHz with LB on ground.

DC resistance 1.32 ohm: TopMetal2 0.80, TopMetal1 0.24, TopVia2 0.28. Oxide capacitance 64.9 fF, interwinding 10.1 fF, silicon 1905 ohm and 28.4 fF to the back side.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 0.684 | 1.67 | 7.72 | none |
| 4 | 0.683 | 1.87 | 9.16 | none |
| 5 | 0.684 | 2.08 | 10.31 | none |
| 6 | 0.686 | 2.29 | 11.29 | none |
| 7 | 0.690 | 2.49 | 12.19 | none |
| 8 | 0.696 | 2.69 | 13.02 | none |

Q at 5 GHz: 12.28 at -40 C, 10.31 at 27 C, 9.17 at 85 C.

Over LBE it would give Q 10.37 (oxide kept) to 10.60 (oxide removed) at 5 GHz and a self-resonance of 30.3 GHz to 62.2 GHz. These etched figures rest on the etched-substrate equations alone.

### L3,4 (l34, inductor3)

w = 4.8 um, s = 2.1 um, d = 186.87 um, 4 turns, outer diameter 237.9 um. Target 6.3026 nH; the model gives 6.303 nH at low frequency (leads 53.6 pH) and resonates at 6.9 GHz with LB on ground.

DC resistance 9.14 ohm: TopMetal2 6.31, TopMetal1 0.63, TopVia2 2.20. Oxide capacitance 126.6 fF, interwinding 60.2 fF, silicon 1033 ohm and 51.8 fF to the back side. Halves coupled with k = 0.789 (filament sum 0.799), against the sizing's target of 0.7885.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 7.683 | 19.79 | 7.32 | 11.5 to 13.9 |
| 4 | 9.275 | 35.01 | 6.66 | 11.5 to 13.9 |
| 5 | 12.632 | 78.89 | 5.03 | 11.5 to 13.9 |
| 6 | 21.983 | 307.98 | 2.69 | 11.5 to 13.9 |
| 7 | -13.559 | 2849.30 | -0.21 | 11.5 to 13.9 |
| 8 | -17.485 | 246.39 | -3.57 | 11.5 to 13.9 |

Q at 5 GHz: 5.80 at -40 C, 5.03 at 27 C, 4.56 at 85 C.

Over LBE it would give Q 4.73 (oxide kept) to 8.91 (oxide removed) at 5 GHz and a self-resonance of 6.2 GHz to 8.3 GHz. These etched figures rest on the etched-substrate equations alone.

### make-up coil (lm, inductor2)

w = 9.02 um, s = 2.1 um, d = 172.81 um, 1 turns, outer diameter 190.8 um. Target 0.4344 nH; the model gives 0.434 nH at low frequency (leads 17.1 pH) and resonates at 41.9 GHz with LB on ground (over LBE, oxide kept; the table below is at that end too).

DC resistance 0.82 ohm: TopMetal2 0.82, TopMetal1 0.00, TopVia2 0.00. Oxide capacitance 72.5 fF, interwinding 0.0 fF, silicon 1299 ohm and 41.4 fF to the back side.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 0.430 | 1.10 | 7.33 | none |
| 4 | 0.427 | 1.27 | 8.49 | none |
| 5 | 0.426 | 1.43 | 9.38 | none |
| 6 | 0.425 | 1.58 | 10.17 | none |
| 7 | 0.426 | 1.72 | 10.91 | none |
| 8 | 0.427 | 1.84 | 11.64 | none |

Q at 5 GHz: 10.88 at -40 C, 9.38 at 27 C, 8.52 at 85 C.

It is drawn over LBE. At the two ends of the bracket it gives Q 9.38 (oxide kept) to 9.53 (oxide removed) at 5 GHz and a self-resonance of 41.9 GHz to none below 1000 GHz. These etched figures rest on the etched-substrate equations alone.

### L1,2 (l12, inductor3)

w = 7.23 um, s = 2.1 um, d = 172.29 um, 2 turns, outer diameter 205.4 um. Target 1.5195 nH; the model gives 1.519 nH at low frequency (leads 32.4 pH) and resonates at 22.1 GHz with LB on ground.

DC resistance 2.63 ohm: TopMetal2 1.86, TopMetal1 0.28, TopVia2 0.49. Oxide capacitance 93.5 fF, interwinding 16.6 fF, silicon 1204 ohm and 44.6 fF to the back side. Halves coupled with k = 0.602 (filament sum 0.625), against the sizing's target of 0.6024.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 1.531 | 3.52 | 8.19 | 8.8 to 10.7 |
| 4 | 1.544 | 4.09 | 9.49 | 8.8 to 10.7 |
| 5 | 1.564 | 4.72 | 10.40 | 8.8 to 10.7 |
| 6 | 1.594 | 5.43 | 11.07 | 8.8 to 10.7 |
| 7 | 1.633 | 6.21 | 11.56 | 8.8 to 10.7 |
| 8 | 1.683 | 7.12 | 11.89 | 8.8 to 10.7 |

Q at 5 GHz: 12.26 at -40 C, 10.40 at 27 C, 9.32 at 85 C.

Over LBE it would give Q 10.66 (oxide kept) to 11.26 (oxide removed) at 5 GHz and a self-resonance of 18.3 GHz to 32.6 GHz. These etched figures rest on the etched-substrate equations alone.

### LL (ll, inductor2)

w = 7.94 um, s = 2.1 um, d = 178.47 um, 3 turns, outer diameter 234.5 um. Target 3.3007 nH; the model gives 3.301 nH at low frequency (leads 51.4 pH) and resonates at 9.8 GHz with LB on ground.

DC resistance 3.56 ohm: TopMetal2 2.76, TopMetal1 0.39, TopVia2 0.41. Oxide capacitance 131.0 fF, interwinding 39.5 fF, silicon 1049 ohm and 51.0 fF to the back side.

| f (GHz) | L (nH) | R (ohm) | Q | paper's measured Q |
|---|---|---|---|---|
| 3 | 3.618 | 6.11 | 11.16 | 8 to 11.8 |
| 4 | 3.915 | 8.54 | 11.53 | 8 to 11.8 |
| 5 | 4.386 | 12.61 | 10.93 | 8 to 11.8 |
| 6 | 5.151 | 20.16 | 9.63 | 8 to 11.8 |
| 7 | 6.498 | 36.77 | 7.77 | 8 to 11.8 |
| 8 | 9.290 | 86.09 | 5.42 | 8 to 11.8 |

Q at 5 GHz: 12.57 at -40 C, 10.93 at 27 C, 9.95 at 85 C.

Over LBE it would give Q 12.03 (oxide kept) to 15.85 (oxide removed) at 5 GHz and a self-resonance of 8.7 GHz to 14.2 GHz. These etched figures rest on the etched-substrate equations alone.

<!-- end of spiral report -->
