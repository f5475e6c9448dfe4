UWB noise-cancelling LNA: datasheet
===================================

The macro is the wideband low-noise amplifier of a UWB receiver. It covers 3.1 to 7 GHz between
50 ohm ports on IHP SG13G2, built from sg13_lv MOS only, and runs from 1.08 to 1.32 V over -20 to
85 C. A common-gate (CG) stage matches the source. Its channel noise is cancelled by two
common-source devices whose currents are summed in one NMOS cascode: M_A is gated at the input and
M_B at the CG drain. The CG noise cancels when gm_A·R_s = gm_B·R_CG, while the signal of both
paths adds. A source follower drives the 50 ohm mixer port through a MIM capacitor.

A 4-bit current DAC sets M_A's bias in steps of about 3 %. You trim each part once on the tester
with the production procedure (trim/procedure.py), which fits the input-referred noise at 5 GHz
against code and picks the code at the fitted minimum.

Every figure in this document comes from a run named beside it. The plots and the generated tables
are made by ``make datasheet`` (``make trimcurve`` for the NF against code alone) from
``signoff sim signoff/lna.toml BENCH`` runs of the project's own benches. Each plot's title says
whether it was simulated on the schematic or with the extracted core, and each table row gives the
netlist column of signoff's ``values.csv``. NF is referred to T0 = 290 K at every corner.
``make datasheet`` refuses an ``sp`` run whose deck was made at other conditions than the
corner's, so the S-parameter plots and the gain spread never come from a run at an older pairing.

Block diagram
-------------

::

                 VDD                    VDD      VDD              VDD
                  |                      |        |                |
                R_CG              R_L + L_pk     R_D, trap         |
                  |                      |        |                |
          +----- cgd ---C_B---> M_B gate out -----+---C_F---> M_SF gate
          |       |                      |                         |
          |     M_CG (gate vcg)         M_C (gate vcas)            +---C_O---> rfout
          |       |                      |                         |
  rfin-L_s+----- rfi ----C_A---> M_A gate x = M_A, M_B drains     M_SN (gate vsn)
                  |                      |
                L_in to VSS             M_BL bleed from VDD (gate vbl)
    iref, code[3:0] -> lna_bias -> vcg, va, vb, vcas, vbl, vsf, vsn

The core (M_CG, R_CG, M_A, M_B, M_C and the bleed M_BL with its resistor) is the drawn part. The
bias cell, the follower and the coils are always simulated from their schematics, and each plot
and table row says whether the core was a schematic or an extraction in its run. The coils (L_in,
L_pk, the 0.35 nH series coil L_s ahead of L_in and the 8.3 nH coil L_t of the load's trap) are
lumped models with a Q of 10 at 5 GHz and stay outside the drawn core. The load's damping is split
in two: R_D (733 ohm) across the load, and a series trap from out to VSS (L_t, a 158 fF MIM and
461 ohm) that damps near the 5 GHz peak alone, so that the band edges stand higher against the
peak.

.. figure:: lna_core_layout.png
   :width: 600px
   :alt: lna_core as drawn

   The drawn core, from ``make layout`` (layout/lna_core.py) rendered by layout/render.py. Its DRC,
   LVS and extraction are judged by ``signoff run signoff/lna_core.toml``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - in
     - RF input, 50 ohm, DC at VSS through L_in
   * - rfout
     - out
     - RF output, AC-coupled, drives the 50 ohm mixer port
   * - iref
     - in
     - bias reference, 100 uA sourced into the pin
   * - code3, code2, code1, code0
     - in
     - trim code, static CMOS levels (0 or VDD), code3 is the MSB
   * - en
     - in
     - 1: on, 0: power-down (static CMOS level)
   * - lg
     - in
     - 1: low gain, 0: normal gain (static CMOS level)
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground

Every bias current is mirrored from iref, so the macro has no start-up circuit and no clock. Drive
the code pins with static levels before you measure.

The en pin switches the macro off and lg to its low-gain mode. The section Modes gives what each
mode does, what the system does with iref in power-down, and the figures of both modes.

Electrical characteristics
--------------------------

The corners are those of the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typ
     - tt
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 85
     - bcs
   * - slow_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - fast
     - ff
     - 1.32
     - -20
     - wcs

Slow takes bcs passives and fast takes wcs. These are not this circuit's worst pairings: S21 and
NF are worse at ss, 1.08 V and 85 C with wcs resistors, and S11 is worse at ff, 1.32 V and -20 C
with bcs passives (see Crossings of the corners). The plots and generated tables of this document
come from one ``make datasheet JOBS=4`` run on the present circuit (the load with its trap, the
core reference from a V_GS difference over rppd, the follower's 112-finger sink, the DAC's 23 base
units, the power-down and low-gain switches), with the core extracted. It took 19 min of wall
time.

The table below gives the least, typical and greatest value of every row over the corners at
which the row is judged, with the corner (or mismatch sample) of each extreme. A limit marked
"own row" is the project's own check beside the specification's rows. A stretch row is printed
and gates nothing. The netlist column reads "configured" for the resistor noise check, whose bench
holds the kit's resistors alone and no cell of the macro.

.. include:: characteristics.rst

Gain and match
~~~~~~~~~~~~~~

S21 and S11 are taken by the ``sp`` bench between 50 ohm ports at codes 8 and 15, the two codes
at which the rows are judged.

.. figure:: figures/sp_s21.png
   :width: 600px

   S21 from 3.1 to 7 GHz (``signoff sim signoff/lna.toml sp``, every corner, codes 8 and 15).

The input match comes from the CG device alone, with no matching network beyond L_in, and it is
judged over the whole band.

.. figure:: figures/sp_s11.png
   :width: 600px

   S11 from 3.1 to 7 GHz (``signoff sim signoff/lna.toml sp``, every corner, codes 8 and 15).

Gain spread
~~~~~~~~~~~

The output intercept at rfout moves little between the corners, so the IIP3 at slow_cold falls
as its 5 GHz gain rises, while S21 is judged at its least in band, which falls at slow. The
``sp`` bench prints each corner's spread (``gain_spread_db``), S21 at 5 GHz at code 15 less the
least S21 from 3.1 to 7 GHz over codes 8 and 15. The last line of the table takes S21 at 5 GHz at
slow_cold and code 15 less the least in-band S21 at slow, the spread between the corner of the
IIP3 row and the corner of the S21 row. Beside it the bench prints ``s21_flatness_db``, the
in-band ripple: S21's maximum less its minimum from 3.1 to 7 GHz at one code, the larger of codes
8 and 15. The load's trap holds it at 2.40 dB at slow and 2.86 dB at slow_cold, against 3.06 dB
at slow with one 306 ohm damping resistor (``signoff sim signoff/lna.toml sp``, core extracted,
design notes "Flatness").

.. include:: gain_spread.rst

Noise figure
~~~~~~~~~~~~

NF is taken by the ``trim`` bench from ``.noise`` at each corner's picked code, with noiseless
port resistors, so the curve is the LNA's own noise against a source at T0.

.. figure:: figures/trim_nf_band.png
   :width: 600px

   NF from 3.1 to 7 GHz at the code that the procedure picks
   (``signoff sim signoff/lna.toml trim``, every corner).

The same runs give each noise source's share of F - 1 at 5 GHz at the picked code. The sources
are named by their instance below the top cell (``xcore.xma`` is M_A, ``xcore.xrcg`` is R_CG,
``xlin`` is the input coil's loss).

.. include:: noise_results.rst

Linearity
~~~~~~~~~

The ``twotone`` bench drives two tones of -30 dBm each at 5.000 and 5.010 GHz at code 15 from the
operating point and reads the output over one 100 ns beat from 40 ns. The spectrum shows the two fundamentals, the
IM3 products at 4.990 and 5.020 GHz and the weaker higher-order products beside them.

.. figure:: figures/twotone_spectrum.png
   :width: 600px

   Output spectrum in 10 MHz bins (``signoff sim signoff/lna.toml twotone``, typ, code 15).

IIP3 is taken from the weaker fundamental and the stronger IM3 side. The transistor figure below
is the project's own row.

.. figure:: figures/twotone_iip3.png
   :width: 600px

   IIP3 at 5 GHz on transistors (``signoff sim signoff/lna.toml twotone``, every corner).

The specification judges IIP3 on the Verilog-A model, whose parameters the ``model`` bench fits
from block simulations at each corner (doc/model.rst). The table sets the model's IIP3 from its own
two-tone beside the transistors' (``signoff sim signoff/lna.toml model`` and ``twotone``, every
corner). The model takes the stronger IM3 side of each block. Where it differs from the
transistors, doc/model.rst discusses the difference.

.. include:: linearity_results.rst

Modes
~~~~~

Two static pins set the mode. Switch them like the code pins, with CMOS levels.

.. list-table::
   :header-rows: 1

   * - Mode
     - en
     - lg
     - Use
   * - normal
     - 1
     - 0
     - every row of the electrical characteristics
   * - low gain
     - 1
     - 1
     - strong in-band signals, such as a 5 GHz WLAN blocker
   * - power-down
     - 0
     - 0 or 1
     - between packets of a duty-cycled receiver

In power-down every current of the macro stops and every bias node is held at a rail. The macro
opens its reference input at the feet of the input resistors, so the iref pin rises to VDD. A
reference that sources the pin from VDD (a PMOS mirror, as the ``modes`` bench models it) then
delivers no current, and you can leave it running. A reference that forces a fixed current into
the pin drives the pin to its own compliance instead, so switch such a reference off with en.
The two resistor strings of the CG loop and the core reference's resistor have en-driven switches
at their feet, so no resistor path from VDD to VSS stays closed (the design notes list every
path). The power-down current below is taken from a transient that starts at the power-down
operating point and counts the bench reference's output device.

When en rises, the bias restarts as it does after a supply ramp, with no start-up circuit, and the
5 GHz output reaches its settled amplitude within the time in the table. The ``modes`` bench
also runs a supply ramp and every change between the three modes with coarse steps, and checks
that each bias node settles within 5 mV of the operating point of the mode it enters.

In low gain M_B is switched off and M_A runs at half its current, so M_A alone carries the signal
and the CG's gain to M_B no longer sets the third-order product. A switched resistor from VDD
shunts the cascode output for the rest of the step. The input match stays with the CG device. NF
rises by about 4.5 dB, because M_B no longer cancels the CG noise and M_A runs at half its
current, and has no row. The rows
``lg_s21_step``, ``lg_s11_max``, ``lg_power_delta`` and ``iip3_low_gain`` of signoff/lna.toml
hold the step at 10 to 14 dB, S11 at -7 dB or less, the power at no more than in normal mode and
IIP3 at 0 dBm or more at every corner; ``off_current`` holds the power-down current at 1 uA or
less at typ, and ``wake`` the wake-up at 1 us or less at every corner.

.. include:: modes_results.rst

.. figure:: figures/wake_up.png
   :width: 600px

   5 GHz output after en rises from power-down, against its settled amplitude, at every corner
   (``signoff sim signoff/lna.toml modes``, core extracted). The dashed lines mark 1 dB.

Compression
~~~~~~~~~~~

``make compression`` sweeps the input power at 5 GHz in both gain modes at every corner, code 15,
with the core extracted (``benches/compression.sp`` through ``signoff sim``, outside CI). Two
tones 10 MHz apart are read as in the ``twotone`` bench at four levels a mode, from the operating
point with one 100 ns beat from 40 ns. The slopes are fitted over the three lowest levels, with
the fundamental taken on its weaker tone and IM3 on its stronger side, and IIP3 is read at the
lowest level. The input 1 dB compression point comes from a separate single-tone sweep in 2 dB
steps (50 periods read from 20 ns), interpolated where the gain falls 1 dB below its value at the
lowest level. ``make compression JOBS=N`` runs N corners at a time.

.. include:: compression.rst

.. figure:: figures/compression.png
   :width: 600px

   Fundamental, IM3 and the single-tone output against the tone power at typ (``make
   compression``, core extracted).

In normal mode the fundamental rises 0.99 dB per dB and IM3 3.03 to 3.06 dB per dB at every
corner, and the input P1dB lies between -17.7 and -17.3 dBm. In low gain the input P1dB rises to
-6.6 dBm at slow and -2.4 dBm at fast. IM3 in low gain rises only 2.3 to 2.7 dB per dB over
-32 to -20 dBm a tone, so the intercept depends on the level at which it is read: at -32 dBm a tone it is -0.02 dBm at
slow_cold, +0.85 dBm at fast, +1.24 dBm at typ and +3.10 dBm at slow, while the ``twotone_lg``
bench, which holds the low-gain row at two tones of -20 dBm, reads +2.01, +2.63, +3.85 and
+7.44 dBm. Read at -32 dBm a tone, the low-gain intercept at slow_cold sits 0.02 dB under the
0 dBm of the row. The table comes from one ``make compression JOBS=4`` run on the present circuit
(40 min of wall time beside other runs, 33 to 40 min a corner).

Trim
----

The DAC moves M_A's current and with it the balance of the cancellation. Above the balance the
extra gain divides every noise source behind the summing node, while the uncancelled CG noise
grows only with the square of the imbalance, so the least input-referred noise lies above the
balance. The optimum needs more M_A current than the 20 mW power limit allows, so the span is
placed at the most current that the limit leaves. The design notes give the optimum and its power
in the section "M_A's current and the DAC span". The generated text below the plot says where the
optimum lies at each corner in the present run.

Tester data are taken once, at 27 C and 1.2 V, and the ``trim`` bench models them with a fixed-seed
measurement error of 0.05 dB rms on gain and 0.1 dB rms on noise. The picked code is then judged at
each corner. Near the top of the span NF changes by a few hundredths of a dB from one code to the
next, less than the tester's error, so a pick of the least measured code follows the error rather
than the part. The procedure therefore reads the 16 codes as one curve: it fits the input-referred
noise against code by least squares with a curve of low order and picks the code at the fitted
minimum inside the span. It prints the raw minimum (the code of least measured noise) and the rms
residual of the fit beside the pick, and the ``trim`` bench prints them as ``trim_code_raw`` and
``fit_residual_db`` beside ``trim_code``. The ``trim_penalty`` row in the table gives what the
pick costs against the best code at each corner.

.. figure:: figures/trim_nf_code.png
   :width: 600px

   NF against code, worst in band (solid) and at 5 GHz (dashed), with the picked code circled and
   the raw minimum crossed (``make trimcurve``, which runs ``signoff sim signoff/lna.toml trim`` at
   every corner).

The table gives each corner's picked code, raw minimum and fit residual beside the NF.

.. include:: trim_results.rst

What the trim buys
~~~~~~~~~~~~~~~~~~

The ``trim_mc`` bench draws a mismatch sample, takes the tester data at 27 C and 1.2 V, lets the
procedure pick, and judges the pick at the corner, all in one ngspice run. Over the 30 samples at
the slow corner the plot compares NF at 5 GHz at code 8 (``nf_5g_code8_db``) with NF at the
picked code (``nf_5g_db``). Each grey line joins the two values of one sample. Each sample also
prints ``above_code8``, 1 where the pick left NF at 5 GHz above its code-8 value, and the table
counts those samples. Each sample prints NF at code 15 too (``nf_5g_code15_db``), and the last
paragraph below the table gives NF at the pick less NF at code 8 and at code 15.

.. figure:: figures/trim_mc_spread.png
   :width: 600px

   NF at 5 GHz over 30 mismatch samples, at code 8 and after trim
   (``signoff sim signoff/lna.toml trim_mc``, slow).

.. include:: mismatch_results.rst

Over the 30 samples of the kit's process statistics (``make statmc``, core extracted, table in
doc/statmc.rst), the procedure picks code 15 in 23 samples, and there the trim buys nothing over a
fixed code 15. NF worst in band after the pick less NF worst in band at code 8 is -0.23 to
-0.07 dB at 85 C and 1.08 V, and less NF at code 15 it is 0.00 to +0.14 dB: in the 7 samples whose
pick from the tester data at 27 C falls below code 15, the pick costs up to 0.14 dB against code
15 at the hot band edge. At slow over the mismatch samples the comparison is at 5 GHz, the figure
of the yield row.

Production trim procedure
-------------------------

Tester file
~~~~~~~~~~~

The procedure reads a CSV file with one header line and one row for each code at each frequency:

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
     - Accepted range
   * - code
     - trim code, written as an integer
     - 0 to 15
   * - freq_hz
     - measurement frequency in Hz
     - above 0
   * - gain_db
     - transducer gain between 50 ohm ports, in dB
     - -40 to 60
   * - noise_dbm_hz
     - output noise density into 50 ohm with the source at T0, in dBm/Hz
     - -200 to -100

An example of the first lines::

   code,freq_hz,gain_db,noise_dbm_hz
   0,5e9,10.0,-159.0
   1,5e9,11.2,-158.4

A file may hold several frequencies, in any row order. Frequencies match when they agree within
one part in 10^6, so a tester that writes fewer digits is read correctly. The whole file is checked
before a code is picked, so a bad row at another frequency refuses the file as well.

Command line
~~~~~~~~~~~~

Run the procedure from the project's root with the file and the trim frequency::

   python3 -m trim.procedure tester.csv --freq 5e9

It prints the input-referred noise (noise_dbm_hz less gain_db) of every code beside the value of a
parabola fitted through all 16 codes by least squares, then ``trim_code = N`` (the code of the
least fitted value), ``input_noise_dbm_hz``, ``fit_noise_dbm_hz``, ``trim_code_raw`` (the code of
the least measured value) and ``fit_residual_db`` (the fit's rms residual), and exits with 0.
Program ``trim_code`` into the part's code pins. Where two fitted values lie within 1e-9 dB, the
lower code is picked.

Where the residual is above three times the tester's rms noise error (``--tester-error DB``,
0.1 dB by default), a ``warning:`` line says that the curve does not describe the part. The pick
still stands and the exit status stays 0, because the data are well formed. Check the fixture and
the DAC before you program such a part. A ``--tester-error`` that is not a positive number exits
with 2.

Errors
~~~~~~

A file that the procedure refuses gives one line ``error: ...`` on standard error, no
``trim_code`` line, and exit status 2. A missing ``--freq`` is refused by the argument parser, also
with status 2. FILE and N below stand for the file's path and line number.

.. list-table::
   :header-rows: 1

   * - Message
     - Cause
   * - ``FILE: cannot read (...)``
     - the file is missing, unreadable, not UTF-8 or not valid CSV
   * - ``FILE: empty file``
     - the file has no lines
   * - ``FILE: header is '...', expected 'code,freq_hz,gain_db,noise_dbm_hz'``
     - the header is missing, misspelt or in another order (spaces around the names are allowed)
   * - ``FILE: no data rows``
     - the file has the header only
   * - ``FILE line N: 3 columns, expected 4``
     - a row is short or long. A blank line reads as 0 columns
   * - ``FILE line N: code '5.5' is not an integer``
     - the code is not an integer (``5.0`` is refused as well)
   * - ``FILE line N: gain_db '15.O' is not a number``
     - a field is empty or not a number
   * - ``FILE line N: noise_dbm_hz is nan``
     - a field is nan, inf or -inf
   * - ``FILE line N: code 16 outside 0..15``
     - the code is out of range
   * - ``FILE line N: freq_hz 0 is not positive``
     - the frequency is zero or negative
   * - ``FILE line N: gain_db 61 outside -40..60 dB``
     - the gain is out of range, which points to a broken fixture or swapped columns
   * - ``FILE line N: noise_dbm_hz -99 outside -200..-100 dBm/Hz``
     - the noise is out of range, which points to wrong units or a wrong column
   * - ``FILE line N: code 7 at 5e+09 Hz given twice``
     - one code appears twice at one frequency
   * - ``asked frequency 0 Hz is not positive and finite``
     - ``--freq`` is zero, negative, nan or inf
   * - ``no rows at 5e+09 Hz``
     - no row lies within one part in 10^6 of the trim frequency
   * - ``codes missing at 5e+09 Hz: 4, 7``
     - not every code from 0 to 15 was measured at the trim frequency

The same checks run when you call ``read_tester_data`` and ``pick_code`` from Python, which raise
``TesterDataError`` with these messages. tests/test_procedure.py holds the refused files.

Simulating the macro
--------------------

Transistor netlists
~~~~~~~~~~~~~~~~~~~

The netlists are hand-written SPICE in circuits/:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - lna.spice
     - top cell ``lna rfin rfout iref code3 code2 code1 code0 en lg vdd vss``, with the coils, the
       coupling capacitors, the load, the gate-resistance estimates and the wire loads outside
       the core
   * - lna_core.spice
     - the drawn core
   * - lna_bias.spice
     - reference mirror, replicas, the 4-bit DAC and the bias loop of the CG device
   * - lna_follower.spice
     - the output follower and its coupling capacitors
   * - coil.spice, lna_core_wiring.spice
     - the lumped coil and the core's own wiring estimate, included by lna.spice
   * - wiring_schematic.spice, wiring_extracted.spice
     - set ``core_wiring`` to 1 where the core is a schematic and to 0 where the extracted core
       brings its own wiring

A testbench includes lna.spice and the three leaf cells, one of the two wiring files, and the
kit's corner libraries (cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib). benches/sp.sp is a
short example. Feed iref with 100 uA into the pin and drive each code pin to 0 or to VDD through
a resistor. Copy the kit's .spiceinit beside your deck and set PDK_ROOT and PDK=ihp-sg13g2, so
that it loads the kit's OSDI models (PSP and r3_cmc). Run ``.noise`` with ``.options sparse`` because the KLU solver of this ngspice breaks the
noise analysis.

Verilog-A model
~~~~~~~~~~~~~~~

For long runs such as a receiver simulation, ``make model`` compiles the two-port Verilog-A model
with OpenVAF into build/model/lna.osdi. Its parameters come from block simulations at the same
corner. Load it in the deck's control section before the netlist is parsed::

   .control
   pre_osdi build/model/lna.osdi
   .endc

A relative path is taken from the deck's folder. An OSDI instance name starts with N, and it
takes the trim code and the gain mode (``Nlna rfin rfout 0 lna_fit code=15 lg=0``). The model gives
S21, S11 and NF with a 50 ohm source from 3.1 to 7 GHz, and IIP3 at 5 GHz. Its own document,
doc/model.rst, gives its ports, its parameters and how closely it follows the transistors.

Limits
------

Open items
~~~~~~~~~~

Every row and part below is still open in signoff/pending. A release is not cut while one is.

.. include:: ../signoff/pending
   :literal:

Crossings of the corners
~~~~~~~~~~~~~~~~~~~~~~~~

The other pairings of process, passives, temperature and supply (the previous slow and fast
pairings, fast and typical devices at 1.08 V and 85 C, fast devices at 1.32 V and 85 C, and the
typical process at both supply ends) are run once outside CI with the core extracted by
``make crossings``. The kit's corners move every resistor family together, so ``make crossings``
also sets the families apart by typing the kit's sheet parameters into each crossing's header:
rhigh at bcs and at wcs with the other passives typical, and rppd (with the capacitors) at bcs and
at wcs with rhigh typical, at the slow and fast corners' process, supply and temperature; the
two-tone at slow_cold's with rhigh at bcs; and power at typ with each family at bcs. Its table,
with every row's margin against the limit and against the plan's target, and the kick response at
fast and slow_cold, is doc/crossings.rst, from the circuit before the mode switches, where every
crossing met every row. A run with the low-gain shunt at 26 um and 1.2 um of rppd, one step before
the kept shunt, also met every limit at every crossing; its tables were not kept, and the kept
circuit has not been run at the crossings. The plan's targets are missed by NF after the pick at
85 C and 1.08 V (up to 4.91 dB at ss with rppd and the capacitors at wcs, against 4.7 dB), by S11
at ff, -20 C and 1.32 V (down to -7.37 dB with bcs passives, against -7.5 dB) and by power at typ
with rppd at bcs (19.68 mW against 19.5 mW; the limit is 20 mW).

Process statistics
~~~~~~~~~~~~~~~~~~

The kit's global process statistics (its ``*_stat`` sections of MOS, resistors and capacitors)
draw rhigh and rppd apart, which its corners never do. ``make statmc`` runs 30 fixed-seed samples
through the production trim with the core extracted: the tester pass at 27 C and 1.2 V, and the
judged pass at each condition below, in one ngspice run a sample. The counts are from the run on
the present circuit (doc/statmc.rst names its commit); S21 and S11 are judged at codes 8 and 15
and at the pick, NF worst in band at the pick.

.. list-table::
   :header-rows: 1

   * - condition
     - S21, S11 and NF within the limits
     - NF after the pick at most 4.7 dB
     - least S21 (dB)
     - largest S11 (dB)
     - largest NF (dB)
   * - 85 C, 1.08 V
     - 29 of 30 (target 29)
     - 5 of 30 (target 27)
     - 9.95
     - -7.85
     - 4.99
   * - -20 C, 1.32 V
     - 30 of 30
     - 30 of 30
     - 11.46
     - -7.57
     - 3.91
   * - 27 C, 1.2 V
     - 30 of 30
     - 30 of 30
     - 10.96
     - -7.68
     - 4.34

Power at 27 C, 1.2 V and code 15 over the same samples is 17.45 to 20.00 mW, beside 18.73 mW at
the typ corner: all 30 samples draw at most 20 mW. At 85 C and 1.08 V one sample (seed 6) has
S21 of 9.95 dB at code 8: the low-gain switch's load on the cascode output costs 0.10 to
0.44 dB of the least S21 there (0.37 dB on average against the run before the mode switches),
more than the 0.09 dB it costs at the slow corner, whose passives are at bcs (design notes, "Low
gain"). NF after the pick there misses the plan's 4.7 dB in 25 of 30 samples, while
every sample meets the 5 dB limit.

Input pad and ESD
~~~~~~~~~~~~~~~~~

The macro has no bond pad and no ESD protection at rfin or rfout. Every figure above is taken with
the 50 ohm port directly at rfin. The capacitance of a pad and its ESD diodes loads the input
match and adds to the input-referred noise, so you must add them in your own top level and check
S11 and NF again there. Place any ESD protection at rfin, on the pad side of the series coil L_s.
With the kit's 2 kV ESD pair at rfin, S11 at fast and code 15 stays at -7.62 dB, while the same
pair behind L_s gives -7.09 dB (own sp decks of the design review, R7.6). Every 50 fF more at rfin
costs about 0.04 dB of S11 at fast up to 100 fF.

Output match
~~~~~~~~~~~~

S22 has no row in the specification. The ``sp`` bench records it at both codes:

.. include:: sp_results.rst

Regenerating this document
--------------------------

``make datasheet`` runs every bench of signoff/lna.toml with ``signoff sim signoff/lna.toml
BENCH -j 2`` (each row's own corners, and 30 mismatch samples at slow for ``trim_mc``), then
draws the plots into doc/figures/ and writes characteristics.rst, trim_results.rst,
mismatch_results.rst, noise_results.rst, linearity_results.rst, model_parameters.rst,
sp_results.rst and gain_spread.rst (doc/model.rst includes the linearity and parameter tables as
well). ``make datasheet JOBS=N`` runs N simulators at a time for each bench (2 by default).
``make trimcurve`` runs the ``trim`` bench alone and redraws the NF against code with
trim_results.rst, and ``make gainspread`` runs the ``sp`` bench alone and rewrites
gain_spread.rst. A trim run without ``trim_code_raw`` or ``fit_residual_db``, or a ``trim_mc``
sample without ``nf_5g_code8_db`` or ``above_code8``, stops the script, so a missing figure never
reads as zero.
Both install matplotlib into build/venv. A run that could not produce a value or a data file, or
whose data disagree with the figures the bench printed, stops the script with an error, so a plot
is never drawn from a partial run.
