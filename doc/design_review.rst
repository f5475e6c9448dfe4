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
       datasheet will plot NF against code at every corner. The procedure's tests include data
       whose least output noise and least input noise sit at opposite ends of the code range.
     - ``sp`` (both codes), ``tran``, ``power``, ``trim`` (``trim_code``),
       ``tests/test_procedure.py``; the NF-against-code plot (``make trimcurve``) is not built
       yet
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
     - R_CG is 200 ohm (A_CG of 3.6 at typical) and M_B runs at 7 S/A. The model will take its
       cubic terms from the core with its real load and from the follower alone, and a
       transistor two-tone will check it once.
     - ``model`` bench (``iip3_dbm``) and ``make iip3``, neither built yet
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
     - ``trim`` log (per-device noise at 5 GHz); the datasheet noise table is not built yet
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
     - ``make crossings``, not built yet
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
     - ``signoff/lna_core.toml``, not built yet (listed in ``signoff/pending``)
