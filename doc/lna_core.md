# lna_core

`lna_core` is a single-ended cascode LNA with T-coil networks at both ports, after "A Wideband
Low Power Low-Noise Amplifier in CMOS Technology", sections III and IV. RFIN drives the input
centre-tapped coil L3,4 (`inductor3`). Its far end reaches the gate of M1 through the blocking
capacitor CB, and its centre tap takes the shunt feedback through RF (rppd) and the DC block CF.
M2 is the cascode with its gate on VDD. The drain of M2 drives the output T-coil L1,2, whose
centre tap returns to VDD through the series peaking coil LL (`inductor2`). RFOUT is taken from
the far end of L1,2 through COUT, so neither port carries DC. M1's gate is biased from VB through
the rhigh resistor RB. A bank of MIM capacitors decouples VDD next to LL's return, because M2's
gate and LL both sit on VDD and a supply lead would otherwise put signal on the cascode gate. The
bank returns to VSS through a small rppd (RDEC) that damps its resonance with the supply lead.

Sizes live only in `design/lna_sizing.toml`; `make netlist` writes `cells/lna_core.spice` from
them and `make layout` draws `build/gds/lna_core.gds`.

## Pins

| Pin | Layer in the layout | Function |
|---|---|---|
| RFIN | TopMetal1 | RF input, 50 ohm, DC-free through CB |
| RFOUT | Metal5 | RF output, DC-free through COUT |
| VB | Metal1 | gate bias of M1, through RB |
| VDD | TopMetal1, TopMetal2 bus | 1.2 V supply |
| VSS | Metal1 on the substrate-tie rail | ground and substrate |

## Devices

| Instance | Kit device | Role |
|---|---|---|
| XM1 | sg13_lv_nmos, rfnmos PCell, rfmode=1, six fingers | input device |
| XM2 | sg13_lv_nmos, rfnmos PCell, rfmode=1, six fingers | cascode, gate on VDD |
| XL34 | inductor3 | input T-coil L3,4 |
| XL12 | inductor3 | output T-coil L1,2 |
| XLL | inductor2 | series peaking coil to VDD |
| XRF | rppd | shunt feedback |
| XRB | rhigh | gate bias feed |
| XCB, XCF, XCOUT | cap_cmim | gate block, feedback block, output block |
| XCDEC1 to XCDEC4 | cap_cmim | VDD decoupling |
| XRDEC | rppd | damping of the decoupling bank |

The coil geometries were picked with the modified Wheeler formula (octagonal coefficients) for
the target inductances in the sizing file, with d as the inner diameter. They are first-cut
values until the own spiral model exists. The kit's inductor3 PCell draws an odd turn count with
TopMetal2 width and space errors, so the sizing reader takes only even turns for L3,4 and L1,2.

## Layout

The three coils stand in a row with their leads facing down, L3,4 on the left, L1,2 in the
middle and LL on the right. Each PCell's IND region is kept clear of the others. CB hangs from
the far lead of L3,4 and CF sits beside it, and COUT hangs from the far lead of L1,2 with RF and
the decoupling bank to its right. The capacitors grow away from the other leads, and the nets
below them are placed from the sizes, so larger capacitors push those nets down rather than
run into them. M1 and M2 sit under the drain lead of L1,2, so the drain
node of M2 stays short and adds little to C1. The long nets run on the upper metals: the gate
net (G1) on Metal5 from CB, the feedback node between RF and CF (NRF) on Metal4, the output
coil's tap to LL on TopMetal2, and the VDD bus on TopMetal2 along the bottom edge.

M1 sits inside a closed ring of ptap1 segments, 1 um wide and 1 um outside the PCell's own
guard ring, with Metal1 drawn over the whole ring because the segments' own Metal1 leaves notches
at the corners. The source strips of M1 are tied to its PCell guard ring, and both PCell rings are
strapped to the outer ring. A ptap1 rail along the bottom carries VSS. The decoupling bank stands
in a row beside RF, with its top plates on the VDD bus and its bottom plates on a Metal5 bus that
reaches the rail through RDEC.

The kit's rfnmos PCell leaves its source and drain Metal2 strips unjoined, so Metal3 bars with
Via2 join the sources and the drains of each device. The gate is taken from the bottom side of
the PCell's gate ring on Metal2.

## Checks

`signoff run signoff/lna.toml` runs the kit's KLayout DRC deck (main and extra rules) and LVS on
the cell; signoff uses the kit's KLayout deck for LVS because the cell holds coils. Both pass with
no waiver. The fault `tests/faults/cascode_gate_open.patch` removes the gate connection of M2 from
the layout code and must make lvs fail, which the same run checks. The run reports a bounding
box of 190,708 um2 (`lna_core.area_um2`).

The only simulations of the cell so far are the ideal-coil study benches of "Study benches for two
design-review cases", which show that the first-cut sizes do not meet the specification. The spec
rows, the extraction with the own coil model and the benches are open items in
`signoff/pending`.
