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

Review of the extracted core and its corners
--------------------------------------------

The landed macro was run from a fresh clone through ``.ci/run`` and checked with independent
decks on the extracted core at the four corners and six crossings, codes 8 and 15. Each case below
was seen in a simulation, and the figures are the ones measured then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The corners paired slow devices with high-resistance passives and fast devices with low
       ones, but the gain of the circuit then fell with resistance (R_L, R_D, R_CG) and its match
       worsened with it. With the extracted core, ss devices with bcs passives at 85 C and 1.08 V
       gave S21 9.48 dB at code 8 and NF 4.99 dB at code 15 (5.19 dB at code 8), ff devices with
       bcs passives at 85 C and 1.08 V gave S21 9.97 dB at code 8, and ff with wcs at 1.32 V and
       -20 C gave S11 -7.03 dB at code 15. The crossings run on the core's schematic also missed
       S21, headroom (43 mV) and NF there. Every locked row was met only at corners that are not
       the worst.
     - high
     - The locked corners pair the passives the way the circuit of that time was worst: slow takes
       bcs, fast takes wcs. The circuit is brought back inside every row there with the plan's
       margins. ``make crossings`` runs on the extracted core, with the previous pairings as
       crossings and both passive corners at the other pairings.
     - ``signoff run signoff/lna.toml`` at the re-paired slow and fast (``sp``, ``trim``, ``op``
       and every other bench); ``make crossings`` (doc/crossings.rst), its misses listed in
       ``signoff/pending``.
   * - R5.2
     - The pick followed the tester's error, not the part. NF falls with code over the whole
       span at every corner (about 0.03 dB a code near the top), while the tester's error is
       0.1 dB rms on noise and 0.05 dB on gain, drawn once with the same seed at every corner.
       The procedure picked code 11 at every corner, and in 2 of 30 mismatch samples codes 4
       and 7, which left NF up to 0.12 dB above code 8.
     - high
     - The procedure reads the 16 codes as one curve. It fits input-referred noise against code
       by least squares with a curve of low order and picks the fitted minimum inside the span.
       The raw minimum and the fit's rms residual are printed beside the pick.
     - the procedure's tests (seeded tester error on known monotonic, inside-minimum and flat
       curves); ``trim`` at every corner (``trim_code``, ``trim_code_raw``,
       ``fit_residual_db``); ``trim_mc`` at slow, 30 samples (``above_code8``); the trim tables
       of ``make datasheet``
   * - R5.3
     - The RF-path capacitors had no bottom plate. cap_cmim carries only the MIM capacitance,
       while the kit's cap_rfcmim of C_A's 70 um square puts about 44 fF of oxide in series with
       89 fF and 475 ohm of substrate on its bottom plate (32 fF on C_O's), whose resistance also
       makes noise. None of it was simulated.
     - medium
     - C_A, C_B, C_F and C_O are simulated as cap_rfcmim, drawn with the guard that makes the
       extraction read them so, with their substrate tied where it is drawn.
     - ``sp`` and ``trim`` at every corner in ``signoff run signoff/lna.toml``
   * - R5.4
     - Only the core was drawn. The follower, its two MIMs, the 7 pF input coupling, the gate
       bypasses and the bias generator with its 39 DAC units were schematics with guessed wire
       loads, so the macro had no GDS or LEF of its own and the DAC units no drawn matching.
     - medium
     - Each remaining block is drawn by its own short script with the matching it needs (the DAC
       units in a common-centroid array with dummies), extracted and put back, with its analog
       configuration, one row on it alone and its LEF.
     - Open: not built yet, listed as ``blocks`` in ``signoff/pending``. Once built,
       ``signoff run`` on each block's configuration (DRC, LVS, LEF, its own row) and on
       ``signoff/lna.toml`` with the drawn blocks extracted.
   * - R5.5
     - The model was fitted at 5 GHz alone, so its S21 agreed at 5 GHz almost by construction
       (0.0005 dB at typ) and said nothing of the band edges, S11 or noise.
     - medium
     - The model covers the band: S21 and S11 within 1 dB and NF within 0.5 dB of the
       transistors from 3.1 to 7 GHz at every corner and at codes 0, 8 and 15, with the code and
       the gain mode as parameters, and the locked IIP3 and S21 rows as they are.
     - Built: the model carries an input network, Gm(s), the load, A_F(s) and two noise
       sources, with the code and lg as parameters (doc/model.rst), and the ``model`` bench
       prints the band errors of S21, S11 and NF beside the locked rows, judged by the own rows
       model_s21_band, model_s11_band and model_nf_band. With both gain modes in the circuit,
       the ``make datasheet JOBS=4`` run reads at most 0.079, 0.255 and 0.079 dB over the
       corners. Closed.
   * - R5.6
     - Linearity was read from one input level of -30 dBm a tone, with no check that IM3 rises
       3 dB per dB, and the datasheet had no compression point.
     - low
     - A sweep of input power per corner gives the fundamental and IM3 with their slopes and the
       input 1 dB compression point in the datasheet.
     - ``make compression`` (benches/compression.sp and benches/compression.py, outside CI):
       fundamental and IM3 against input power in both gain modes at every corner with their
       fitted slopes, IIP3 and the single-tone input P1dB, in doc/compression.rst and the
       datasheet's "Compression". tests/test_compression.py holds a cubic with known intercept
       and P1dB. In low gain IM3 rises only 2.3 to 2.7 dB per dB, so the intercept read at -32 dBm
       a tone (-0.02 dBm at slow_cold) lies under the +2.01 dBm that the low-gain row reads at
       -20 dBm a tone; the datasheet gives both. Closed.
   * - R5.7
     - Margins were thin at the locked corners too: NF at slow 0.07 dB, S11 at fast 0.08 dB, the
       least V_DS margin 4.6 mV over its own 50 mV, power 0.35 mW and model IIP3 at slow_cold
       0.38 dB.
     - low
     - The plan's margins, judged with the core extracted at the re-paired corners.
     - CI (``signoff run signoff/lna.toml``); the margins in the closing note
   * - R5.8
     - ``make typical`` on a fresh clone ran 18 min 25 s of wall time, one bench after another,
       and exited 2 with 'trim could not run: signoff sim exited with 0 and a row was missed'.
       The missed row was the stretch row (NF at 5 GHz 3.555 dB against 3.5), which gates
       nothing.
     - medium
     - ``benches/typical.py`` prints a missed stretch row as missed and fails nothing for it. The
       benches run side by side within ``JOBS`` simulators (4 by default, half of them for the
       mismatch bench), each in its own run folder, and the summary gives each bench's wall and
       CPU time and the whole run's wall time. The run exits non-zero only after every bench has
       run, when a row that gates at typ is missed or a bench could not run.
     - ``make typical`` on a fresh clone; ``tests/test_typical.py``

Review of the plan beyond the specification
-------------------------------------------

The plan for the product revision was worked by hand with the kit's equations and the project's
gm/ID tables, and no simulation was run. The three cases below bear on the rows of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6.1
     - Power-down with the bench still feeding iref: 100 uA behind 10 Mohm sends the pin towards
       1 kV when the macro opens the reference path, and a path shunted to vss passes 100 uA that
       I(vdd) never shows, so a 1 uA row would pass while a receiver feeding iref from VDD draws
       about 101 uA.
     - high
     - The benches model the reference as a PMOS mirror from VDD whose output current counts in
       the power-down figure; en cuts the iref path inside the macro; the bench prints V(iref)
       and I(iref); the datasheet says what the system does with iref in power-down.
     - ``modes`` at every corner: en opens NMOS feet under the input resistors, the pin rises to
       VDD and the mirror's output delivers about 1 nA. Supply current in power-down 0.049 uA at
       typ (own row, at most 1 uA), printed at every corner with V(iref), I(iref) and the
       branches. The datasheet's "Modes" says to leave a VDD-sourced reference running or to
       switch a forced reference off with en. Closed.
   * - R6.2
     - cap_rfcmim hangs its substrate network on its MINUS pin, which is ga, gb, gsf and rfout.
       At 7 GHz C_A's network adds about 31 fF and 0.2 mS at the input, which moves S11 at fast
       (wcs) from -7.03 dB to about -6.6 dB. C_B's adds about 9 fF at gb (about 0.1 dB of NF at
       slow) and C_F's about 13.5 fF at out.
     - high
     - The capacitors change first and alone, and L_in, C_A and the rfin wiring are retuned at
       fast and slow together before any margin is judged. A smaller C_A lowers the network but
       costs NF. C_A stayed 70 um, because its network at 60 um is only about 7 fF less (design
       notes, re-paired corners); a 0.35 nH series coil ahead of L_in and a 20 um feed on C_A took
       its place.
     - ``sp`` at fast and ``trim`` at slow in ``signoff run signoff/lna.toml``
   * - R6.3
     - S21 at slow and IIP3 at slow_cold pull against each other through one number. The output
       intercept stays near +6 dBm, so IIP3 at slow_cold is about 5.9 dBm less the 5 GHz gain
       there (15.5 dB), while S21 is judged at the band minimum at slow (9.48 dB at code 8 with
       bcs passives). The spread of 6.05 dB exceeds the 5.94 dB that both locked limits allow and
       the 4.4 dB that both margins allow. Raising the gain evenly by the 0.52 dB that slow needs
       gives -10.1 dBm at slow_cold. About 1.5 dB of the spread is temperature.
     - high
     - The spread is budgeted first and printed on one commit, with a core bias that rises with
       temperature, peaking moved towards 7 GHz, or both. The margins are then set from what the
       spread allows, with the analysis in the design notes.
     - ``sp`` at every corner (``gain_spread_db``); the gain-spread table of ``make datasheet``
       (S21 at 5 GHz at slow_cold and code 15 less ``s21_min_db`` at slow); ``twotone`` and
       ``model`` at slow_cold on the same commit

Review of the circuit at the re-paired corners
----------------------------------------------

The circuit that closed the re-paired corners changes the architecture in five places: the
RF-path capacitors are cap_rfcmim, a 0.35 nH series coil stands ahead of L_in (now 2.5 nH), a
second core reference makes the current of M_B's replica, the DAC reference and the cascode gate
source from the bench reference's mirror voltage across an rhigh resistor, the load has 25 ohm in
series with 4.0 nH and 306 ohm of damping, and the cascode gate's PMOS source is 490 um. A
reviewer who had no part in the change read the specification, the plan and the change, and ran
own plain ngspice decks one at a time: operating points on the core's schematic, S-parameter and
.noise decks copied from the sp bench's extracted-core run, and one power-up transient. To move
rhigh apart from rppd, the decks set the kit's sheet parameters of each resistor separately. They
reproduce the locked slow corner exactly (S21 10.5166 dB, S11 -8.0866 dB). No two-tone, trim or
model bench was run. The cases below were open when they were written. R7.1 to R7.4 were answered
later by the core reference of doc/design_notes.rst ("Core reference from a V_GS difference"),
and their last column gives the state since then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7.1
     - The core current follows rhigh's process spread, which the kit draws apart from rppd's
       (8.3 % against 3.3 % sigma in its process statistics), while the locked corners move both
       sheets together. At ss, 1.08 V, 85 C with rppd and capacitors at bcs, S21 from 3.1 to
       7 GHz at codes 8 and 15 is 10.52 and 11.00 dB with rhigh at bcs (the locked slow corner),
       9.68 and 10.28 dB with rhigh typical, and 8.87 and 9.53 dB with rhigh at wcs. NF at code 15
       rises from 4.21 to 4.42 and 4.66 dB over the same cases. At ss, 1.08 V, -20 C with rppd at
       wcs, the 5 GHz gain at code 15 is 14.74, 15.52 and 16.31 dB for rhigh at wcs, typical and
       bcs, which puts IIP3 near -9.2, -10.0 and -10.8 dBm by the output-intercept rule
       (estimate, no two-tone run).
     - high
     - Take the temperature slope from a reference whose current follows rppd, for example a
       constant-gm cell (the V_GS difference of two weak-inversion NMOS over an rppd resistor,
       with a start-up), so that gm_A·R_L becomes a ratio of like resistors. Otherwise cut
       rhigh's share of the core reference and recentre until every split case holds.
     - The core reference holds no rhigh. At ss, 1.08 V, 85 C with rppd at bcs, S21 at code 8
       is 10.52 dB for rhigh at bcs, typical and wcs, and the 5 GHz gain at slow_cold is 14.72 dB
       for all three (own decks). Still open, as ``resistor_split`` in ``signoff/pending``: a
       crossing set with the sheets apart in ``make crossings``.
   * - R7.2
     - At ss, 1.08 V, 85 C with rhigh at bcs and rppd and capacitors at wcs, code 15, the core
       reference carries 27.8 uA (19.6 uA at typ) and the least V_DS - V_dsat falls to 36 mV on
       M_B (own row 50 mV), 47 mV on M_A, 18 mV on the DAC cascode Mk and 40 mV on Mpt.
     - medium
     - The fix of R7.1; failing that, M_A and M_B widened for a 28 uA reference.
     - With R7.1. At that split case the reference carries 20.3 uA and M_B keeps 97 mV (own op
       deck). M_A and M_B were not widened.
   * - R7.3
     - The match at 7 GHz now depends on rhigh. At ff, -20 C, 1.32 V, code 15, S11 is -7.62 dB at
       the locked fast corner (all wcs), -7.44 dB with every passive at bcs, and -7.17 dB with
       rhigh at bcs and rppd and capacitors at wcs. mu stays between 1.018 and 1.029.
     - medium
     - The fix of R7.1, or more 7 GHz margin in the input network.
     - With R7.1. S11 at fast with rhigh at bcs and rppd at wcs is -7.62 dB, against -7.63 dB
       at the locked corner (own deck).
   * - R7.4
     - Power at typ follows the rhigh sheet. At tt, 1.2 V, code 15 the power bench's supply gives
       19.11 mW at 27 C with typical resistors, 20.45 mW with every resistor at bcs, 18.19 mW at
       wcs, and 20.48 mW at 85 C with typical resistors. A 1 sigma low rhigh adds about 0.42 mW.
       The locked power row is judged at typ alone, with typical resistors.
     - medium
     - The fix of R7.1, or about 0.5 mW more margin at typ.
     - With R7.1 for rhigh: 19.18 and 19.17 mW with rhigh at bcs and typical. Power still
       follows rppd, 20.12 mW with every resistor at bcs (own power decks).
   * - R7.5
     - The cascode gate's PMOS source Mpcas sits in deep triode at every corner (V_SD 30 to
       59 mV) and carries 118 uA at typ. vcas stays just under VDD (1.1565 V with rhigh at bcs
       against 1.1559 V at wcs), so x follows the supply (0.327, 0.424 and 0.519 V at 1.08, 1.2
       and 1.32 V, tt) and not the reference. At fast the replica cascodes leave saturation (xa
       0.456 V, xb 0.499 V, x 0.566 V), and M_A and M_B run 7.6 % and 4.0 % above their replica
       ratios, against +1.9 % and -3.1 % at typ.
     - low
     - The comments on Mpcas and the cascode replica now say what the circuit does. A vcas bias
       from the reference with Mpcas in saturation would make x follow the reference.
     - Open. The op bench (M_A's current against its replica's at fast and typ). Mpcas is now
       300 um at L 1, still in triode (V_SD 26 to 52 mV), for a faster power-up.
   * - R7.6
     - The pad and its ESD are not modelled, and the series coil makes their place matter. The
       rfin wire load of 20 fF now sits behind the series coil, so rfin itself carries none. At
       fast, code 15, the kit's 2 kV ESD pair at rfin gives S11 -7.62 dB, and 50, 100 and 200 fF
       more at rfin give -7.58, -7.50 and -7.23 dB. The same ESD pair at rfi gives -7.09 dB.
     - low
     - Any ESD protection is placed on the pad side of the series coil (the datasheet says so),
       and the wire load is split between rfin and rfi from the floorplan.
     - Open for the split of the wire load (floorplan of the drawn macro). An sp case with ESD and
       50 fF at rfin.

Also seen in that review and not counted as faults: the new reference branch has no loop and no
zero-current state (its gate hangs on the reference diode, and it settles 0.34 us after power-up
at slow_cold), its current moves about 0.8 % either way over the supply at tt, its mismatch
(about 1.2 % sigma) moves M_A and M_B together so that their ratio holds, and every cap_rfcmim
lies within the kit's 7 to 75 um. The CG replica's source resistor is still 36 times the earlier
L_in's 6.4 ohm against the present 8.95 ohm, so I_CG runs about 2 % low, inside its own row.

Review of the reference against the kit's process statistics
------------------------------------------------------------

The review of the circuit at the re-paired corners was followed by a second look at what the
locked corners cannot show: the resistor families drawn apart, NF's worst crossing, the shape of
the response inside the gain spread, and power and yield over the kit's global process statistics.
R8.1 to R8.5 below were answered by the core reference from a V_GS difference over rppd, the load's
in-band trap and the follower's 112-finger sink (doc/design_notes.rst, "Core reference from a V_GS
difference" and "Flatness"). R8.6 was answered by the power-down switches ("Power-down"); R8.7,
the time of a drawn macro, is answered for the transients and stays open with the drawing of the
remaining blocks (``blocks`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8.1
     - The binding S21 and NF rows were missed where rppd and rhigh part: at ss, 1.08 V, 85 C with
       rppd and capacitors at bcs and rhigh typical, S21 9.68 dB at code 8 and NF 5.03 dB at
       code 15; the two-tone at ss, 1.08 V, -20 C with rhigh at bcs -10.55 dBm; over 30 samples
       of the process statistics at 85 C and 1.08 V only 13 met S21, S11 and NF at code 8.
     - high
     - The core current follows a V_GS difference over an rppd resistor and holds no rhigh; the
       load's damping split into a broadband resistor and an in-band trap.
     - ``make crossings``: every split crossing meets every row; at ss, 85 C, 1.08 V S21 at codes
       8 and 15 is 10.69 to 10.89 dB and NF after the pick 4.75 to 4.91 dB over rhigh and rppd at
       bcs and wcs; the two-tone at ss, -20 C, 1.08 V with rhigh at bcs gives -8.54 dBm.
       ``make statmc``: S21, S11 and NF within the limits in 30 of 30 samples at each of the
       three conditions. Closed.
   * - R8.2
     - NF's worst case is a crossing (ss, 85 C, 1.08 V, wcs passives, 4.99 dB), not the locked
       slow corner, and margins were judged at the locked corners only.
     - medium
     - make crossings prints every row's margin against the plan's target at every crossing.
     - ``make crossings`` (doc/crossings.rst): the worst NF after the pick is 4.91 dB at
       ss_wcs_hot_low and ss_rppd_wcs_hot_low, 0.09 dB inside the limit and 0.21 dB over the
       plan's 4.7 dB target, which is printed as missed. Closed for the print; the target stays
       missed (design notes, "Flatness").
   * - R8.3
     - Gain flatness took about 3.1 dB of the 4.22 dB gain spread.
     - medium
     - Band edges raised against the peak; ``s21_flatness_db`` printed beside the spread.
     - ``make datasheet`` (``signoff sim signoff/lna.toml sp`` at every corner): ripple 2.51,
       2.40, 2.86 and 2.56 dB at typ, slow, slow_cold and fast (3.06 dB at slow before); spread
       3.59 dB (4.21 dB with the new reference and the old load). tests/test_sp_deck.py checks the ripple on known
       networks. Closed.
   * - R8.4
     - Power followed rhigh's spread: 18.3 to 21.6 mW over the process statistics at 27 C and
       1.2 V, and the datasheet gave the tt figure alone.
     - low
     - The datasheet gives power over the process statistics; the reference must not widen it.
     - ``make statmc``: 17.46 to 20.01 mW, 29 of 30 samples within 20 mW (18.75 mW at typ);
       ``make crossings``: 19.68 mW at typ with rppd at bcs, 18.76 mW with rhigh at bcs. The
       datasheet's "Process statistics" gives both. Closed; one sample of 30 draws 0.01 mW over
       the limit that the specification judges at the typ corner.
   * - R8.5
     - A reference mixing a device term and a like-resistor ratio lost rhigh's pairing with the
       corners and missed the spread, S21 and IIP3 margins.
     - high
     - Specify the reference by what it delivers: about 24 uA at slow, at most 16.5 uA at
       slow_cold, no rhigh; M_A and M_B keep 60 mV at the slow current.
     - ``signoff sim signoff/lna.toml op``: 19.71, 24.22, 15.93 and 16.26 uA at typ, slow,
       slow_cold and fast; least V_DS margin 64.5 mV (M_B) at slow and 70.7 mV (M_SN) at
       slow_cold. M_A and M_B were not widened, because
       both keep 60 mV at the slow current. Closed.
   * - R8.6
     - Power-down draws 15.2 uA through the CG loop's resistor strings.
     - medium
     - An en-driven switch at the foot of each string.
     - NMOS feet on en under Rdr2 and Rdf2, equal so that the 0.6 division holds, and under Rin,
       Rp and Rpt; the design notes ("Power-down") list every resistor path from VDD to VSS and
       how it opens. ``modes`` prints the power-down current by branch at every corner: the
       dividers draw under 1 nA and the whole macro 0.049 uA at typ. Closed.
   * - R8.7
     - CI will not fit its budget once the macro is drawn.
     - medium
     - Transients start from the operating point; bias DC fingers cut before the layout lands.
     - tran, twotone and twotone_lg start from the operating point with the tones on at t = 0
       (about 35, 100 and 110 s a corner on the present netlist, against about 6.5 and 10 min
       before) and set ``minutes``. The ``modes`` bench shows power-up once a corner with coarse
       steps and starts its wake-up at the power-down operating point with the tone switched on
       at en rising, for 1.1 us (about 7 to 8 min a corner, ``minutes`` 15). The bias's DC
       fingers are cut when the bias is drawn, which stays open with ``blocks`` in
       ``signoff/pending``.
   * - R8.8
     - Documents called the locked passive pairing this circuit's worst. Since the rppd reference,
       wcs resistors give the least S21 and worst NF, and bcs passives the worst S11.
     - low
     - Statements corrected; corners unchanged.
     - doc/crossings.rst tables. Closed.
