Design review
=============

The plan was reviewed before any circuit was drawn. Each line below is a failing case that was
worked by hand against the plan's own numbers, the change that answers it, and the bench or run
that shows whether the change holds. Where a run is still to come, the line says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - NF falls over the whole DAC span (about 3.2, 3.0 and 2.9 dB at codes 0, 8 and 15 at
       typical), so the least-noise code sits above code 15 and the procedure picks code 15 on
       every part. Benches judged only at code 8 would miss that operating point.
     - high
     - S-parameters are judged at codes 8 and 15, the transient and the power at code 15. The
       datasheet plots NF against code at every corner. The procedure's tests include data
       whose least output noise and least input noise sit at opposite ends of the code range.
     - ``sp`` (both codes), ``tran``, ``power``, ``trim`` (``trim_code``),
       ``tests/test_procedure.py``; ``make trimcurve`` (NF against code at every corner, in
       doc/datasheet.rst)
   * - DR2
     - A mismatch bench that resets between codes could draw a new sample for each code, so the
       pick would be the best of 16 chips and the yield would read 30 of 30 whatever the design.
     - high
     - ``trim_mc`` changes codes by ``alter`` of the code sources with no reset, and measures
       M_A's current at code 8 before and after the sweep. It exits non-zero if the two differ
       by more than 0.01 %.
     - ``trim_mc`` (``ia_first_ua``, ``ia_last_ua``)
   * - DR3
     - M_B's gate swings A_CG times the input, so its third-order term referred to the input
       weighs A_CG squared against M_A's. With A_CG of 5 the LNA's IIP3 falls near -16 dBm. A
       linear follower in the model would hide the follower's own IM3.
     - high
     - R_CG is 200 ohm (A_CG of 3.6 at typical) and M_B runs at 7 S/A. The model takes its
       cubic terms from the core with its real load and from the follower alone, and a
       transistor two-tone at every corner is an own row.
     - ``model`` bench (``iip3_dbm``, doc/model.rst); ``twotone`` (``iip3_transistor``)
   * - DR4
     - The low-frequency S21 of the plan loses about 3 dB by 7 GHz (R_CG pole, coupling dividers,
       follower loss, slow corner). L_in's DC resistance lifts the CG source and cuts I_CG.
     - high
     - S21 is simulated over the band at every corner. The load is shunt-peaked with a 2.5 nH
       coil, which holds S21 up to 7 GHz. The CG current is set by a replica whose source sees
       L_in's DC resistance.
     - ``sp`` at every corner; ``op`` (``i_cg_ma``) at every corner
   * - DR5
     - NF is referred to 290 K, so at 85 C every internal source is 19 % louder and gm per mA
       falls about 10 %. Worst in-band NF at slow approaches 5 dB, worst at 3.1 GHz where the
       coil Q is 6.2.
     - high
     - The aim is a worst in-band NF near 3.8 dB at typical. The trim bench logs the share of
       F - 1 of every device at 5 GHz.
     - ``trim`` (``nf_max_db``) at slow; contribution table in the ``trim`` log
   * - DR6
     - The plan's bucket for load, coil, follower and bias noise was too small (R_L alone gives
       0.12 of F - 1), so NF at 5 GHz comes to about 3.6 dB and the stretch row fails.
     - medium
     - Every device's share of F - 1 is carried from simulation, not from the budget.
     - ``trim`` log (per-device noise at 5 GHz); the noise table of doc/datasheet.rst
       (doc/noise_results.rst, made by ``make datasheet``)
   * - DR7
     - At slow_cold, 1.08 V and code 15 the output branch drops about 0.56 V over R_L and L_pk,
       so the cascode output has little downswing. A transient at code 8 would not see it.
     - high
     - The transient runs at code 15 at every corner. The ``op`` bench measures V_DS - V_dsat of
       every signal device and the downswing left at the cascode output, against 0.3 V, at
       slow_cold and code 15.
     - ``tran`` at every corner; ``op`` (``vds_margin_min_mv``, ``swing_out_mv``)
   * - DR8
     - At ss with bcs resistors and 85 C, S21 at 7 GHz uses the plan's whole allowance.
     - medium
     - The crossing is run once outside CI and kept as a row if it fails.
     - ``make crossings`` (doc/crossings.rst)
   * - R2.1
     - S21, S11, NF and the trim penalty are binding on the extracted core, but their only rows
       sit in a configuration of kind models, which judges schematics. If layout adds 30 fF at the
       CG drain and S21 at 7 GHz drops below 10 dB at slow, the drawn block still passes DRC and
       LVS, the schematic passes its rows, and the miss ships.
     - high
     - The drawn core gets a configuration of kind analog (``signoff/lna_core.toml``) that runs
       ``sp`` and ``trim`` on the whole LNA with the extracted core, with the same S21, S11, NF,
       penalty and stretch limits. ``trim_mc`` stays on the schematic with mismatch in
       ``signoff/lna.toml``.
     - ``signoff/lna_core.toml`` runs ``sp`` with the extracted core (``s21_extracted``), with
       DRC and LVS of the drawn core. ``signoff/lna.toml`` now lists lna_core with its layout,
       so every row there (``sp``, ``trim``, ``op``, ``tran``, ``twotone``, ``model`` and the
       rest) is judged with the extracted core. ``op``, ``dac`` and ``cgloop`` find the core's
       devices by their nets among the extracted fingers. ``trim_mc`` keeps the schematic (R4.6).

Review of the first landed circuit
----------------------------------

The first circuit was simulated one bench at a time, and a second set of cases came from
independent decks on the same kit models. Each case below was seen in a simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - No device had gate resistance. The kit's MOS at ``rfmode=0`` has none, and the extraction
       is capacitance only. 2 ohm in series with the core gates cost 0.2 dB of S21 and 0.17 dB
       of NF at slow.
     - high
     - Every core gate and the follower's gate carry the kit's ``Rparasitic``, estimated from the
       drawn fingers (3 ohm/sq poly, 15 ohm a poly contact, each finger contacted at both ends).
       The fingers were narrowed so that each estimate stays well under 1 ohm.
     - ``sp`` and ``trim`` at every corner with the estimates in place; the gate check of
       ``make check`` (``layout/gatecheck.py``) holds the estimates to the drawn finger table
       within 10 %. Estimates of 0.10 to 0.21 ohm on the core gates, 0.44 ohm on the follower.
   * - R3.2
     - Replicas of a fraction of a finger spread the core currents over mismatch, and 4 of 10
       samples at slow gave S21 under 10 dB, which no row saw.
     - high
     - Every replica is at least one whole finger of its device at the device's current
       density. ``trim_mc`` prints S21 and S11 at the picked code, with own rows that every one
       of the 30 samples at slow meets 10 dB and -7 dB.
     - ``trim_mc`` at slow, 30 samples (``s21_trimmed_mc``, ``s11_trimmed_mc``). 30 of 30 samples: S21 10.32 dB or more, S11 -7.69 dB or less.
   * - R3.3
     - IIP3 on transistors failed at 1.08 V, because the cascode output and the follower sink had
       under 100 mV of V_DS margin.
     - high
     - A degenerated PMOS bleed into the summing node carries part of M_A's and M_B's current
       past R_L and L_pk, so the cascode output sits higher at 1.08 V. A two-tone bench on
       transistors has an own row at -10 dBm at every corner.
     - ``twotone`` (``iip3_transistor``), ``op`` (``headroom``, ``swing_out``). IIP3 -7.5, -8.5, -9.85 and -6.6 dBm at typ, slow, slow_cold and fast; downswing 457 mV at slow_cold. The first bleed halved the cascode's current and a resonant low-ohm load then cost IIP3; the present load is damped (``doc/design_notes.rst``).
   * - R3.4
     - The bias currents followed the supply (I_CG +10.6 % from 1.08 to 1.32 V at typ process),
       because the replicas were diodes at V_DS = V_GS.
     - medium
     - The CG replica carries a scaled R_CG in its drain, and an amplifier sets its gate so that
       its drain sits where M_CG's does. The loop is a bias loop with its own stability bench.
     - ``op``; the bias loop bench; ``make crossings`` at typ process, 1.08 and 1.32 V. I_CG moves +4.1 % from 1.08 to 1.32 V at typ process; the loop shows no overshoot after a 5 % step of the bench current at any corner (own row ``cg_loop``).
   * - R3.5
     - The procedure picked code 15 everywhere, from noiseless data taken at each corner's own
       temperature and supply.
     - high
     - The span is placed by the power row. Tester data are taken at 27 C and 1.2 V on the
       corner's process with a fixed-seed error of 0.05 dB rms on gain and 0.1 dB rms on noise,
       and the picked code is judged at the corner.
     - ``trim`` at every corner, ``trim_mc`` at slow. Code 11 is picked at every corner, with a penalty of 0.07 to 0.10 dB.
   * - R3.6
     - Margins on the schematic were too thin to survive layout, and the wire loads on the core's
       ports would be counted twice once the core was extracted.
     - medium
     - Schematic margins of 4.5 dB NF, 11 dB S21, -8 dB S11 and -9 dBm transistor IIP3 at every
       corner. The core's share of each wire load leaves the top once the extracted core goes
       back.
     - ``sp``, ``trim``, ``twotone`` at every corner; ``make crossings``. Met on the schematic at every corner: S21 10.61 dB, S11 -7.34 dB, NF 4.95 dB, IIP3 -9.85 dBm at worst, so the 11 dB, -8 dB, 4.5 dB and -9 dBm targets are not all reached; the attempts are in ``doc/design_notes.rst``.
   * - R3.7
     - ``tran`` computed its gain from a typed amplitude and opened its DFT window before the
       gate feeds had settled. mu is set by C_O at 100 MHz and says nothing of the band.
     - low
     - The gain comes from the source amplitude that the deck uses, and the window opens at
       0.7 us, after M_A's current and the output have settled at slow_cold. A current kick at
       out and at x shows the decay at fast and slow_cold.
     - ``tran``; the kick of ``make crossings`` (``doc/crossings.rst``). The kick decays to 10 % within 0.25 ns with no ringing (``doc/crossings.rst``).
   * - R3.8
     - ``make typical`` stopped at the first missed own row, before half of the benches had run.
     - medium
     - ``make typical`` (``benches/typical.py``) runs every bench at typ, prints every figure
       and every row missed, and exits non-zero only after all have run, or when a bench cannot
       run.
     - ``make typical`` on a fresh clone; ``tests/test_typical.py``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - With a tester-condition pick, a guard that compares M_A's current at 27 C and 1.2 V with
       its current at the corner fails every sample, and a tolerance wide enough to pass would
       also pass a new mismatch draw.
     - high
     - ``trim_mc`` runs the tester pass (code 8, the 16 codes), the corner pass and code 8 at
       tester conditions again in one ngspice run. The two tester-condition currents must agree
       within 1e-4 and the corner's must differ from them.
     - ``trim_mc`` (``ia_first_ua``, ``ia_corner_ua``, ``ia_last_ua``); its tests. 30 samples at slow pass both checks.
   * - R4.2
     - Centring code 8 on the typical noise optimum would need about 22 mW at code 15.
     - high
     - The span is placed at the most M_A current that the power row allows. The design notes
       give the optimum, its power and the NF it would gain. No row asks for a pick inside the
       span.
     - ``power``, ``trim``; ``doc/design_notes.rst``. The span sits at 35 mirror fingers, 18.4 mW at typ and code 15.
   * - R4.3
     - Gate resistance depends on how the fingers are strapped, and neither LVS nor a
       capacitance-only extraction sees it.
     - high
     - ``make layout`` writes a finger table measured from the GDS. The gate check fails where a
       core finger lacks a contact at either end, or where an estimate in the top differs from
       the table's value by more than 10 %.
     - ``make check`` (gate check); ``tests/test_layout_gate.py``; the layout fault. Passes on the drawn core; the planted narrow-finger layout fault is caught by LVS.
   * - R4.4
     - A row met today could be missed once the core is extracted and then be listed as pending.
     - high
     - The layout key goes into ``signoff/lna.toml`` only in a landing where every row met on the
       schematic also holds with the extracted core. Otherwise the extraction stays listed with
       its failing figures.
     - CI. The layout key went in once the worst NF after trim at slow with the extracted core
       came to 4.93 dB (doc/design_notes.rst), with every other row held.
   * - R4.5
     - The corners-and-layout work cannot be done in sequence in one session.
     - medium
     - The circuit was closed on the schematic while the layout script, its checks and the analog
       configuration were built from the first sizes, and the core was redrawn at the frozen
       sizes.
     - the history of ``layout/lna_core.py`` and ``circuits/``.
   * - R4.6
     - The kit draws delta-L and delta-W once per instance, so the extracted core (one instance a
       finger) has a far smaller mismatch spread than the schematic.
     - medium
     - ``trim_mc`` keeps the core's schematic with its own wiring estimate.
     - ``trim_mc``.
   * - R4.7
     - A CG replica with a scaled R_CG in its drain forms a bias loop, whose stability must be
       shown. A circuit fault aimed at the model's S21 is never caught.
     - low
     - The loop's step response is simulated at every corner with an own row. The model's
       circuit fault is aimed at its IIP3.
     - ``cgloop`` (``cg_loop_overshoot_pct``); tests/faults/undamped_load.patch (``spec:iip3``).
