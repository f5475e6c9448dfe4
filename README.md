# UWB noise-cancelling LNA on IHP SG13G2

This hard macro is the wideband low-noise amplifier of a UWB receiver, covering 3.1 to 7 GHz. It is
built from sg13_lv MOS only and runs from 1.08 to 1.32 V over -20 to 85 C. A common-gate stage
matches the 50 ohm source. Its channel noise is cancelled by two common-source devices whose
currents meet in one NMOS cascode with a shunt-peaked load: M_A is gated at the input and M_B at
the CG drain, and the CG noise cancels when gm_A·R_s = gm_B·R_CG while the signal of both paths
adds. The load (24 ohm and a 3.9 nH coil) is damped twice: 733 ohm across it over the whole band,
and a series trap from out (8.3 nH, 158 fF and 461 ohm) near the 5 GHz peak alone, so that the
band edges stand higher against the peak and the peak does not set the linearity. A small PMOS bleed into the summing node x keeps the cascode output clear
of its headroom at 1.08 V. A source follower drives the 50 ohm mixer port through a MIM capacitor.
The RF-path capacitors are the kit's cap_rfcmim, so their bottom-plate networks are simulated, and a
0.35 nH series coil ahead of L_in holds the match at 7 GHz. The core's currents (M_A, M_B and the
cascode gate) follow a V_GS difference over an rppd resistor, so they rise with temperature and
with falling sheet resistance, gm times the load stays a ratio of like resistors, and the gain
holds between the hot and the cold corner.
A 4-bit current DAC trims M_A's bias from -24 % to +21 % of its code-8 value in 3.0 % steps at typ
(`dac` bench, core extracted), and a production procedure in Python picks the code from tester data taken at
27 C and 1.2 V.

```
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
  iref, code[3:0], en, lg -> lna_bias -> vcg, va, vb, vcas, vbl, vsf, vsn (and the mode switches)
```

Only the core (M_CG, R_CG, M_A, M_B, M_C and the bleed M_BL with its resistor) is drawn, by
`layout/lna_core.py` from the kit's PCells (doc/layout.rst). The coils (L_s, L_in, L_pk and the
trap's L_t) are lumped models with a Q of 10 at 5 GHz and stay outside the drawn core.

## Ports

| port | direction | description |
|---|---|---|
| rfin | in | RF input, 50 ohm, DC at VSS through L_in |
| rfout | out | RF output, AC-coupled, drives the 50 ohm mixer port |
| iref | in | bias reference, 100 uA sourced into the pin |
| code3 code2 code1 code0 | in | trim code, static CMOS levels, code3 is the MSB |
| en | in | 1: on, 0: power-down (static CMOS level) |
| lg | in | 1: low gain (M_B off, M_A at half current, output shunted), 0: normal gain, static CMOS level |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The figures below come from one `make datasheet` run on this circuit (`JOBS=4`, 24 min of wall time beside
other runs).
That run ran every bench of `signoff/lna.toml` through `signoff sim signoff/lna.toml BENCH -j 4` at
each corner of `signoff/lna.limits.toml`. Typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 85 C with bcs
passives; slow_cold is ss, 1.08 V, -20 C with wcs passives; fast is ff, 1.32 V, -20 C with wcs
passives. These are not this circuit's worst passive pairings, which doc/crossings.rst gives.
signoff/lna.toml lists lna_core with its drawn layout, so every figure is simulated with the core
extracted from its layout (capacitance only) and the bias cell with its mode switches, the follower
and the coils as schematics. The mismatch rows are the exception: trim_mc keeps the core's
schematic, because the kit draws mismatch once per instance and the extraction has one instance a
finger. NF is referred to 290 K. The trim procedure fits the 16 codes with a parabola and picks
code 15 at every corner. IIP3 on the model comes from the Verilog-A model whose parameters the
model bench fits at each corner from the extracted core and the follower (doc/model.rst).
doc/datasheet.rst and its generated tables give every row with its corner.

| figure | limit | typ | worst | at |
|---|---|---|---|---|
| S21, 3.1 to 7 GHz, codes 8 and 15 (dB) | at least 10 | 11.62 | 10.80 | slow |
| S11, 3.1 to 7 GHz, codes 8 and 15 (dB) | at most -7 | -7.83 | -7.60 | fast |
| stability mu, 0.1 to 30 GHz | at least 1 | 1.024 | 1.022 | slow |
| NF worst in band after trim (dB) | at most 5 | 4.17 | 4.77 | slow |
| NF at 5 GHz after trim (dB) | at most 3.5 (stretch) | 3.70 | | typ only |
| trim penalty (dB) | at most 0.3 | 0 | 0 | every corner |
| S21 at the picked code (dB) | at least 10 | 12.30 | 11.29 | slow |
| NF yield at 5 GHz, 30 mismatch samples, core schematic | at least 27 of 30 | | 30 of 30 | slow |
| samples whose pick leaves NF at 5 GHz above code 8's | none | | 0 of 30 | slow |
| S21 and S11 at the picked code, 30 mismatch samples, core schematic (dB) | own, 10 and -7 | | 11.07, -8.08 | slow |
| IIP3 at 5 GHz on the model, code 15 (dBm) | at least -10 | -7.98 | -8.70 | slow |
| model S21 less transistor S21 at 5 GHz (dB) | at most 1 | 0.022 | 0.035 | slow |
| model S21, S11 and NF less transistors, 3.1 to 7 GHz, codes 0, 8, 15, both modes (dB) | own, 1, 1 and 0.5 | 0.07, 0.23, 0.06 | 0.08, 0.26, 0.08 | slow_cold, slow, slow |
| IIP3 at 5 GHz, transistor two-tone, code 15 (dBm) | own, at least -10 | -7.86 | -8.56 | slow |
| power at code 15 (mW) | at most 20 | 18.73 | | typ only |
| transient gain, -30 dBm at 5 GHz, code 15 (dB) | at least 10 | 14.83 | 13.57 | slow |
| least V_DS - V_dsat, code 15 (mV) | own, at least 50 | 205 | 64.9 | slow |
| downswing at the cascode output (mV) | own, at least 300 | | 384 | slow_cold |
| power-down supply current, bench reference included (uA) | own, at most 1 at typ | 0.049 | 0.128 | slow (printed) |
| wake-up from en rising to within 1 dB at 5 GHz (ns) | own, at most 1000 | 435 | 549 | slow_cold |
| low gain: S21 step at 5 GHz from normal (dB) | own, 10 to 14 | 12.57 | 10.57, 13.69 | slow, fast |
| low gain: S11, 3.1 to 7 GHz (dB) | own, at most -7 | -8.70 | -8.33 | fast |
| low gain: IIP3 at 5 GHz, transistor two-tone (dBm) | own, at least 0 | +3.85 | +2.01 | slow_cold |
| low gain: power less normal (mW) | own, at most 0 | -5.4 | -3.8 | slow_cold |
| in-band ripple of S21, larger of codes 8 and 15 (dB) | none | 2.67 | 2.92 | fast |
| S22, 3.1 to 7 GHz (dB) | none | -8.31 | -7.54 | fast |

In low gain NF worst in band is 8.6 to 9.0 dB (printed, no row), because M_B no longer cancels the
CG noise and M_A runs at half its current. The datasheet's "Modes" gives both modes at every corner
and the wake-up transient, and "Compression" the input power sweep with the input 1 dB
compression point in both modes.

The gain spread between the two corners that limit it (S21 at 5 GHz at slow_cold and code 15,
14.40 dB, less the band minimum at slow, 10.80 dB) is 3.60 dB (doc/gain_spread.rst). NF after the
pick at slow (4.77 dB) misses the 4.7 dB target of the plan's margins, which every other row meets
at the locked corners; doc/design_notes.rst ("Flatness") gives the attempts. The low-gain switch
at the cascode output costs 0.09 dB of the least S21 at slow and 0.45 dB at fast ("Low gain").
The stretch row is missed by 0.20 dB and gates nothing.

`make crossings` ran the other pairings of the corners, and the resistor families set apart (rhigh
and rppd each at bcs and at wcs with the other typical), with the core extracted, on the circuit
before the mode switches (doc/crossings.rst), and every crossing met every row. It was run again
with the low-gain shunt at 26 um and 1.2 um of rppd (one step before the kept 20 um and 0.8 um,
which gives back about 0.1 dB of S21), and every crossing met every limit; that run's tables were
not kept, and it was not repeated on the kept circuit. `make statmc` ran 30 samples of the kit's
global process statistics through the trim on the kept circuit (doc/statmc.rst): at 85 C and
1.08 V S21 holds 10 dB in 29 of 30 samples (least 9.95 dB, seed 6; the plan's target is 29), S11
and NF hold in 30 of 30 (largest NF after the pick 4.99 dB), and NF after the pick is at most
4.7 dB in 5 of 30 (target 27); at -20 C and 1.32 V and at 27 C and 1.2 V every limit holds in 30
of 30; power at 27 C and 1.2 V is 17.45 to 20.00 mW, 30 of 30 within 20 mW.

## Running it

You need ngspice 45 with OSDI, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`), Python 3.11 with the KLayout module (`$PYTHON_EXE`), GNU make and `signoff`, the
project's sign-off command. `make layout` installs gdstk from PyPI into build/venv and draws the
core, whose extraction signoff/lna.toml simulates, and `make model` compiles the Verilog-A model
into build/model/lna.osdi. The two targets below make both first. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

On a fresh machine, the typical-corner characterisation runs every bench at typ side by side:

    make typical

It prints every figure and every row missed, with a missed stretch row printed as missed and
failing nothing, then a summary with each bench's time and the whole run's wall time. It exits
non-zero only after every bench has run, when a row that gates at typ is missed and not pending
(1) or a bench could not run (2). `JOBS=N` sets the simulators at a time over all benches
(4 by default, half of them for the mismatch bench).

The tests (pytest, then `signoff run` on every configuration in `signoff/`) run with:

    make deps check

`make layout` draws the core into build/gds/, `make crossings` runs the short benches at the
crossings of the corners and with the resistor families set apart, with the core extracted, and
rewrites doc/crossings.rst (outside CI), `make statmc` runs 30 samples of the kit's global process
statistics through the trim with the core extracted and rewrites doc/statmc.rst (outside CI),
`make compression` sweeps the input power at 5 GHz in both gain modes at every corner and rewrites doc/compression.rst and its plot (outside CI, `JOBS=N` corners at a time), `make datasheet` runs every bench at its corners and redraws the datasheet's plots and tables
(`make trimcurve` the NF against code alone, `make gainspread` the gain-spread table alone;
`JOBS=N` runs N simulators at a time, 2 by default), and `make tables` regenerates the gm/ID
tables in `tables/` from which every device was sized.

## Files

| folder | contents |
|---|---|
| circuits/ | lna_core, lna_bias, lna_follower, the lumped coil and the top cell lna |
| benches/ | ngspice decks (sp, tran, twotone, twotone_lg, compression, power, dac, cgloop, resnoise, kick, sheets), the op, trim, trim_mc and statmc command benches, the runner that reads the dac and cgloop decks' device currents as sums over the extracted fingers, the small ngspice runner, the typical-corner, crossings and compression drivers |
| trim/ | the production trim procedure that a tester runs |
| layout/ | the gdstk script that draws lna_core (`make layout`), its finger measurement, the own LU.b and wide-metal checks and the gate check (doc/layout.rst) |
| model/ | the Verilog-A model (lna.va), its fit from block simulations and the model bench (doc/model.rst) |
| tables/ | the gm/ID sweep and its generated CSV files |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the procedure and the bench arithmetic, test cases and planted faults |
| doc/ | the datasheet (datasheet.rst, its plots in figures/ and generated tables), the model, the design review, the design notes, the layout notes, the crossings table and the process statistics |
