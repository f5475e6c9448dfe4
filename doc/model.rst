Verilog-A model of the LNA
==========================

model/lna.va describes the LNA as a two-port between rfin and rfout, with a ground terminal. It
carries what the IIP3 row of the specification needs at 5 GHz: the input admittance that sets the
voltage at rfin, the core's transconductance with its third-order term, the load at the cascode
output, and the source follower with its own third-order term. Every parameter is fitted at each
corner from block simulations of the transistors, and the model is then compared with the
transistors on S21 at 5 GHz. You compile it with ``make model`` (OpenVAF, into
build/model/lna.osdi) and run the fit and the comparison with
``signoff sim signoff/lna.toml model --corner C``.

Equations
---------

The model's equations, with v the voltage at rfin and v_out the voltage at the internal node out:

.. list-table::
   :header-rows: 1

   * - part
     - equation
   * - input
     - i_in = G_in·v + C_in·dv/dt, or an inductor L_in = -1/(ω0·B_in) in place of C_in where
       the susceptance B_in at 5 GHz is negative
   * - core
     - i = Gm1·v + Gm3·v³, drawn from out, with Gm1 and Gm3 complex at 5 GHz
   * - load
     - (R_L + s·L_pk) in parallel with R_D and C_out, so v_out = -i·Z_L
   * - follower
     - v_t = A_F·v_out + A_F3·v_out³, behind R_o into rfout, with A_F and A_F3 complex

Each complex coefficient is a magnitude and a phase at f0 = 5 GHz. The phase comes from a
first-order all-pass section (1 - sτ)/(1 + sτ) on an internal node, which lags by 0 to 180 degrees
with unit gain, and from a sign change for the other half of the circle. The cube is taken of the
all-passed voltage, so the third-order product at 2f1 - f2 carries the fitted phase. No delay
element is used, because OpenVAF's absdelay and transition compile but do not work. The phase
varies by less than a degree across the 30 MHz that a 10 MHz two-tone spans. The model carries
signals only, and every node of it sits at 0 V at DC.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
     - taken from
   * - g_in, b_in
     - S
     - input admittance at 5 GHz
     - core run, AC, rfin driven from 50 ohm
   * - gm1, gm1_deg
     - S, degrees
     - core transconductance
     - core run, two tones, fundamentals at out
   * - gm3, gm3_deg
     - A/V³, degrees
     - core third-order term
     - core run, two tones, the stronger IM3 side at out
   * - r_l, l_pk, r_d, c_out
     - ohm, H, ohm, F
     - load at out
     - core run, AC, current into out from 3.5 to 6.5 GHz
   * - a_f, a_f_deg
     - 1, degrees
     - follower open-circuit gain
     - follower run, two tones
   * - a_f3, a_f3_deg
     - 1/V², degrees
     - follower third-order term (open circuit)
     - follower run, two tones, the stronger IM3 side
   * - r_o
     - ohm
     - follower output resistance
     - follower run, AC, current into rfout

The bench prints these at each corner (gm1_ms, gm3_ma_v3, l_pk_nh and c_out_ff in the units their
names give) and writes the model card into its run folder as model_card.spice.

The fit
-------

Every block run is made at trim code 15 through the corner header and cell netlist that signoff
gives, so it works the same whether lna_core is the schematic or its extraction.

The core is simulated in its top cell: circuits/lna.spice is read, and the subcircuit lna is copied
with out brought out as a port, so the core keeps its real load (R_L, L_pk, R_D, the follower's
gate), its bias from lna_bias, its gate resistance estimates, C_A and C_B, and M_B is driven through
C_B from the CG drain. An AC run gives the input admittance from the 50 ohm divider at rfin, and
the impedance at out from a current injected there. A Levenberg-Marquardt fit of the load to that
impedance from 3.5 to 6.5 GHz gives R_L, L_pk, R_D and C_out. R_L includes the coil's series
resistance, and R_D takes up every other loss at out as well (the cascode's output conductance,
for one), so it comes out below the drawn 260 ohm. The fit's rms relative error is below 0.002.

A transient then applies two tones of -30 dBm at 5.000 and 5.010 GHz from 50 ohm. The run starts
from the operating point instead of a supply ramp, and the window of one 100 ns beat opens 100 ns
after the tones start, with 5 ps steps. The current drawn from out is the voltage at out divided by
the model's own load at each of the four frequencies, so the model reproduces the voltage at out
at 5 GHz even where the load fit is not exact. Gm3 follows from the IM3 product, and Gm1 from the
fundamentals less their third-order share:

- lower side: Gm3 = I(2f1 - f2) / (3/4·V1²·V2*)
- upper side: Gm3 = I(2f2 - f1) / (3/4·V2²·V1*)
- Gm1 = (I(f1) - 3/4·Gm3·V1·(|V1|² + 2|V2|²)) / V1, averaged with the same at f2

The follower is simulated in the same top cell with the core instance left out, its input out
driven from an ideal source at out's operating-point voltage with two tones of the amplitude that
the core run gave at out. With the core gone, the CG drain net holds only capacitors, so the bench
gives it a 1 Gohm path to ground for the operating point. The loaded gain and cubic term into 50
ohm come from the same two-tone fit, R_o is the real part of the output impedance from a current
injected at rfout, and A_F and A_F3 are scaled by (50 + R_o)/50 to their open-circuit values.

The model is then run in ngspice (the OSDI file loaded with pre_osdi): an AC run for S21 at 5 GHz
and the same two-tone transient, read as benches/twotone.sp reads it, from the weaker fundamental
and the stronger IM3 side over one beat. The transistors' S21 at 5 GHz comes from an AC run of the
whole LNA between 50 ohm ports at code 15. Any failed simulation, missing or garbled output file,
wrong DFT window or empty tone stops the bench with a non-zero exit.

Settling and the tone spacing
-----------------------------

The bench keeps the 10 MHz spacing, so the IM3 it fits is the one that the transistor two-tone
sees, difference-frequency terms included. It saves time by starting from the operating point. The
tones still shift M_A's gate bias through its 6 kohm feed (about 50 ns), and the fundamental drifts
while that settles, which leaks into the IM3 bins next to it. At slow_cold the model's IIP3 read
-9.98 dBm with the window 20 ns after the tones, and -10.017 dBm with it 100 ns and 200 ns after
them (the follower then fitted in the whole top cell), so the core's window opens after 100 ns. The
follower's gate feed settles in about 20 ns, and its cubic term moved by less than 0.1 % between 20
and 200 ns, so its window opens after 20 ns. A shorter beat for the follower was tried and not
kept: with its tones 100 MHz apart (a 10 ns beat), its cubic term came out 1.2 % smaller and 2.8
degrees off, and the model's IIP3 moved by +0.09 dB at typ and +0.06 dB at slow_cold. The settling
checks were made with the bench's own code and a changed settling time, outside signoff, with the
corner header of benches/runner.py, and the spacing check through signoff with the bench changed.

The model against the transistors
---------------------------------

The tables below are written by ``make datasheet`` from its runs of ``signoff sim signoff/lna.toml
model`` and ``signoff sim signoff/lna.toml twotone`` at every corner (benches/twotone.sp: power-up,
tones from 0.5 us, one beat from 0.7 us), with the core extracted from its layout as
signoff/lna.toml lists it. S21 is taken at 5 GHz and code 15 in the model bench. The limits are
-10 dBm on the model's IIP3 and 1 dB on the S21 error.

.. include:: linearity_results.rst

.. include:: model_parameters.rst

Before the core's layout went into signoff/lna.toml, the same benches on the core's schematic gave
a model IIP3 of -7.63, -8.56, -10.007 and -6.72 dBm at typ, slow, slow_cold and fast against
-7.49, -8.50, -9.85 and -6.58 dBm on transistors, with S21 errors of 0.018 to 0.027 dB. That
circuit had a 217 ohm R_D and the rhigh core reference; the present load (R_D of 733 ohm with the
in-band trap) and reference are in doc/design_notes.rst.

The bench used 118 to 160 s of simulator CPU time a corner with the core's schematic (78 to 101 s
for the core's runs and 40 to 60 s for the follower's), and 320 s at slow_cold with the extracted
core, whose fingers are simulated one by one in the core's runs (278 s). Most of the schematic
run's time goes into the bias cell's DAC devices, which both block runs carry.

Agreement and its limits
------------------------

The core's IM3 at out is not the same on both sides: at slow_cold the upper product (2f2 - f1) is
2.3 dB stronger than the lower one (Gm3 of 4.30 against 3.32 A/V³), and 3.5 dB stronger at typ.
Such a difference comes from a memory effect, a second-order product that mixes with the tones
again after passing an impedance that changes across the tones' span, which a memoryless cubic
cannot carry. It changes only a little with the spacing: with the tones 20 MHz apart, the core's
run at slow_cold (the bench's code, outside signoff) gave 2.83e-4 and 3.48e-4 V of IM3 at out (1.8
dB apart), against 2.66e-4 and 3.47e-4 V at 10 MHz (2.3 dB apart). The model takes the stronger
side of each block. With the core's schematic its IIP3 lay 0.06 to 0.16 dB below the transistors'
at every corner. With the extracted core (the table above) the two differ by 0.17 dB at most, and
at slow_cold the model reads above the transistors. The cause of that small excess was not looked
into. Either is well inside 1 dB, so the model
keeps its memoryless form.
A difference-frequency term (a low-pass of v² that modulates Gm1) could reproduce both sides at one
spacing, but its pole and shape would have to be fitted from runs at several spacings, which the
bench's time does not allow.

At every corner the follower's own IM3 is the larger part of the IM3 at rfout. At slow_cold the
follower alone, driven with the 0.125 V tones that out carries, gives 4.7e-4 V of IM3 at rfout,
while the core's IM3 at out, passed through the follower's loaded gain of 0.50, gives 1.7e-4 V.
The two add nearly in phase to the 6.1e-4 V that the transistor two-tone shows at rfout.

Circuit fault
-------------

tests/faults/undamped_load.patch draws the trap's resistor R_t 33 um long instead of 3.3 um, a
slipped decimal point in circuits/lna.spice. The load is then hardly damped near 5 GHz, so the
gain there rises by about 2.5 dB, and the IIP3 row fails. It is entered in signoff/lna.toml as a
[[fault]] with ``fails = "spec:iip3"`` and ``build = "make model"``. On a patched copy of the
project with the core extracted, ``signoff sim signoff/lna.toml model`` gave a model IIP3 of
-11.34 dBm at slow_cold, against -8.37 dBm without the patch (the ``make datasheet`` run). Earlier
circuits planted the same slip in R_D. signoff's faults check plants it in every run of
signoff/lna.toml. The model is refitted from the patched circuit, so no fault can be aimed at the
S21 agreement.
