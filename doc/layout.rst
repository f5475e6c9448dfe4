Layout of the LNA core
======================

The core cell lna_core (M_CG, M_A, M_B, M_C, the PMOS bleed M_bl, R_CG and R_bl) is the only
drawn block. It is drawn by layout/lna_core.py from the kit's PCells (nmos, pmos, rppd, ptap1,
ntap1), which are created through KLayout, made static and then placed and wired with gdstk. You
build it with ``make layout``, which writes build/gds/lna_core.gds and the finger table
build/gds/lna_core_fingers.csv. No GDS is committed.

The sizes drawn are those of circuits/lna_core.spice (M_CG 72u/36, M_A 360u/60, M_B 80u/10,
M_C 160u/64, M_bl 16u/8, R_CG 4u by 3.1u, R_bl 4u by 1.6u).

.. image:: lna_core_layout.png
   :alt: lna_core as drawn, 74.7 by 29.5 um

Floorplan
---------

The devices are placed in three bands of vertical fingers, separated by substrate-tie strips. Two
tie spines run down both sides and join the strips in Metal1. A band holds one or more groups side
by side, and the devices of one group are interdigitated. Seen from the bottom:

.. list-table::
   :header-rows: 1

   * - band
     - groups, from the left
     - notes
   * - 1
     - M_CG, then R_CG
     - R_CG is turned so that its cgd terminal faces the drain comb of M_CG
   * - 2
     - M_B, M_A
     - each group has a dummy unit (gate, drain and source on vss) at both ends. M_B has its
       own group, so its gate metal stays short and the ga and gb buses never run side by side
   * - 3
     - M_C, M_bl, then R_bl
     - both devices sit directly above the x bars of band 2. M_bl is in its own NWell with an
       N+ tie strip above its gate buses, and R_bl stands upright beside its sbl comb. M_C must
       end before band 2 does, or M_bl finds no x bar below it and x is left in two pieces

Every device is built from units of two fingers (one finger for an odd count) in the order source,
drain, source, so the drains (x, out, cgd) are the inner strips. Units of one device share their
outer strips, which gives the source and drain areas that the schematic assumes. Units of
different devices, and the dummies, are kept 0.6 um apart.

Each group has one bar per S/D net over its active area, at most 1 um wide and reaching every unit
of the group. Drain bars are drawn in Metal3 and source bars in Metal2, so the two nets of a group
never run side by side on one metal. A drain lands on its bar through a Metal2 pad as tall as the
bar, and the Metal1 round every Via1 is only as wide as V1.c allows. A net shared with another band
faces that band. A bar leaves its group in one of three ways:

- vss runs to the spine on the open side of its group (left for M_B, right for M_A),
- x is joined between bands by Metal4 straps over the common span of two groups, with via stacks
  down to the bars,
- any other net ends in a comb, on the left for the source of a group with two combs (rfin) and
  on the right otherwise (cgd, out, sbl).

Comb and strap widths follow the largest DC current of their net in the script's CURRENT_MA table
(vss 10 mA, vdd 8 mA, x 8 mA, out 8 mA, cgd and rfin 2 mA, sbl 1 mA) at 1 mA per um. That density
is the script's own design value, not a figure read from the kit. The vdd terminals of R_CG and
R_bl and the N+ tie strip of M_bl are joined by Metal1 stubs to an 8 um Metal3 line on the right,
where vdd is labelled.

Gate contacts
-------------

The kit's MOS PCells draw bare GatPoly fingers with no gate contact. The script gives every finger
its own poly pad beyond each end of the active area with two contacts (GATE_CONTACTS), joins the
pads of a unit in Metal1 and brings each end up to a Metal2 gate bus through Via1. The upper and
lower buses of one gate net are joined by a Metal3 line on the left of its group, where the gate
port is labelled. Each finger keeps its own poly island, so the contacts of every finger end can
be counted from the GDS. A dummy gate is tied in Metal1 to the dummy's own outer strip.

The finger table is measured back from the written GDS (layout/fingers.py), not taken from the
script's intent. A finger is a GatPoly bar over Activ in a device's cell. Its ends are the parts
of its poly island beyond Activ, and the contacts of an end are the Cont shapes that touch it. At
the drawn sizes it reads:

.. list-table::
   :header-rows: 1

   * - device
     - fingers
     - finger width (um)
     - L (um)
     - contacts at each end
     - R_sq (ohm/sq)
     - R_g from the table (ohm)
   * - M_CG
     - 36
     - 2
     - 0.13
     - 2
     - 3
     - 0.211
   * - M_A
     - 60
     - 6
     - 0.13
     - 2
     - 3
     - 0.255
   * - M_B
     - 10
     - 8
     - 0.13
     - 2
     - 3
     - 1.913
   * - M_C
     - 64
     - 2.5
     - 0.13
     - 2
     - 3
     - 0.134
   * - M_bl
     - 8
     - 2
     - 0.13
     - 2
     - 20
     - 3.674
   * - dummy
     - 4 and 4
     - 8 and 6
     - 0.13
     - 2
     -
     -

One contact shortens every poly pad, which at slow lifted the extracted S21 by only 0.015 dB in
an earlier drawing, so two are drawn.

Ports
-----

Every port is labelled in the top cell on the pin datatype of its metal. The port list and its order
come from PORTS in the sizes table, and the script stops if a port is on no device or has no metal.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - place
   * - vdd
     - Metal3 (30/2)
     - supply line on the right
   * - vss
     - Metal1 (8/2)
     - left tie spine
   * - rfin
     - Metal2 (10/2)
     - source comb of M_CG
   * - ga, gb, vcg, vcas, vbl
     - Metal2 (10/2)
     - upper gate bus of the group, next to its Metal3 join
   * - cgd, out
     - Metal3 (30/2)
     - drain combs of M_CG and M_C

Own checks
----------

Two checks in layout/ measure what the sign-off does not. ``make rulecheck`` and ``make gatecheck``
run them on the drawn core, and ``make check`` runs both before the sign-off configurations.

layout/check_rules.py reads its rule values from the kit's sg13g2_tech_default.json and fails if a
key is missing. It measures:

- LU.b as a distance: the N+ active outside NWell is compared with the substrate ties that carry a
  contact, grown in 0.5 um steps up to LU_b (20 um). Every part left over is reported. The kit's
  deck only asks that an N+ area touch the grown ties.
- The wide-metal spacing rules M1.e and M1.f, M2.e to M5.f, and TM2.bR. The wide part of a metal is
  found by sizing down and up by half the width limit, and a separation check with the run length
  as the projection limit runs between the metal and its wide part. Shielding is off, because with
  it a pair of two wide lines hides behind their own edges.

layout/gatecheck.py measures the GDS again, fails if the finger table no longer matches it, and
fails where a finger lacks a contact at either end. It then computes each device's gate resistance
and compares it with the Rparasitic estimate in circuits/lna.spice. The estimate of device M_A is
the instance ``XRg_ma``, written as ``XRg_ma ga ga_gate Rparasitic r=0.255`` (outer net, core-side
net, ohms). M_CG, M_B, M_C and M_bl use ``XRg_mcg``, ``XRg_mb``, ``XRg_mc`` and ``XRg_mbl``. Per
finger, with k1 and k2 contacts at its two ends,

- R_f = R_sq·W_f/(12·L) + R_c/(k1 + k2) when both ends are contacted,
- R_f = R_sq·W_f/(3·L) + R_c/k when only one end is,

and the device's R_g is its fingers in parallel (R_f/n for equal fingers). R_sq is rshg of the
device's RF card in the kit's sg13g2_moslv_parm.lib: 3 ohm/sq in sg13g2_lv_nmos_psp_rf, and
20 ohm/sq in sg13g2_lv_pmos_psp_rf, which ``make gatecheck`` selects for M_bl with
``--card M_bl=sg13g2_lv_pmos_psp_rf``. R_c (15 ohm) is ``contact pc`` of Magic's first extract
style in ihp-sg13g2-extract.tech. The metal gate line and the poly between the active edge and the
first contact (about 0.8 squares at each end) are left out. An estimate that differs by more than
10 % fails, and so does a missing one.

On the drawn core, check_rules.py finds nothing (8 N+ areas, 6 contacted ties, ``make rulecheck``).
``make gatecheck`` finds every finger contacted at both ends, computes the values of the finger
table above and passes, because circuits/lna.spice carries exactly those estimates.

Sign-off of the drawn core
--------------------------

signoff/lna_core.toml (kind analog) lists lna_core alone, with its layout and schematic, and runs
the sp bench with lna_bias and lna_follower as schematics. benches/sp.sp includes
circuits/lna.spice and the two sibling files, so the same deck serves signoff/lna.toml, where
signoff drops the copies of the listed cells.

``signoff run signoff/lna_core.toml --only drc,lvs`` gives DRC with zero errors in the kit's KLayout
deck and a matched LVS. ``signoff extract signoff/lna_core.toml lna_core`` writes
build/extracted/lna_core.spice (capacitance only) in about two seconds.

The s21_extracted row (at least 10 dB from 3.1 to 7 GHz, worst of codes 8 and 15) is met at every
corner, with the worst point at slow and code 8, at 7 GHz. The table gives s21_min_db and s11_max_db
from ``signoff sim signoff/lna_core.toml sp`` (extracted core) and ``signoff sim signoff/lna.toml
sp`` (schematic with the core's wiring estimate), with the damped load of the final circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic (dB)
     - extracted core (dB)
     - s11_max_db, schematic (dB)
     - s11_max_db, extracted (dB)
   * - typ
     - 12.42
     - 11.62
     - -7.73
     - -7.40
   * - slow
     - 11.10
     - 10.23
     - -7.98
     - -7.70
   * - slow_cold
     - 12.75
     - 11.95
     - -7.59
     - -7.32
   * - fast
     - 13.00
     - 12.45
     - -7.37
     - -7.08

With the present drawing the gap between the two S21 columns is 0.87 dB at slow, against 0.39 dB
with the previous one. Its cause was not separated. What changed in the drawing is in
doc/design_notes.rst (Noise at slow with the extracted core).

Before the load was damped (R_L 21 ohm, L_pk 4.4 nH, no damping resistor) the band minimum sat at
3.1 GHz and the extracted core gave 13.01 dB at slow, against 12.98 dB on the schematic. With the
damping the minimum moves to 7 GHz, where the wiring inside the core (x above all, which the
schematic's estimate cannot reach) costs about 0.4 dB more than the estimate.
The previous sizes (bleed 176u/88, R_L 72 ohm, L_pk 3.4 nH) gave 8.89 dB at slow when drawn. What changed is in doc/design_notes.rst (Closing the design with the core
extracted).

Wiring capacitance
------------------

This table is kept from the drawing with the 176u/88 bleed. It compares the capacitances that Magic
extracts between net pairs, summed over the Cw elements of build/extracted/lna_core.spice, for the
first drawing (old sizes: M_CG 72u/12,
M_A 360u/36, M_B 60u/10, M_C 200u/20, no bleed) and for the 176u/88 bleed. In the present drawing
x carries 101.6 fF in all (x to vss 56 fF, out to x 20 fF, sbl to x 1 fF), out 28.3 fF and gb
19.8 fF. The last column is the
gain in slow S21 when that pair alone is taken out of the extracted deck that signoff wrote for the
slow run with the core's wire loads removed (ngspice on a copy of the deck). Taking out every Cw
element gives 11.01 dB, 0.17 dB under the schematic, which is the share of the devices simulated
one finger at a time.

.. list-table::
   :header-rows: 1

   * - nets
     - first drawing (fF)
     - now (fF)
     - S21 gained at slow without it (dB)
   * - x, vss
     - 67.9
     - 57.0
     - 0.25
   * - out, x
     - 29.7
     - 20.0
     - 0.36
   * - sbl, x
     -
     - 22.2
     - 0.03
   * - vbl, x
     -
     - 7.6
     - 0.04
   * - vcas, x
     - 4.3
     - 9.4
     - 0.05
   * - ga, x
     - 7.8
     - 7.9
     - 0.14
   * - gb, x
     - 2.9
     - 3.3
     - 0.10
   * - out, vcas
     - 3.4
     - 5.8
     - 0.28
   * - out, vss
     - 2.7
     - 1.9
     - 0.09
   * - ga, vss
     - 23.9
     - 29.8
     - 0.07
   * - gb, vss
     - 12.0
     - 13.8
     - 0.17
   * - ga, gb
     - 13.3
     - 0.0
     - 0.00
   * - cgd, rfin
     - 11.0
     - 9.2
     - -0.01
   * - cgd, vss
     - 1.4
     - 1.9
     - 0.02
   * - cgd, vcg
     - 1.7
     - 2.9
     - 0.04
   * - rfin, vss
     - 1.1
     - 0.4
     - 0.00
   * - vcas, vss
     - 9.4
     - 19.4
     - 0.00

Most of what is left on x and out is in the PCells' own Metal1 strips, where every drain strip
faces a source strip 0.35 um away along the whole finger. Magic's sidewall coefficient for Metal1
(28.7 aF/um, offset -0.057 um) gives about 0.1 fF per um of facing strip, which is 42 fF of x to
vss in M_A and M_B, 15 fF of out to x in M_C and 17 fF of sbl to x in M_bl. Those follow the total
width of each device, not the wiring. ga and gb, and cgd and rfin, move in phase (the CG stage does
not invert), so their coupling costs nothing. Interleaving M_B with M_A, with a grounded shield
between the ga and gb buses, gave gb 57 fF to vss at 0.58 dB, against 14 fF and 0.17 dB with M_B
in its own group. The price is matching: the centres of M_A and M_B are now 35 um apart, so a
gradient across band 2 reaches their gm ratio, which sets the noise cancellation. Moving the gate metal 0.2 um further from the strip ends gained 0.16 dB but adds
poly resistance that the gate check does not count, so it is not drawn.

Layout fault
------------

tests/faults/narrow_mb_fingers.patch draws M_B with 6 um fingers (60 um in all) instead of
8 um. It is listed as a [[fault]] in signoff/lna_core.toml with ``build = "make layout"`` and is
caught by LVS, which reports XMb as W=80 in the schematic and W=60 in the layout (checked on a scratch copy with
the patch applied). A changed finger
count at the same total width, or a contact left off one end, passes LVS and is left to the gate
check.

Redrawing at new sizes
----------------------

Edit the tables at the top of layout/lna_core.py and run ``make layout``:

- MOS: one row per device with its type (nmos or pmos), total w, l, ng and the drain, gate,
  source and bulk nets. The unit plan, the group length, the bars, combs and straps follow from it.
  An nmos must sit on vss and a pmos on vdd.
- RES: the rppd's w and l and its two nets. It is placed right of the comb of one of its nets,
  turned when it fits the group's height and upright otherwise. A terminal on vdd joins the supply
  line.
- PORTS: the port order of circuits/lna_core.spice. A net such as x becomes a port by adding it
  here. It is then labelled on its Metal4 strap.
- ROWS and DUMMY_ROWS: the bands from the bottom up, each a list of groups from the left, and the
  groups that get dummies. The devices of a group must share their source and drain nets and
  their type, and a group with vss bars must be first or last in its band.
- CURRENT_MA: the largest DC current of each S/D and supply net.

Then update the XRg\_ estimates in circuits/lna.spice from the new finger table, and run
``make gatecheck`` and ``signoff run signoff/lna_core.toml``. tests/test_layout_redraw.py draws the
core with odd finger counts (a pmos among them), other widths, L = 0.15 um on M_C, an interleaved
M_A and M_B group and x as a port, and checks the own rules, the labels and the NWell. The same
sizes were also run once through the kit's DRC and LVS, against a schematic edited to match, and
passed both.

Limits of the script
--------------------

- A group holds devices with one pair of S/D nets. A device whose drain is vss is refused.
- A pmos group gets one N+ tie strip, above its gate buses. Its NWell is its own and is not shared
  with another group.
- R_CG and R_bl have no dummies. Their values count as absolute resistances at each corner, not as
  ratios to another resistor, so etch-loading dummies would not change what is simulated.
- A bar is no wider than the finger height allows (0.7 um on 2 um fingers, 1 um on M_A), and the
  CURRENT_MA widths apply only to combs, straps and the supply line. A bar that ends in a comb
  carries its net's whole current there (out up to 8 mA, sbl 0.6 mA, cgd and rfin 1.9 mA), each vss
  bar carries its group's current to one spine (up to 6.1 mA for M_A, 1.9 mA for M_B). On 0.7 um
  bars the out bar runs at up to 11 mA per um, against the script's 1 mA per um. In a trial, a Metal5 plate on out over the whole
  M_C group (5.6 um across, joined to the out bar every 4 um), which meets 1 mA per um, raised out
  to vss from 1.9 to 4.9 fF and out to x from 20.0 to 25.0 fF and cost 0.32 dB of S21 at slow, so
  it is not drawn.
- The extraction is capacitance only, so gate resistance reaches the simulation only through the
  XRg\_ estimates.

The picture doc/lna_core_layout.png is made with
``build/venv/bin/python layout/render.py build/gds/lna_core.gds doc/lna_core_layout.png --width 1400 --height 330``.
