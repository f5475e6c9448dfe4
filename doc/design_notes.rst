Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix. The
figures come from ngspice runs on the schematic at the corner named.

Gain of the first cut
---------------------

With ideal gate biases the first cut gave 9.2 dB of S21 at 5 GHz (typ). Three losses added up:
the follower passed only 0.56 of the cascode output to the 50 ohm port, a 5 pF C_A lost 13 % of
the input to M_A's gate, and the resistive load rolled off above 4 GHz. The load is now
shunt-peaked with a 2.5 nH coil that resonates the output node near 5 GHz, C_A is 8 pF and C_F is
2 pF. S21 at typ is now 12.5 to 14.7 dB over the band.

Input capacitance of M_A
------------------------

M_A at 14 S/A (560 um) put about 0.9 pF on the input. About half of it is the gate-drain overlap
(0.43 fF/um) multiplied by the gain of about 2 from the gate to the summing node x. The match could
not then cover 3.1 and 7 GHz together. M_A was cut to 360 um at 12.6 S/A, which keeps gm_A at
55 mS for 4.35 mA.

Cascode width
-------------

A 300 um cascode lowered the Miller gain on M_A, but its drain capacitance detuned the peaked load,
and a 160 um one raised the Miller gain until S11 at 7 GHz failed. 200 um is the compromise.

Wire loads and the input coil
-----------------------------

The estimated wire loads moved S11 at 7 GHz to -7.96 dB with L_in at 2.1 nH. At 1.7 nH the match
held at every corner, but NF at 3.1 GHz reached 5.2 dB at slow (ss, 1.08 V, 85 C), where the coil Q
is 6.2 and the CG noise is only partly cancelled. L_in is now 2.0 nH, which trades S11 at fast
(-7.6 dB at 7 GHz) for NF at slow (4.8 dB at 3.1 GHz).

Headroom of M_B
---------------

M_B at 7 S/A (36 um, 1.95 mA) had a V_DS margin of 19 mV at typ and code 15, because the summing node
sits near 0.27 V. M_B is now 60 um at 9.7 S/A (1.44 mA), with its bias replica scaled to match, which
gives 67 mV at typ.

Headroom of the cascode at 1.08 V
---------------------------------

At slow and code 15 the output branch carries 7.3 mA through R_L and L_pk, so the cascode output
sits at 0.50 V and M_C keeps only 16 mV over V_dsat. S21 at code 15 is then lower than at code 8.
A wider cascode raised the summing node through its bias replica and made it worse, and a lower
cascode bias moves the shortfall to M_A and M_B. The 0.3 V downswing that the plan asks for at
slow_cold is not available with this load. This stays open (``signoff/pending``).

Cascode bias source at 1.08 V
-----------------------------

The PMOS source of the vcas branch leaves saturation at 1.08 V (slow and slow_cold), 47 to 60 mV
short, and delivers about 12 % less current. The lower vcas holds x near 0.25 V there, which suits
M_C, and M_A keeps more than 60 mV. It is kept as it is, and noted.

Settling before the tone
------------------------

M_A's gate settles through 6 kohm and the 8 pF C_A, so I_A reaches 99 % only 0.5 to 0.6 us after
power-up. The transient bench switches its 5 GHz tone on at 1 us.

Single-point noise runs
-----------------------

An ngspice ``.noise`` run of one frequency returns scalars and no integrated plot, so indexing the
spectrum and switching plots failed. The benches sweep two points and read the first.
