# UWB noise-cancelling LNA on IHP SG13G2

This hard macro is the wideband low-noise amplifier of a UWB receiver, covering 3.1 to 7 GHz. It is
built from sg13_lv MOS only and runs from 1.08 to 1.32 V over -20 to 85 C. A common-gate stage
matches the 50 ohm source. Its channel noise is cancelled by two common-source devices whose
currents meet in one NMOS cascode with a shunt-peaked load: M_A is gated at the input and M_B at
the CG drain, and the CG noise cancels when gm_A·R_s = gm_B·R_CG while the signal of both paths
adds. A source follower drives the 50 ohm mixer port through a MIM capacitor. A 4-bit current DAC
trims M_A's bias from -24 % to +21 % of its code-8 value in 3.0 % steps (`dac` bench at typ, on
the schematic), and a production procedure in Python picks the code from tester data.

```
             VDD                       VDD                 VDD
              |                         |                   |
            R_CG                   R_L + L_pk               |
              |                         |                   |
      +----- cgd ---C_B---> M_B gate   out ---C_F---> M_SF gate
      |       |                         |                   |
      |     M_CG (gate vcg)            M_C (gate vcas)      +---C_O---> rfout
      |       |                         |                   |
rfin -+----- rfin ---C_A---> M_A gate   x = M_A and M_B drains
              |                                           M_SN (gate vsn)
            L_in to VSS
iref, code[3:0] -> lna_bias -> vcg, va, vb, vcas, vsf, vsn
```

## Ports

| port | direction | description |
|---|---|---|
| rfin | in | RF input, 50 ohm, DC at VSS through L_in |
| rfout | out | RF output, AC-coupled, drives the 50 ohm mixer port |
| iref | in | bias reference, 100 uA sourced into the pin |
| code3 code2 code1 code0 | in | trim code, static CMOS levels, code3 is the MSB |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The figures below come from `signoff run signoff/lna.toml` on the schematic (no layout is
extracted yet), at the corners of `signoff/lna.limits.toml`: typ (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C). NF is referred to
290 K. The trim procedure picks code 15 at every corner.

| figure | limit | typ | worst | at |
|---|---|---|---|---|
| S21, 3.1 to 7 GHz, codes 8 and 15 (dB) | at least 10 | 12.6 | 10.1 | slow |
| S11, 3.1 to 7 GHz, codes 8 and 15 (dB) | at most -7 | -8.2 | -7.6 | fast |
| stability mu, 0.1 to 30 GHz | at least 1 | 1.019 | 1.014 | fast |
| NF worst in band after trim (dB) | at most 5 | 4.09 | 4.78 | slow |
| NF at 5 GHz after trim (dB) | at most 3.5 (stretch) | 3.37 | | |
| trim penalty (dB) | at most 0.3 | 0 | 0 | every corner |
| NF yield at 5 GHz, 30 mismatch samples | at least 27 of 30 | | 30 of 30 | slow |
| power at code 15 (mW) | at most 20 | 18.3 | | typ only |
| transient gain, -30 dBm at 5 GHz, code 15 (dB) | at least 10 | 14.5 | 12.0 | slow |
| IIP3 at 5 GHz on the model (dBm) | at least -10 | not built | | |
| least V_DS - V_dsat, code 15 (mV) | at least 50 | 67 | 16 | slow |
| downswing at the cascode output (mV) | at least 300 | | 61 | slow_cold |

The last two rows are the project's own and are not met yet. Everything that is not met or not
built is listed in `signoff/pending`, which every run prints.

## Running it

You need ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
Python 3.11, GNU make and `signoff`, the project's sign-off command. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

On a fresh machine, the typical-corner characterisation runs every bench at typ:

    make typical

The tests (pytest, then `signoff run` on every configuration in `signoff/`) run with:

    make deps check

`make tables` regenerates the gm/ID tables in `tables/` from which every device was sized.

## Files

| folder | contents |
|---|---|
| circuits/ | lna_core, lna_bias, lna_follower, the lumped coil and the top cell lna |
| benches/ | ngspice decks (sp, tran, power, op, dac, resnoise) and the small ngspice runner |
| trim/ | the production trim procedure and the trim and trim_mc command benches |
| layout/ | the gdstk script that draws lna_core (`make layout`), its finger measurement, the own LU.b and wide-metal checks and the gate check (doc/layout.rst) |
| tables/ | the gm/ID sweep and its generated CSV files |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the procedure and the bench arithmetic, test cases and planted faults |
| doc/ | design review and design notes |
