Verilog-A model of the LNA
==========================

model/lna.va describes the LNA as a two-port between rfin and rfout, with a ground terminal. It
follows the circuit: an input network at rfin, the core's transconductance with its third-order
term into the load at the cascode output, and the source follower with its own third-order term
and output resistance. The linear parts vary with frequency over 3.1 to 7 GHz, and two noise
sources give the LNA's noise figure. The trim code and the gain mode are instance parameters.
Every parameter is fitted at each corner from block simulations of the transistors, and the model
is then compared with the whole LNA on transistors. You compile it with ``make model`` (OpenVAF,
into build/model/lna.osdi) and run the fit and the comparison with
``signoff sim signoff/lna.toml model --corner C``.

An instance is written ``Nlna rfin rfout 0 lna_fit code=8 lg=0`` after ``pre_osdi lna.osdi``,
with the model card that the bench writes into its run folder as model_card.spice.

.. list-table::
   :header-rows: 1

   * - instance parameter
     - range
     - meaning
   * - code
     - 0 to 15 (real)
     - trim code; every per-code value follows a quadratic law in the code through its fitted
       values at codes 0, 8 and 15
   * - lg
     - 0 or 1
     - gain mode, 1 for low gain; each mode has its own set of every band parameter

Equations
---------

The model's equations, with v the voltage at rfin, v_out the voltage at the internal node out and
s = j·f/f0 with f0 = 5 GHz:

.. list-table::
   :header-rows: 1

   * - part
     - equation
   * - input
     - R_s + s·L_s from rfin to a shunt node that holds (R_p + s·L_p), G_p, C_p and
       (R_x + 1/(s·C_x)) to ground
   * - core
     - i = Gm(s)·v + Gm3·v³, drawn from out, with
       Gm(s) = (b0 + b1·s + b2·s²)/(1 + a1·s + a2·s²)
   * - load
     - (R_L + s·L_pk) in parallel with R_D and C_out, so v_out = -i·Z_L
   * - follower
     - v_t = A_F(s)·v_out + A_F3·v_out³ behind R_o into rfout, with A_F(s) of the same form as
       Gm(s)
   * - input noise
     - a current at rfin of density S_in(f) = cm2·(f0/f)² + c0 + c2·(f/f0)² + c4·(f/f0)⁴
   * - follower noise
     - a voltage in series with v_t, of density S_en(f) of the same form

The input network reads like the circuit ahead of the core: the series coil L_s, the coil L_in to
ground, the CG stage's input conductance and capacitance, and the path through C_A to M_A's gate.
Its values are fitted, not drawn, so L_p comes out near 1.7 to 2 nH against L_in's 2.5 nH.

Gm(s) and A_F(s) are second-order rational functions. The denominator is built from three
internal nodes that hold x = v/(1 + a1·s + a2·s²) and its first and second derivatives, and the
numerator weighs the three. Each of those nodes has a unit conductance to ground, so the
operating point is defined and no node floats.

Gm3 and A_F3 are complex at f0, fitted at code 15 in normal gain, and apply at every code and in
both modes. Their phase comes from a first-order all-pass section (1 - s·τ)/(1 + s·τ), which lags
by 0 to 180 degrees with unit gain, and from a sign change for the other half of the circle. The
cube is taken of the all-passed voltage, so the third-order product at 2f1 - f2 carries the fitted
phase. No delay element is used, because OpenVAF's absdelay and transition compile but do not
work. The model carries signals only, and every node of it sits at 0 V at DC.

The noise densities are absolute (A²/Hz and V²/Hz at the corner's temperature), so the model's
noise does not follow the simulator's temperature. The f² and f⁴ terms are white noise
differentiated once and twice on internal nodes, and the (f0/f)² term is white noise integrated
once, with a leak at f0/1000 that gives the integrator a DC solution and moves its density by
3 ppm at 3.1 GHz. Every noise branch of lna.va names both of its nodes, because a one-terminal
noise contribution (``I(n) <+ white_noise(1)``) compiles in OpenVAF and is silent in ngspice's
``.noise``. Noise is seen in small-signal noise analysis alone, not in a transient.

Parameters
----------

In the model card a per-code value is written NAME_nC or NAME_lC, for normal (lg = 0) and low
gain (lg = 1) at code C of 0, 8 and 15 (``gm_b0_n15``), and a per-mode value NAME_n or NAME_l
(``r_o_l``).

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - kept per
     - taken from
   * - r_s, l_s, r_p, l_p, g_p, c_p, r_x, c_x
     - ohm, H, ohm, H, S, F, ohm, F
     - code and mode
     - core run, AC, rfin driven from 50 ohm
   * - gm_b0, gm_b1, gm_b2, gm_a1, gm_a2
     - S (b), 1 (a)
     - code and mode
     - core run, AC, v_out against v, divided by the model's own load
   * - in_cm2, in_c0, in_c2, in_c4
     - A²/Hz
     - code and mode
     - core run, .noise at out, referred to rfin
   * - r_l, l_pk, r_d, c_out
     - ohm, H, ohm, F
     - mode
     - core run at code 15, AC, current injected into out
   * - af_b0, af_b1, af_b2, af_a1, af_a2
     - 1
     - mode
     - follower run, AC, loaded gain into 50 ohm
   * - r_o
     - ohm
     - mode
     - follower run, AC, current injected into rfout, real part at f0
   * - en_cm2, en_c0, en_c2, en_c4
     - V²/Hz
     - mode
     - follower run, .noise at rfout
   * - gm3, gm3_deg
     - A/V³, degrees
     - one value
     - core run, two tones, the stronger IM3 side at out
   * - a_f3, a_f3_deg
     - 1/V², degrees
     - one value
     - follower run, two tones, the stronger IM3 side

Element values follow the quadratic law in the code on their logarithm, so that they stay
positive between the fitted codes. The rational coefficients and the noise terms follow it on
their values, with a noise term held at zero or above. The law holds exactly at codes 0, 8 and 15.
Other codes are interpolated and are not compared with the transistors.

The bench prints, for code 15 in normal gain at f0, g_in_ms and b_in_ms (the input admittance),
gm1_ms and gm1_deg, gm3_ma_v3, gm3_deg, r_l_ohm, l_pk_nh, r_d_ohm, c_out_ff, a_f, a_f_deg,
a_f3_v2, a_f3_deg and r_o_ohm, in the units their names give.

The fit
-------

Every block run is made through the corner header and cell netlist that signoff gives, so it works
the same whether lna_core is the schematic or its extraction. The code pins and lg are driven from
sources, and each run steps through codes 0, 8 and 15 with lg at 0 and at 1. Every band sweep has
the 40 points from 3.1 to 7 GHz of benches/sp.sp and benches/trim.py.

The core is simulated in its top cell: circuits/lna.spice is read, and the subcircuit lna is copied
with out brought out as a port, so the core keeps its real load (R_L, L_pk, R_D, the trap, the
follower's gate), its bias from lna_bias, its gate resistance estimates, C_A and C_B. The source
and load resistors are noiseless. At each code and mode an AC run gives v at rfin and v_out, a
``.noise`` run the noise density at out, and a second AC run the impedance at out from a current
injected there. The fits then run in this order:

1. Load. A Levenberg-Marquardt fit of R_L, L_pk, R_D and C_out to the admittance at out at
   code 15 (rms relative error about 0.005). R_L includes the coil's series resistance, and R_D
   takes up every other loss at out, the trap's among them.
2. Input network. The admittance at rfin is (1 - v)/(50·v) for a 1 V source. Its eight elements
   are fitted on the admittance's relative error from eight starts (L_s, L_p and C_p each halved
   or doubled) and from the network of the code before, then the best two are refined on the
   relative error of S11, and the one with the smaller largest S11 error is kept. A single start
   lands in a local minimum at some corners (3.7 dB of S11 error at fast).
3. Transconductance. Gm = -v_out·Y_L/v with the model's own load Y_L, so that the model
   reproduces v_out even where the load fit is not exact. Its rational function is fitted by
   Sanathanan-Koerner iteration (30 steps) on the relative error. A denominator that is not
   stable (a1 or a2 below zero) stops the bench.
4. Input noise. The density at out is divided by the squared magnitude of the model's own gain
   from a current at rfin to out, which is Z_in in parallel with 50 ohm, times Gm, times Z_L.
   The four terms are fitted on the relative error by least squares over every set of terms,
   keeping the best set whose terms are all positive.

The follower is simulated in the same top cell with the core instance left out, its input out
driven from an ideal source at out's operating-point voltage. With the core gone, the CG drain net
holds only capacitors, so the bench gives it a 1 Gohm path to ground. An AC run gives the loaded
gain into 50 ohm, a ``.noise`` run the noise at rfout, and a current injected at rfout the output
impedance. The loaded gain is fitted as Gm is, and its numerator and the noise density are scaled
by (50 + R_o)/50 to their open-circuit values.

The noise sources therefore carry all of the LNA's noise with a 50 ohm source: that of the input
stage and the core, as measured at out, and that of the follower and its bias at rfout. The model
gives the noise figure for a 50 ohm source. It has no correlated pair of input sources, so it
does not give the noise figure against other source impedances.

Then two tones of -30 dBm at 5.000 and 5.010 GHz are applied from 50 ohm at code 15 in normal
gain. The run starts from the operating point instead of a supply ramp, and the window of one
100 ns beat opens 100 ns after the tones start, with 5 ps steps. The current drawn from out is
the voltage at out divided by the model's own load at each of the four frequencies. Gm3 follows
from the IM3 product:

- lower side: Gm3 = I(2f1 - f2) / (3/4·V1²·V2*)
- upper side: Gm3 = I(2f2 - f1) / (3/4·V2²·V1*)

The follower is driven at out with two tones of the amplitude that the core run gave there, and
A_F3 follows from its IM3 at rfout in the same way, scaled to open circuit. The bench prints Gm
and A_F at f0 from the two tones beside the log, as a check of the AC fits.

The model is then run in ngspice (the OSDI file loaded with pre_osdi): an AC run for S21 at 5 GHz
and the same two-tone transient at code 15 in normal gain, read as benches/twotone.sp reads it,
from the weaker fundamental and the stronger IM3 side over one beat. These give ``iip3_dbm`` and
``s21_error_db`` as before. The transistors' S21 at 5 GHz comes from an AC run of the whole LNA
between 50 ohm ports at code 15.

Over the band, one deck holds a model instance for each code and mode, each between a noiseless
50 ohm source and load, with an AC run and a ``.noise`` run each. The transistor reference is one
deck of the whole LNA (cell lna) that steps through the same codes and modes with the ports of
benches/trim.py. From both, S21 and S11 follow from the port voltages and NF (referred to 290 K)
from the output noise and the gain, with the formulas of benches/trim.py. The bench prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - row
   * - s21_band_error_db
     - largest magnitude of model S21 less transistor S21 over 3.1 to 7 GHz, codes 0, 8
       and 15, lg 0 and 1
     - model_s21_band, at most 1 dB
   * - s11_band_error_db
     - the same of S11
     - model_s11_band, at most 1 dB
   * - nf_band_error_db
     - the same of NF
     - model_nf_band, at most 0.5 dB

It prints where each largest error lies, every fit's largest error, and a table of the three
figures on both sides at 3.1, 4.4, 5.7 and 6.9 GHz for each code and mode. Any failed simulation,
missing or garbled output file, wrong frequency grid, noise density that is not positive, failed
fit or wrong DFT window stops the bench with a non-zero exit.

The low-gain mode
-----------------

Every band run is made at lg = 0 and at lg = 1, and every band parameter is fitted in each mode
from its own runs. Nothing in the bench names the low-gain circuit (M_B off, M_A at half its
current and the switched shunt at out, circuits/lna.spice and circuits/lna_bias.spice): the block
runs drive the lg pin, so the core run sees the step in Gm(s) and the load. Two things stay fitted
in normal gain only: the third-order terms, so the model's IIP3 in low gain is not that of the
low-gain circuit (the ``twotone_lg`` bench gives it on transistors), and the follower runs, which
keep the core out and drive out from an ideal source.

Results
-------

The figures below come from the ``model`` bench of one ``make datasheet JOBS=4`` run
(``signoff sim signoff/lna.toml model -j 4``, 296 s of wall time for the four corners side by
side, beside other runs) on the circuit with both gain modes, with the core extracted from its layout as
signoff/lna.toml lists it, and the bias cell, the follower and the coils as schematics. Both sides
of every band figure come from the same run.

.. list-table:: The model against the transistors (core extracted)
   :header-rows: 1

   * - Corner
     - IIP3 on the model (dBm)
     - S21 error at 5 GHz (dB)
     - S21 band error (dB)
     - S11 band error (dB)
     - NF band error (dB)
   * - typ
     - -7.98
     - 0.022
     - 0.065
     - 0.230
     - 0.058
   * - slow
     - -8.70
     - 0.035
     - 0.068
     - 0.255
     - 0.079
   * - slow_cold
     - -8.30
     - 0.022
     - 0.079
     - 0.244
     - 0.078
   * - fast
     - -7.62
     - 0.007
     - 0.065
     - 0.176
     - 0.056
   * - limit
     - at least -10
     - at most 1
     - at most 1
     - at most 1
     - at most 0.5

Every largest band error lies at a band edge: S21 at 3.1 or 7 GHz at codes 0 and 8 in normal gain,
S11 at 3.1 GHz at codes 8 and 15 in normal gain, and NF at code 0 in low gain, at 3.1 GHz at three
corners and 7 GHz at the fourth. Before the band terms, with the 5 GHz fit, the model read -8.02, -8.73, -8.37 and
-7.60 dBm of IIP3, so the band terms and the mode switches together moved it by 0.07 dB at
most. A model run takes 3 to 3.7 minutes of wall time on one thread, of which 139 to 170 s go into
the core's two-tone, 30 to 34 s into the follower's, and 10 to 12 s into every band run together
(core, follower, model and transistors, twelve AC and twelve noise sweeps of the LNA), timed one
corner at a time on the circuit before the low-gain switches.

The fit errors behind these figures, over the four corners: the load's rms relative error 0.005
to 0.008, the largest relative error of Gm(s) 0.010 to 0.025 and of A_F(s) 0.0001, the input
network's largest S11 error 0.15 to 0.25 dB, and the input noise density's largest relative error
0.012 to 0.020.

The tables below are written by ``make datasheet`` from its runs of ``signoff sim signoff/lna.toml
model`` and ``signoff sim signoff/lna.toml twotone`` at every corner (benches/twotone.sp: power-up,
tones from 0.5 us, one beat from 0.7 us). They were made with the model fitted at 5 GHz alone,
before the band terms, and ``make datasheet`` has not been run on this model since.

.. include:: linearity_results.rst

.. include:: model_parameters.rst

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

Agreement and its limits
------------------------

The core's IM3 at out is not the same on both sides: at slow_cold the upper product (2f2 - f1) is
2.3 dB stronger than the lower one (Gm3 of 4.30 against 3.32 A/V³), and 3.5 dB stronger at typ.
Such a difference comes from a memory effect, a second-order product that mixes with the tones
again after passing an impedance that changes across the tones' span, which a memoryless cubic
cannot carry. It changes only a little with the spacing: with the tones 20 MHz apart, the core's
run at slow_cold (the bench's code, outside signoff) gave 2.83e-4 and 3.48e-4 V of IM3 at out (1.8
dB apart), against 2.66e-4 and 3.47e-4 V at 10 MHz (2.3 dB apart). The model takes the stronger
side of each block. A difference-frequency term (a low-pass of v² that modulates Gm1) could
reproduce both sides at one spacing, but its pole and shape would have to be fitted from runs at
several spacings, which the bench's time does not allow.

At every corner the follower's own IM3 is the larger part of the IM3 at rfout. At slow_cold the
follower alone, driven with the 0.125 V tones that out carries, gives 4.7e-4 V of IM3 at rfout,
while the core's IM3 at out, passed through the follower's loaded gain of 0.50, gives 1.7e-4 V.
The two add nearly in phase to the 6.1e-4 V that the transistor two-tone shows at rfout.

Over the band the model is unilateral: its S12 is zero, so S22 and the effect of the load on the
input are not modelled. The follower's noise is taken with out held by an ideal source, and the
small part of it that reaches out through the follower's gate is also in the core run's noise at
out, so it is counted twice. The model's noise figure holds for a 50 ohm source alone.

Circuit fault
-------------

tests/faults/undamped_load.patch draws the trap's resistor R_t 33 um long instead of 3.3 um, a
slipped decimal point in circuits/lna.spice. The load is then hardly damped near 5 GHz, so the gain
there rises by about 2.5 dB, and the IIP3 row fails. It is entered in signoff/lna.toml as a
[[fault]] with ``fails = "spec:iip3"`` and ``build = "make model"``. On a patched copy of the
project at commit 5ebd996 with the core extracted, ``signoff sim signoff/lna.toml model --corner
slow_cold`` gave a model IIP3 of -11.33 dBm against -8.36 dBm without the patch, and the band rows
stayed met (0.14, 0.69 and 0.09 dB). That run took 6 min 21 s, 323 s of it in the core's two-tone
against 170 s without the patch. The two-tone deck is the one the bench had before the band terms,
and the cause of the longer run was not looked into. Earlier circuits planted the same slip in R_D.
signoff's faults check plants it in every run of signoff/lna.toml. The model is refitted from the
patched circuit, so no fault can be aimed at the model's agreement with the transistors.
