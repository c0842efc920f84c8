# lna_core

`lna_core` is a single-ended cascode LNA with centre-tapped coils at both ports, after "A Wideband
Low Power Low-Noise Amplifier in CMOS Technology", sections III and IV. The sizing study ("Sizing
study of lna_core") and the worst-corner search ("Sizing run of lna_core") both chose the input
autotransformer arrangement, so the input differs from the paper's figure while the output
network is the paper's.

RFIN sees a pad capacitor CPAD to VSS and a series pad coil LPAD (`inductor2`) that lands on the
centre tap of the input coil L3,4 (`inductor3`). One end of L3,4 is tied to VSS and the other end
drives the gate of M1 through the blocking capacitor CB, so the coil works as an autotransformer
that steps the source up towards the gate. The shunt feedback from the output arrives at the same
centre tap through RF (rppd) and the DC block CF, behind the pad coil. A small MIM (CTAP) loads the
tap. M1 is one device of six gate fingers, and so is M2, the cascode with its gate on VDD. A small
MIM (CDRAIN) trims the capacitance at M2's drain. The drain of M2 drives the output T-coil L1,2,
whose centre tap returns to VDD through the series peaking coil LL (`inductor2`). RFOUT is taken
from the far end of L1,2 through COUT. M1's gate is biased from VB through the rhigh resistor RB.
The VDD decoupling has two parts. An undamped MIM (CBYP) lowers VDD's impedance in band, but VDD is
no RF ground there, so the supply lead shapes S21. A bank of larger MIMs reaches VSS through a
small rppd (RDEC) that damps the bank's resonance with the supply lead below the band.

Because the kit's `inductor3` is symmetric, the sizing may put a make-up coil LM (`inductor2`) in
series between M2's drain and L1,2 when it wants unequal halves. LM takes a share of the output
coil's inductance and L1,2 is redrawn for the rest, so the output network keeps its total. The
committed sizing has one, 0.43 nH over LBE.

Sizes live only in `design/lna_sizing.toml`; `make netlist` writes `cells/lna_core.spice` from
them and `make layout` draws `build/gds/lna_core.gds`. The sizing's `[bias]` table gives the rppd
length of the constant-gm reference that biases the cell on every bench until `bias_cgm` exists;
`make benches` writes that reference beside the decks.

The netlist writer and the layout take all three arrangements of the plan.

| Arrangement | RFIN | Gate, through CB | Feedback lands on | Other end of L3,4 |
|---|---|---|---|---|
| paper order | end A of L3,4 | end B | centre tap | |
| gate on tap | end A | centre tap | end B | |
| input autotransformer | LPAD to the centre tap, CPAD at the pad | end B | centre tap, behind LPAD | VSS |

`make netlist layout` also builds `lna_core_options` from `tests/cases/sizing_options.toml`, a
gate-on-tap cell with the make-up coil, the two-part bank and an etched coil, so that signoff's
lvs reads every part the search can choose.

## Pins

| Pin | Layer in the layout | Function |
|---|---|---|
| RFIN | TopMetal1 | RF input, 50 ohm. Tied to VSS through LPAD and half of L3,4 (a few ohms), which is also its only discharge path, so RFIN must see no DC. |
| RFOUT | Metal5 | RF output, DC-free through COUT |
| VB | Metal1 | gate bias of M1, through RB |
| VDD | TopMetal1, TopMetal2 bus | 1.2 V supply |
| VSS | Metal1 on the substrate-tie rail | ground and substrate, and the ground of both RF ports. The K and mu rows hold with no inductance between VSS and the ports' ground. A ground lead can make the block only conditionally stable (K below 1). |

## Devices

| Instance | Kit device | Role |
|---|---|---|
| XM1 | sg13_lv_nmos, rfnmos PCell, rfmode=1, six fingers | input device |
| XM2 | sg13_lv_nmos, rfnmos PCell, rfmode=1, six fingers | cascode, gate on VDD |
| XLPAD | inductor2 | pad coil, RFIN to the input tap |
| XL34 | inductor3 | input autotransformer L3,4 |
| XL12 | inductor3 | output T-coil L1,2 |
| XLL | inductor2 | series peaking coil to VDD |
| XLM | inductor2 | make-up coil, M2's drain to L1,2, where the sizing has one |
| XRF | rppd | shunt feedback |
| XRB | rhigh | gate bias feed |
| XCPAD, XCTAP, XCDRAIN | cap_cmim | pad, centre-tap and drain capacitors to VSS |
| XCB, XCF, XCOUT | cap_cmim | gate block, feedback block, output block |
| XCBYP | cap_cmim | undamped VDD decoupling |
| XCDEC1 to XCDEC4 | cap_cmim | damped VDD decoupling |
| XRDEC | rppd | damping of the decoupling bank |

Each coil's geometry in the sizing file is what the worst-corner search chose through the own
spiral model ("Own spiral model for the kit's coils"). The target inductance, Q and (for
`inductor3`) coupling beside it are the model's values for that geometry, which the study's
ideal-coil benches can simulate. The kit's inductor3 PCell draws an odd turn count with
TopMetal2 width and space errors, so the sizing reader takes only even turns for L3,4 and L1,2.

## Layout

The coils stand in a row with their leads facing down: LPAD, L3,4, L1,2 and LL from left to right.
Each PCell's IND region is kept clear of the others. RFIN runs down from the pad coil's first
lead on TopMetal1, with CPAD beside it on the outer side. A one-turn pad coil has both leads on
TopMetal2, and RFIN then drops to TopMetal1 below the tap row. Its second lead joins the TopMetal2 tap row, which crosses over the grounded
TopMetal1 lead of L3,4 to the centre tap and on to the tab of CF. CTAP hangs from the same row
between the two input coils. The grounded lead of L3,4 runs down on TopMetal1 to the VSS rail. CB
hangs from the far lead of L3,4, and CF sits beside it. COUT hangs from the far lead of L1,2 with
RF and the decoupling bank to its right, and CDRAIN sits on M2's drain lead between the leads of
L1,2. The capacitors grow away from the other leads, and the nets below them are placed from the
sizes, so larger capacitors push those nets down rather than run into them.

M2 sits under the drain lead of L1,2, or of the make-up coil LM where the sizing has one, so
its drain node stays short and adds little to C1. LM stands in the coil row between L1,2 and
LL, and its far lead joins the first lead of L1,2 on the TopMetal2 tap row. M1, one device of
six gate fingers, stands to M2's left inside one closed ring of ptap1 segments, 1 um wide and
1 um outside the PCells' own guard rings, with Metal1 drawn over the whole ring because the
segments' own Metal1 leaves notches at the corners. M1 is strapped to the outer ring from below
and M2 from its left, on Metal2 with Via1 at both ends. A Metal1 strap would make a PCell ring
part of the outer ring's polygon, and the kit's LVS deck can then split that polygon with the
PCell ring's hole filled in, which shorts the transistor's gate and drain to VSS. M1's source
strips are tied to its PCell guard ring, one Metal3 bar joins M1's drain to M2's source, and M1's
gate drops on Metal2 to the gate net. In the gate-on-tap arrangement CB hangs from the centre
tap of L3,4 and CF from its far lead, the other way round from the paper order. The long nets run
on the upper metals: the gate net (G1) on Metal5 from CB, the feedback node between RF and CF
(NRF) on Metal4, the output coil's tap to LL on TopMetal2, and the VDD bus on TopMetal2 along the
bottom edge. The decoupling bank's MIMs share a Metal5 bus behind the damping rppd, and the
undamped bypass MIM beside them has its bottom plate on the rail. The bottom plates of CPAD, CTAP
and CDRAIN reach the ptap1 rail along the bottom on Metal5. A coil that the sizing marks as
etched has LBE drawn under it (the PCell's `subE`), and `make check-lbe` holds the drawn LBE to
the sizing.

The kit's rfnmos PCell leaves its source and drain Metal2 strips unjoined, so Metal3 bars with
Via2 join the sources and the drains of each device. The gate is taken from the bottom side of
the PCell's gate ring on Metal2.

## Checks

`signoff run signoff/lna.toml` runs the kit's KLayout DRC deck (main and extra rules) and LVS on
the cell; signoff uses the kit's KLayout deck for LVS because the cell holds coils. The fault
`tests/faults/cascode_gate_open.patch` removes the gate connection of M2 from the layout code and
must make lvs fail, which the same run checks. LVS passes. DRC flags one thing, LBE.b2 under
the etched make-up coil, because the kit's deck codes the rule as an area under 250,000 um²
against the 30,000 um² of its message, and the row stays open as a 'tool:' item.

`make extract` runs KLayout-PEX (2.5D, RC) on the layout and writes
`build/extracted/lna_core.spice`, in which the coils stay the kit's `inductor2` and `inductor3`
with the schematic's geometry and etched choice, so the own coil model applies, and M1 and M2
carry rfmode=1. The coil PCells carry the kit's no-extraction markers, so their metal adds no
wiring parasitics. `make check-extracted` then checks the devices' rfmode and the wiring
resistors on RFIN, the gate net and M1's source, and CI runs both. On the committed layout
`make extract` gives 29.5 ohm from M1's source to VSS through the wiring, which degenerates M1 and
costs most of the gain and current. That figure is an open item in `signoff/pending`.

The cell has been simulated on its schematic with the own coil model, on the rf and ip3 benches
("Benches of lna_core") and in the worst-corner search. The spec rows on an extracted netlist
are open items in `signoff/pending`.
