Design review findings
======================

The plan's design review raised eight findings (R1 to R8) against the T-coil cascode LNA before
any design work started. The table below gives, for each finding, the failing case, how the
project answers it and which test, make target or signoff row covers it. Where the covering part
is not built yet, the key it carries in the project's open-items list is given instead.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, gain law
     - The plan used the inductive-degeneration law (fT/f)(RL/Rs). With the real part set by RF,
       a direct match gives S21 = -(gm Rs - 1) ZL/Rs, which is zero at gm = 20 mS for any load.
     - High
     - The gain is budgeted with gm² Rg Rd (about 21,200 ohm² at 21.7 mS for 10 dB). A gain
       mechanism must be shown on an ideal-coil bench at tt and slow_hot before the coil model
       or the layout is trusted.
     - ``tests/test_peaking.py`` tests the gain law (zero at gm Rs = 1, a match with S21 = -2
       at gm = 40 mS, RF = 150 ohm, ZL = 100 ohm) and the bound. The study's equation seed and
       its ideal-coil search (``make study``, ``make study-search``, "Sizing study of
       lna_core") measure the mechanism at every locked corner. It falls 1.64 dB short at
       slow_hot and fast_cold in that first recorded attempt, and the row stays open
       (``lna:spec:s21_min``).
   * - R2, gate resistance
     - sg13_lv_nmos defaults to rfmode=0, where the gate resistance is zero. A plain cascode
       read 4.5 to 4.8 dB NF at rfmode=0 and 5.9 to 6.4 dB at rfmode=1, and the default
       KLayout-PEX mode extracts capacitance only.
     - High
     - M1 and M2 use the kit's RF MOS device with rfmode=1. The NF budget adds the
       feedback-match floor, coil loss and device terms, and extraction runs in RC mode.
     - ``tests/test_noise_sizing.py`` matches three rfmode=1 devices at 5 GHz at one static bias
       and compares the study's noise sizing (eq. 14) with ``.noise``. The RF card's 45 ohm per
       instance and the simulated Rg step (equal to the gate-resistance term within 3 %) pass.
       The equation's F - 1 is five times the simulated one (5.36 against 1.08), from its
       induced-gate term, and those cases stay listed misses (``hespeak:check:noise_sizing``).
       The rf bench (``benches/rf.sp``) reads NF with rfmode=1 devices at every corner. Still
       open: ``hespeak:check:extracted_rfmode``, ``lna:spec:nf_max``.
   * - R3, worst supply current
     - Constant-gm current goes as 1/(mu R²), and the locked corners pair hot with high R and
       cold with low R. At ss, 85 C and res bcs the total rose to 4.4 to 5.0 mA against 3.1 to
       3.35 mA at tt.
     - High
     - A fourth corner, hot_lowres (ss, 1.26 V, 85 C, res and cap bcs), is in the
       specification, and the tt total is aimed at about 2.7 mA. Benches will bias lna_core
       from a schematic constant-gm reference until bias_cgm exists.
     - ``tests/test_study.py::test_supply_current_at_hot_lowres`` holds the sized stack with its
       schematic constant-gm reference to the idd row at hot_lowres. ``tests/cases/study/bias.py``
       (``make study``) prints the total at the four corners and at ff, 85 C, 1.26 V, bcs. Still
       open: ``lna:spec:idd`` in signoff, ``hespeak:cell:bias_cgm``, ``hespeak:run:crossings``.
   * - R4, mismatch and bias current
     - The kit adds a 2 nm length error per instance (1.5 % of current at L = 0.13 um) that area
       does not average. Over 200 samples M1's current spread was 3.79 % with a 7 um replica and
       still 2.30 % at 600 um, before the reference and mirror add theirs.
     - High
     - The spread is budgeted term by term from the kit's coefficients. M1 and the replica are
       repeated instances where the specification allows, the replica carries the reference core's current or a longer L at the
       same VGS, and the PMOS mirror and core devices are long-channel.
     - ``hespeak/mismatch.py`` budgets the spread term by term (``tests/test_mismatch.py``), and
       ``tests/cases/study/bias.py`` compares the budget with a 200-sample Monte Carlo of the
       schematic reference. M1 is one six-finger device (R24), so the budget takes its whole
       length draw. Still open: ``lna:spec:id_spread``,
       ``hespeak:cell:bias_cgm``.
   * - R5, 40-sample estimate
     - With 40 samples the sample sigma has an 11 % relative error. A true 3.6 % spread passes
       28 % of the time and a true 3.0 % fails 15 % of the time, so renumbering devices can flip
       the row.
     - Medium
     - We design to a spread of 2.8 % or less. Before a release, ``make mc`` with 300 samples
       must show a 95 % upper bound (sample sigma times 1.072) of at most 0.0333. The datasheet
       quotes the 40-sample figure with its interval.
     - Not built yet (``hespeak:check:spread_bound``, ``hespeak:run:mc``).
   * - R6, cascode headroom
     - M2's VGS with body effect is 0.75 to 0.9 V. At slow_hot M1's VDS was 0.24 V with a 20 um
       M2 and 0.37 V at 40 um, costing 8 to 17 % of gm, and a diode replica put the mirror
       ratio off by 9 to 21 %.
     - High
     - M2 is 42 um wide in six fingers, and C1 is trimmed with MIM rather than with a smaller
       M2. VDS1 - VDsat1 must stay at least 0.1 V at every corner as an optimiser constraint
       read from .op, and the replica is cascoded.
     - ``hespeak/headroom.py`` reads VDS1 and VDsat1 from the .op and refuses a stack under
       0.1 V (``tests/test_headroom.py``).
       ``tests/test_study.py::test_narrow_cascode_is_refused_at_slow_hot`` refuses M2 at 20 um at
       slow_hot, and ``test_sized_stack_keeps_its_headroom`` passes the sized stack at every
       corner. ``tests/test_sizing.py`` refuses m2.w_um under 40 um.
   * - R7, start-up bench
     - Measured against its own final value, a dead reference passes on leakage. A constant-gm
       core with no start-up device still started from leakage and ramp displacement current
       (57 ns at tt, 5 us at ss and -40 C).
     - High
     - The bench measures against the on-state current from an .op with nodesets at the same
       corner, so a run that never arrives voids the measure. A fault that removes the start-up
       device must fail the startup row.
     - Not built yet (``lna:spec:startup``, ``hespeak:fault:startup_device_removed``).
   * - R8, spiral model
     - The Python and SPICE forms share their equations, so a common slip passes both. Reading d
       as the outer diameter halves L (106 pH for 215 pH), and a subcircuit declared LA LB LC
       puts the centre tap on an end net of the extracted ``inductor3 LA LC LB sub``.
     - Medium
     - The model is anchored to the kit's lEstim and rEstim at the PCell default within 10 %,
       declared as ``inductor3 LA LC LB SUB`` with SI parameters, and compared through a
       KLayout-PEX extracted one-coil cell.
     - ``tests/test_spiral.py``: the winding's Wheeler inductance is held within 10 % of lEstim
       for both cells, and d read as the outer diameter falls outside it. The complete model
       between the pins (leads and TopVia2 arrays added) misses the kit's estimate and stays a
       listed miss, with the reason in "Own spiral model for the kit's coils".
       ``tests/test_spiral_pex.py`` extracts a one-coil ``inductor3`` cell with KLayout-PEX
       (2.5D, RC), checks the ``LA LC LB sub!`` order and SI values, and holds L and Q at 5 GHz
       to the Python form within 2 % with equal halves. ``test_spice_form_matches_python``
       compares the two forms directly at -40 and 85 C.

Second review of the plan
-------------------------

A second reading of the plan found five more cases. They came from reading the plan alone, and
nothing was simulated when they were written. Each gives the rule the part must keep when it is
built. Two of them were since run on short study benches, the NF reading at 85 C and the supply
lead, in "Study benches for two design-review cases".

NF at hot corners
   If the noise bench holds the 50 ohm source at circuit temperature, NF at 85 C reads low. A
   slow_hot reading of 4.5 dB is really 5.1 dB.

   :Rule: The added noise is referred to a 50 ohm source at 290 K at every corner. The NF
          reduction is tested on a matched attenuator at 85 C against
          F = 1 + (L - 1) x 358/290.
   :Status: Built. The rf bench's post script refers the added noise to 290 K, and
            ``tests/test_rf_bench.py`` runs a matched 6 dB attenuator through the rendered rf
            deck at 27 and 85 C against F = 1 + (L - 1) T/290.

Corner crossings
   ``make crossings`` runs only the dc bench, which has no limit for a single run. The crossing
   of ss at -40 C and 1.14 V is therefore never judged.

   :Rule: The rf, ip3 and startup benches run at every crossing and are held to the sign-off
          limits.
   :Status: Not built yet (``hespeak:run:crossings``).

Supply lead
   M2's gate and LL share VDD, and the plan had no decoupling on it. A 1 nH lead is
   41 ohm at 6.5 GHz, which puts signal on the cascode gate.

   The first cut of lna_core carried two cap_cmim (about 4.8 pF) straight from VDD to VSS, which
   resonated with a 1 nH lead at about 2.4 GHz on an ideal-coil study bench, worse than no bank.
   The block now carries four cap_cmim (about 9.6 pF) returned to VSS through a 10 ohm rppd
   (XCDEC1 to XCDEC4 and XRDEC), close to the characteristic impedance of the lead against the
   bank. On the sized block that bank keeps K highest with a 1 nH lead (1.94), but its 10 ohm in
   the signal return costs 1.37 dB of the least S21, where an undamped bank costs 0.34 dB. The
   figures and the command that makes them are in "Study benches for two design-review cases".

   :Rule: The largest supply-lead inductance is stated, and the rf and ip3 benches include it.
          The bank and its damping are sized with the gain mechanism.
   :Status: Built. ``specs/uwb_lna.toml`` states a 1 nH lead, both benches drive VDD through it
            (``tests/test_rf_bench.py::test_spec_values_reach_the_deck``), and ``hespeak size``
            searches the bank's count and damping resistor with the rest of the block
            ("Sizing run of lna_core").

Coil resistance over temperature
   The coil model's resistances have no temperature coefficient. Aluminium's is about
   0.39 %/K, which gives about +23 % at 85 C and -26 % at -40 C.

   :Rule: Coil resistances carry the metal's temperature coefficient, skin depth included. R and
          Q are tested at -40, 27 and 85 C.
   :Status: Built. The own spiral model's series resistors carry 0.39 %/K from 27 C, skin part
            included, and ``tests/test_spiral.py`` checks R at -40, 27 and 85 C in the Python
            and SPICE forms.

Slow supply ramp
   A start-up bench with only a 1 us ramp can pass a start-up circuit that relies on the ramp's
   displacement current.

   :Rule: The 1 us case stays, and a 10 ms ramp and a release from a forced zero-current state
          at full VDD are added, each at every corner.
   :Status: Not built yet (``hespeak:case:startup_slow_ramp``).

Review of the optimiser (R14 to R18)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14, feedback on the pad
     - With RF landing on RFIN ahead of the pad coil, K fell to 0.82 at tt and 0.54 at fast_cold
       while S21 and S11 still passed.
     - High
     - RF lands on the input coil's centre tap, behind the pad coil.
     - The rf bench's ``k_min`` and ``mu_min`` at every corner, judged in every candidate of
       ``hespeak size`` and in signoff; ``tests/test_netlist.py::test_autotransformer_feedback_lands_behind_the_pad_coil``.
   * - R15, search budget
     - A two-tone run costs about 100 rf runs, so IIP3 in the loop does not fit.
     - High
     - The loop runs the rf bench only, budgets are stated in core-hours a phase, and CI's
       smoke run has a row of its own.
     - The phase table of "Sizing run of lna_core" gives core-hours a phase, and the CI time
       table in ``.ci/run`` prints the smoke run's row. IIP3 is not yet run on the final front
       (``hespeak:part:optimiser_iip3``).
   * - R16, AC ground of the input coil
     - A MIM at the input coil's far end cost NF and S11 and left RFIN without a DC path.
     - Medium
     - That end is tied to VSS, and the port table says RFIN must see no DC.
     - ``tests/test_netlist.py::test_autotransformer_input_network`` and the port table of
       "lna_core".
   * - R17, devices the cell could not hold
     - The ranked output wanted unequal halves on a symmetric inductor3, and three small MIMs of
       the schematic were missing from the cell.
     - Medium
     - Every device of each arrangement is listed and searched; a make-up coil keeps the output
       network's total inductance.
     - ``design/lna_bounds.toml`` names each searched device of each arrangement, and lvs of
       the sized cell passes in signoff. Its drc passes but for the kit deck's coding of LBE.b2
       under the etched make-up coil, a 'tool:' row in ``signoff/pending``. The make-up coil is searched as a share of the
       output coil (``tests/test_bounds.py::test_makeup_coil_keeps_the_output_networks_inductance``),
       and signoff's lvs reads it in ``lna_core_options``, a gate-on-tap cell with the make-up
       coil, the two-part bank and an etched coil.
   * - R18, ranking without temperature and lead
     - The ranked schematic read NF 5.14 dB at slow_hot once the coil resistance rose, and drew
       3.87 mA at hot_lowres before the bias.
     - Medium
     - Equal trial counts for each arrangement, each candidate judged at its worst corner with
       the coil temperature coefficient and the stated lead.
     - The per-arrangement table of "Sizing run of lna_core".

Review of the third sizing attempt's plan (R19 to R24)
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19, current bound at the wrong corner
     - The crossing ff, 85 C, 1.26 V, bcs drew 3.53 mA where hot_lowres drew 3.34 mA, so a
       bound on hot_lowres alone left the crossing's three-sigma edge at 4.26 mA.
     - High
     - Every candidate also runs an operating point at that crossing, and the greatest current
       of the four corners and the crossing, times 1 + 3 x 0.0333, is held within 4 mA in both
       phases. The bias reference's rppd length is a search variable.
     - ``tests/test_bounds.py`` refuses a ``[bias]`` table looser than the idd and id_spread rows
       or taken at another crossing; ``tests/test_optimise.py`` checks the pick of the greater
       current in both orders, the case just past 4 mA, the operating-point deck against the rf
       deck and the current's sense against the constant-gm law. The report of ``hespeak size``
       gives the chosen point's crossing current.
   * - R20, coils past the field-solver data
     - The field-solver fixture spans inner diameters of 48 to 142 um on inductor2, while the
       sizing chose L3,4 and LL near 270 um. The one-turn row's 47.65 um lies under the PCell's
       minimum, and its self-resonance is only a bound.
     - High
     - The coil model meets the fixture at all three coils without a fitted coefficient, so no
       capacitance correction is carried. KLayout-PEX with the IND marker removed gives a second
       calculation of the oxide capacitance at one large inductor2 and one large inductor3. The
       one-turn row is read at the PCell's least inner diameter (47.67 um on the kit's 5 nm grid)
       with a one-sided self-resonance. The search bounds follow in the search-space step.
     - ``tests/test_spiral_fixture.py`` (each figure of each row through the SPICE form, the
       limit edges, the one-sided bound, the reader's refusals and a known R-L-C),
       ``tests/test_coil_capacitance_pex.py`` (LL and L3,4 within 20 %), and the tables of "Own
       spiral model for the kit's coils". The second calculation checks only the oxide
       capacitance, so the search stays within 1.5 times the fixture's largest inner diameter
       (212.96 um), and ``tests/test_bounds.py`` refuses a bound of 212.97 um.
   * - R21, two-tone sign-off form too slow for CI
     - With VB on a DC source a corner still takes minutes on the schematic, and an extracted
       netlist multiplies that, while CI has 60 minutes on two cores.
     - High
     - The sign-off form holds VB at the corner's own reference output and settles for 50 ns.
       The extracted netlist is still to be reduced until a corner runs in 480 s on one core.
     - Open: the per-corner run time in the CI log stands once signoff names the extracted
       netlist (``lna:pex:lna_core``).
   * - R22, the DC source's node
     - A DC source on M1's gate would short the RF input, and lna_top has no VB pin.
     - Medium
     - The sign-off form's source drives VB, behind RB, and the reference runs on its own
       supply node for the first .op.
     - ``tests/test_rf_bench.py::test_signoff_form_holds_vb_behind_rb_and_never_the_gate`` and
       ``::test_signoff_form_keeps_the_reference_off_vb``.
   * - R23, agreement of the two forms
     - A sign-off reading just inside the iip3 row could be a miss in the fine form.
     - Medium
     - The forms are compared on the extracted netlist at the corner with the least IIP3
       margin, and the measured disagreement tightens the bar through ``[limits]``.
     - Open: no comparison on an extracted netlist has run yet, and ``signoff/lna.toml`` has no
       ``[limits]`` entry.
   * - R24, M1 as three instances
     - Both recorded attempts drew M1 as three six-finger instances, a device of 18 fingers with
       a third of the kit's fixed gate resistance.
     - High
     - M1 and M2 are each one device of six fingers in the sizing, the netlist and the layout,
       and the mismatch budget takes M1's whole length draw.
     - ``tests/test_sizing.py::test_instance_count_other_than_one_is_refused`` and
       ``::test_finger_count_other_than_six_is_refused``,
       ``tests/test_netlist.py::test_m1_is_one_six_finger_device``, and lvs of ``lna_core`` and
       ``lna_core_options`` in signoff.
   * - R25, document claims
     - The datasheet gave schematic figures alone, named neither lead nor ground, and CBYP was
       said to hold VDD low.
     - Medium
     - The datasheet and block description name the extracted miss, supply lead and port ground.
     - ``lna:spec:s21_min``, ``lna:spec:s11_max``, ``lna:spec:nf_max``
