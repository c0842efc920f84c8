# Sizing study of lna_core

The study settles the operating point of `lna_core` before any coil model or layout is trusted.
It runs the block on ideal-coil schematic benches at the locked corners, with M1 biased from a
schematic constant-gm reference of kit devices, and it ends in the committed sizing
(`design/lna_sizing.toml`). The result is that the input autotransformer with M1 as three
instances of 40.02 um at 2.22 mA comes closest, but no sizing inside the 4 mA current row meets
S21, S11 and NF together at every corner. This is the first of three recorded attempts at those
rows, and they stay open in `signoff/pending`.

Every figure below was printed by a command of the last section. The first and second attempts
drew M1 as three instances of six fingers, and their figures were made that way. Review item R24
has since made M1 one device of six fingers, 107.01 um wide, so "M1 as one device" and "Mismatch
budget" below were run again on the current sizing. Ideal coils stand in for the kit's `inductor2`
and `inductor3` only on these benches and never enter a signed-off block.

## Benches

The rf bench (`tests/cases/study/rf.cir`) takes the cell netlist that `hespeak/netlist.py` writes
from a sizing, so the study simulates exactly the topology that the layout draws. Each coil is
replaced by a stand-in (`tests/cases/study/coils.spice`) with the sizing's target inductance, a
series resistance that gives the target Q end to end at 5 GHz, aluminium's temperature coefficient
of 0.39 %/K on that resistance and, for `inductor3`, two equal halves coupled with the target k.
The stand-ins have no winding or substrate capacitance, so their self-resonance is not modelled.
The Q values sit inside the measured ranges of "A Wideband Low Power Low-Noise Amplifier in CMOS
Technology", section IV: 12 for L3,4, 10 for L1,2, LL and the pad coil.

Capacitors and resistors are the kit's `cap_cmim`, `rppd` and `rhigh`, M1 and M2 are
`sg13_lv_nmos` with `rfmode=1`, and the corners are the kit's corner libraries. VDD is an ideal
source, so the supply lead is not in the study. Both RF pins see 50 ohm `.sp` ports from 0.1 to
20 GHz. NF comes from `.noise` with RFIN's port as the input and is referred to a 290 K source at
every corner (`hespeak/measure.py`, tested on a matched attenuator at 16.85, 27 and 85 C). S21 min,
S11 max and NF max are taken over 3.1 to 7.92 GHz, K and mu over the whole sweep. The band edges
and port impedance come from `specs/uwb_lna.toml`, the limits and corners from
`signoff/lna.limits.toml`.

## Why the paper order cannot carry the gain

With the input matched by the feedback resistor alone, S21 = -(gm Rs - 1) ZL/Rs, which is zero at
gm Rs = 1. The current row leaves M1 about 24 mS (see "Bias and current" below), so gm Rs is only
1.2 at the 50 ohm port. The seed of `hespeak/peaking.py` (`paper_order_seed`) takes the direct
match and the paper's equations for the paper order, and `tests/cases/study/seed.py` simulates it:

| Quantity | Equations | ngspice |
|---|---|---|
| input resonance (GHz) | 4.95 (eq. 13) | 6.18 (Im ZIN = 0) |
| ZIN at the centre (ohm) | 25.3 + 27.1j (eq. 10) | 64.2 - 30.1j |
| S21 at the centre (dB) | -13.5 (gain law) | -36.0 |
| NF at the centre (dB) | 6.21 (eq. 14) | 17.11 |
| S21 min, S11 max, NF max in band (dB) | | -42.6, -5.9, 22.97 |

The seed is taken at tt with M1 as sized (gm 24.22 mS, gate capacitance 202.7 fF with the
cascode in place, drain capacitance 32.4 fF, Rg 14.9 ohm). It gives RF = 61 ohm, CB = 1.5 pF
(the paper's range), L3,4 = 2.84 nH at k = 0.5, and 0.02 nH for each output coil, because a
50 ohm drain load peaks its small capacitance with almost no inductance. The terminal conductance
of M1 at VDS = 10 mV (22.49 mS) reads below gm because the series resistances are in it, so eq. 14
is taken with gm/gd0 = 1.

The equations put the input resonance of L3,4 and the gate capacitance at the band centre with a
2.84 nH coil, close to the paper's 2.92 nH, but they take the open-loop gain as a real constant and leave out
the gate-drain capacitance and the output network's phase, so the simulated resonance and input
impedance move. The gain law's verdict
stands in both columns: at gm Rs near 1 the directly matched stage has no gain to give. The lossless
bound gm^2 Rg Rd needs Rg Rd of about 17,000 ohm^2 for 10 dB at 24 mS, so both ports must be
stepped up across the band, which is what the coils must do as transformers.

## Arrangement search

`tests/cases/study/search.py` searches the networks of each arrangement that the netlist writer
renders: the paper order and the input autotransformer. The gate-on-tap arrangement is not
rendered yet and was not searched. The variables are the target inductance of every coil, the
couplings of L3,4 and L1,2, RF and every capacitor, on a log scale except the couplings. M1, M2,
RB and the decoupling bank are fixed. The cost of a candidate is its worst normalised shortfall of
S21, S11 and NF over the four locked corners, with K and mu under 1.05 and 1, headroom under
0.1 V and current over 97 % of the row as steep penalties. A differential evolution (seed
20261224, 60 generations of 10 candidates per variable) is followed by 600 Nelder-Mead steps from
its best point. A second run restarts around the autotransformer's best, in a box of a factor of 1.3
each way on every value and 0.135 each way on the couplings (30 generations of 8 per variable,
then 800 steps).

The coils are bounded where a real coil would stop behaving like a stand-in: L3,4 at 8 nH, L1,2 at
9 nH, LL at 5 nH and the pad coil at 3 nH end to end, and both couplings from 0.3 to 0.75. An earlier
run with tighter coil bounds (5 nH for L3,4, 3 nH for LL) ended with both on their bounds, which is
why they were widened. That run's search code has changed since, so its figures are not quoted.

Worst figure over the four locked corners, with the corner where it falls:

| Run | Candidates | Shortfall | S21 min (dB) | S11 max (dB) | NF max (dB) | K min |
|---|---|---|---|---|---|---|
| paper order | 7,244 | 0.352 | 6.48 (slow_hot) | -6.48 (slow_hot, fast_cold) | 4.59 (slow_hot) | 1.05 (fast_cold) |
| input autotransformer | 8,530 | 0.164 | 8.36 (slow_hot, fast_cold) | -8.36 (slow_hot, fast_cold) | 4.86 (slow_hot) | 1.38 (fast_cold) |
| autotransformer restart | 3,534 | 0.164 | 8.36 (slow_hot, fast_cold) | -8.36 (slow_hot, fast_cold) | 4.86 (slow_hot) | 1.38 (fast_cold) |

The paper order took 57 minutes and the autotransformer 60 minutes on seven workers, and the
restart 44 minutes on four. In them 14, 14 and 9 candidates were refused because ngspice reported
a singular matrix (at the feedback node, at M2's drain or inside M1), which makes a candidate
infeasible rather than scoring it. The restart moved
every figure by less than 0.01 dB, so the autotransformer's best is a local optimum inside its
bounds. The paper order's best L3,4 is 2.70 nH, close to the 2.84 nH of its seed and the paper's 2.92 nH.

The autotransformer wins by a wide margin. The pad coil lands RFIN on the centre tap, the tap half
of L3,4 to VSS and its coupling to the gate half step the source up towards the gate, and the pad
capacitor and the leakage of L3,4 take up the gate capacitance. The feedback lands on the tap,
where the stepped-down output sees the source, and the small CF shapes the feedback with frequency.

The autotransformer's best sits on five bounds: L3,4 at 8 nH with k at 0.75, LL at 5 nH, CB at
6 pF and CF at 0.1 pF. The first three are the realism bounds above, so the search wants more
inductance and tighter coupling than we allow a stand-in, which is the step-up that the gain law
asks for. At k = 0.75 the tap half of L3,4 steps the source up by (1 + k)^2 = 3.1 towards the gate.
For a stage matched at its gate with source and load both stepped to R, the gain law gives a power
gain of (gm R - 1)^2, so 10 dB needs gm R = 4.2, that is R = 172 ohm at 24.2 mS, a step-up of 3.4
from 50 ohm at each port. The small CF lets the feedback fall away at the low band edge, where
the match needs less of it. The paper order stops at CB = 6 pF and CF = 0.1 pF as well.

## Committed sizing

`tests/cases/study/write_sizing.py` writes `design/lna_sizing.toml` from the best result. It first
picked each coil's geometry with a modified Wheeler formula whose K1 was 3.57 instead of the
octagonal 2.25, so those coils had only about 63 % of their targets; it now picks them with the
own spiral model. The table below is the ideal-coil bench and does not depend on the geometry. `tests/cases/study/corners.py` runs the
committed sizing on the rf bench at the four locked corners and at the crossing ff, 85 C, 1.26 V
with res and cap bcs, where the constant-gm bias draws the most:

| Corner | IDD (mA) | ID1 (mA) | gm1 (mS) | S21 min (dB) | S11 max (dB) | NF max (dB) | K min | mu min | Flatness (dB) | VDS1 - VDsat1 (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.44 | 2.22 | 24.2 | 8.70 | -9.73 | 4.00 | 1.50 | 1.000 | 1.24 | 0.297 |
| slow_hot | 2.56 | 2.32 | 23.4 | 8.36 | -8.36 | 4.86 | 1.64 | 1.000 | 0.95 | 0.192 |
| fast_cold | 2.18 | 1.99 | 24.0 | 8.36 | -8.36 | 3.04 | 1.38 | 1.000 | 1.89 | 0.408 |
| hot_lowres | 3.63 | 3.28 | 29.1 | 9.39 | -11.15 | 4.60 | 1.47 | 1.000 | 0.91 | 0.235 |
| ff_hot_lowres | 3.84 | 3.50 | 30.6 | 9.86 | -10.50 | 4.53 | 1.42 | 1.000 | 0.91 | 0.318 |

S21 misses at every corner, S11 at tt, slow_hot and fast_cold, and NF at slow_hot and hot_lowres.
The current, K, mu and headroom hold everywhere. mu is least at 0.1 GHz, where S21 and S12 vanish
behind the DC blocks and mu tends to 1 from above (1.00004 at fast_cold). Above 1 GHz its least
value is 1.006 at fast_cold, a thin margin that the coil model must not erase. The area of the drawn cell was 308,552 um2 in
signoff's run with the first coil geometry, and 629,907 um2 with the model's coils, against the
stretch row of 450,000 um2. The same sizing with the model's coils on the rf bench is in "Own
spiral model for the kit's coils".

`tests/cases/study/noise.py` splits the output noise by device. At slow_hot (shares in %):

| Device | 3.10 GHz | 5.51 GHz | 7.92 GHz |
|---|---|---|---|
| M1 (three instances, channel and gate) | 52.8 | 44.1 | 39.8 |
| of which M1's gate resistance | 19.7 | 17.7 | 13.8 |
| M2 | 3.5 | 16.2 | 31.7 |
| of which M2's gate resistance | 1.2 | 5.8 | 11.5 |
| L3,4 | 26.8 | 22.7 | 16.6 |
| RF | 9.1 | 9.2 | 4.1 |
| pad coil | 3.6 | 5.9 | 5.6 |
| NF (dB) | 4.86 | 3.76 | 4.20 |

NF binds at the low band edge, where the input network steps up least and the loss of the 8 nH
input coil counts most. At tt the same edge reads 4.00 dB, so F - 1 grows 1.36 times from tt to
slow_hot, of which 358 K over 300 K gives 1.19 and the hotter coils and lower gm the rest. At the top of the band M2 takes
almost a third of the noise, a good part of it from its gate resistance, because the capacitance at
M1's drain lets M2's noise through. The kit's rfmode=1 model gives every instance about 45 ohm of
gate resistance whatever its width, so the three M1 instances of this attempt had a third of it.
Review item R24 has since ruled that out for M1, because the specified device is one device of
six fingers.

## Bias and current

The reference (`tests/cases/study/cgm_ref.spice`) is a beta multiplier of long-channel kit devices:
an `sg13_lv_nmos` core in the ratio 1 to 8 (10 um by 10 um units), an `rppd` of 4 um by 76.1 um,
a PMOS mirror of 40 um by 5 um units and a start-up. The mirror feeds a replica of M1 that sets VB.
The replica is four levels of 0.13 um segments in series, each level five fingers of 6.67 um,
under a cascode whose gate is on VDD, as M2's is. That is the finger of the first attempt's M1
(40.02 um over six fingers). M1 as one device of 107.01 um has fingers of 17.8 um, which the
replica no longer matches. A stack of M1's own short segments keeps M1's threshold and follows
it over temperature and process at about a fifth of its current density. A single long replica was tried (`bias.py --options`) and moved M1's gm by +39.9 % and -36.8 % at
slow_hot and fast_cold at L = 1 um. Every device is a repeated instance, so each is a mismatch draw of its own.

`tests/cases/study/bias.py` prints, for the LNA stack biased from the reference:

| Corner | Total (mA) | M1 (mA) | Bias chain (mA) | VB (V) | VDS1 (V) | VDsat1 (V) | gm1 (mS) | gm1 against tt |
|---|---|---|---|---|---|---|---|---|
| tt | 2.443 | 2.224 | 0.219 | 0.568 | 0.479 | 0.181 | 24.22 | 0.0 % |
| slow_hot | 2.567 | 2.323 | 0.244 | 0.605 | 0.388 | 0.194 | 23.41 | -3.3 % |
| fast_cold | 2.180 | 1.993 | 0.187 | 0.533 | 0.570 | 0.161 | 23.97 | -1.0 % |
| hot_lowres | 3.639 | 3.290 | 0.349 | 0.638 | 0.447 | 0.210 | 29.13 | +20.3 % |
| ff, 85 C, 1.26 V, bcs | 3.850 | 3.507 | 0.343 | 0.525 | 0.540 | 0.219 | 30.60 | +26.4 % |

The constant-gm law holds M1's gm within 3.3 % of tt at slow_hot and fast_cold. Hot with low R
draws the most, as the law predicts (current as 1/(mu R^2)). The rppd length is set so that both
hot_lowres and the crossing stay at or under 3.85 mA, which leaves 0.36 mA of the row at hot_lowres
and 0.15 mA at the crossing. Holding hot_lowres alone to 3.85 mA would put the crossing at
3.85 x 1.576/1.490 = 4.07 mA, over the row. The bias chain itself draws 0.22 mA at tt, so M1
gets 2.22 mA. With the start-up the reference reaches 90 % of its
on-state current within 9.1 us of a 10 us ramp at every corner. Without it the schematic still
starts, from leakage and the ramp's displacement current (33.9 us at fast_cold), and an .op from
an off-state nodeset lands on the on state too, so neither can show that the start-up is needed.
That is left to the start-up bench of `bias_cgm`, with its release from a forced zero-current
state.



### M1 as one device

`build/venv/bin/python tests/cases/study/bias.py --workers 2` on the current sizing (M1 107.01 um
by 0.13 um in six fingers, M2 64.95 um) prints:

| Corner | Total (mA) | M1 (mA) | Bias chain (mA) | VB (V) | VDS1 (V) | VDsat1 (V) | gm1 (mS) | gm1 against tt |
|---|---|---|---|---|---|---|---|---|
| tt | 2.854 | 2.635 | 0.219 | 0.568 | 0.521 | 0.192 | 26.66 | 0.0 % |
| slow_hot | 2.993 | 2.750 | 0.244 | 0.605 | 0.434 | 0.206 | 25.45 | -4.6 % |
| fast_cold | 2.560 | 2.373 | 0.187 | 0.533 | 0.608 | 0.173 | 26.62 | -0.2 % |
| hot_lowres | 4.142 | 3.793 | 0.349 | 0.638 | 0.503 | 0.222 | 30.91 | +15.9 % |
| ff, 85 C, 1.26 V, bcs | 4.295 | 3.952 | 0.343 | 0.525 | 0.597 | 0.230 | 32.38 | +21.4 % |

The reference is unchanged, so VB and the bias chain are as before, but the one device draws more
from the same VB than the first attempt's three instances of 40.02 um did, although it is narrower.
Its total current is over the 4 mA row at hot_lowres and over the 3.85 mA design value at
hot_lowres and at the crossing, and the run ends with those three misses. The start-up still
reaches 90 % of the on-state current within 9.0 us of a 10 us ramp at every corner.
`build/venv/bin/python tests/cases/study/bias.py --tune --workers 2` asks for an rppd of 82.6 um
instead of 76.1 um to hold both hot corners at or under 3.85 mA. The study's reference file was not
changed, so every figure here is at 76.1 um.

The benches and the search now take the rppd length from the sizing's `[bias]` table, and the
current constraint is the one of review item R19: the greatest current of the four corners and of
the crossing ff, 85 C, 1.26 V, bcs, times 1 + 3 x 0.0333, within 4 mA.
`build/venv/bin/python tests/cases/study/bias_length.py` runs the operating point of the committed
sizing at each length and prints:

| rppd length (um) | tt (mA) | slow_hot (mA) | fast_cold (mA) | hot_lowres (mA) | crossing (mA) | budget (mA) |
|---|---|---|---|---|---|---|
| 70 | 3.185 | 3.327 | 2.846 | 4.593 | 4.816 | 5.298 |
| 76.1 | 2.853 | 2.992 | 2.560 | 4.140 | 4.292 | 4.721 |
| 80 | 2.674 | 2.802 | 2.405 | 3.871 | 4.011 | 4.412 |
| 85 | 2.475 | 2.588 | 2.233 | 3.567 | 3.700 | 4.069 |
| 90 | 2.304 | 2.404 | 2.084 | 3.305 | 3.433 | 3.776 |
| 95 | 2.156 | 2.243 | 1.954 | 3.078 | 3.202 | 3.522 |
| 100 | 2.026 | 2.103 | 1.840 | 2.880 | 3.000 | 3.300 |

The crossing draws the most at every length, about 1.04 times hot_lowres. The shortest length on
a 0.1 um step within the constraint is 86.2 um (3.632 mA at the crossing, a budget of 3.995 mA),
and the committed sizing takes it. Between 76.1 and 90 um the total falls as about R to the power
-1.3, between the weak-inversion 1/R and the strong-inversion 1/R^2 of the constant-gm law.

### Mismatch budget

`hespeak/mismatch.py` adds the kit's VT, beta, length and width terms of every device, each
weighted by the device's effect on M1's current at tt (gm/Id from the .op, dI/dL from a 2 nm
step, the group's share from a 1 mV VT shift of the whole group in the bench). The kit draws one
length error and one width error per instance, so M1 as one instance takes its whole 2 nm length
draw, which is about 2.3 % of its current at L = 0.13 um, and nothing averages it. The same run
as above prints:

| Device | VT | beta | Length | Width | Resistance | Device total |
|---|---|---|---|---|---|---|
| M1 (one device) | +0.999 | +0.127 | +2.179 | +0.004 | | 2.400 |
| replica levels A to D | -0.36 to -0.53 | -0.03 to -0.05 | -0.19 to -0.30 | -0.004 to -0.006 | | 0.412 to 0.613 |
| core diode XND | -0.142 | -0.032 | -0.012 | -0.026 | | 0.149 |
| mirror diode XPD | -0.136 | -0.028 | -0.047 | -0.012 | | 0.147 |
| reference rppd | | | | | +0.110 | 0.110 |
| M2 | +0.061 | +0.010 | +0.066 | +0.000 | | 0.090 |
| XPN, XRC, XNR, XPO | | | | | | 0.080, 0.060, 0.052, 0.040 |

Figures are sigma/mean of M1's current in %, and a minus sign means the device moves M1's current
against its own. The rppd's own spread is 0.085 % over 400 draws, and its weight is -1.28.

The total is 2.62 %, against the design target of 2.8 %, so the budget still holds, with 0.18
percentage points to spare. M1's length term of 2.18 % is the largest, and M1 alone gives 2.40 %.
The replica levels together give 1.02 % and the whole bias chain 1.06 %. The same 107.01 um drawn
as three instances would give 1.93 % and as two 2.12 %, but R24 keeps M1 one device, so this
margin is what is left for any later change to the bias chain.

A 200-sample Monte Carlo at tt (eight runs of 25 samples, seeds 1001 to 1008) gives 2.38 % with a
95 % interval of 2.17 to 2.64 %, which holds the budget's 2.62 %, and its upper end is under the
target. The Monte Carlo is 0.91 times the budget, inside two standard errors of a 200-sample sigma
(10 %). M1's VT draws spread by 1.003 mV against the kit's 1.046 mV for its area.

Each sample is a copy of the reference and the stack in one netlist, and one .op solves the 25
copies of a run. The runner sets `.option seed` under every deck's title, and ngspice restores that
seed at every `reset`, so the former loop of resets drew the same sample every time.

The first attempt's budget, with M1 as three instances of 40.02 um, was 1.97 %, with M1's own
terms at 1.63 % and a Monte Carlo of 2.02 % (seeds 1001 to 1008).

## Headroom

`hespeak/headroom.py` reads VDS1 and VDsat1 (the PSP model's `vdss`) from the .op and refuses a
stack whose margin falls under 0.1 V at any corner. The sized stack keeps at least 0.192 V, at
slow_hot. With M2 at 20 um instead of 42 um the margin at slow_hot falls to 0.072 V (VDS1 0.266 V,
VDsat1 0.194 V) and the check refuses it (`tests/test_study.py`).

## First recorded attempt at S21, S11 and NF

Inside the 4 mA row, with ideal coils bounded as above, the best sizing misses S21 by 1.64 dB and
S11 by 1.64 dB at slow_hot and fast_cold, and NF by 0.36 dB at slow_hot (4.86 dB). The current,
stability and headroom rows hold with margin. So S21, S11 and NF stay open in `signoff/pending`
with these figures, and no limit changes.

What limits them, from the runs above:

- The current row fixes gm. Constant-gm bias draws 1.49 times its tt current at hot_lowres and
  1.58 times at the crossing, so M1 gets 2.22 mA at tt and about 24 mS. At that gm the stage
  needs a step-up of about 3.4 at each port, across the whole band, to give 10 dB matched.
- The input coil gives at most (1 + k)^2 of it, and the search sits on k = 0.75 and on the largest
  input coil and LL we let a stand-in be. A planar centre-tapped coil of the kit is not likely to
  couple more tightly. The spiral model of build step 3 will say what k and self-resonance the
  kit's `inductor3` really has.
- The 8 nH input coil that carries the step-up costs a quarter of the noise at the low band edge,
  and the hot corners add 36 % to F - 1, so NF misses at slow_hot while it holds at tt.
- The gain and the match trade through the feedback: the minimax search leaves S21 and S11 short
  by the same 1.64 dB at two corners, which is where one is bought with the other.

The next attempts can move M2 into repeated instances for its gate-resistance noise, search M1's
width with the reference's resistor following it, add the output make-up coil for unequal
halves, and take coupling, loss and self-resonance from the spiral model instead of
bounds.

## Second attempt: the worst-corner search

`hespeak size` searched the paper order and the input autotransformer with real coil geometry
through the own spiral model, the supply lead and the coil temperature coefficient, judging every
candidate at its worst locked corner ("Sizing run of lna_core"). Its first full run (seed
20261224, 1,320 evaluations, 0.52 core-hours) is the committed sizing. It misses S11 by 3.4 dB
(-6.62 dB at fast_cold), NF by 1.36 dB (5.86 dB at slow_hot) and S21 by 2.8 dB (7.22 dB at
fast_cold), with the current, K, mu and headroom held. A second, larger run (seed 20261225,
2,000 optuna and 1,600 NSGA-II evaluations) found a candidate of least normalised margin -0.267
but chose a front member of -0.360, below the first run's -0.338, so the first run's sizing
stands. Its report is not committed. The paper order came out about twice as far short as the
autotransformer in both runs.

What limits the rows now, against the first attempt:

- The first coil model gave the kit's coils a Q of about 5 to 13 at 5 GHz, against the 10 to 12
  the study assumed, because of its one-face skin-effect formula and the TopVia2 arrays at
  1.1 ohm a cut. Every coil in the input path adds its loss to the noise, so NF binds at the hot
  corners, where the coil metal is 23 % more resistive.
- The three M1 instances carry about 15 ohm of gate resistance (45 ohm each at rfmode=1), which
  in the noise-sizing fixture alone contributes F - 1 of about 1.0 at a gate-side source of 15 ohm.
  As one device under review item R24, M1 carries all of it, 46.8 ohm at tt as
  `tests/cases/study/seed.py` prints for the current sizing.
- The match and the gain still trade through the feedback resistor, and the search leaves S11
  binding at fast_cold with NF and S21 close behind.

The next attempt can search the bias current and the two-part decoupling bank, add the gate-on-tap
arrangement and the output make-up coil, and study the coils' substrate-etching option once its
substrate is modelled. This attempt also proposed more M1 instances for a lower gate resistance,
which review item R24 has since ruled out.

The figures above were made with the first coil model. Held against the field solver ("Own spiral
model for the kit's coils", section "Field-solver comparison"), the model now gives the kit's
coils about twice the capacitance, and L3,4 of this sizing resonates at 4.7 GHz with LB on ground
instead of 6.3 GHz. On the same sizing the schematic benches read S21 5.05 dB at slow_hot, S11
-4.06 dB at fast_cold, NF 6.71 dB at slow_hot and IIP3 -0.56 dBm at hot_lowres (`make datasheet`
and the ip3 run of doc/datasheet.md, commit ce91f00), against 7.22, -6.62, 5.86 and -1.28 with the
first model. The third attempt searched with the current model.

## Third attempt: the whole family

The third recorded attempt is one `hespeak size` run over the three arrangements and every
option of the family: the make-up coil, the two-part decoupling bank, each coil etched or not
(at the etched model's oxide-kept end) and the reference's rppd length, under the current
constraint of review item R19. From seed 20261224 it ran 2,400 optuna trials for each
arrangement, NSGA-II with 64 a generation for 50 generations on each, and four restarts of 300
candidates from each arrangement's best point. 19,975 candidates ran at the four locked corners
and the crossing, in 11.3 core-hours on eight cores ("Sizing run of lna_core", which gives the
command). All twelve restarts beat their start point, but only by 0.006 to 0.034 of cost, so the
run had settled.

| Best of | Least normalised margin | S21 min (dB) | S11 max (dB) | NF max (dB) | Etched |
|---|---|---|---|---|---|
| paper order | -0.548 | 4.53 at slow_hot | -4.53 at slow_hot | 6.06 at slow_hot | L1,2 and LM |
| gate on tap | -0.535 | 4.67 at slow_hot | -4.65 at slow_hot | 6.88 at slow_hot | none |
| input autotransformer | -0.239 | 7.62 at slow_hot | -7.68 at fast_cold | 5.58 at slow_hot | LM |
| input autotransformer, no coil etched | -0.294 | 7.06 at slow_hot | -7.39 at fast_cold | 5.61 at slow_hot | none |

The committed sizing is the autotransformer with an etched make-up coil. On the schematic it
misses S21 by 2.38 dB, S11 by 2.32 dB and NF by 1.08 dB, the three rows within a few hundredths
of each other in normalised terms, while the current, K, mu and headroom hold. It draws 3.48 mA
at hot_lowres and 3.61 mA at the crossing, which times 1 + 3 x 0.0333 is 3.97 mA against the
4 mA constraint, so the current is spent. On the same coil model the second attempt's sizing
read S21 5.05 dB, S11 -4.06 dB and NF 6.71 dB, so the wider search gained 2.6, 3.6 and 1.1 dB.
The gate-on-tap arrangement came out no better than the paper order. The run's report was
written by the code of commit 416c8ba, whose headings of the option and front tables say "both
phases" where every phase is counted.

IIP3 on the schematic is 3.88 dBm at hot_lowres, the least of three corners, against the -10 dBm
row (doc/datasheet.md). At tt the bench gave no value, because it refuses IM3 products more than
1 dB apart and at -30 dBm they came out 1.32 dB apart, at -99.95 and -98.63 dBm, 7 to 11 dB under
those of the other corners. The row is not measured at tt until a bench that resolves such small
products exists.

Etching buys 0.056 of margin in this run, about 0.5 dB of S21, and only at the end of the
bracket that the search used. With LM's oxide removed under the cavity the same sizing reads
S21 6.82 dB at fast_cold, below the best plain candidate, because the output network was tuned
with LM's oxide capacitance in it. The etched figures rest on the model's equations alone.

### Noise budget at the binding corner

The table splits the output noise at the worst in-band frequency by contributor, from the
per-device vectors of ngspice's `.noise` on the rf bench, and gives each one's part of F - 1.
Printed by `build/venv/bin/python tests/cases/study/noise_budget.py design/lna_sizing.toml`.

| Contributor | tt, 27 C, 7.92 GHz | slow_hot, 85 C, 7.92 GHz |
|---|---|---|
| M1 channel | 0.669 | 0.822 |
| M1 gate and substrate network | 0.424 | 0.534 |
| M2 | 0.475 | 0.626 |
| RF | 0.028 | 0.035 |
| LPAD | 0.083 | 0.117 |
| L3,4 | 0.196 | 0.273 |
| LM | 0.010 | 0.015 |
| L1,2 | 0.050 | 0.076 |
| LL | 0.007 | 0.010 |
| CB and RB | 0.004 | 0.005 |
| bias reference | 0.003 | 0.003 |
| other devices | 0.072 | 0.095 |
| F - 1 | 2.021 | 2.610 |
| NF (dB) | 4.80 | 5.58 |

The sum agrees with the bench's own NF to 0.001 dB at both corners. As a hand check, RF's
share was recomputed as 4kT/RF times the squared transfer from a 1 A current across RF to
RFOUT, simulated in a separate AC run: 3.958e-20 V^2/Hz against ngspice's 3.958e-20 at
slow_hot (RF = 414.8 ohm at 85 C). The script fails when the two differ by more than 25 %,
and `tests/test_noise_budget.py` runs it at tt.

NF binds at slow_hot at the top band edge. For 4.5 dB, F - 1 must fall from 2.61 to 1.82, a cut
of 0.79 or 30 %. What the analysis points to:

- M2 gives 0.63, more than any coil. Its noise reaches the output because the capacitance at
  M1's drain shunts M1's signal current at 7.92 GHz, as the usual cascode analysis has it. M2 already sits at its 80 um bound. A coil
  that resonates that node would remove most of the 0.63, but the plan's family has none.
- M1's gate and substrate network gives 0.53, mostly the kit's fixed gate resistance of one
  six-finger device. Review item R24 keeps M1 as one device, so only a narrower M1 lowers it,
  and that also lowers gm at the same current.
- The coils give 0.49 together, L3,4 alone 0.27. Halving every coil's series loss would save
  about 0.25.
- The bias cannot move. The current constraint holds with 0.03 mA to spare.
- RF gives 0.03, so a larger RF would not help the noise.

No single lever of the searched family closes the row. It takes M2's share and part of the
coils' together: M2's 0.63 removed outright and a third of the coils' 0.49 would just do it. S21 and S11 miss by the same
2.3 dB, traded through the feedback with RF near its 1 um low bound.

## Reproducing the figures

| Command | Prints | Run time on eight cores |
|---|---|---|
| `make study` | the seed table, the bias corners, start-up and mismatch, the corner table and the noise tables of the committed sizing | about two minutes |
| `hespeak size --trials 2400 --population 64 --generations 50 --restarts 4 --restart-evaluations 300 --jobs 8` | the third attempt and its report, then rewrites `design/lna_sizing.toml` | about two hours |
| `build/venv/bin/python tests/cases/study/noise_budget.py design/lna_sizing.toml` | the noise budget at tt and slow_hot | seconds |
| `make study-search` | both searches and the restart, then rewrites `design/lna_sizing.toml` | about three hours |
| `build/venv/bin/python tests/cases/study/bias.py --options` | the replica options | under a minute |
| `build/venv/bin/python tests/cases/study/bias_length.py` | the committed sizing's current at the locked corners and the crossing against the reference's rppd length, and the shortest length within the current constraint | about a minute |
| `build/venv/bin/python tests/cases/study/bias.py --workers 2` | the bias corners, start-up, mismatch budget and Monte Carlo of the current sizing | under two minutes on two cores |
| `build/venv/bin/python -m pytest tests/test_study.py` | the headroom and current tests on the committed sizing | seconds |

Each ngspice run writes its own folder under `build/study/`. The search results are JSON files in
`build/study/search/`, with the seed, the counts and each corner's figures.

## What was not run

The first attempt's benches have ideal coils with no supply or ground lead, and its seed, search,
corner and noise tables are those of the three-instance M1. With M1 as one device, `bias.py` was
run again for this document and `seed.py` for M1's gate resistance alone, and the replica
options (`bias.py --options`) were not rerun. The Monte Carlo ran at tt only. The third attempt
judged candidates on the rf bench and the crossing's operating point alone, and IIP3 was run on
its chosen point only (doc/datasheet.md). The noise budget was run at tt and slow_hot. None of
these figures is a sign-off figure.
