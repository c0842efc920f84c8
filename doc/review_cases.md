# Study benches for two design-review cases

The block is `lna_core`, the T-coil cascode LNA described in "lna_core". Two cases from "Design
review findings" are checked here on small ngspice 45 benches, the NF reading at 85 C (section
"NF at hot corners") and the supply lead on VDD (section "Supply lead"). Every figure below was
printed by `make review`, which runs `tests/cases/review/run.py` from the repository root. It
writes one folder per ngspice run under `build/review/` and stops on any failed run or
unreadable result.

## Stand-ins

The kit has no inductor model, so the supply-lead bench replaces `inductor3` and `inductor2` with
ideal study elements that never become part of the block. A centre-tapped coil is two halves of
L/3 each, coupled with k = 0.5, so its end-to-end inductance equals the coil's target_nh in the
sizing file. LL and the pad coil are single inductors at their targets. Every coil has a fixed series resistance
that gives Q = 10 end to end at 5 GHz, split evenly between the halves of a T-coil. The runner
copies the block netlist, adds each coil's target inductance and rewrites the decoupling bank
for each run as described below.

## NF read at 85 C

The bench is a matched 6 dB pi attenuator of ideal resistors (150.48 ohm shunt, 37.35 ohm
series) between a 50 ohm source and a noiseless 50 ohm load, with `.noise` at 5 GHz. We take F as
ngspice's total output noise (onoise_spectrum) over the output noise of the source resistor
(onoise_rs). ngspice holds every resistor, the source included, at the circuit temperature.
Referring to 290 K scales the added noise F - 1 by 358.15/290.

| Quantity | NF (dB) |
|---|---|
| ngspice reading at 290 K | 6.00 |
| ngspice reading at 85 C | 6.00 |
| 1 + (L - 1) x 358.15/290 | 6.70 |
| 85 C reading with the added noise referred to 290 K | 6.70 |
| 85 C inoise_spectrum against 4kTR at 290 K | 6.92 |
| case reading of 4.5 dB at 85 C, referred to 290 K | 5.11 |

The reading at 85 C equals the one at 290 K, so ngspice's ratio hides the extra noise of a hot
attenuator. Reading inoise_spectrum against 4kTR at 290 K overshoots instead, because the source
resistor is hot as well. The noise benches of the block should therefore report F referred to
290 K, as the rule in "NF at hot corners" asks.

## Supply lead on VDD

Both RF pins see 50 ohm `.sp` ports, swept from 0.1 to 20 GHz in 10 MHz steps at tt, 27 C and
1.2 V. VB comes from an ideal source through the block's RB. A DC sweep of VB sets it to 0.519 V,
which gives 1.302 mA in every run. VDD comes from an ideal 1.2 V source through the lead. S21 min
and S11 max are taken over 3.1 to 7.92 GHz and the other columns over the whole sweep. The S21
shift is the largest in-band change of |S21| against the same decoupling with no lead. The block
is the committed `lna_core` of the sizing study (input autotransformer), with the coil stand-ins
above rather than the study's own, so its figures differ from "Sizing study of lna_core".

The runner builds four versions of the decoupling from the block netlist. "Drawn" is the bank as
it stands in lna_core, four cap_cmim (about 9.6 pF) returned to VSS through the 10 ohm rppd XRDEC.
"Undamped" is the same four capacitors straight to VSS. "First cut" is the bank as first drawn,
two capacitors (about 4.8 pF) straight to VSS. "None" leaves the bank out.

| Lead | Decoupling | S21 min (dB) | S11 max (dB) | S21 peak (dB) | at (GHz) | K min | at (GHz) | S21 shift (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 nH | any | 5.18 | -8.07 | 7.06 | 4.36 | 1.799 | 4.54 | 0 |
| 1 nH | drawn | 3.81 | -7.83 | 6.63 | 5.21 | 1.940 | 4.67 | 1.73 |
| 1 nH | undamped | 4.84 | -7.43 | 7.22 | 4.32 | 1.843 | 4.66 | 0.70 |
| 1 nH | first cut | 2.34 | -6.33 | 7.43 | 4.32 | 1.321 | 2.29 | 3.21 |
| 1 nH | none | 4.85 | -8.42 | 6.26 | 3.36 | 1.563 | 4.41 | 0.93 |

In every run |D| stays at or below 0.823.

The first cut of the block had two plain capacitors, which resonated with the lead at about
2.4 GHz and lifted the cascode gate off ground, so the block was changed to the damped bank, whose
10 ohm is close to the characteristic impedance of 1 nH against 9.6 pF. On the sized block the
damped bank keeps K highest with the lead, but its 10 ohm now sits in the signal return in band and
costs 1.37 dB of the least S21, where the undamped bank costs 0.34 dB. The first-cut bank is worst
on every column. This is the trade that the two-part bank of the plan answers (a small undamped
MIM beside a larger one behind a resistor), and the bank and the largest supply lead still have to
be settled on an rf bench that includes the lead.

## What was not run

Only tt at 27 C and 1.2 V was simulated for the supply lead, and no other corner or temperature.
The coil stand-ins are ideal coupled inductors with a fixed Q and no capacitance, so the block
figures show trends only and are not sign-off figures. No noise, linearity or transient bench
was run on the block, the ground lead was not modelled, and signoff was not run.
