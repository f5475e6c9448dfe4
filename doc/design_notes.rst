Design notes
============

These notes explain how the LNA reached its present sizes and what each change cost. Each entry is
a failure met on the way, with its cause and the fix, and names the run that gave its figures.
Figures come from ngspice on the schematic unless they say that the core is extracted. Runs named
``signoff sim`` are the project's benches (``signoff sim signoff/lna.toml BENCH --corner C``).
Runs named scratch are hand-run decks under ``build/`` (not committed) that use the same circuits,
the corner header of ``benches/runner.py`` and the same stimulus as the bench they stand in for.
NF is referred to 290 K. The first entries take it at code 15. Since the trim bench reads its tester
data at 27 C and 1.2 V, the procedure picked code 11 at every corner while it took the raw minimum,
and the entries before "The trim pick" use that code.

Output branch at 1.08 V
-----------------------

In the first cut the cascode output sat at VDD - I_C*(R_L + R_coil), with I_C = I_A + I_B =
7.3 mA at code 15. At 1.08 V the 0.58 V drop left M_C 16 mV over V_dsat at slow and 61 mV at
slow_cold, against 50 mV and 300 mV. S21 at code 15 fell below code 8, and the transistor two-tone
gave an IIP3 of -11.4 dBm at slow_cold (scratch two-tone, 10 ps steps). Lowering R_L would have
cost the gain, so the branch now has a bleed.

A PMOS current source (M_BL) is placed in lna_core between VDD and the summing node x. It carries
3.5 to 5.2 mA of M_A's and M_B's current past R_L and L_pk, so I_C drops to 3.2 to 3.8 mA at code
15. Its source sits on a 44 ohm rppd degeneration, and its gate (new core port ``vbl``) comes from
a one-finger replica over 88 times that resistance in ``lna_bias``. The bleed is placed at x rather
than at out because x has about 0.8 V of V_DS to spare at 1.08 V, which the degeneration uses. Note
that the drawn core's netlist changes: lna_core has two more devices (M_BL, R_BL) and one more port.

The bleed's drain noise adds at x like M_A's and is not cancelled. In the noise contributions
(scratch .noise, code 15) it is 8.8 % of the output noise at 5 GHz at typ (R_BL 4.7 %, M_BL 4.1 %)
and 7.0 % at 3.1 GHz at slow. Without that noise, NF would be 0.22 dB lower at 5 GHz at typ (3.50
against 3.72 dB) and 0.21 dB lower at 3.1 GHz at slow (4.76 against 4.97 dB). Halving the
degeneration to 32 ohm raised the slow worst-case NF by a further 0.08 dB in an earlier state
(4.98 against 4.90 dB, scratch). The replica's gate has no room for more: vbl sits at 0.16 V at
slow, where the sink that pulls it keeps only 8 mV over V_dsat.

With the bleed, M_C keeps 266 mV over V_dsat at slow and 307 mV at slow_cold, and the least margin
of the six signal devices is 55 mV (M_B at slow), from ``signoff sim ... op`` at every corner.

Cascode and peaking coil
------------------------

With I_C at 3.7 mA, M_C's gm fell and the pole at x moved into the band. S21 at 7 GHz at slow and
code 8 came to 9.7 dB with a 200 um cascode and L_pk of 2.5 nH. M_C is now 150 um in 2 um
fingers, which raised that figure by 1.0 dB because less of its capacitance loads x and out, and
L_pk is 3.4 nH, which gave 0.6 dB more than 2.5 nH. A 3.9 nH coil gave no more at 7 GHz, only
more peaking at 5 GHz (scratch sp at slow).

R_CG is 216 ohm (A_CG of 3.9). At 200 ohm NF at slow was 0.05 dB higher, and at 240 ohm it did
not improve further (4.966 dB, scratch).

Gate resistance
---------------

Each core gate port has the kit's Rparasitic in series in ``circuits/lna.spice``, written
``XRg_ma ga ga_gate Rparasitic r=0.238`` with the outer net first. The estimate assumes every
finger contacted once at each end (k = 1), so that R_f = R_sq*W_f/(12*L) + R_c/(2*k) and
R_g = R_f/n_fingers, with R_sq = 3 ohm/sq (rshg of the kit's RF card), R_c = 15 ohm a poly contact
and L = 0.13 um. The metal gate line is left out.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W_f (um)
     - Fingers
     - R_sq*W_f/(12*L) (ohm)
     - R_c/2 (ohm)
     - R_f (ohm)
     - R_g (ohm)
   * - XRg_mcg
     - M_CG
     - 2
     - 36
     - 3.846
     - 7.5
     - 11.346
     - 0.315
   * - XRg_ma
     - M_A
     - 5
     - 72
     - 9.615
     - 7.5
     - 17.115
     - 0.238
   * - XRg_mb
     - M_B
     - 2
     - 36
     - 3.846
     - 7.5
     - 11.346
     - 0.315
   * - XRg_mc
     - M_C
     - 2
     - 75
     - 3.846
     - 7.5
     - 11.346
     - 0.151
   * - XRg_msf
     - M_SF
     - 5
     - 24
     - 9.615
     - 7.5
     - 17.115
     - 0.713

M_A's gate resistance adds almost directly to the input noise, so its fingers are 5 um wide; at
the first cut's 10 um fingers it would be 0.74 ohm. Narrow fingers also let each bias replica be
one whole finger at little current.

The follower is not drawn, and its gate is not a port of the core, so its estimate was meant to
sit inside ``lna_follower.spice``. signoff refuses an Rparasitic inside a listed cell ("the
schematic of lna_follower has no .subckt rparasitic", although the kit's resistors library defines
it; cparasitic passes). The follower therefore exposes its gate as two ports (``gsf``, the
coupling side, and ``gsf_gate``, the device side) and ``XRg_msf`` sits in the top with the core's
estimates.

Bias replicas
-------------

Every replica is now at least one whole finger of its device at about its current density:

.. list-table::
   :header-rows: 1

   * - Device
     - Replica
     - Current
     - V_DS
   * - M_CG (36 x 2 um)
     - 1 finger, 36 x R_CG in the drain, 36 x L_in's DC resistance in the source
     - 52.5 uA
     - follows M_CG's drain (bias loop)
   * - M_A (72 x 5 um)
     - 2 fingers under a 2-finger cascode on vcas
     - 132 uA at code 8
     - near x
   * - M_B (36 x 2 um)
     - 1 finger under a cascode finger on vcas
     - 47.5 uA
     - near x
   * - M_C (75 x 2 um)
     - 1 finger, diode with a source resistor that sets x
     - 40 uA
     - V_GS
   * - M_BL (88 x 2 um)
     - 1 finger over 88 x R_BL, diode
     - 50 uA
     - V_SG
   * - M_SN (80 x 1 um)
     - 1 finger, diode
     - 75 uA
     - V_GS

The first whole-finger M_B replica was a plain diode at V_DS = V_GS, and I_B came out 22 % below
its design value because M_B sits at x, 0.25 V lower. The replica now sits under a cascode finger
on vcas, like M_A's. M_SN's replica stays a diode: its drain would have to follow the follower's
source, which lies above its gate at fast, so I_SN still moves 13.6 % from 1.08 to 1.32 V at typ
(scratch op at typ).

Ten mismatch samples (scratch, the kit's mismatch sections, seeds 1 to 10) give I_CG of 1.83 to
2.04 mA and I_B of 1.60 to 2.08 mA at fast, where the first cut's sub-finger replicas gave 1.83 to
2.27 mA and 1.27 to 2.24 mA over 20 samples. At slow the same ten samples keep S21 at 10.84 to
11.47 dB at code 8 and S11 at -8.44 to -8.72 dB at code 15.

CG bias loop
------------

A diode cannot hold the CG replica's drain at VDD - R_CG*I_CG, so an OTA sets vcg. The OTA compares
the replica drain (dr) with the drop of 52.5 uA in an equal resistor (dref), both divided down to
0.6 of their voltage by equal rhigh dividers so that its PMOS pair has room at 1.08 V and its
output can reach vcg at fast. The reference sink is cascoded from the DAC's vk so that its own
V_DS does not follow the supply. The 4 pF bypass of the CG gate is the loop's dominant pole.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - Overshoot of vcg after a 5 % step of iref (%)
     - 0
     - 0
     - 0
     - 0
   * - Time to half of the vcg step (ns)
     - 54
     - 66
     - 50
     - 46
   * - I_CG step for the 5 % step of iref (%)
     - 4.93
     - 4.84
     - 4.94
     - 4.86
   * - OTA offset, dr - dref (mV)
     - 26
     - 31
     - 27
     - 22
   * - I_CG (mA)
     - 1.850
     - 1.795
     - 1.765
     - 1.899

The overshoot comes from ``signoff sim ... cgloop`` (own row ``cg_loop``, at most 20 %, which a
two-pole loop with 45 degrees of phase margin would exceed). The deck first reads two known
second-order steps (16.3 %, rising and falling) and a first-order one (0 %) and stops if it reads
any of them wrong. The loop's own step is first order at every corner, and I_CG follows the step
of iref. The OTA leaves a systematic offset of 22 to 31 mV between dr and dref, which lowers I_CG
by about 3 %.

At typ process I_CG is 1.805 mA at 1.08 V and 1.880 mA at 1.32 V, +4.1 % (scratch op at typ with
the supply overridden), against +10.6 % with the diode replica.

Cascode bias source at 1.08 V
-----------------------------

The PMOS source of the vcas branch (Mpcas) is still out of saturation at 1.08 V, 66 mV short at
slow and 52 mV at slow_cold (scratch op, V_SD against the model's vdss). vcas must sit at
x + V_GS(M_C), about 0.95 V at slow, which leaves 0.13 V for the source, while the kit's model
gives a PMOS vdss of at least 0.13 V at any density at 85 C. Three attempts were recorded:

1. M_B in 48 fingers with x 10 mV lower: Mpcas 54 mV short at slow, but the worst NF at slow rose
   to 5.23 dB.
2. The same with a 175 um cascode: still 54 mV short, NF at slow 5.17 dB.
3. Its own low-density PMOS master (two 400 um devices at 0.1 uA/um): 20 mV short at slow and
   1 mV at slow_cold, with x unchanged. Not adopted yet, because it has not been run through
   every bench.

The current of the branch falls by about 12 % there, and the lower vcas holds x a little lower,
which suits M_C.

M_A's current and the DAC span
------------------------------

M_A's code-8 current was swept from half to twice the first cut's value (4.35 mA at typ, 31 DAC
mirror fingers) by scaling the DAC mirror, with the bleed scaled along so that I_C stays near
3.7 mA (scratch, NF at code 8, power at code 15):

.. list-table::
   :header-rows: 1

   * - Mirror fingers
     - I_A code 15 at typ (mA)
     - NF 5 GHz typ (dB)
     - NF worst typ (dB)
     - NF 5 GHz slow (dB)
     - NF worst slow (dB)
     - Power typ, code 15 (mW)
   * - 16
     - 2.65
     - 4.25
     - 5.07
     - 4.97
     - 5.81
     - 14.6
   * - 23
     - 3.92
     - 4.10
     - 4.80
     - 4.78
     - 5.50
     - 16.2
   * - 31
     - 5.42
     - 4.00
     - 4.59
     - 4.64
     - 5.29
     - 18.1
   * - 35
     - 6.19
     - 3.97
     - 4.55
     - 4.60
     - 5.26
     - 19.0
   * - 39
     - 6.97
     - 3.95
     - 4.54
     - 4.56
     - 5.23
     - 20.0
   * - 47
     - 8.57
     - 3.93
     - 4.56
     - 4.50
     - 5.18
     - 21.9
   * - 54
     - 10.05
     - 3.93
     - 4.58
     - 4.46
     - 5.15
     - 23.7
   * - 62
     - 11.82
     - 3.91
     - 4.58
     - 4.42
     - 5.11
     - 25.9

With the bleed the optimum flattens. At typ the worst in-band NF is least near 39 fingers, which
needs 20.0 mW and gains 0.01 dB over 35 fingers. NF at 5 GHz keeps falling to 62 fingers
(25.9 mW), but gains only 0.06 dB there. At slow NF still falls at 62 fingers, 0.15 dB below 35
fingers, so the optimum lies above the sweep. The bleed that must grow with M_A adds back most of
what the extra gm gains.

The span is placed at 35 fingers (DAC sum mirrored 17:35), 19.0 mW at typ and code 15. 38 fingers
would reach 19.7 mW, but gained only 0.004 dB of worst NF at slow at code 15 (4.964 against
4.968 dB), while S11 at fast rose from -7.35 to -7.19 dB and IIP3 at slow_cold fell by 0.17 dB
(scratch). The follower was cut from 5.9 to 5.4 mA at typ to pay for the replicas, the bleed
replica and the OTA.

Margins on the schematic
------------------------

With the gate resistance estimates in place, at code 15 unless noted:

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - typ
     - slow
     - slow_cold
     - fast
     - Run
   * - S21 worst, codes 8 and 15 (dB)
     - 11
     - 12.64
     - 11.18
     - 12.84
     - 13.14
     - ``sp``
   * - S11 worst, codes 8 and 15 (dB)
     - -8
     - -7.96
     - -8.53
     - -7.96
     - -7.35
     - ``sp``
   * - NF worst in band after trim (dB)
     - 4.5
     - 4.29
     - 4.97
     - 3.72
     - 3.77
     - ``trim``
   * - NF at 5 GHz after trim (dB)
     - 
     - 3.72
     - 4.38
     - 3.21
     - 3.27
     - ``trim``
   * - IIP3, transistor two-tone (dBm)
     - -9
     - -7.86
     - -8.74
     - -9.95
     - -7.46
     - scratch two-tone
   * - mu
     - 1
     - 1.020
     - 1.027
     - 1.025
     - 1.015
     - ``sp``
   * - least V_DS - V_dsat (mV)
     - 50
     - 99
     - 55
     - 68
     - 104
     - ``op``
   * - M_C margin, the downswing (mV)
     - 300 at slow_cold
     - 414
     - 266
     - 307
     - 601
     - ``op``
   * - Power (mW)
     - 20 at typ
     - 19.01
     - 
     - 
     - 
     - ``power``

The transient gain at code 15 is 15.6, 14.2, 15.9 and 16.6 dB at typ, slow, slow_cold and fast
(``tran``).
``trim_mc`` at slow passes 30 of 30 mismatch samples, with NF at 5 GHz from 4.29 to 4.44 dB. The
DAC steps are 2.76 to 2.93 % with spans of -22.2 to -23.4 % and +19.7 to +20.3 % over the corners.

The two-tone deck powers the LNA up, applies 5.000 and 5.010 GHz from 50 ohm at -30 dBm each at
code 15, and takes a DFT of rfout over exactly one 100 ns beat from 1 us, when the gate feeds
have settled. IIP3 is P_in + (P_fund - P_im3)/2 on the worse IM3 side. The same deck with 10 ps
steps gave -11.4 dBm at slow_cold for the first cut.

Margins not reached
-------------------

Three schematic targets stay short. The locked rows they protect are met at every corner.

NF at slow, 4.97 dB against 4.5 dB (limit 5 dB). The worst frequency moved from 3.1 to 7 GHz once
the cascode was narrowed. Attempts, scratch ``trim``-equivalent runs at slow:

1. R_CG of 240 ohm with its replica resistors scaled: 4.966 dB.
2. L_in of 2.1 nH: 4.971 dB (4.82 dB at 3.1 GHz, 4.97 dB at 7 GHz).
3. M_A's current 9 % higher with the bleed grown to hold the swing: 4.964 dB. At 1.8 times
   (62 mirror fingers, 25.9 mW) the worst NF at code 8 was 5.11 dB against 5.26 dB.

S11 at fast, -7.35 dB against -8 dB (limit -7 dB). The input is loaded by M_A's Miller
capacitance, which grows as the bleed lowers M_C's gm. Attempts, scratch sp at fast and the worst
NF at slow:

1. C_A of 65 um: -7.49 dB, NF at slow 5.006 dB.
2. L_in of 1.9 nH: -7.48 dB, NF at slow 5.088 dB.
3. C_A of 60 um: -7.61 dB, NF at slow 5.039 dB.

IIP3 at slow_cold, -9.95 dBm against -9 dBm (the locked row at -10 dBm is judged on the model). The
third-order product is set at the output: a 2.5 nH coil, with 2 dB less gain at 5 GHz, gave
-8.15 dBm, so the output intercept stays near +5.8 dBm. Attempts, scratch two-tone from a settled
operating point (it agrees with the full deck within 0.01 dB):

1. M_SN in 120 fingers (116 mV of margin instead of 78 mV): -10.00 dBm, so M_SN is not the source.
2. Follower current 13 % higher: -9.81 dBm.
3. L_pk of 3.0 nH: -9.14 dBm, but the worst NF at slow reached 5.007 dB. M_A's current cut to 31
   fingers with the follower 13 % higher: -9.51 dBm, NF at slow 5.05 dB.

Crossings run once
------------------

The crossings of the specification's ranges were run once on the final schematic with scratch
sp and .noise decks (code 15 for NF, codes 8 and 15 for S21 and S11), before ``make crossings``
existed. They are not CI corners. doc/crossings.rst gives the crossings of the present circuit.

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature, passives
     - S21 worst (dB)
     - S11 worst (dB)
     - NF worst (dB)
     - NF 5 GHz (dB)
   * - ff, 1.08 V, 85 C, bcs
     - 11.34
     - -8.12
     - 5.08
     - 4.47
   * - ss, 1.08 V, 85 C, bcs
     - 11.14
     - -8.65
     - 5.21
     - 4.54
   * - ff, 1.32 V, -20 C, wcs
     - 12.95
     - -7.30
     - 3.62
     - 3.15
   * - ss, 1.08 V, -20 C, bcs
     - 12.81
     - -8.08
     - 3.90
     - 3.34

Both hot crossings at 1.08 V miss the 5 dB NF limit, where the first cut gave 4.91 and 5.00 dB.
The bleed's own noise (0.21 dB at slow) is most of the difference. The swing that needs the bleed
is judged cold, but a bleed that falls with temperature gives little back: 30 % less bleed at
slow gave 4.93 dB at slow and 5.18 dB at the ss, bcs, 85 C crossing, and the larger I_C pulled x
down until M_B kept only 29 mV (scratch).

Extraction margin
-----------------

The extracted core will have one single-finger device per finger with pre_layout=0, which carries
more gate and overlap capacitance than one multi-finger instance. A scratch copy of lna_core with
every MOS split into single-finger instances with pre_layout=0 gives S21 at slow of 10.10 dB at
code 8 and 10.89 dB at code 15 (against 11.18 and 11.89 dB), before any wiring. S21 at 7 GHz at slow
is therefore likely to fall under 10 dB once the core is extracted unless the layout keeps x and
out short.

Planted fault
-------------

``tests/faults/swapped_coupling_caps.patch`` swaps C_A and C_B. M_A then sees 57 to 62 % of the
input at 5 GHz instead of 91 to 93 %. With the higher gain of this design, S21 stays at 10.29 dB
or more at every corner (``sp`` on a patched copy), so the fault is aimed at ``nf_max``: the worst
NF after trim reaches 5.91 dB at slow and 5.25 dB at typ (``trim`` on a patched copy).

Earlier entries
---------------

Gain of the first cut
~~~~~~~~~~~~~~~~~~~~~

With ideal gate biases the first cut gave 9.2 dB of S21 at 5 GHz (typ). Three losses added up:
the follower passed only 0.56 of the cascode output to the 50 ohm port, a 5 pF C_A lost 13 % of
the input to M_A's gate, and the resistive load rolled off above 4 GHz. The load is now
shunt-peaked, C_A is 8 pF and C_F is 2 pF.

Input capacitance of M_A
~~~~~~~~~~~~~~~~~~~~~~~~

M_A at 14 S/A (560 um) put about 0.9 pF on the input. About half of it is the gate-drain overlap
(0.43 fF/um) multiplied by the gain of about 2 from the gate to the summing node x. The match could
not then cover 3.1 and 7 GHz together. M_A was cut to 360 um.

Wire loads and the input coil
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimated wire loads moved S11 at 7 GHz to -7.96 dB with L_in at 2.1 nH. At 1.7 nH the match
held at every corner, but NF at 3.1 GHz reached 5.2 dB at slow, where the coil Q is 6.2 and the CG
noise is only partly cancelled. L_in is 2.0 nH.

Settling before the tone
~~~~~~~~~~~~~~~~~~~~~~~~

M_A's gate settles through 6 kohm and the 8 pF C_A, so I_A reaches 99 % only 0.5 to 0.6 us after
power-up. The transient bench switches its 5 GHz tone on at 1 us, and the two-tone DFT starts at
1 us.

Single-point noise runs
~~~~~~~~~~~~~~~~~~~~~~~

An ngspice ``.noise`` run of one frequency returns scalars and no integrated plot, so indexing the
spectrum and switching plots failed. The benches sweep two points and read the first.

Closing the design with the core extracted
------------------------------------------

Once the core was drawn and its wiring was counted honestly, the sizes above no longer met their
rows. With the core's port-net capacitances in the schematic, ``signoff sim signoff/lna.toml sp
--corner slow`` gave 9.92 dB of S21 at code 8, and ``trim`` at slow picked code 11 and gave a worst
in-band NF of 5.41 dB (5.26 dB at code 15). The extracted core gave 8.89 dB of S21 at slow
(``signoff sim signoff/lna_core.toml sp --corner slow``) and 5.53 dB of NF at code 15 (scratch
noise deck). Both limits are at 7 GHz and, for NF, also at 3.1 GHz.

Core wiring estimate
~~~~~~~~~~~~~~~~~~~~

circuits/lna_core_wiring.spice now holds, for each port net of the core, its extracted capacitance
to the AC-ground nets (vss, vdd, vcg, vcas, vbl), read from the Cw elements of
build/extracted/lna_core.spice. The 9.2 fF between cgd and rfin (the drain and source strips of
M_CG) is kept as a coupling element between those two ports. Couplings to x have no counterpart in
the schematic, because x is inside the core. The earlier values (out 25 fF, cgd 10 fF) had counted
out to x and cgd to rfin as capacitance to ground. Out to x spans the cascode, whose source returns
most of that current to out, so it does not load out like a capacitance to ground.

.. list-table::
   :header-rows: 1

   * - Net
     - rfin
     - ga
     - gb
     - cgd
     - out
     - cgd to rfin
   * - Capacitance (fF)
     - 4.6
     - 30.8
     - 16.0
     - 4.9
     - 8.1
     - 9.2

Noise and the output node
~~~~~~~~~~~~~~~~~~~~~~~~~

The noise shares at 7 GHz at slow (scratch .noise at code 15, before the changes) put M_C at 18 %
of the output noise and the bleed (M_BL with R_BL) at 10 %. With 3.7 mA of the 7.4 mA of M_A and
M_B bypassed by the bleed, M_C had only 33 mS, so the summing node x was no longer held by the
cascode, and both its noise and the x pole grew with the capacitance on x. Removing the 25 fF
estimate on out alone raised S21 at 7 GHz by 1.2 dB (scratch sp at slow), so the output node set
the band edge as well.

The load was therefore lowered and the bleed cut back, in steps measured on the extracted core at
slow and code 15 (scratch noise deck and ``signoff sim signoff/lna_core.toml sp``):

.. list-table::
   :header-rows: 1

   * - Step
     - R_L (ohm)
     - L_pk (nH)
     - Bleed at slow (mA)
     - S21 code 8 (dB)
     - NF worst (dB)
     - S11 at fast (dB)
   * - start
     - 72
     - 3.4
     - 3.7
     - 8.89
     - 5.53
     - 
   * - bleed 88 um, follower 84 um, vcas and vbl bypassed
     - 72
     - 3.4
     - 3.7
     - 9.78
     - 5.50
     - -6.89
   * - lower load
     - 49
     - 4.2
     - 3.7
     - 10.87
     - 5.38
     - -7.11
   * - less bleed
     - 27
     - 5.0
     - 0.6
     - 12.01
     - 4.95
     - -8.06
   * - bleed 8 fingers, M_C replica at M_C's density, M_B 40 fingers
     - 21
     - 5.6
     - 0.4
     - 11.66
     - 4.85
     - -8.09
   * - present
     - 21
     - 4.4
     - 0.4
     - 13.01
     - 4.83
     - -7.94

At 7 GHz the load impedance is set by the capacitance at out (about 0.2 pF) more than by R_L, so a
lower R_L with a larger coil keeps S21 at the band edges while it halves the DC drop. That drop
then no longer needs the bleed, and M_C carries nearly all of I_A + I_B (6.5 to 8 mA, gm_C near
50 mS), which shrinks M_C's noise and lifts the x pole. The bleed stays as 8 fingers at 0.4 to
0.6 mA. Its replica sink moved from 8 mV to 127 mV over V_dsat at slow.

Other changes found on the way:

- The bleed was first halved to 44 fingers at twice the density, with R_BL cut from 44 to 22 ohm so
  that vbl stays above its sink's V_dsat. S21 at slow rose by 0.4 dB (schematic) and NF did not
  move, because the narrower device at less degeneration is as noisy as before.
- The follower M_SF went from 120 um to 84 um in 3.5 um fingers: 0.43 dB more S21 at 7 GHz with the
  core extracted. 72 um gave the same, 60 um less. M_SN went to 120 fingers and its source to
  100 um, so that it keeps 65 mV over V_dsat under the follower's larger V_GS.
- A 9.6 pF cap_cmim from vcas_gate to vss and a 3.8 pF one from vbl_gate to vdd beside the core gave
  0.25 dB of S21 with the core extracted.
- M_C in fewer, wider fingers (60 of 2.5 um) gave 0.06 dB less S21 than 75 of 2 um. With 50 or 38
  fingers the group no longer spans both groups of band 2, so the Metal4 straps left x in two
  pieces (LVS failed).
- With M_C at 7.3 mA, vcas at slow would have to rise above what the PMOS source Mpcas can reach
  at 1.08 V, so x and M_B's margin stop at about 35 mV whatever the replica's source resistor.
  M_B in 40 fingers at 42.5 uA each and M_A's span back at 35 mirror fingers give 54 mV. 39 mirror
  fingers gave 0.1 dB less NF at slow but 38 mV of margin.

Resistor bleed
~~~~~~~~~~~~~~

A plain rppd from VDD to x in place of M_BL and R_BL lowered the worst NF at slow by 0.15 dB at
3.1 GHz and 0.25 dB at 7 GHz on the schematic (scratch, 212 ohm), at 0.5 dB less S21, because its
noise current is 4kT/R with no gm and it hardly loads x with capacitance. It was not kept, because
the layout script gives x no comb for a resistor to land on, and the redraw tests use the bleed
PMOS rows of the sizes table.

Linearity
~~~~~~~~~

With 21 ohm and 4.4 nH the load resonated near 5 GHz, and S21 at 5 GHz stood 6 to 8 dB above the
band edges (21.1 dB at slow against 13.5 dB at 3.1 GHz). The output intercept stayed near +4 dBm, so
the transistor two-tone gave -17.1, -16.1, -17.8 and -17.0 dBm at typ, slow, slow_cold and fast
(``signoff sim signoff/lna.toml twotone``), against -8.7 dBm at slow before. Three attempts to
flatten the response first (the core extracted, scratch noise deck and sp at slow):

1. A 0.4 kohm rppd in series with 1 pF from out to ground: 14.6 dB at 5 GHz, but 10.0 dB at 7 GHz,
   9.41 dB at code 8 and a worst NF of 5.12 dB.
2. 34 ohm with 3.8 nH: 17.4 dB at 5 GHz and 11.69 dB at code 8, but only about 300 mV of swing at
   slow_cold.
3. 27 ohm with 4.0 nH: 18.9 dB at 5 GHz, and the worst NF after trim at slow rose to 4.92 dB.

The fix is a damping resistor across the whole load instead. R_D (rppd, 260 ohm) from out to VDD
lowers the Q of the tank that L_pk forms with the 0.2 pF at out, while the series resistor drops to
12 ohm so that the band edges keep their impedance. A lumped estimate with 0.2 pF at out gave, for
about 7 to 13 ohm in series with 6 nH, 250 ohm of damping: 139 ohm at the band edges and a peak of
205 ohm, where the undamped load peaked at 650 ohm. R_D also carries 1 mA of the DC current past the
coil, and its own noise is about 0.02 of F - 1. Since the damped load puts the band minimum at 7 GHz,
where the extracted core loses about 1.3 dB more than the schematic, the coil and the damping were
then set on the extracted core's S21 at slow against the 5 GHz gain at slow_cold, which sets IIP3
there (IIP3 is about +6.0 dBm less that gain). ``signoff sim signoff/lna_core.toml sp`` at slow and
fast, ``trim`` at slow and ``sp`` at slow_cold on the schematic:

.. list-table::
   :header-rows: 1

   * - L_pk (nH)
     - R_D (um long)
     - L_in (nH)
     - NF worst at slow (dB)
     - S21 extracted, slow (dB)
     - S11 extracted, fast (dB)
     - S21 at 5 GHz, slow_cold (dB)
   * - 5.0
     - 1.5
     - 2.0
     - 4.98
     - 9.46
     - -7.21
     - 15.52
   * - 4.4
     - 1.5
     - 2.0
     - 
     - 9.82
     - -7.13
     - 15.11
   * - 4.4
     - 1.7
     - 2.0
     - 5.01
     - 10.23
     - -7.15
     - 15.71
   * - 4.4
     - 1.8
     - 2.0
     - 5.00
     - 10.41
     - -7.16
     - 15.97
   * - 4.6
     - 1.7
     - 2.0
     - 4.99
     - 10.09
     - -7.18
     - 15.89
   * - 4.4
     - 1.7
     - 2.1
     - 4.90
     - 10.21
     - -7.01
     - 15.69
   * - 4.4 (kept)
     - 1.7
     - 2.05
     - 4.95
     - 10.22
     - -7.08
     - 15.70

A follower with 15 % more current (Mpsn 115 um) moved IIP3 at slow_cold only from -9.86 to -9.77 dBm
and left M_SN 37 mV over V_dsat at slow, so the output intercept is set at the cascode output, not in
the follower. It was not kept. The damped load costs NF at 5 GHz at typ: 3.58 dB against 3.43 dB
undamped, so the stretch row (3.5 dB) is no longer met.

Margins with the present sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Schematic figures come from ``signoff sim signoff/lna.toml BENCH`` at each corner with the core's
wiring estimate. Extracted ones come from ``signoff sim signoff/lna_core.toml sp`` and, for NF, from
the same trim bench on a scratch copy of signoff/lna.toml that lists lna_core with its layout and
includes circuits/wiring_extracted.spice. NF is taken at the code that the procedure picks (code 11
at every corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Target (limit)
     - typ
     - slow
     - slow_cold
     - fast
     - Bench
   * - S21 worst, codes 8 and 15, schematic (dB)
     - 11 (10)
     - 11.90
     - 10.61
     - 12.18
     - 12.52
     - ``sp``
   * - S21 worst, extracted (dB)
     - (10)
     - 11.60
     - 10.22
     - 11.89
     - 12.43
     - ``sp``
   * - S21 at 5 GHz, code 8, schematic (dB)
     - 
     - 15.32
     - 14.18
     - 15.70
     - 15.84
     - ``sp``
   * - S11 worst, schematic (dB)
     - -8 (-7)
     - -7.69
     - -7.94
     - -7.55
     - -7.34
     - ``sp``
   * - S11 worst, extracted (dB)
     - (-7)
     - -7.41
     - -7.70
     - -7.32
     - -7.08
     - ``sp``
   * - mu, schematic and extracted
     - (1)
     - 1.022
     - 1.031
     - 1.028
     - 1.016
     - ``sp``
   * - NF worst after trim, schematic (dB)
     - 4.5 (5)
     - 4.23
     - 4.95
     - 3.71
     - 3.68
     - ``trim``
   * - NF worst after trim, extracted (dB)
     - (5)
     - 4.32
     - 5.21
     - 3.83
     - 3.73
     - ``trim``
   * - NF at 5 GHz after trim, schematic / extracted (dB)
     - 
     - 3.58 / 3.74
     - 4.26 / 4.46
     - 3.14 / 3.27
     - 3.09 / 3.22
     - ``trim``
   * - Trim penalty, schematic (dB)
     - (0.3)
     - 0.10
     - 0.10
     - 0.07
     - 0.09
     - ``trim``
   * - least V_DS - V_dsat, schematic (mV)
     - (50)
     - 170
     - 58
     - 63
     - 209
     - ``op``
   * - M_C margin, the downswing, schematic (mV)
     - (300 at slow_cold)
     - 434
     - 415
     - 457
     - 528
     - ``op``
   * - I_CG, schematic (mA)
     - (1.52 to 2.28)
     - 1.85
     - 1.79
     - 1.76
     - 1.90
     - ``op``
   * - Transient gain, code 15, schematic (dB)
     - (10)
     - 15.7
     - 14.4
     - 16.0
     - 16.3
     - ``tran``
   * - IIP3, transistor two-tone, schematic (dBm)
     - -9 (-10, own row)
     - -7.49
     - -8.50
     - -9.85
     - -6.58
     - ``twotone``
   * - Power at code 15 (mW)
     - (20 at typ)
     - 18.44
     - 
     - 
     - 
     - ``power``

``trim_mc`` at slow with 30 samples (``signoff sim signoff/lna.toml trim_mc --corner slow``) passes
30 of 30 with NF at 5 GHz after trim at most 5 dB, S21 of 10.32 dB or more and S11 of -7.69 dB or
less at the picked code. The DAC steps are 2.95 to 3.09 % with spans of -23.8 to -24.6 % and +20.7
to +21.3 %, and the CG loop shows no overshoot at any corner (``dac``, ``cgloop``).

Margins not reached on the final sizes, each with the attempts above: NF at slow (4.95 dB against
4.5 dB; the attempts of the first pass, the resistor bleed and the damping table), S11 at fast
(-7.34 dB against -8 dB; every attempt that lowered L_in's Q penalty or M_A's Miller load pushed NF
at slow over 5 dB, and L_in of 2.1 nH gives -7.01 dB extracted), S21 at slow (10.61 dB against
11 dB; the damping table) and IIP3 at slow_cold (-9.85 dBm against -9 dBm; the damping table and the
follower current).

With these sizes the extracted core stayed out of signoff/lna.toml: its worst NF after trim at slow
was 5.21 dB, over the 5 dB limit, and the op bench read the operating point through the
schematic's instance names (xcore.xmcg and the like), which the extracted core (one device per
finger) does not have. The op bench (benches/op.py) and the runner of the dac and cgloop decks
(benches/fingers.py) now find each core device's fingers by their nets, and the sections below
bring the NF under the limit.

Noise at slow with the extracted core
-------------------------------------

With the core extracted, the trim bench on a scratch copy of signoff/lna.toml that lists lna_core
with its layout (``signoff sim build/lna_ext.toml trim --corner slow``) picked code 11 and gave a
worst in-band NF of 5.21 dB at slow, at 7 GHz, against 4.95 dB on the schematic. Every figure in
this section comes from that scratch copy (extracted) or from signoff/lna.toml with the core's
schematic and its wiring estimate (schematic, before the core's layout entered it), unless it is
marked scratch. Scratch runs are a small .noise and .ac deck with the trim bench's corner
sweep (code 11 and the corner's conditions, 40 points from 3.1 to 7 GHz), which reproduced the
bench's 5.210 dB exactly.

Where the noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

The shares of F - 1 at slow and code 11 with the extracted core (scratch .noise, each device's
fingers summed) show that the band edge at 7 GHz is set inside the core:

.. list-table::
   :header-rows: 1

   * - Source
     - 3.1 GHz
     - 5 GHz
     - 7 GHz
   * - M_A
     - 0.605
     - 0.621
     - 0.825
   * - M_C
     - 0.089
     - 0.213
     - 0.435
   * - M_B
     - 0.169
     - 0.174
     - 0.233
   * - R_CG
     - 0.355
     - 0.254
     - 0.222
   * - R_D
     - 0.074
     - 0.101
     - 0.165
   * - M_SN and M_SF
     - 0.127
     - 0.068
     - 0.186
   * - M_CG
     - 0.375
     - 0.158
     - 0.090
   * - L_in
     - 0.243
     - 0.095
     - 0.049
   * - M_bl and R_bl
     - 0.035
     - 0.036
     - 0.049
   * - F - 1 in all
     - 2.180
     - 1.790
     - 2.319

Taking the extracted wiring of one net at a time out of the extracted netlist (scratch, slow,
code 11) gave the worst NF below. The wiring as a whole costs 0.41 dB at 7 GHz, and gb alone half
of it, although it carries only 16 fF: gb sits on the CG drain through C_B, where R_CG's pole sets
how much of M_B's path is left at 7 GHz.

.. list-table::
   :header-rows: 1

   * - Wiring taken out
     - NF worst (dB)
     - S11 at slow (dB)
   * - none
     - 5.210
     - -7.86
   * - gb (19.8 fF)
     - 5.013
     - -7.80
   * - x (101 fF)
     - 5.016
     - -7.95
   * - ga (38 fF)
     - 5.140
     - -8.42
   * - vcas, out, cgd (each alone)
     - 5.18 to 5.19
     - -7.81 to -8.01
   * - all
     - 4.918
     - -8.31

Circuit levers first
~~~~~~~~~~~~~~~~~~~~

The levers outside the core, each alone on the extracted core at slow and code 11 (scratch):

.. list-table::
   :header-rows: 1

   * - Change
     - NF worst (dB)
     - S21 at 5 GHz, slow_cold, code 11 (dB)
     - Note
   * - none
     - 5.210
     - 15.58
     -
   * - R_D 2.1 um long (less damping)
     - 5.147
     - 16.56
     - IIP3 falls with the 5 GHz gain
   * - R_D 2.5 um long
     - 5.104
     - 17.34
     -
   * - L_pk 4.0 nH, R_D 2.5 um
     - 5.091
     - 16.84
     -
   * - bleed off (sink 0.5 um)
     - 5.141
     -
     - M_bl must stay, see below
   * - M_A mirror 39 fingers
     - 5.091
     -
     - M_B keeps 47 mV at slow
   * - M_A mirror 39 fingers, bleed replica 100 um
     - 5.105
     -
     - 51 mV, S11 at fast -6.91 dB
   * - L_in 1.9 or 2.2 nH
     - 5.10 to 5.11
     -
     - 3.1 GHz or 7 GHz takes the worst

Each of them gains about 0.1 dB at most, and every one that gains raises the 5 GHz gain at
slow_cold as well, which the transistor IIP3 cannot afford (see below). The bleed cannot simply go:
``make gatecheck`` names M_bl for its PMOS model card, so a core without M_bl fails the gate check.

Fewer, wider fingers
~~~~~~~~~~~~~~~~~~~~

The gate wiring of the core devices grows with their finger count (the poly pads, the Metal1 at
both finger ends and the contacts), not with their width: gb carried 0.38 fF a finger on M_B's
forty 2 um fingers. M_B is now drawn in ten fingers of 8 um. Its gate estimate rises from 0.19 to
1.9 ohm, which is small beside R_CG (216 ohm) on the same node. The extracted gb wiring fell from
16.0 to 6.7 fF and the worst NF at slow from 5.21 to 5.06 dB (extracted, code 11).

M_B's replica is one whole finger, now 8 um at 205 uA (Mpb 410 um). The first try kept the 2 um
replica finger: at the same current density the 8 um fingers then drew 38 % more current (2.18
against 1.58 mA at slow, ``op`` on a scratch copy), which left M_B 42 mV of margin. A replica of
another finger width does not hold its device's current.

M_A went from seventy-two 5 um fingers to sixty of 6 um (gate estimate 0.186 to 0.255 ohm), which
took ga's wiring from 30.8 to 26.2 fF. A shorter M_A group also shortens band 2, and the bleed in
band 3 then found no x bar below it, so LVS saw x in two pieces. M_C therefore went to sixty-four
2.5 um fingers (160 um), which keeps band 3 shorter than band 2. Drawing band 2 with M_A on the
left, or band 3 with the bleed first, broke LVS as well (x split, and vdd shorted to out and vcas
by R_bl's placement). At 160 um M_C runs at 46 instead of 49 uA/um, below its replica's density,
so x sits 12 mV higher at slow and M_B's margin rose from 58 to 75 mV. The worst NF at slow came
to 5.02 dB (extracted, code 11). M_A's replica is two 6 um fingers, and the DAC mirror is 17:42 to
keep M_A's current density.

That margin was then spent on current: M_B's replica from 170 to 205 uA (21 % more I_B) and M_A's
mirror from 42 to 45 fingers (7 % more I_A), with the bleed replica from 55 to 80 uA so that M_C
carries no more than before. NF fell to 4.88 dB (scratch, with R_D as before), and the 5 GHz gain
at slow_cold rose by 0.5 dB.

Other drawing trials gave little. Gate metal 0.4 um from the strip ends instead of 0.2 um took
gb's capacitance to vss from 15.2 to 14.9 fF and ga's from 30.0 to 29.7 fF, and 0.4 um gate buses
instead of 0.6 um took ga's from 29.2 to 28.6 fF (scratch drawings, extracted), so neither was
kept. M_B at 96 um in twelve fingers, at the same current, gave 5.09 dB against 4.96 dB at 80 um
(scratch), because M_B's own gate capacitance loads the CG drain. The resistor bleed of the
previous pass was not tried again: ``make gatecheck`` names M_bl for its model card, so the PMOS
bleed stays in the sizes table.

Transistor IIP3
~~~~~~~~~~~~~~~

Every change that lowers NF at 7 GHz also raises the gain at 5 GHz, and the transistor IIP3 at
slow_cold followed the gain at the output. Over all the two-tone runs of this pass, the output
intercept at rfout (IIP3 plus the two-tone gain) stayed between 5.9 and 6.1 dBm, so IIP3 holds
only while the two-tone gain at slow_cold stays near 16 dB or below.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Core
     - Two-tone gain (dB)
     - IIP3 (dBm)
   * - previous sizes
     - schematic
     - 15.70
     - -9.85
   * - previous sizes
     - extracted
     - 15.59
     - -9.53
   * - M_B in 8 um fingers
     - schematic
     - 16.16
     - -10.08
   * - the same, M_A mirror 39 fingers and bleed replica 100 um
     - schematic
     - 16.40
     - -10.38
   * - M_B in 8 um fingers, follower sink 15 % more current
     - schematic
     - 16.27
     - -10.00
   * - all core changes, 21 % more I_B
     - schematic
     - 16.56
     - -10.54
   * - all core changes, 21 % more I_B
     - extracted
     - 16.28
     - -10.34
   * - present sizes (below)
     - schematic
     - 15.82
     - -9.83
   * - present sizes (below)
     - extracted
     - 15.53
     - -9.59

A follower with 15 % more sink current raised the output intercept by only 0.2 dB for 1 mW, and
the power left at typ would not pay for it. The damping was therefore shortened from 1.7 to 1.4 um
(255 to 217 ohm), and C_A from 73 to 70 um, which brought the 5 GHz gain at slow_cold back to
where it was and S11 at fast back to -7.08 dB extracted. The bleed replica went back from 105 to
80 uA, because the larger bleed lowered M_C's gm and with it S11 at fast (-7.02 dB), while M_B
kept 55 mV at slow with 80 uA. The last steps on the extracted core (scratch, slow, code 11; the
two-tone gain estimated from the .ac gain at 5 GHz):

.. list-table::
   :header-rows: 1

   * - Step
     - NF worst at slow (dB)
     - S21 at 5 GHz, slow_cold, code 15 (dB)
     - S11 at fast, code 15 (dB)
     - M_B margin at slow (mV)
   * - core changes, I_B 21 % up
     - 4.932
     - 16.63
     - -7.16
     - 59
   * - and I_A 7 % up, bleed replica 105 uA, R_D 1.55 um
     - 4.880
     - 16.37
     - -7.06
     - 57
   * - R_D 1.45 um
     - 4.918
     - 16.02
     - -7.02
     - 57
   * - R_D 1.4 um, C_A 70 um, bleed replica 80 uA (kept)
     - 4.933
     - 15.84
     - -7.08
     - 55
   * - the same with the bleed replica at 55 uA
     - 4.923
     - 15.85
     - -7.10
     - 52

Figures with the present sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Schematic figures come from ``signoff sim signoff/lna.toml BENCH --corner C`` with the core's
schematic and wiring estimate, as signoff/lna.toml stood before the core's layout entered it.
Extracted ones come from ``signoff sim signoff/lna_core.toml sp`` and from the
other benches on build/lna_ext.toml, the scratch copy of signoff/lna.toml that lists lna_core with
``layout = "build/gds/lna_core.gds"`` and includes circuits/wiring_extracted.spice. The procedure
picks code 11 at every corner in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow
     - slow_cold
     - fast
     - Bench
   * - S21 worst, codes 8 and 15, schematic (dB)
     - 10
     - 12.42
     - 11.10
     - 12.75
     - 13.00
     - ``sp``
   * - S21 worst, extracted (dB)
     - 10
     - 11.62
     - 10.23
     - 11.95
     - 12.45
     - ``sp``
   * - S11 worst, schematic (dB)
     - -7
     - -7.73
     - -7.98
     - -7.59
     - -7.37
     - ``sp``
   * - S11 worst, extracted (dB)
     - -7
     - -7.40
     - -7.70
     - -7.32
     - -7.08
     - ``sp``
   * - mu, schematic and extracted
     - 1
     - 1.022
     - 1.031
     - 1.028
     - 1.016
     - ``sp``
   * - NF worst after trim, schematic (dB)
     - 5
     - 4.16
     - 4.88
     - 3.65
     - 3.62
     - ``trim``
   * - NF worst after trim, extracted (dB)
     - 5
     - 4.20
     - 4.93
     - 3.67
     - 3.65
     - ``trim``
   * - NF at 5 GHz after trim, schematic / extracted (dB)
     - 3.5 at typ (stretch)
     - 3.45 / 3.56
     - 4.13 / 4.26
     - 3.02 / 3.10
     - 2.97 / 3.06
     - ``trim``
   * - Trim penalty, schematic / extracted (dB)
     - 0.3
     - 0.10 / 0.10
     - 0.10 / 0.11
     - 0.08 / 0.08
     - 0.09 / 0.09
     - ``trim``
   * - S21 and S11 at the picked code, extracted (dB)
     - 10, -7
     - 11.92, -7.54
     - 10.49, -7.85
     - 12.20, -7.44
     - 12.75, -7.20
     - ``trim``
   * - least V_DS - V_dsat, schematic (mV)
     - 50
     - 167
     - 55
     - 63
     - 206
     - ``op``
   * - M_C margin, the downswing, schematic (mV)
     - 300 at slow_cold
     - 421
     - 401
     - 443
     - 515
     - ``op``
   * - I_CG, schematic (mA)
     - 1.52 to 2.28
     - 1.85
     - 1.79
     - 1.76
     - 1.89
     - ``op``
   * - Transient gain, code 15, schematic (dB)
     - 10
     - 15.5
     - 14.2
     - 15.8
     - 16.1
     - ``tran``
   * - IIP3, transistor two-tone, schematic (dBm)
     - -10
     - -7.43
     - -8.44
     - -9.83
     - -6.49
     - ``twotone``
   * - IIP3, transistor two-tone, extracted (dBm)
     - -10
     - -7.16
     - -8.14
     - -9.59
     - -6.27
     - ``twotone``
   * - Power at code 15, schematic (mW)
     - 20 at typ
     - 19.66
     -
     -
     -
     - ``power``

The DAC steps are 2.95 to 3.09 % with spans of -23.8 to -24.6 % and +20.7 to +21.3 %, and the CG
loop shows no overshoot at any corner (``dac``, ``cgloop``, schematic). ``trim_mc`` at slow with
30 samples (``signoff sim signoff/lna.toml trim_mc --corner slow -j 1``, the core's schematic)
passes 30 of 30, with NF at 5 GHz after trim from 4.01 to 4.34 dB, S21 of 10.78 dB or more and S11
of -7.75 dB or less at the picked code. The power at typ is 19.66 mW, so 0.34 mW is left.

With the extracted core the operating point is the schematic's (the extraction holds capacitances
only). The op, dac and cgloop benches find the core's devices by their nets and sum their fingers
(benches/op.py, benches/fingers.py), so they run on the extracted core as well: on
build/lna_ext.toml they give the same margins, currents and DAC steps as on the schematic (the
least margin 54.6 mV at slow, 443 mV of downswing at slow_cold, no loop overshoot). signoff/lna.toml now lists lna_core with its layout and
includes circuits/wiring_extracted.spice, so every row there is judged with the extracted core,
except the mismatch rows: trim_mc lists only lna_bias and lna_follower, so the bench includes the
core's schematic and its own wiring estimate itself (architecture, R4.6).

Runs with the extracted core (``signoff sim build/lna_ext.toml BENCH --corner C``, the same
configuration as signoff/lna.toml now is) that are not in the table above:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow
     - slow_cold
     - fast
     - Bench
   * - Transient gain, code 15 (dB)
     - 10
     - 15.10
     - 13.76
     - 15.46
     - 15.73
     - ``tran``
   * - IIP3 on the model (dBm)
     - -10
     - -7.16
     - -8.04
     - -9.62
     - -6.27
     - ``model``
   * - Model S21 less transistor S21 at 5 GHz (dB)
     - 1
     - 0.0005
     - 0.01
     - 0.0015
     - 0.0001
     - ``model``

With the extracted core the model's IIP3 is met at every corner (-9.62 dBm at slow_cold, against
-10.007 dBm for the previous circuit on the core's schematic), so the model's iip3 row no longer
stands in signoff/pending. The fault tests/faults/undamped_load.patch was rewritten for the 1.4 um
damping but not run again.

``trim_mc`` at slow with the new cell list (``signoff sim signoff/lna.toml trim_mc --corner slow
-j 1``) gives exactly the figures of the schematic run above (30 of 30, S21 of 10.78 dB or more,
S11 of -7.75 dB or less), which shows that the bench simulates the core's schematic.

The faults were checked once on scratch copies of the project. tests/faults/swapped_coupling_caps.patch
(rewritten for C_A of 70 um) raises the worst NF after trim to 5.80 dB at slow and 5.07 dB at typ
(``trim`` on the patched copy), so nf_max fails. tests/faults/narrow_mb_fingers.patch (M_B in
6 um fingers, 60 um in all) applies to the new sizes table, and ``make layout`` with
``signoff run signoff/lna_core.toml --only lvs`` on the patched copy fails with XMb at W=80 in
the schematic against W=60 in the layout.

The trim pick
-------------

NF falls with code over the whole span at every corner. At the tester's conditions (27 C, 1.2 V)
the trim bench at typ gives 0.041 dB a code at code 0 and 0.021 dB a code at code 15, 0.45 dB over
the span. The tester's errors of 0.1 dB rms on noise and 0.05 dB rms on gain put 0.112 dB rms on
each code's input-referred noise, so the raw minimum followed the error rather than the part. With
the bench's nominal draw, code 11 reads 0.265 dB low, and the raw minimum picked code 11 at every
corner.

The procedure now fits the input-referred noise of the 16 codes with a parabola by least squares
and picks the code of least fitted value. The raw minimum and the fit's rms residual are printed
beside the pick (``trim_code_raw``, ``fit_residual_db``).

The fit is made in dB. Input-referred noise in dBm/Hz is NF plus kT0, and the tester's errors are
stated in dB and equal at every code, so an unweighted fit in dB is the proper least squares, and
its residual reads directly against the tester's error. In linear power the weights would differ
by only about 10 % over the span, which hardly moves the pick.

The order follows from the error of the fitted slope. A line's slope over 16 codes has an rms error
of 0.112/sqrt(340) = 0.006 dB a code, far below the fall, but a line has no minimum inside the span
and always picks an end. A parabola's slope at code 15 has an rms error of
0.112·sqrt(1/340 + 225/5712) = 0.023 dB a code, about the true fall there, so on a falling part its
vertex sometimes lands a few codes inside the span. A cubic spreads the error at the ends further.
The slope error that matters for the pick is therefore 0.023 dB a code, not 0.006. With a
parabola, the pick on a falling part still lands more than 0.05 dB from the best in about 6 % of
the draws, which costs at most 0.12 dB.

The counts below are from the seeded tests in tests/test_procedure.py
(``test_seeded_pick_lands_near_the_best`` and ``test_order_two_against_one_and_three``, which print
them under ``pytest -s``). Each counts the seeds of 200 (the bench's own error draw,
``benches.trim.tester_errors``) in which the pick lies within 0.05 dB of the curve's best. The
falling curve is NF at 5 GHz at typ from the trim bench's tester pass
(tests/cases/nf_curve_typ.csv). The inside minimum is 0.005 dB·(code - 6)², and the flat curve is
constant.

.. list-table::
   :header-rows: 1

   * - Curve
     - Order 1
     - Order 2
     - Order 3
     - Raw minimum
     - Worst, order 2 (dB)
     - Worst, raw (dB)
   * - falling
     - 200
     - 188
     - 179
     - 129
     - 0.117
     - 0.265
   * - inside minimum
     - 0
     - 198
     - 195
     - 174
     - 0.180
     - 0.180
   * - flat
     - 200
     - 200
     - 200
     - 200
     - 0
     - 0

The residual is the rms over the 13 degrees of freedom that the parabola leaves, so that it
estimates the tester's error. Where it is above 3 times the tester's stated error
(``--tester-error``, 0.1 dB by default, so 0.3 dB), the procedure prints a warning line beside the
pick and still exits with 0, because the data are well formed. With 0.112 dB rms of tester error the
residual passes 0.3 dB with a probability of about 3·10^-14 (chi-square of 93.6 on 13 degrees of
freedom), and none of the 600 seeded tables above gave a warning. A residual that high means that
the part or the fixture does not follow a low-order curve, and you should check them before the code
is programmed.

Two test cases show the warning. tests/cases/tester_glitch.csv (typ's curve with codes 4 to 6 read
1.5 dB noisier) gives 0.58 dB and still picks code 15. The 2 GHz curve of
tests/cases/tester_two_freqs.csv, with a sharp minimum at code 4, gives 0.42 dB and a fitted pick of
code 7 against the raw 4.

A dead DAC bit is not caught this way. With code3 stuck low, typ's curve repeats codes 0 to 7 and
leaves 0.08 dB of residual (``test_dead_msb_is_below_the_threshold``), because the whole span moves
NF by less than half a dB. The procedure does not test the DAC, whose steps the ``dac`` bench checks
in simulation.

Results before the circuit was closed at the re-paired corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the circuit as it stood when the lock was re-paired (before the entries below),
``signoff sim signoff/lna.toml trim -j 2`` (core extracted, re-paired corners, 47 s of wall time)
picks code 15 at every corner. The raw minimum is code 11 at every corner, and the residual is
0.112 dB at every corner, because the tester's draw is the same at every corner and the curves
differ far less than the draw.

Re-paired corners
-----------------

The locked corners were re-paired the way the circuit of that time, before the rppd reference, was
worst: slow takes bcs (R_L, R_D and R_CG 10 % low, so the gain was low) and fast and slow_cold
take wcs. Every figure in this section is judged with the core extracted, from
``signoff sim signoff/lna.toml BENCH --corner C`` on the circuit as it stood at each step (each
step's runs are kept as their own ``--out`` folder and were not committed). NF after the pick is
given at code 11, which the procedure picked at every corner in these runs, and at code 15, near
which a procedure that fits the 16 codes will pick (the trim bench's per-code table gives both).
S21 and S11 are the worst of codes 8 and 15 unless a code is named.

At the start (the commit that copied the re-paired lock), S21 at slow was 9.48 dB at code 8, S11
at fast -7.03 dB at code 15, the worst NF at slow 5.09 dB at code 11, and the least V_DS margin
43.0 mV (M_B at slow).

RF-path capacitors
~~~~~~~~~~~~~~~~~~

C_A, C_B, C_F and C_O are now the kit's cap_rfcmim with their substrate node on vss, the bottom
plate (MINUS) on ga, gb, gsf and rfout as before. This change alone cost (``sp`` and ``trim`` at
every corner, before any retuning):

.. list-table::
   :header-rows: 1

   * - Figure
     - cap_cmim
     - cap_rfcmim
   * - S21 at slow, code 8 (dB)
     - 9.48
     - 8.80
   * - S11 at fast, code 15 (dB)
     - -7.03
     - -6.57
   * - S11 at slow_cold, code 15 (dB)
     - -7.32
     - -6.81
   * - NF worst at slow, code 11 / code 15 (dB)
     - 5.09 / 4.99
     - 5.23 / 5.11
   * - S21 at 5 GHz at slow_cold, code 15 (dB)
     - 15.84
     - 15.48

S21 at slow loses most of its 0.68 dB at 7 GHz, where the substrate networks of C_F (at gsf) and
C_O (at rfout) and C_A's at the input load the signal path. The input sees C_A's network through
the 7 pF coupling, about 31 fF with its 475 ohm of substrate. At 5 GHz and slow the series
resistance of C_A (0.76 ohm with the kit's default 2 um feed) is 0.026 of F - 1 and its substrate
resistance 0.011 (the trim bench's contribution table). C_A now has a 20 um feed, which takes its
series resistance to 0.33 ohm. The other three keep the default feed.

Input match
~~~~~~~~~~~

With cap_rfcmim, S11 at fast is worst at 7 GHz, where the input admittance at code 15 was
32.9 + j22.3 mS (from the trim bench's port voltages at fast). The conductance is already near
the best for that susceptance, so S11 can only improve by lowering the susceptance at 7 GHz.
Lowering L_in does that slowly and moves NF at 3.1 GHz up quickly:

1. L_in 1.9 nH: S11 at fast -6.95 dB (-6.76 dB at 2.05 nH with the same bias), but the worst NF
   at slow rose from 4.94 to 5.11 dB at code 11, at 3.1 GHz.

A series coil between the pin and the input node (``Xls``, a lumped coil of Q 10 like L_in) forms
a low-pass section with the input capacitance and moves S11 at 7 GHz, and L_in can then grow for
NF at 3.1 GHz (``sp`` and ``trim``, load and bias of the step before):

.. list-table::
   :header-rows: 1

   * - L_s (nH)
     - L_in (nH)
     - S11 at fast, code 15 (dB)
     - NF worst at slow, code 11 (dB)
   * - none
     - 2.05
     - -6.76
     - 4.94
   * - 0.3
     - 1.9
     - -8.09
     - 5.38
   * - 0.3
     - 2.2
     - -7.72
     - 5.04
   * - 0.3
     - 2.5
     - -7.44
     - 4.88
   * - 0.35 (kept)
     - 2.5
     - -7.55
     - 4.85
   * - 0.4
     - 2.5
     - -7.59
     - 4.87

C_A was not made smaller: its network at 60 um is only about 7 fF less, while ga's share of the
input falls with C_A (earlier entries: 0.03 to 0.07 dB of NF at slow for 0.12 to 0.26 dB of S11).

Gain spread
~~~~~~~~~~~

The output intercept at rfout is about fixed by the cascode output, so IIP3 at slow_cold is a
constant less S21 at 5 GHz there (code 15), while the S21 row is judged at slow's band minimum
(code 8). The spread between the two is printed for each step as S21 at 5 GHz at slow_cold, code
15, less S21 minimum at slow, codes 8 and 15. Each corner's own part of it (S21 at 5 GHz at code
15 less the band minimum at that corner) can be read from the ``sp`` bench's figures
``s21_5g_db_code15`` and ``s21_min_db``. With cap_rfcmim the spread was 6.68 dB, made of:

.. list-table::
   :header-rows: 1

   * - Part
     - dB
     - Cause
   * - shape at slow, 5 GHz over the band minimum, code 8
     - 3.30
     - the load is a tank centred near 4.7 GHz, about 3 dB down at both band edges
   * - code, 15 over 8 at 5 GHz
     - 0.53
     - M_A's trim
   * - corner, slow_cold over slow at 5 GHz, code 8
     - 2.85
     - about 1.5 dB temperature (gm per mA falls about 10 % from -20 to 85 C at M_A's density,
       gm/ID 12.0 against 10.8 at 14 uA/um in nmos_slow_cold.csv and nmos_slow.csv) and the rest
       R_L, R_D and R_CG 20 % apart between bcs and wcs

With a two-tone output intercept of +5.5 dBm (S21 at 5 GHz less the two-tone gain is about
0.27 dB), IIP3 at slow_cold is about 5.7 dBm less S21 at 5 GHz. Both locked limits (S21 10 dB,
IIP3 -10 dBm) need a spread of at most 5.7 dB, and the margins (10.5 dB and -9 dBm) at most 4.2 dB.

The corner part is taken first, by a core bias that rises with temperature and with falling
resistance. A second copy of the bench reference (Mpt, at Min's density) puts Rin's 250 mV over
an rhigh resistor instead of rppd, into its own PMOS master, which feeds M_B's replica, the DAC
reference (and so M_A) and the cascode gate source. rhigh falls 13 % from 27 to 85 C and rises
11 % at -20 C against rppd's 1 %, and it moves 25 % at bcs and wcs against rppd's 10 %, so the
core current follows a ratio of the two resistor types and is unchanged at typ. I_A at code 15
(``op``):

.. list-table::
   :header-rows: 1

   * - Degeneration of Mpt
     - I_A typ (mA)
     - I_A slow (mA)
     - I_A slow_cold (mA)
     - Spread (dB)
     - S21 at slow (dB)
   * - rppd, as Mp (before)
     - 6.30
     - 5.96
     - 5.74
     - 6.70
     - 8.88
   * - half rhigh
     - 6.05
     - 6.34
     - 4.99
     - 5.75
     - 9.18
   * - three quarters rhigh
     - 6.09
     - 6.71
     - 4.82
     - 5.32
     - 9.43
   * - rhigh alone (kept)
     - 6.17
     - 7.14
     - 4.70
     - 4.93
     - 9.70

The CG stage, the follower and the bleed stay on the fixed master, so that I_CG stays inside its
own row at slow_cold and the follower's output impedance does not move. The lower current at -20 C
also lowers M_A's Miller capacitance at fast, which moved S11 there by 0.2 dB.

The shape part is taken next, by the load. The peaking coil was shortened so that the band edges
sit level at slow, and then the series resistance was raised with the damping, which lowers the
tank's Q at about the same edge gain (``sp`` at slow, slow_cold and fast):

.. list-table::
   :header-rows: 1

   * - R_L (um)
     - R_D (um)
     - L_pk (nH)
     - S21 at slow, code 8 (dB)
     - Spread (dB)
   * - 0.4
     - 1.4
     - 4.4
     - 9.70
     - 4.93
   * - 0.4
     - 1.4
     - 4.0
     - 9.93
     - 4.44
   * - 0.4
     - 1.4
     - 3.7
     - 9.53
     - 4.53
   * - 0.4
     - 1.65
     - 4.0
     - 10.38
     - 4.51
   * - 0.8
     - 1.5
     - 4.0
     - 9.76
     - 4.08
   * - 1.2
     - 1.5
     - 4.0
     - 9.47
     - 3.84
   * - 1.2
     - 1.4
     - 3.8
     - 9.24
     - 3.56
   * - 1.0
     - 2.0
     - 4.0
     - 10.49
     - 4.25
   * - 1.2
     - 2.4
     - 4.0
     - 10.80
     - 4.32
   * - 1.4
     - 2.8
     - 3.9
     - 10.90
     - 4.29
   * - 1.1 (kept)
     - 2.1
     - 4.0
     - 10.52
     - 4.22

The first three rows come before the series input coil, the others carry it with M_B's replica
at 360 um, and the kept row at 350 um. A lower Q trades about 0.23 dB of spread for each dB of S21, so the
spread cannot reach 4.2 dB with S21 at 10.5 dB by the load alone, and the rest of the band's
gain would have to come from current, which power at typ does not leave. The kept load puts S21
at slow at 10.52 dB and the 5 GHz gain at slow_cold at 14.74 dB, which spends the spread
between the two margins. Peaking moved towards 7 GHz (3.7 nH) makes 3.1 GHz the band minimum and
widens the spread again.

Headroom
~~~~~~~~

x is set by the cascode gate, and at 1.08 V the PMOS source of the vcas branch (Mpcas) runs in
triode, so vcas, and with it x, stops about 0.2 V below VDD at slow. Attempts (``op`` at slow):

1. Mpcas twice as wide (490 um): x rose from 0.252 to 0.292 V and M_B's margin from 43 to 84 mV
   (kept). At typ it carries 245 uA into the replica, twice M_C's density, and x sits at 0.42 V.
2. The vcas branch's source resistor 20 % longer: x rose by only 3.6 mV at slow, because there the
   branch current is set by the source, not by the resistor (not kept).
3. A 1.2 kohm and a 0.5 kohm rppd from VDD instead of Mpcas: x at slow 0.216 and 0.259 V, below
   Mpcas's 0.273 V, because the replica's own V_GS leaves the resistor too little of the supply
   (not kept).

The rising core bias then took M_B to 50 mV at slow (16 % more current, 25 uA/um where V_dsat is
0.21 V in nmos_slow.csv). M_B's replica was cut from 410 to 350 um (15 % less I_B): M_B keeps
61 mV at slow, at 0.07 dB more NF and 0.14 dB less S21 at slow. M_SN keeps 63 mV at slow_cold.

Other attempts
~~~~~~~~~~~~~~

- The bleed's replica current halved (sink 40 um): 0.015 dB less NF at slow and 0.02 dB more
  spread. Not kept, because its effect on x was not measured.
- The damping 1.55 um long with R_L at 0.4 um and the series coil at 0.3 nH: the model bench's
  S21 error at slow_cold came to 0.27 dB (``model`` at slow_cold), against 0.02 dB without the
  series coil and 0.045 dB with the follower's capacitors as cap_cmim. It was not traced further,
  because on the load of the next step it is 0.0005 dB.

Figures on the re-paired corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench of signoff/lna.toml at every corner, the core extracted (``signoff sim
signoff/lna.toml sp trim op twotone model tran power dac cgloop resnoise -j 3``), and trim_mc at
slow with its 30 samples on the core's schematic. NF after the pick is given at codes 11 and 15,
S21 and S11 at codes 8, 11 and 15 (the trim bench's per-code sweep at the corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Target (limit)
     - typ
     - slow
     - slow_cold
     - fast
   * - Picked code (raw minimum)
     -
     - 15 (11)
     - 15 (11)
     - 15 (11)
     - 15 (11)
   * - Fit residual (dB)
     -
     - 0.112
     - 0.112
     - 0.112
     - 0.112
   * - NF worst in band at the pick (dB)
     - 5
     - 4.092
     - 4.994
     - 3.597
     - 3.453
   * - NF at 5 GHz at the pick (dB)
     - 3.5 at typ (stretch)
     - 3.464
     - 4.326
     - 3.037
     - 2.878
   * - Trim penalty (dB)
     - 0.3
     - 0
     - 0
     - 0
     - 0
   * - S21 at the pick, 3.1 to 7 GHz (dB)
     - 10
     - 12.28
     - 10.04
     - 12.50
     - 13.81
   * - S11 at the pick, 3.1 to 7 GHz (dB)
     - -7
     - -7.40
     - -7.76
     - -7.32
     - -7.03

With code 15 picked, NF at slow and S21 at slow hold by 0.006 dB and 0.04 dB, and S11 at fast by
0.03 dB. At code 11, which the raw minimum picked, the same run's code table gives 5.094 dB of
worst NF at slow. These are the figures of the circuit as it stands after the corners were
re-paired, and the margins are not the plan's.

``signoff sim signoff/lna.toml trim_mc -j 2`` (slow, 30 mismatch samples, core schematic, 97 s of
wall time) passes 30 of 30 (``nf_pass``), with NF at 5 GHz after trim from 4.14 to 4.34 dB, S21 of
10.06 dB or more and S11 of -7.83 dB or less at the picked code. The fit picks code 15 in 22
samples and codes 9 to 14 in the others. ``above_code8`` is 0 in all 30 samples, so no pick leaves
NF at 5 GHz above code 8's. From the same samples' code tables, the raw minimum would have left 2
samples above code 8 (sample 4 at code 4, 0.130 dB above, and sample 21 at code 7, 0.026 dB above).
Code 15 has the least NF at 5 GHz in every sample, and the fitted pick lies within 0.05 dB of it
in 26 of 30 samples (worst 0.134 dB), against 23 for the raw minimum (worst 0.292 dB).

   * - S21 minimum, codes 8 / 15 (dB)
     - 10.5 (10)
     - 11.44 / 12.10
     - 10.52 / 11.00
     - 10.78 / 11.47
     - 11.97 / 12.62
   * - S21 minimum, code 11 (dB)
     - 10.5 (10)
     - 11.74
     - 10.75
     - 11.09
     - 12.27
   * - S11 worst, codes 8, 11 and 15 (dB)
     - -7.5 (-7)
     - -7.88
     - -8.09
     - -7.95
     - -7.62
   * - NF worst in band, code 11 / code 15 (dB)
     - 4.7 (5)
     - 4.30 / 4.18
     - 4.88 / 4.80
     - 4.08 / 3.97
     - 3.88 / 3.78
   * - NF at 5 GHz, code 11 (dB)
     - (3.5 at typ, stretch)
     - 3.77
     - 4.32
     - 3.50
     - 3.37
   * - Trim penalty (dB)
     - (0.3)
     - 0.12
     - 0.08
     - 0.11
     - 0.10
   * - S21 at 5 GHz, code 15 (dB)
     -
     - 15.29
     - 14.02
     - 14.74
     - 15.97
   * - Own spread, S21 at 5 GHz code 15 less the band minimum (dB)
     -
     - 3.85
     - 3.50
     - 3.97
     - 4.00
   * - IIP3 on the model, code 15 (dBm)
     - -9 (-10)
     - -8.42
     - -8.44
     - -8.30
     - -7.28
   * - Model S21 less transistor S21 at 5 GHz (dB)
     - (1)
     - 0.063
     - 0.024
     - 0.030
     - 0.035
   * - IIP3, transistor two-tone, code 15 (dBm)
     - -9 (-10, own row)
     - -7.79
     - -8.81
     - -8.95
     - -7.42
   * - mu, 0.1 to 30 GHz
     - (1)
     - 1.023
     - 1.021
     - 1.029
     - 1.025
   * - least V_DS - V_dsat, code 15 (mV)
     - 60 (50, own row)
     - 197
     - 60.8
     - 63.3
     - 304
   * - M_C margin, the downswing (mV)
     - (300 at slow_cold, own row)
     - 297
     - 282
     - 387
     - 304
   * - I_CG (mA)
     - (1.52 to 2.28)
     - 1.81
     - 1.77
     - 1.70
     - 1.86
   * - Transient gain, code 15 (dB)
     - (10)
     - 15.07
     - 13.78
     - 14.46
     - 15.77
   * - Power at code 15 (mW)
     - 19.5 (20 at typ)
     - 19.11
     -
     -
     -

The cross-corner spread (S21 at 5 GHz at slow_cold, code 15, less slow's band minimum) is
4.22 dB. The least V_DS margin is M_B's at slow and M_SN's at slow_cold. The DAC steps are 2.70
to 3.07 % with spans of -22.1 to -24.4 % and +19.0 to +21.1 %, and the CG loop shows no
overshoot at any corner (``dac``, ``cgloop``). The resistor benches read 0.990 to 1.000 of 4kTR.

``trim_mc`` at slow passes 30 of 30 (NF at 5 GHz after the pick 4.12 to 4.43 dB). S21 at the
picked code is 10.06 dB or more and S11 -8.48 dB or less. The least S21 comes from the one sample
in which the present procedure picks code 4 from the tester's error, and its bias current at the
corner is the lowest of the 30. The rhigh resistor adds its own mismatch to the core current
(I_A at code 15 spreads 5.42 to 6.49 mA over the samples, sigma 0.25 mA).

Margins not reached
~~~~~~~~~~~~~~~~~~~

NF after the pick at slow, 4.88 dB at code 11 and 4.80 dB at code 15 against 4.7 dB (limit 5 dB),
worst at 7 GHz. At 7 GHz and code 15 the shares of F - 1 (1.99) are M_A 0.66, M_C 0.31, R_CG
0.26, M_B 0.19, R_D 0.12 and the follower 0.15 (scratch .noise from the trim bench's picked-code
deck at 7 GHz). Attempts, ``trim`` at slow, code 11:

1. The rising core bias: 5.23 to 4.92 dB (kept).
2. The series input coil with L_in at 2.5 nH: 4.94 to 4.85 dB, with S11 at fast from -6.76 to
   -7.55 dB (kept).
3. The bleed's replica current halved: 0.015 dB less (not kept). M_B's replica cut by 15 % for
   headroom cost 0.07 dB, and raising it back fails the 60 mV margin at slow.

The plan's other margins are met, and the spread leaves 0.02 dB of S21 at slow and 0.05 dB of
transistor IIP3 at slow_cold above them.

Planted faults and run times
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both circuit faults were written again for the new input network and damping and run on their
patched copies by ``signoff run signoff/lna.toml --only faults -j 1``. That run's clean rerun of
the whole specification on one simulator was stopped for time before it ended, so the faults
check itself has no verdict here, and the clean figures are those of the final run above.
tests/faults/swapped_coupling_caps.patch
takes the worst NF after the pick to 6.17 dB at slow and 5.32 dB at typ (nf_max fails at two
corners). tests/faults/undamped_load.patch (R_D 21 um long) takes the model IIP3 to -15.6 to
-14.4 dBm at the four corners (iip3 fails at all four). tests/faults/narrow_mb_fingers.patch still
applies, and ``signoff run signoff/lna_core.toml`` (DRC, LVS, sp and that fault) passes, since the
core's sizes did not change.

Wall time of each bench and corner in the final run, read from its run folder (three simulators
at a time, next to other jobs on the same machine):

.. list-table::
   :header-rows: 1

   * - Bench
     - typ (s)
     - slow (s)
     - slow_cold (s)
     - fast (s)
   * - twotone
     - 628
     - 632
     - 621
     - 568
   * - tran
     - 392
     - 399
     - 381
     - 384
   * - model
     - 246
     - 242
     - 343
     - 250
   * - trim
     - 33
     - 27
     - 47
     - 36
   * - dac
     - 27
     - 23
     - 29
     - 29
   * - cgloop
     - 11
     - 12
     - 14
     - 13
   * - op
     - under 60
     - under 60
     - under 60
     - under 60
   * - sp, power, resnoise
     - under 10
     - under 10
     - under 10
     - under 10

The whole run took 35 min 40 s of wall time, and trim_mc at slow 4 min 36 s on one simulator.

Core reference against the resistor split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws the rhigh and rppd sheets apart (8.3 % against 3.3 % sigma), while the locked
corners move them together. One attempt took rhigh out of the core reference. Mpt is 200 um
(20 fingers, L 4) at 0.1 uA/um, 14 times below Min's density, with its gate on the reference diode
as before and a 78.3 um by 1 um rppd resistor in its source. Its current is Rin's drop plus the
V_GS difference of Min and Mpt, over an rppd resistor. Only the V_GS difference, which rises with
temperature, follows 1/rppd, so that part of the current makes gm_A times R_L a ratio of like
resistors.

Locked corners come from ``signoff sim signoff/lna.toml sp --corner typ,slow,slow_cold,fast``
and ``op power --corner slow,slow_cold,typ``, the core extracted. The baseline's figures come
from the ``make datasheet`` run of this circuit where the attempt's runs did not repeat them. The
split cases are plain ngspice decks
copied from the ``sp`` run's deck and netlists at the named corner, in which the kit's
cornerRES section is replaced by its own rsh_rhigh and rsh_rppd values (rhigh 1020, 1360 and
1700 ohm for bcs, typical and wcs, rppd 234 and 286 ohm for bcs and wcs). The baseline split
figures reproduce the review's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Baseline (rhigh)
     - Attempt (rppd, low density)
   * - I_A at code 15, typ / slow / slow_cold (mA)
     - op
     - 6.18 / 7.14 / 4.71
     - 6.34 / 6.59 / 5.42
   * - S21 minimum at typ, codes 8 / 15 (dB)
     - sp
     - 11.44 / 12.10
     - 11.57 / 12.22
   * - S21 minimum at slow, codes 8 / 15 (dB)
     - sp
     - 10.52 / 11.00
     - 10.16 / 10.71
   * - S21 minimum at slow_cold, codes 8 / 15 (dB)
     - sp
     - 10.78 / 11.47
     - 11.50 / 12.13
   * - S21 minimum at fast, codes 8 / 15 (dB)
     - sp
     - 11.97 / 12.62
     - 12.61 / 13.20
   * - S11 worst of codes 8 and 15, typ / slow / slow_cold / fast (dB)
     - sp
     - -7.88 / -8.09 / -7.95 / -7.62
     - -7.84 / -8.20 / -7.77 / -7.46
   * - S21 at 5 GHz at slow_cold, code 15 (dB)
     - sp
     - 14.74
     - 15.41
   * - Spread, S21 at 5 GHz at slow_cold, code 15, less slow's minimum (dB)
     - sp
     - 4.22
     - 5.25
   * - Least V_DS - V_dsat at slow, code 15 (mV)
     - op
     - 60.8 (M_B)
     - 64.4 (M_SN), M_B 76.4
   * - M_C margin at slow (mV)
     - op
     - 282
     - 301
   * - Power at typ, code 15 (mW)
     - power
     - 19.11
     - 19.37
   * - ss, 1.08 V, 85 C, rppd and cap bcs, S21 minimum at code 8 with rhigh bcs / typical / wcs (dB)
     - scratch deck
     - 10.52 / 9.68 / 8.87
     - 10.16 / 10.16 / 10.16
   * - ss, 1.08 V, -20 C, rppd and cap wcs, rhigh bcs, S21 at 5 GHz at code 15 (dB)
     - scratch deck
     - 16.31
     - 15.41
   * - ff, 1.32 V, -20 C, rppd and cap wcs, rhigh bcs, S11 worst of codes 8 and 15 (dB)
     - scratch deck
     - -7.17
     - -7.46

The attempt makes every split case equal to its locked corner, so the worst S21 at slow over
rhigh's spread rises from 8.87 to 10.16 dB, the 5 GHz gain at slow_cold falls from 16.31 to
15.41 dB and S11 at fast from -7.17 to -7.46 dB. Its temperature slope is much weaker than the
rhigh reference's, though: I_A is 4 % over typ at slow and 15 % under it at slow_cold, against +16 % and -24 %, so S21 at slow loses 0.36 dB
of the 10.5 dB margin, and the spread between the locked corners grows from 4.22 to 5.25 dB. By
the output-intercept rule, IIP3 at slow_cold would sit near -9.7 dBm (estimate, no two-tone
run). The V_GS difference at this density ratio is too small a share of Mpt's source voltage
against Rin's 250 mV to give the slope back. It helped the split cases and cost the locked
margins. Not run on the attempt: twotone, tran, trim, trim_mc and model.

The attempt is not kept. The landed circuit keeps the rhigh reference, and the split stays listed
as ``resistor_split`` in signoff/pending. A mix of rhigh and rppd in R_pt, or a larger share of
the V_GS difference in Mpt's source voltage, would keep more of the slope at a part of the rhigh
spread; each sp run takes seconds, so the split cases can be swept directly.

Core reference from a V_GS difference
-------------------------------------

The core reference now holds no rhigh. Mgt, a diode fed 20 uA from the bench master through
Mpgt, runs at 5 uA/um near its zero-TC density, and Mpt hangs on its gate at 0.1 uA/um in weak
inversion with Rpt (rppd, 1 by 50.6 um) in its source. Rpt carries V_GS(Mgt) - V_GS(Mpt), about
0.25 V at typ, so the core current is a device voltage over an rppd resistor and gm_A times R_L
becomes a ratio of like quantities. Mpmt and the branches on pt (Mpb, Mpcas, Mpdref) are as
before, and the CG loop, the follower and the bleed stay on pm. The reference has no loop of its
own and no zero-current state, because Mpt's gate is a diode that the bench current feeds, so
it needs no start-up circuit.

Figures marked scratch come from decks under build/. The reference-alone decks hold the bias
input (Min, Rin, Mp, Rp, Mpm), the reference and Mpmt at each locked corner's MOS section,
resistor section, temperature and supply. Every other figure comes from ``signoff sim
signoff/lna.toml BENCH --corner C`` with the core extracted.

Choosing the circuit
~~~~~~~~~~~~~~~~~~~~

The reference must give about 24 uA at slow, at most 16.5 uA at slow_cold and about 20 uA at
typ, so slow over slow_cold must be at least 1.45 and slow over typ near 1.2. Both slow corners
are ss, which raises every V_GS, and a term that follows the bench current through a ratio of
like resistors does not fall at slow_cold. Either one mixed into a weak-inversion V_GS difference
therefore lowers the ratio of slow to slow_cold. The pair with a dense Mgt keeps it, because near
its zero-TC density Mgt's V_GS barely moves from -20 to 85 C but rises at ss like Mpt's. The ss
shift then cancels in the difference, and the fall of Mpt's V_GS with temperature sets the slope.
Mgt's density moves the slope at both ends, and the 4 um device gives the currents of the rhigh
reference at every corner with one branch, no loop and no amplifier. Scratch, reference alone,
Rpt 51 um except where a mix sets its own resistors:

.. list-table::
   :header-rows: 1

   * - Reference
     - typ (uA)
     - slow (uA)
     - slow_cold (uA)
     - slow / typ
     - slow_cold / typ
     - slow / slow_cold
   * - rhigh, as before
     - 19.65
     - 24.14
     - 15.97
     - 1.228
     - 0.813
     - 1.511
   * - Mgt 1 um (20 uA/um)
     - 35.13
     - 39.12
     - 28.73
     - 1.114
     - 0.818
     - 1.362
   * - Mgt 2 um
     - 26.24
     - 32.45
     - 21.35
     - 1.237
     - 0.813
     - 1.520
   * - Mgt 4 um (kept)
     - 19.58
     - 24.06
     - 15.82
     - 1.229
     - 0.808
     - 1.520
   * - Mgt 8 um
     - 14.37
     - 17.55
     - 11.50
     - 1.221
     - 0.800
     - 1.527
   * - Mgt 16 um
     - 10.25
     - 12.46
     - 8.06
     - 1.215
     - 0.786
     - 1.546
   * - Mgt 40 um (0.5 uA/um), Rpt 20 um
     - 11.81
     - 13.98
     - 8.90
     - 1.183
     - 0.753
     - 1.571
   * - Mgt 40 um pair (Rpt 19 um) for 61 %, a copy of Min over rppd for 39 %
     - 19.79
     - 22.28
     - 16.37
     - 1.126
     - 0.827
     - 1.361
   * - Mgt 40 um pair (Rpt 14 um) for 74 %, a V_GS over rppd for 26 %
     - 19.81
     - 22.12
     - 15.26
     - 1.117
     - 0.771
     - 1.449

Each share is the branch's own current at typ with the other branch left out. The V_GS term of
the last row is a 4 um by 2 um NMOS one V_GS below two stacked bench-fed diodes of the same size,
over 433 um of rppd. The weak-inversion pair alone (Mgt 40 um) has the steepest cold end, but at
24 uA at slow it would put 20.3 uA into typ and 15.3 uA into slow_cold, and the mix with a V_GS
would put 21.5 uA into typ. Rpt was then set to 50.6 um for 24.2 uA at slow, which gives back
the 0.01 dB of S21 that the cascode gate source below costs.

Resistor split
~~~~~~~~~~~~~~

The split cases are plain ngspice runs of the ``op``, ``sp`` and ``power`` decks that signoff
wrote at the named corner (the op bench run as its command with that corner's header), with the
kit's cornerRES section replaced by its sheet parameters: rhigh 1020, 1360 and 1700 ohm, rppd
234, 260 and 286 ohm and rsil 6.02, 7.0 and 7.98 ohm for bcs, typical and wcs, rsil following
rppd. Capacitors stay at the corner's own section. Final circuit:

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - rhigh bcs
     - rhigh typical
     - rhigh wcs
   * - ss, 1.08 V, 85 C, rppd and caps bcs
     - core reference (uA)
     - 24.215
     - 24.215
     - 24.215
   * - the same
     - S21 minimum, codes 8 / 15 (dB)
     - 10.518 / 10.999
     - 10.519 / 11.000
     - 10.520 / 11.001
   * - ss, 1.08 V, -20 C, rppd and caps wcs
     - S21 at 5 GHz, code 15 (dB)
     - 14.723
     - 14.723
     - 14.724
   * - ff, 1.32 V, -20 C, rppd and caps wcs
     - S11 worst of codes 8 and 15 (dB)
     - -7.622
     -
     - -7.629
   * - tt, 1.2 V, 27 C, rppd typical
     - power at code 15 (mW)
     - 19.183
     - 19.174
     - 19.168

Before, the same cases gave S21 at slow of 10.52, 9.68 and 8.87 dB at code 8, 16.31, 15.52 and
14.74 dB at 5 GHz at slow_cold, and S11 at fast of -7.17 dB with rhigh at bcs
(doc/design_review.rst, R7.1 and R7.3). The current now follows rppd alone. With rhigh at bcs and
rppd at wcs at ss, 1.08 V and 85 C (the case of R7.2), the reference carries 20.3 uA and M_B
keeps 97 mV (M_SN 65 mV), and S21 there is 10.13 dB at code 8, because the larger R_CG and R_L
move the 7 GHz edge down at less current. Power at typ with every resistor at bcs is 20.12 mW and
with every one at wcs 18.39 mW (20.45 and 18.19 mW before), so power still follows rppd's spread.

Start-up and supply
~~~~~~~~~~~~~~~~~~~

The first cut of this reference (Rpt 51 um, the cascode gate source Mpcas still 490 um at L 2) gave
IIP3 -9.67 dBm at slow_cold (``twotone``, IM3 -58.7 and -56.3 dBm on the two sides). The two-tone
deck opens its window at 0.7 us, and the bias was still moving there: after the supply ramp, pt must
slew from VDD down with Mpt's current into the gates on pt, and Mgt's gate comes up through pm about
50 ns later than the reference diode did. Mpcas, which runs in triode, is now 300 um at L 1. Its W/L
rises from 245 to 300, and its gate area falls from 980 to 300 um2. Times after the start of the op
bench's 50 ns supply ramp (scratch, the op deck with the reference current, the supply current and
ga saved):

.. list-table::
   :header-rows: 1

   * - Circuit, corner
     - reference at 99 % (ns)
     - supply current at 99 % / 99.9 % (ns)
     - ga within 1 mV (ns)
   * - rhigh, slow_cold
     - 588
     - 695 / 884
     - 745
   * - first cut, slow_cold
     - 652
     - 758 / 949
     - 808
   * - kept, slow_cold
     - 407
     - 636 / 789
     - 671
   * - rhigh, slow / typ / fast
     - 514 / 547 / 587
     - 579 / 615 / 654 (99 %)
     - 642 / 677 / 720
   * - kept, slow / typ / fast
     - 359 / 373 / 403
     - 501 / 534 / 575 (99 %)
     - 532 / 575 / 624

With the kept circuit the two-tone gives -8.73 dBm at slow_cold (IM3 -59.2 and -58.1 dBm). Mpcas's
V_SD is 26 to 52 mV over the corners. The lower triode resistance raises x at slow from 0.271 to
0.275 V, which took M_B from 61.3 to 65.6 mV of margin (64.3 mV with Rpt at 50.6 um) and cost
0.013 dB of S21 at slow. Mpcas at 245 um and L 1, the same W/L as before, left x at 0.269 V and
M_B 59.7 mV.

The reference moves -1.6 % and +1.4 % from 1.2 V to 1.08 and 1.32 V at tt (``op --corner typ --at
vdd=1.08,1.32``: 19.40, 19.71 and 19.98 uA), against about 0.8 % before. An ideal 20 uA feed into
Mgt leaves -1.1 and +0.9 %, and Mpt at L 4 -1.4 and +1.2 % (scratch), so most of it is Mpt's
drain, which follows the supply through Mpmt. A cascode there was not tried, since the locked
corners already hold the low and high supply. The mismatch of the reference is an estimate,
about 0.6 % sigma from Mgt's 1.4 mV of V_GS (3.9 mV um over 8 um2) against the 0.25 V on Rpt.

Widening M_A and M_B
~~~~~~~~~~~~~~~~~~~~

At the slow current M_A keeps 71.6 mV and M_B 61.3 mV with the first cut (74.6 and 64.3 mV with
the kept circuit), so neither needs widening for 60 mV. Widening was tried on the first cut,
with whole replica fingers at the devices' density: M_A in more 6 um fingers with the DAC mirror
17:41 for 66 fingers, and M_B in more 8 um fingers with Mpb cut to hold I_B (``op`` and ``sp`` at
every corner, ``trim`` at slow):

.. list-table::
   :header-rows: 1

   * - M_A, M_B (fingers)
     - Mpa, Mpb (fingers)
     - margin M_A / M_B at slow (mV)
     - S21 at slow, codes 8 / 15 (dB)
     - S11 at fast (dB)
     - spread (dB)
     - NF at slow after the pick (dB)
   * - 60, 10 (first cut)
     - 45, 70
     - 71.6 / 61.3
     - 10.507 / 10.989
     - -7.635
     - 4.19
     - 4.80
   * - 60, 11
     - 45, 64
     - 71.6 / 66.3
     - 10.397 / 10.885
     - -7.691
     - 4.18
     - 4.86
   * - 60, 12
     - 45, 58
     - 72.1 / 72.0
     - 10.279 / 10.777
     - -7.736
     - 4.15
     -
   * - 66, 10
     - 41, 70
     - 77.0 / 62.0
     - 10.222 / 10.721
     - -7.025
     - 4.29
     - 4.85
   * - 66, 12
     - 41, 58
     - 77.5 / 72.7
     - 10.004 / 10.518
     - -7.118
     - 4.25
     -
   * - 60, 11, Rpt 50 um (24.5 uA at slow)
     - 45, 64
     - 68.6 / 63.3
     - 10.458 / 10.930
     - -7.671
     - 4.20
     -

M_B's gate capacitance loads the CG drain, whose pole with R_CG already sits in the band, so each
8 um finger costs about 0.11 dB of S21 at 7 GHz and 0.06 dB of NF. M_A's loads the input through
C_A and costs 0.6 dB of S11 at fast for 10 % more width. Current bought back to hold S21 spends
the margin again (last row), so no widening is kept and the core, its layout, its finger table,
the gate estimates and the core wiring estimate are unchanged. M_B as nine 10 um fingers (Mpb 78
fingers) was also drawn: band 2 became shorter than band 3, the bleed found no x bar below it,
and ``signoff extract signoff/lna_core.toml`` split x (13 nets against 12). The sp bench ran on
that extraction without a complaint, and only ``op``, which looks x up by name, stopped.

Figures with the present circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/lna.toml op sp --corner typ,slow,slow_cold,fast -j 2``, ``power --corner
typ``, ``trim --corner slow`` and ``twotone --corner slow_cold``, the core extracted, and
``trim_mc --corner slow`` on the core's schematic. The baseline
comes from the datasheet run of the rhigh reference, its core reference current from the scratch
deck of the reference alone and its margins from ``op`` at slow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline (rhigh)
     - Present
   * - core reference, typ / slow / slow_cold / fast (uA)
     - 19.65 / 24.14 / 15.97 / 16.35
     - 19.71 / 24.21 / 15.93 / 16.26
   * - I_A at code 15, typ / slow / slow_cold (mA)
     - 6.18 / 7.14 / 4.71
     - 6.20 / 7.17 / 4.70
   * - S21 minimum at typ, codes 8 / 15 (dB)
     - 11.44 / 12.10
     - 11.44 / 12.10
   * - S21 minimum at slow, codes 8 / 15 (dB)
     - 10.52 / 11.00
     - 10.52 / 11.00
   * - S21 minimum at slow_cold, codes 8 / 15 (dB)
     - 10.78 / 11.47
     - 10.75 / 11.45
   * - S21 minimum at fast, codes 8 / 15 (dB)
     - 11.97 / 12.62
     - 11.94 / 12.59
   * - S11 worst of codes 8 and 15, typ / slow / slow_cold / fast (dB)
     - -7.88 / -8.09 / -7.95 / -7.62
     - -7.88 / -8.08 / -7.96 / -7.63
   * - S21 at 5 GHz at slow_cold, code 15 (dB)
     - 14.74
     - 14.72
   * - spread (dB)
     - 4.22
     - 4.21
   * - least V_DS - V_dsat at slow, code 15 (mV)
     - 60.8 (M_B), M_A 71.1
     - 64.3 (M_B), M_A 74.6
   * - cascode output swing at slow_cold (mV)
     - 387
     - 384
   * - power at typ, code 15 (mW)
     - 19.11
     - 19.17
   * - NF worst in band after the pick at slow (dB)
     - 4.80
     - 4.79
   * - IIP3 at 5 GHz, transistor two-tone, slow_cold (dBm)
     - -8.95
     - -8.73
   * - NF yield at 5 GHz, 30 mismatch samples at slow, core schematic
     - 30 of 30
     - 30 of 30
   * - S21 and S11 at the picked code over the same samples (dB)
     - 10.52, -8.38
     - 10.74, -8.35

Every margin of the plan holds except NF after the pick at slow, 4.79 dB against 4.7 dB, as
before. The mismatch samples come from ``trim_mc --corner slow -j 2``, in which I_A at code 15
spreads 5.41 to 6.48 mA (sigma 0.26 mA, 0.25 mA with the rhigh reference). ``cgloop`` at typ
and slow_cold (0 % overshoot) and ``dac`` at slow (-24.3 % and +21.0 %, steps 2.98 to 3.06 %)
are unchanged. Not run on this circuit: tran, model, resnoise and the two-tone at the other
corners.

Flatness
--------

With the new core reference S21 at slow peaked near 4.9 GHz and fell 3.06 dB to 7 GHz at code 8,
and NF after the pick at slow, 4.79 dB, was worst at 7 GHz (4.72 dB at 3.1 GHz). The load's one
306 ohm damping resistor damped the band edges as much as the peak. It is now split in two: 733
ohm across the load, and a series trap from out (8.3 nH, 158 fF and rppd) that damps near the
peak alone, while at the band edges the trap's reactance takes it out. L_pk and R_L were retuned
with it. The trap costs a third off-core coil. Its resistor was first 526 ohm (attempt 5c), and is
461 ohm since the datasheet run showed IIP3 at slow (below).

The attempts used a scratch deck under build/ with signoff's header and cell netlist (core
extracted) at typ, slow, slow_cold and fast, and the trim bench's ac and noise sweeps at codes 8
and 15; it repeats ``signoff sim`` sp and trim to the third decimal. NF is the worst in band of
the better of codes 8 and 15 (the pick is code 15 at every locked corner); S11 is the worst over
both codes and the four corners; the spread is S21 at 5 GHz at slow_cold, code 15, less the least
S21 at slow. Parameters were searched by a scratch Nelder-Mead on the least of the margins to the
plan's targets; the table gives the best of each search.

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21 slow, code 8 (dB)
     - ripple slow (dB)
     - NF slow (dB)
     - S11 (dB)
     - spread (dB)
     - S21 5 GHz slow_cold c15 (dB)
   * - before (306 ohm, L_s 0.35, L_pk 4.0 nH, R_L 25.4 ohm)
     - 10.52
     - 3.06
     - 4.79
     - -7.63
     - 4.21
     - 14.72
   * - 1. series coil 1.0 nH from out to the follower
     - 10.88
     - 3.34
     - 4.74
     - -7.71
     - 4.50
     - 15.38
   * - 1b. the same, 2.0 nH
     - 11.17
     - 3.74
     - 4.71
     - -7.79
     - 4.90
     - 16.07
   * - 2. L_in 3.0 nH alone
     - 10.45
     - 3.08
     - 4.79 (3.1 GHz 4.44)
     - -7.30
     - 4.22
     - 14.67
   * - 3. search of L_s, L_in, C_A, R_L, L_pk, R_d and the series coil
     - 10.38
     - 3.36
     - 4.72
     - -7.42
     - 4.44
     - 14.82
   * - 4. series coil with a shunt MIM at the follower's gate
     - 10.41
     - 3.44
     - 4.79
     - -7.17
     - 4.64
     - 15.05
   * - 5. trap with L_s 0.28 nH
     - 11.04
     - 2.65
     - 4.71
     - -7.45
     - 3.81
     - 14.86
   * - 5b. trap with L_s 0.30 nH
     - 11.03
     - 2.66
     - 4.72
     - -7.48
     - 3.82
     - 14.86
   * - 5c. trap with L_s 0.33 nH (kept first)
     - 11.02
     - 2.67
     - 4.73
     - -7.53
     - 3.84
     - 14.86
   * - 6. trap with the series coil and L_in searched too
     - 10.62
     - 3.13
     - 4.72
     - -7.45
     - 4.16
     - 14.78
   * - 7. trap with L_s, C_A, L_in, R_d and L_t searched
     - 10.97
     - 2.66
     - 4.71
     - -7.45
     - 3.83
     - 14.80

A series coil to the follower (attempts 1, 4) splits out's capacitance and lifts 7 GHz, but it
lifts 5 GHz at slow_cold more and would cost the two-tone IIP3 there about as much. A larger L_in
(2) lowers NF at 3.1 GHz but not at 7 GHz, where NF is worst, and loses S11. With the trap, NF at
slow and S11 at fast trade through L_s: no point of the searches reached NF after the pick at most
4.7 dB at slow with S11 at most -7.5 dB. 0.33 nH keeps the S11 target and leaves NF 0.03 dB above
its target (the locked limit is 5 dB). At 7 GHz, code 15, slow, the schematic's noise by device
(scratch .noise, schematic core) is about M_A 18 %, M_C 11 %, the follower 11 %, M_B 9 %, M_CG 9 %,
R_CG 5 %, the bleed 4 % and R_d 3 % of the LNA's own output noise: the passive network reaches only
the follower's and R_d's part of it, and 4.70 dB asks 1.1 % less of the whole.

IIP3 at slow. The first kept point (5c, with the follower's sink cut to 112 fingers, next
paragraph) held the two-tone at slow_cold (-8.74 dBm) but the datasheet run gave IIP3 at slow
-9.12 dBm on the model and -8.96 dBm on transistors, against the plan's -9 dBm (the limit is
-10 dBm; -8.44 dBm on the model in the datasheet run before the new reference and the trap). With
120 sink fingers the model gave -9.00 dBm at slow, so the sink took 0.12 dB, and the trap with the
new reference 0.56 dB, while S21 at 5 GHz at slow rose only 0.07 dB. The trap's resistor shortened from 3.8 to 3.3 um lowers S21 at 5 GHz at slow by
0.32 dB and the ripple by 0.27 dB, and costs 0.02 dB of S11 at fast, which L_s back at 0.35 nH
returns for 0.02 dB of NF at slow (scratch deck, above):

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21 slow, code 8 (dB)
     - ripple slow (dB)
     - NF slow (dB)
     - S11 (dB)
     - S21 5 GHz slow, code 15 (dB)
   * - 5c with the 112-finger sink
     - 10.97
     - 2.67
     - 4.73
     - -7.53
     - 14.10
   * - 8a. R_t 3.3 um
     - 10.92
     - 2.39
     - 4.74
     - -7.49
     - 13.78
   * - 8b. R_t 3.5 um, L_s 0.33 nH
     - 10.94
     - 2.51
     - 4.74
     - -7.51
     - 13.92
   * - 8c. R_t 3.4 um, L_s 0.34 nH
     - 10.93
     - 2.46
     - 4.74
     - -7.51
     - 13.85
   * - 8d. R_t 3.3 um, L_s 0.35 nH (kept)
     - 10.91
     - 2.40
     - 4.75
     - -7.52
     - 13.78

Power with rppd at bcs. The first ``make crossings`` on the trap gave 20.11 mW at typ with rppd
at bcs, over the 20 mW limit, because the core current is a V_GS difference over rppd. M_SN's
sink went from 120 to 112 fingers: 0.43 mW less at every corner for 0.03 dB of S21 at slow and no
change of NF (18.77 mW at typ, 19.71 mW with rppd at bcs).

DAC span at fast. The datasheet run showed ``dac_span_high`` at fast at 18.96 % against its 19 %
bound (``dac_span_low`` -22.06 % against -22 %). It was already so on the merged core reference
alone (``signoff sim signoff/lna.toml dac --corner fast`` on a copy at that commit gives
18.963 %), which had lowered the DAC reference at fast to 16.3 uA from 19.7 uA at typ, where M_A's
ratio to its replica compresses the span. The base went from 24 to 23 units, so that codes 0, 8
and 15 are 23, 31 and 38 units (+22.6 % and -25.8 % by count), and the A gate mirror from 17:45 to
17:46 returns all but 0.4 % of the code-15 current. ``dac`` now gives +19.57 % and -22.77 % at
fast, +21.15 % and -24.34 % at typ, steps 2.78 to 3.17 %.

Signoff runs on the kept circuit (``signoff sim signoff/lna.toml BENCH --corner C``, core
extracted), before the trap in brackets:

- sp: S21 least, codes 8 / 15: typ 11.84 / 12.52, slow 10.89 / 11.40 (10.52 / 11.00), slow_cold
  10.98 / 11.63, fast 12.50 / 13.14. S11 worst: typ -7.75, slow -7.95, slow_cold -7.86, fast
  -7.52 (-7.63). ``s21_flatness_db`` typ 2.51, slow 2.40 (3.06), slow_cold 2.86, fast 2.56.
  Spread 14.48 - 10.89 = 3.59 dB (4.21).
- trim: pick code 15 at every corner; NF worst in band after the pick typ 4.15, slow 4.75 (4.79),
  slow_cold 3.94, fast 3.76 dB.
- op: least V_DS margin slow 64.5 mV (M_B), slow_cold 70.7 mV (M_SN), swing at slow_cold 383 mV;
  core reference 19.71 / 24.22 / 15.93 / 16.26 uA at typ / slow / slow_cold / fast.
- power at typ 18.75 mW (19.17).
- dac: span +19.57 % / -22.77 % at fast.

NF after the pick at slow stays 0.05 dB over the plan's 4.7 dB target after the attempts above
(limit 5 dB).

Power-down
----------

With en low every current of the macro stops, and every bias node sits at a rail. The switches
are in the "power-down" section of ``circuits/lna_bias.spice`` and take en or enb from the mode
logic. The top cell needs none.

The reference input is cut at its feet. NMOS switches under Rin and Rp (20 um and 4 um by
0.13 um, in the 5:1 ratio of their 100 and 20 uA) open, so the iref pin rises to VDD through the
bench reference and its current stops. In normal mode the two drops match within 0.06 mV
against the 250 mV on each resistor, so the 1:5 copy holds. The pin then sits low enough that a
PMOS reference from VDD stays in saturation (the bench's mirror, 100 um by 1 um at 1 uA/um).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rin / Rp foot drop (mV)
     - V(iref) (V)
     - reference's V_DS - V_dsat (mV)
   * - typ
     - 3.13 / 3.18
     - 0.652
     - 378
   * - slow
     - 4.27 / 4.31
     - 0.653
     - 234
   * - slow_cold
     - 3.57 / 3.60
     - 0.712
     - 217
   * - fast
     - 2.64 / 2.70
     - 0.654
     - 516

Holds of 1 um (NMOS, gate enb) or 2 um (PMOS, gate en) by 0.13 um set every other node. The PMOS
masters pm and pt and the bleed gate vbl go to VDD. The NMOS diode gates gt, nn, nd, vk, vsn, nb
and vcas and the CG gate vcg go to VSS. Each bypass capacitor (C_cg, C_b, C_sn, C_cas, C_bl and
the top's local bypasses of vcas and vbl) sits on one of those nodes, and C_sf hangs on VDD through
R_sf. The switches add a few femtofarads to nodes that carry picofarads of bypass. The rows that
normal mode judges, before the switches (the parent commit) and with them, from the same benches
(``signoff sim signoff/lna.toml BENCH --corner C``, core extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - With the switches
   * - S21 least, codes 8 / 15 (dB)
     - slow
     - 10.886 / 11.396
     - 10.878 / 11.389
   * - S11 worst (dB)
     - fast
     - -7.521
     - -7.522
   * - NF worst in band after the pick (dB)
     - slow / fast
     - 4.751 / 3.763
     - 4.753 / 3.764
   * - least V_DS - V_dsat (mV)
     - slow
     - 64.54
     - 64.86
   * - downswing at the cascode output (mV)
     - slow_cold
     - 383.28
     - 383.51
   * - core reference (uA)
     - typ / slow / slow_cold / fast
     - 19.71 / 24.22 / 15.93 / 16.26
     - 19.68 / 24.17 / 15.91 / 16.25
   * - power (mW)
     - typ
     - 18.747
     - 18.732
   * - DAC span, code 15 / code 0 (%)
     - fast
     - 19.565 / -22.772
     - 19.564 / -22.771
   * - CG loop overshoot (%)
     - slow_cold
     - 0
     - 0

The CG current stays 1.70 to 1.86 mA over the corners and the trim picks code 15 at slow and fast,
as before.

M_A's gate path (Mpd, Mpa, Mrca, Mra, nsum, na, C_a and R_a) had no hold in the first cut, so
nsum and na rested on leakage. The power-down operating point put na at 1.08 V at typ and slow,
0.56 V at fast and 0.12 V at slow_cold, and after a change into power-down ga was still 0.04 V
(fast) to 0.52 V (typ) away from that point 2 us later. It cost no current, because M_A's drain x
has no path to VDD while M_C and the bleed are off, but the wake-up started with ga wherever
leakage had left it, and the ``modes_settled`` row counted the two nodes. The A gate section now
pulls nsum to VDD (4 um PMOS on en) and na to VSS (1 um NMOS on enb), and the ``make datasheet``
run reads no unsettled node at any corner.

Resistor paths
~~~~~~~~~~~~~~

Every path from VDD to VSS through a resistor, and what opens it with en low:

.. list-table::
   :header-rows: 1

   * - Path
     - Opened by
   * - bench reference, Min, Rin
     - foot switch under Rin
   * - Mp, Rp (the 20 uA copy into pm)
     - foot switch under Rp
   * - Rrep, Rdr1, Rdr2 (replica divider)
     - foot switch under Rdr2
   * - Rref, Rdf1, Rdf2 (reference divider)
     - foot switch under Rdf2, equal to the one under Rdr2, so that the 0.6 division still
       matches
   * - Rrep, Mrcg, Rcgs (CG replica)
     - Mrcg off, vcg at VSS
   * - Rref, Mkref, Msref (reference sink)
     - Mkref and Msref off, vk and nn at VSS
   * - Mpt, Rpt (core reference)
     - foot switch under Rpt; Mpt off, gt at VSS; Mpmt off, pt at VDD
   * - Rrbl, Mrbl, Msbl (bleed replica)
     - Mrbl off, vbl at VDD; Msbl off, nn at VSS
   * - Mpcas, Mrc, Rx (cascode gate)
     - Mpcas off, pt at VDD; Mrc off, vcas at VSS
   * - R_CG, M_CG, L_in
     - M_CG off, vcg at VSS
   * - R_L and L_pk, R_D, then M_C and M_A or M_B
     - M_C off, vcas at VSS
   * - R_BL, M_BL, then M_A or M_B
     - M_BL off, vbl at VDD
   * - the low-gain switch and R_lg, then M_C
     - M_C off, vcas at VSS (the switch itself follows lg, not en)
   * - R_sf (VDD to vsf), R_t (behind C_t)
     - no DC path: they end on a gate and a capacitor

Without the feet under Rdr2 and Rdf2 the two divider strings, about 158 kohm each, would draw
about 15 uA at typ. The follower (M_SF over M_SN) stops with vsn at VSS.

The first cut had no foot under Rpt, and drew 0.177 uA at typ and 0.475 uA at slow in power-down
(``modes``). The operating point in power-down with every bias device's current listed (scratch,
slow, core schematic) put 0.35 uA of it in Mpt. Its 200 um run in weak inversion by design, and
with its gate held at VSS it still leaks from pt, which the hold keeps at VDD, into Rpt. A 40 um
by 0.13 um foot under Rpt (gate en) now stops that path. It drops 0.3 to 0.5 mV in normal mode
against the 0.23 to 0.29 V on Rpt, and the core reference moved from 24.21 to 24.17 uA at slow
(``op``). The next largest leak is Msbl's, 84 nA at slow from vbl, which its hold keeps at VDD.
It stays, because a switch in Msbl's source would degenerate the bleed's mirror and one in its
drain would have little gate drive at slow_cold.

Wake-up
~~~~~~~

By hand, a wake-up recharges about 14 pF of PMOS gate on pm and pt with the reference's 20 uA,
and the OTA slews the CG bypass with its 10 uA, near 1 us at slow_cold together. The simulated
wake-up is shorter. The 5 GHz output is within 1 dB of its settled amplitude 540 ns after en
rises at slow_cold, and nb and vcg are the last bias nodes within 5 mV of their operating point
(588 and 558 ns), so the holds stay at their least size and no restart path was added.

The wake-up run of the ``modes`` bench steps at most 10 ps (20 points a period) with reltol eased
to 1e-3 for that run alone. On the first cut (no foot under Rpt) at slow_cold it gave 538.9 ns
and a settled amplitude of 51.15 mV in 7.9 min, against 539.2 ns and 51.96 mV with 20 ps steps at
reltol 1e-4 in 15.5 min (the bench's own run and a scratch copy of its deck). 20 ps with reltol
1e-3 gave 544.3 ns and 46.9 mV, with 0.24 dB of spread over the last 100 ns, so it was not used.
The envelope is a one-period sliding DFT of rfout, and ``tests/test_modes_deck.py`` checks it on
known envelopes in place of the LNA.

Figures
~~~~~~~

``signoff sim signoff/lna.toml modes --corner C`` on the circuit with the foot under Rpt, core
extracted, trim code 15. The power-down current includes the bench reference's output device.
Its branches are the reference's output, the feet under Rin, Rp and Rpt, the two divider feet and
M_SN; the rest is the core, the mode logic and the holds. lg changes nothing yet, so the
low-gain step and power read 0 and the low-gain S11 and NF are those of normal mode.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - power-down current (uA)
     - 0.0587
     - 0.131
     - 0.0020
     - 0.0334
   * - V(iref) (V) and I(iref) (nA) in power-down
     - 1.20, 1.11
     - 1.08, 1.19
     - 1.08, 0.09
     - 1.32, 1.02
   * - feet, dividers, M_SN, rest (nA)
     - 1.5, 0.13, 2.6, 53.4
     - 2.0, 0.15, 2.9, 124.6
     - 0.003, 0.0002, 0.004, 1.9
     - 0.9, 0.08, 1.7, 29.7
   * - wake-up to within 1 dB at 5 GHz (ns)
     - 335
     - 287
     - 540
     - 399
   * - power-up, last bias node within 5 mV (ns)
     - 506
     - 472
     - 596
     - 534
   * - power-down to normal, last node within 5 mV (ns)
     - 462 (ga)
     - 471 (vcg, nb)
     - 588 (nb)
     - 465 (ga)
   * - S11 worst in low gain (dB)
     - -7.74
     - -7.96
     - -7.90
     - -7.49
   * - NF worst in band in low gain (dB)
     - 4.15
     - 4.75
     - 3.95
     - 3.76
   * - bench time (min)
     - 7.3
     - 7.2
     - 8.0
     - 7.3

The changes into power-down settle within 118 ns at every node but ga. The changes between normal
and low gain read 0, since lg drives nothing yet.

With the low-gain circuit and M_A's holds in, the ``make datasheet JOBS=4`` run (doc/modes_results.rst,
core extracted) reads a power-down current of 0.049, 0.128, 0.002 and 0.031 uA at typ, slow,
slow_cold and fast, a wake-up of 435, 390, 549 and 465 ns, a power-up of 502, 475, 595 and 536 ns,
and no unsettled node after any change of mode. The wake-up at typ and slow grew by about 100 ns,
because ga now starts from VSS, where the hold keeps it, rather than from where leakage left it.

Low gain
--------

With lg at 1 the LNA must lose 10 to 14 dB of S21 at 5 GHz, keep S11 at -7 dB or less over the
band, reach an IIP3 of at least 0 dBm on a transistor two-tone and draw no more than in normal mode,
at every corner and code 15. The kept circuit turns M_B off and halves M_A's current: M_B's
replica gate ``nb`` is pulled to vss by an NMOS on lg in lna_bias, so that gb falls through Rb; a
second replica of M_A joins the A gate diode when lg pulls its source to vss; and a 26 um PMOS
switch from vdd on lgb with 1.2 um of rppd (about 115 ohm at typ in all) shunts out. M_A alone then
carries the signal, the CG's gain to M_B no longer sets the third-order product, and the shunt takes
the rest of the step behind the core, where it also lowers the follower's share of IM3. M_A's hold
switches in the A gate section follow en, because M_A stays on in low gain.

Every figure in this entry comes from ngspice with the core extracted, at code 15. The low-gain
step, S11 and the supply current come from a scratch S-parameter deck under build/ (both modes in
one run, ``signoff sim`` on a scratch configuration that includes ``signoff/lna.toml``); IIP3 from
``signoff sim signoff/lna.toml twotone_lg`` or the same deck on a scratch copy. Attempts, with the
step at 5 GHz at its least and greatest corner and IIP3 at slow_cold unless named:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Step (dB)
     - S11 in low gain (dB)
     - IIP3 (dBm)
     - Normal mode, S21 slow code 8 / NF slow (dB)
   * - 1. M_A off, 40 um PMOS and 0.75 um rppd across R_CG (A_CG to 0.3)
     - 11.63 slow, 13.36 fast
     - -11.88
     - -2.77 (typ -0.73, slow -0.28, fast -1.58)
     - 10.68 / 4.89
   * - 1b. the same with 30 um and 1.3 um (A_CG to 0.47)
     - 10.67 slow, 11.63 typ (two corners run)
     - -12.38
     - -3.50
     -
   * - 1c. the same with 60 um and 0.3 um (A_CG to 0.22)
     - 14.8 typ, from the two-tone gains
     -
     - -1.49 (typ +0.61)
     -
   * - 2. 1c with M_B's bias raised by a second 100 um source on pt
     - 9.43 slow_cold
     - -12.1
     - -1.79
     -
   * - 3. 2 with the CG current 1.5 times
     - 8.58 slow_cold
     - -9.9
     - -1.98
     -
   * - 4. 1c with C_A cut to 7 um (M_A's off gate taken off the input)
     - gain 0.23 dB in low gain
     -
     - -2.48
     -
   * - 5. M_B off, M_A on, shunt at out (60 um, 0.3 um), kept
     - 10.38 slow, 13.58 fast
     - -7.42
     - +6.95 (typ +10.99, slow +2.31, fast +7.10)
     - 10.25 / 4.81
   * - 6. M_B off, NMOS shunt with rppd at the input
     - 4.15 slow, 5.12 fast
     - -6.40
     -
     -
   * - 7. 5 with a smaller switch and a share of the DAC current taken from Mpd in low gain
     - 9.11 to 14.20 in three sizings (slow and fast)
     - -7.66 to -7.94
     -
     - 10.68 to 10.83 (two of three run)
   * - 8. 5 with L_pk at 3.7 nH
     -
     -
     -
     - 10.38 / not run
   * - 9. 5 with M_A at half current (a second replica switched in at its foot), 26 um switch
       and 1.0 um of rppd
     - 10.83 slow, 13.58 fast
     - -8.33
     - +2.27 (typ +4.30, slow +6.67)
     - 10.71 / see below
   * - 10. 9 with the replica's switch at its top and 1.2 um of rppd
     - 10.80 slow, 13.29 fast
     - -8.32
     - +2.16 (typ +4.20, slow +6.13, fast +2.91)
     - 10.70 / 4.78
   * - 11. 10 with a 20 um switch and 0.8 um of rppd, kept
     - 10.57 slow, 13.67 fast
     - -8.36
     - +2.01
     - 10.81 / see below

Attempts 1 to 4 stay near -2 dBm at slow_cold whatever is done to M_B or the CG. Halving A_CG
again (1c) buys about 2 dB for a step past 14 dB, and a stronger M_B (2, 3) adds gain without
IIP3. In all of them the lower IM3 side stands 5 to 7 dB above the upper, so a product at the
10 MHz beat is mixed back, and M_A's off gate is not the cause (4). With M_B off (5) the IM3
sides are equal within 1.4 dB and IIP3 rises by 5 to 10 dB. Attempt 1 was committed first
(0c00292) and is superseded.

The shunt at out costs normal-mode gain at the band edges. In attempt 5 the 60 um switch's drain
junction and overlap (an estimated 30 to 40 fF on out) lowered the least S21 at slow and code 8
from 10.89 to 10.25 dB. A scratch sweep with the switch taken out alone gave 10.89 dB back, so the
resistor costs nothing. Under process statistics that loss would have put 8 of the 30 samples of
``make statmc`` at 85 C and 1.08 V below 10 dB (their least S21 was 10.33 to 10.65 dB), so the
switch had to shrink. A narrower switch alone (attempt 7, and a scratch sweep at 30 um: step 8.1
dB at slow and 12.8 dB at fast) lets the step spread past the 4 dB window, because the switch's
resistance rises at slow, where M_A alone already carries the least share of the normal gain.
Attempt 9 takes about 5 dB of the step from M_A's current, whose ratio holds at every corner, and
leaves the shunt to a resistor that outweighs the switch and follows the rppd load. The least S21
at slow and code 8 is then 10.71 dB, and the step spans 10.8 to 13.6 dB. IIP3 at slow_cold falls
to +2.27 dBm, because M_A at half current sits nearer weak inversion there, about the same margin
as attempt 5 had at slow (+2.31 dBm). Its figures come from a scratch S-parameter deck for the
step and the normal S21, and from ``signoff sim signoff/lna.toml twotone_lg`` for IIP3.

Attempt 9 switched the second replica in at its source. With lg low its two inner nodes then sat
between off devices, and in ``make datasheet``'s trim_mc run one mismatch sample (slow, seed 25)
found no operating point when the bench moved from 27 C to 85 C (gmin stepping failed). The switch
now sits at the replica's top, between na and its cascode finger, so that with lg low the
replica's own conduction holds both nodes at vss; the same sample's deck rerun by hand with that
change converged. The step then rose by about 0.2 dB, and 1.2 um of rppd centred it in the window
(attempt 10).

Attempt 10 still cost more normal S21 than the locked corners showed. The switch's load on out
costs most where the load's impedance is highest: 0.19 dB of the least S21 at slow, 0.33 dB at typ
and 0.58 dB at fast (``make datasheet``). ``make statmc`` at 85 C and 1.08 V, whose samples take
typical passives, then lost 0.48 dB on average, and only 27 of its 30 samples kept S21 at 10 dB
(least 9.84 dB, seed 6; the plan's target is 29). A 20 um switch with 0.8 um of rppd (attempt 11,
the kept circuit) gives 0.11 dB of it back at slow and typ in a scratch sweep, and still holds the
step inside the window at every corner, with 0.3 dB to spare at fast. 18 um with 0.6 um would have
left 0.1 dB at fast, and 16 um with 0.4 um passes 14 dB there.

Normal-mode rows with attempt 10, from the ``make datasheet JOBS=4``
run with the core extracted (before the low-gain circuit in brackets, from "Flatness"):

- sp: S21 least, codes 8 / 15: typ 11.51 / 12.18 (11.84 / 12.52), slow 10.70 / 11.19 (10.89 /
  11.40), slow_cold 10.78 / 11.50 (10.98 / 11.63), fast 11.92 / 12.58 (12.50 / 13.14). S11 worst
  -7.61 dB at fast (-7.52). ``s21_flatness_db`` typ 2.75, slow 2.50, slow_cold 2.89, fast 3.02.
  Gain spread 3.66 dB (3.59).
- trim: code 15 at every corner, NF worst in band after the pick 4.18, 4.78, 3.97 and 3.79 dB
  (4.15, 4.75, 3.94 and 3.76).
- twotone: -7.85, -8.55, -8.24 and -7.47 dBm (-7.87, -8.56, -8.55 and -7.51).
- model: IIP3 -7.97, -8.68, -8.28 and -7.57 dBm (-8.02, -8.73, -8.37 and -7.60).
- tran: 14.78, 13.53, 14.23 and 15.44 dB.
- op: least V_DS margin 64.9 mV at slow, downswing 383.5 mV at slow_cold, CG current 1.70 to
  1.86 mA. power at typ 18.73 mW (18.75).

With attempt 10 ``make crossings`` met every limit at every crossing (its tables were not kept),
and ``make statmc`` left the 27 of 30 samples at 85 C and 1.08 V given above.

The kept circuit (attempt 11), from a second ``make datasheet JOBS=4`` run, core extracted:

- sp: S21 least, codes 8 / 15: typ 11.62 / 12.30, slow 10.80 / 11.29, slow_cold 10.91 / 11.63,
  fast 12.05 / 12.71. S11 worst -7.60 dB at fast. ``s21_flatness_db`` typ 2.67, slow 2.43,
  slow_cold 2.80, fast 2.92. Gain spread 3.60 dB.
- trim: code 15 at every corner, NF worst in band after the pick 4.17, 4.77, 3.97 and 3.78 dB.
- twotone: -7.86, -8.56, -8.26 and -7.51 dBm; model IIP3 -7.98, -8.70, -8.30 and -7.62 dBm.
- low gain (``modes``, ``twotone_lg``): step 12.57, 10.57, 12.49 and 13.69 dB, S11 at most
  -8.33 dB, IIP3 +3.85, +7.44, +2.01 and +2.63 dBm, power 3.8 to 5.7 mW under normal.
- ``make statmc`` at 85 C and 1.08 V: S21 holds 10 dB in 29 of 30 samples (least 9.95 dB, seed
  6), against 30 of 30 before the mode switches; the switch still costs 0.10 to 0.44 dB there.
  ``make crossings`` was not run on the kept circuit.

Transients from the operating point
-----------------------------------

tran, twotone and twotone_lg no longer ramp the supply. They start from the operating point with
the tones on at t = 0, and power-up belongs to the modes bench. A sine that starts at zero phase
gives C_A's 6 kohm gate feed only a transient of about a thousandth of the tone, so the window can
open once the RF network and the rectified shifts have settled. A scratch two-tone that read the
100 ns beat from 0, 10, 20, 40, 60, 80 and 100 ns (core extracted, with attempt 1 at an early
sizing of its switch)
gave IIP3 of -8.72, -7.63, -7.68, -7.72, -7.72, -7.72 and -7.71 dBm at typ in normal mode and
-3.71, -2.33, -3.07, -3.50, -3.50, -3.51 and -3.49 dBm at slow_cold in low gain. The two-tone
benches therefore read from 40 ns (140 ns in all). The two-tone gain had settled within 0.001 dB
by 10 ns, so tran reads 100 periods from 20 ns (40 ns in all).

On the circuit before the low-gain switches (``signoff sim`` on a scratch copy at aaa82ce), the
new tran deck gives 14.92 dB at typ against 14.91 dB from the power-up deck, and the new twotone
deck -8.28 dBm at slow_cold against -8.55 dBm. On the kept circuit at slow_cold in normal mode
the same scratch study reads -8.21 dBm from windows that open at 40, 60, 80 and 100 ns alike
(within 0.01 dB), so the 0.27 dB is not the new deck's settling. The power-up deck's state at
0.7 us was not examined. The
figures of the kept circuit above therefore carry both the deck's change and the shunt's lower
gain. Run times, one simulator each, are about 35 s a corner for tran, 100 s for twotone and 110 s
for twotone_lg, against about 6.5 and 10 min for tran and twotone before.

Compression
-----------

``make compression JOBS=2`` ran benches/compression.sp at every corner on the kept low-gain
circuit, core extracted (doc/compression.rst). Each corner takes 24 to 26 min on one simulator:
eight two-tone windows of 140 ns and 22 single-tone windows of 30 ns, each from the operating
point. The two-tone level of -30 dBm in normal mode repeats the ``twotone`` bench's reading at typ
(fundamental -15.42 and -15.43 dBm, IM3 -60.49 and -59.89 dBm in both). The sweep shows what the
single-level benches cannot: in low gain IM3 rises 3.17 dB per dB at slow, so ``twotone_lg`` at
-20 dBm reads 1.1 dB under the -32 dBm reading there, while at typ, slow_cold and fast the
third-order term passes near a null (slopes 2.13, 2.80 and 2.49), and the typ figure of +10.99 dBm
at -20 dBm is that null rather than a margin.
