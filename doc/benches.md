# Benches of lna_core

The block is measured by two ngspice benches that signoff runs at every locked corner. Their
decks are rendered from the Jinja2 templates in `hespeak/decks` with the band edges, port
impedance, supply lead and two-tone plan of `specs/uwb_lna.toml`, which is the only place those
values are written (`make benches` writes `benches/rf.sp`, `benches/ip3.sp` and the bias
reference `benches/cgm_ref.spice`). After each run
signoff calls the bench's post script (`python -m hespeak.post rf` or `ip3`), which reads what
ngspice left in the run folder and prints the figures.

Both benches feed VDD through the largest stated supply lead (1 nH) and bias M1 from the
schematic constant-gm reference of the sizing study, so the corner currents are those of a real
reference, until `bias_cgm` exists. The reference's rppd length comes from the sizing's `[bias]`
table, which the search varies, and `make benches` writes the reference with that length beside
the decks. The optimiser writes the same file into each run folder with the candidate's length,
and adds an operating point at the crossing ff, 85 C, 1.26 V, bcs for its current constraint.

## rf bench

| Figure | Definition |
|---|---|
| `idd_ma` | supply current at the operating point, reference included |
| `m1_vds_margin_v` | VDS1 - VDsat1 of the first M1 instance (PSP `vdss`), bounded by a goal of at least 0.1 V |
| `s21_min_db`, `s11_max_db` | least S21 and greatest S11 over 3.1 to 7.92 GHz |
| `k_min`, `mu_min` | least Rollett K and Edwards-Sinsky mu over 0.1 to 20 GHz |
| `nf_max_db` | greatest noise figure over 3.1 to 7.92 GHz, referred to a 290 K source |
| `flat_db` | S21 ripple over 4 to 7.6 GHz |
| `fom` | linear peak S21 times the -3 dB bandwidth in GHz over (F - 1) P_mW, F at the worst in-band NF, eq. 19 of "A Wideband Low Power Low-Noise Amplifier in CMOS Technology" |

The deck runs `.op`, then `.sp` from 0.1 to 20 GHz in 400 points with 50 ohm port sources,
written as a Touchstone file by `wrs2p`, then `.noise` over 3.1 to 7.92 GHz in 50 points. The
post script reads the Touchstone file with scikit-rf. ngspice keeps a port's own resistance
noiseless and holds every other resistor at the circuit temperature, so the input-referred noise
divided by 4 k 290 K Rs is the noise added by the block, referred to a 290 K source at every
corner. A flat response with no -3 dB band inside 0.1 to 20 GHz has no figure of merit, and the
run then fails.

## ip3 bench

Two tones at 6.5 and 6.501 GHz, each at the stated available power behind 50 ohm, drive RFIN,
and RFOUT is loaded by 50 ohm. The deck runs two transients, at -30 and -25 dBm a tone, each
recording exactly 1 us after settling, so that every tone and IM3 product sits in its own 1 MHz
bin. The time step is capped at 1.25 ps and reltol is 1e-5.

The bench comes in two forms. The fine form (`benches/ip3_fine.sp`) keeps the constant-gm
reference in circuit and settles for 300 ns. The sign-off form (`benches/ip3.sp`, the bench that
signoff runs) first solves the operating point with the reference on its own supply, then holds
VB at that voltage with a DC source, switches the reference off and settles for 50 ns. The
source drives VB, which sits behind RB, so it never loads M1's gate or the RF input
(`tests/test_rf_bench.py`). On the schematic at slow_hot the sign-off form's first transient
kept the step at the 1.25 ps cap (840,058 time points in 1.05 us, 755 s on one core with other
runs on the machine, `signoff sim signoff/lna.toml ip3 --schematic --corner slow_hot`), so it
saves the settling and little else. That run took 1,514 s for both levels and read IIP3 5.08 dBm,
against 5.10 dBm and 2,038 s for the fine form at the same corner (doc/datasheet.md). The post script takes
the FFT of each record and computes

IIP3 = P_in + (P_fund - P_IM3)/2

at the lower level, for each IM3 product against the tone beside it, and reports the stronger
product's value. It refuses the run, so the row gets no number, when an IM3 product stands less
than 10 dB above the numerical floor, when the two products differ by more than 1 dB, or when
either product grows by less than 2.7 or more than 3.3 dB per dB between the two levels. It also refuses a
transient that rejected more than 1 % of its time steps, because uneven steps moved the IIP3 by
about 2 dB while the products still stood well clear of the floor. The
post script also prints both products, their split, the floor, the slope and the ngspice run
time (`ip3_run_s`), which CI prints for each corner.

| Figure | Definition |
|---|---|
| `iip3_dbm` | input IP3 per tone, in dBm of available power |
| `im3_lower_dbm`, `im3_upper_dbm` | output at 2f1 - f2 and 2f2 - f1 at the lower level |
| `im3_split_db`, `floor_dbm`, `im3_slope` | the values behind the refusals above |
| `ip3_run_s` | ngspice's elapsed time for both transients |

The bias reference stays in the circuit during the transient and is most of its cost. With VB
held at the reference's operating point a short trial ran 4.7 times faster (31 s against 6.7 s
for 60 ns at tt), which is worth doing once the bench runs in every sign-off.

## Checks of the measurement code

| Figure | Compared with | Test |
|---|---|---|
| S21, S11, K, mu | a series-R shunt-C two-port in place of the block, through the rendered rf deck, against its ABCD closed form, and the same with the ports swapped | `tests/test_rf_bench.py` |
| NF, S21, K, mu | a matched 6 dB pi attenuator through the rendered rf deck at 27 and 85 C, where F = 1 + (L - 1) T/290 | `tests/test_rf_bench.py` |
| worst over frequency | unequal values in both orders, band edges | `tests/test_measure.py`, `tests/test_rf_bench.py` |
| missing or garbled output | a missing, empty or garbled Touchstone file, noise file or log, and a missing supply value, must fail | `tests/test_rf_bench.py` |
| IIP3 | a cubic behavioural amplifier through the rendered ip3 deck against the closed form A = sqrt(4/3 a1/a3), a fifth-order one that must fail the slope, and synthetic records for the split, floor and slope limits in both orders | `tests/test_twotone.py` |
| noise sizing | the study's eq. 14 against `.noise` of three rfmode=1 devices at one static bias | `tests/test_noise_sizing.py` |

The noise-sizing comparison fails today. The equation's F - 1 is five times the simulated one
(5.36 against 1.08 at rfmode=1), almost all of it from its induced-gate term, which takes QT
without the gate resistance and the whole gate capacitance (overlap included). With that term
left out the two agree within 2 %. The cases stay in `tests/misses.txt`, and the study's noise
estimates should be read as pessimistic until the term is fixed.

## Where the rows run

signoff judges the specification's rows on extracted netlists only. lna_core has none yet,
because signoff's Magic route cannot extract the coils and the own KLayout-PEX netlist is a later
step, so `signoff run` reports every rf row as open. The same benches run on the schematic with
`signoff sim signoff/lna.toml rf --schematic`, and `make datasheet` writes that run's table into
doc/datasheet.md.
