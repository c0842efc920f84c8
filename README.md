# Hespeak

Hespeak takes the specification of a wideband receiver front end and returns a block that is
sized, laid out in IHP SG13G2 and checked by the project's sign-off. The first block is
`lna_core`, a single-ended T-coil cascode LNA for 3.168 to 7.920 GHz at 1.2 V after "A Wideband
Low Power Low-Noise Amplifier in CMOS Technology" (Meaamar et al.). A constant-gm bias, a
gain-switched variant and a current-reuse output buffer will follow.

Every circuit the tool writes is plain SPICE or KLayout Python that reads without it. Sizes live
in `design/lna_sizing.toml`. `hespeak/netlist.py` writes `cells/lna_core.spice` from them, and
`hespeak/layout/` draws the cell with the kit's SG13_dev PCells into `build/gds/lna_core.gds`.

## Set-up

On a fresh machine two commands do everything:

    make        # netlist and layout from source, then signoff
    make test   # the unit tests, in a virtual environment under build/

`make netlist`, `make layout` and `make signoff` run one step each. `make extract` writes the
KLayout-PEX netlist of lna_core to `build/extracted/lna_core.spice`, and `make check-extracted`
checks its devices and input nets; CI runs both. A coil marked `etched = true`
in the sizing gets the kit's substrate etching (LBE), which the kit's LVS does not see, so
`make check-lbe` checks that LBE lies under exactly those coils. `make review` reruns the
ideal-coil study benches behind "Study benches for two design-review cases" (doc/review_cases.md).
`make study` reruns the benches behind "Sizing study of lna_core" (doc/sizing_study.md), and
`make study-search` its network search, which takes about three hours on eight cores.
`make size` runs `hespeak size`, the worst-corner search over `design/lna_bounds.toml` (three
arrangements, coil geometry and substrate etching, the make-up coil, both parts of the
decoupling bank and the bias reference's rppd length), and rewrites the sizing. `make
size-smoke` runs it on a fixed small budget at tt and fails unless every arrangement built a
candidate with each option on and off; CI runs it.
`make benches` renders the ngspice decks in `benches/` from the Jinja2 templates in
`hespeak/decks` and `specs/uwb_lna.toml`, with the bias reference at the sizing's rppd length,
and `make datasheet` runs the rf bench on the schematic
at every locked corner and writes doc/datasheet.md from that run's spec table. The committed
datasheet also holds the ip3 runs that it names, one corner to a clone of the checkout so that
the four half-hour runs go side by side, and, for an etched coil, the same runs with its oxide
removed. `make models` rewrites `models/inductors.spice`, the SPICE form of the own coil model, and
`make spiral-report` its coil table in doc/spiral_model.md. `python -m hespeak.spiral_fixture`
prints the coil model beside the field-solver data in `tests/fixtures/`, which `make fixtures`
copies from the shared fixtures. `make lock` copies the locked specification into `signoff/`;
CI runs neither.

The block is described in doc/lna_core.md, its sizing study in doc/sizing_study.md, the model
of the kit's coils in doc/spiral_model.md, and doc/design_review.rst tracks the findings of the
plan's design review.

## Tools

The project needs these on PATH, and `.ci/run` stops when one is missing:

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: `signoff run signoff/lna.toml` |
| KLayout | layout through the kit's PCells, DRC and LVS decks |
| ngspice | benches, from the kit's models |
| Magic, Netgen | signoff's own extraction and matching |
| Python 3.11 or newer | the `hespeak` package |
| Python 3.12 | KLayout-PEX 0.11.1, in `build/pexvenv` (`make pex-venv`; `PYTHON312` names the interpreter) |

The kit is IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`).

## Sign-off

`signoff run signoff/lna.toml` is the project's sign-off. A block counts as signed off only when
the last line it prints reads `SIGNOFF PASS`. Until then every item that is not built or not met
stands in `signoff/pending` with its reason, and the run ends in `SIGNOFF OPEN`.

Test cases that fail today stay in the suite as expected failures. They are listed with their
reasons in `tests/misses.txt`, which CI prints after `signoff/pending`; a listed case that starts
to pass fails the run until its row is removed.
