Layout of the LNA core
======================

The core cell lna_core (M_CG, M_A, M_B, M_C and R_CG) is the only drawn block. It is drawn by
layout/lna_core.py from the kit's PCells (nmos, rppd, ptap1), which are created through KLayout,
made static and then placed and wired with gdstk. You build it with ``make layout``, which writes
build/gds/lna_core.gds and the finger table build/gds/lna_core_fingers.csv. No GDS is committed.

.. image:: lna_core_layout.png
   :alt: lna_core as drawn at today's sizes, 49.6 by 43.3 um

Floorplan
---------

The devices are placed in three rows of vertical fingers, separated by substrate-tie strips. Two
tie spines run down both sides, so every row has ties on all four sides, joined in Metal1. Seen
from the bottom:

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - notes
   * - 1
     - M_CG, R_CG
     - R_CG lies to the right of the CG drain comb, turned so that its cgd terminal faces the comb
   * - 2
     - M_A, M_B
     - 18 units of M_A and 5 of M_B, in the ratio of their finger counts (36 to 10, close to
       the 55 to 14 mS of their gm). M_B is spread evenly (positions 2, 6, 11, 16, 20 of 23) so
       that the row is symmetric, with a dummy unit (gate, drain and source on vss) at each end
   * - 3
     - M_C
     - directly above the summing node x, joined to it by Metal3 straps

Every device is built from units of two fingers (one finger for an odd count) in the order source,
drain, source, so the drains (x, out, cgd) are the inner strips. Units of one device share their
outer strips, which gives the source and drain areas that the schematic assumes. Units of
different devices, and the dummies, are kept 0.6 um apart.

Each row has one Metal2 bar per S/D net over the active area (source below, drain above, 0.6 um
apart) with Via1 on every strip of that net. A bar leaves its row in one of three ways:

- vss runs to both tie spines,
- a net that appears in two rows (x) is joined by Metal3 straps with Via2 on its bars,
- any other net ends in a Metal2 comb, on the left for a source (rfin) and on the right for a drain
  (cgd, out).

Comb and strap widths follow the largest DC current of their net in the script's CURRENT_MA table
(vss 10 mA, x and out 8 mA, cgd and rfin 2 mA) at 1 mA per um. That density is the script's own
design value, not a figure read from the kit.

Gate contacts
-------------

The kit's nmos PCell draws bare GatPoly fingers with no gate contact. The script gives every finger
its own poly pad beyond each end of the active area with two contacts (GATE_CONTACTS), joins the
pads of a unit in Metal1 and brings each end up to a Metal2 gate bus through Via1. The upper and
lower buses of one gate net are joined by a Metal3 line on the left of the row, where the gate port
is labelled. Each finger keeps its own poly island, so the contacts of every finger end can be
counted from the GDS.

The finger table is measured back from the written GDS (layout/fingers.py), not taken from the
script's intent. A finger is a GatPoly bar over Activ in a device's cell. Its ends are the parts
of its poly island beyond Activ, and the contacts of an end are the Cont shapes that touch it. At
today's sizes it reads:

.. list-table::
   :header-rows: 1

   * - device
     - fingers
     - finger width (um)
     - L (um)
     - contacts at each end
     - R_g from the table (ohm)
   * - M_CG
     - 12
     - 6
     - 0.13
     - 2
     - 1.274
   * - M_A
     - 36
     - 10
     - 0.13
     - 2
     - 0.638
   * - M_B
     - 10
     - 6
     - 0.13
     - 2
     - 1.529
   * - M_C
     - 20
     - 10
     - 0.13
     - 2
     - 1.149
   * - dummy
     - 4
     - 10
     - 0.13
     - 2
     -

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
     - Metal1 (8/2)
     - far terminal of R_CG
   * - vss
     - Metal1 (8/2)
     - left tie spine
   * - rfin
     - Metal2 (10/2)
     - source comb of M_CG
   * - ga, gb, vcg, vcas
     - Metal2 (10/2)
     - upper gate bus, next to its Metal3 join
   * - cgd, out
     - Metal2 (10/2)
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
the instance ``XRg_ma``, written as ``XRg_ma ga ga_gate Rparasitic r=0.638`` (outer net, core-side
net, ohms); M_CG, M_B and M_C use ``XRg_mcg``, ``XRg_mb`` and ``XRg_mc``. Per finger, with k1 and
k2 contacts at its two ends,

- R_f = R_sq·W_f/(12·L) + R_c/(k1 + k2) when both ends are contacted,
- R_f = R_sq·W_f/(3·L) + R_c/k when only one end is,

and the device's R_g is its fingers in parallel (R_f/n for equal fingers). R_sq (3 ohm/sq) is rshg
of sg13g2_lv_nmos_psp_rf in the kit's sg13g2_moslv_parm.lib, and R_c (15 ohm) is ``contact pc`` of
Magic's first extract style in ihp-sg13g2-extract.tech. The metal gate line is left out. An estimate
that differs by more than 10 % fails, and so does a missing one.

On the core at today's sizes, check_rules.py finds nothing (15 N+ areas, 6 contacted ties).
gatecheck.py finds every finger contacted at both ends and fails because circuits/lna.spice has no
XRg\_ estimate yet. The values it computes are those in the finger table above.

Sign-off of the drawn core
--------------------------

signoff/lna_core.toml (kind analog) lists lna_core alone, with its layout and schematic, and runs
the sp bench with lna_bias and lna_follower as schematics. benches/sp.sp includes
circuits/lna.spice and the two sibling files, so the same deck serves signoff/lna.toml, where
signoff drops the copies of the listed cells.

``signoff run signoff/lna_core.toml --only drc,lvs`` gives DRC with zero errors in the kit's KLayout
deck and a matched LVS. ``signoff extract signoff/lna_core.toml lna_core`` writes
build/extracted/lna_core.spice (capacitance only) in about two seconds.

The s21_extracted row (at least 10 dB from 3.1 to 7 GHz, worst of codes 8 and 15) is missed at
slow. S21 from ``signoff sim signoff/lna_core.toml sp --corner CORNER``, with and without
``--schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - s21_min_db, schematic
     - s21_min_db, extracted core
     - s11_max_db, extracted core
   * - typ
     - 12.64
     - 10.81
     - -7.86
   * - slow
     - 10.11
     - 8.40
     - -8.37
   * - slow_cold
     - 12.34
     - 10.58
     - -7.89
   * - fast
     - 13.14
     - 12.33
     - -7.43

Hand runs of the extracted slow deck (ngspice on the deck that signoff wrote) split the 1.7 dB
loss. With every extracted capacitor removed, S21 is still 9.41 dB, although the junction areas and
perimeters of every net equal the schematic's. The remaining 0.7 dB comes from the devices being
simulated one finger at a time. Putting M_A and M_C back as single ng instances gives back 0.38 and
0.25 dB. In a separate run at ss, 85 C and V_GS = V_DS = 0.6 V, 20 single-finger instances with
pre_layout=0, as extracted, showed 18 % more gate-drain and 12 % more drain capacitance at 7 GHz
than one ng=20 instance of the same width. The kit's NMOS card divides its outer fringe
capacitance by the finger count (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib), so one instance per
finger carries ng times the fringe.

The largest wiring capacitances are x to vss (68 fF, mostly the Metal1 strips of M_A and M_B side
by side) and out to x (30 fF, the strips of M_C). The top's wire-load estimates on ga, gb, cgd and
out are now counted twice. With them removed from the extracted deck, S21 is 9.01 dB at slow and
11.46 dB at typ.

Layout fault
------------

tests/faults/narrow_mb_fingers.patch draws M_B with 5 um fingers (50 um in all) instead of 6 um.
It is listed as a [[fault]] in signoff/lna_core.toml with ``build = "make layout"`` and is caught by
LVS, which reports XMb as W=60 in the schematic and W=50 in the layout. A changed finger count at
the same total width, or a contact left off one end, passes LVS and is left to the gate check.

Redrawing at new sizes
----------------------

Edit the tables at the top of layout/lna_core.py and run ``make layout``:

- MOS: one row per device with its type, total w, l, ng and the drain, gate, source and bulk nets.
  The unit plan, the row length, the bars, combs and straps follow from it.
- RES: the rppd's w and l and its two nets. It is placed beside the drain comb of its net.
- PORTS: the port order of circuits/lna_core.spice. A net such as x becomes a port by adding it
  here. It is then labelled on its Metal3 strap.
- ROWS and DUMMY_ROWS: which devices share a row (they must share their source and drain nets) and
  which rows get dummies.
- CURRENT_MA: the largest DC current of each S/D net.

Then update the XRg\_ estimates in circuits/lna.spice from the new finger table, and run
``make gatecheck`` and ``signoff run signoff/lna_core.toml``. tests/test_layout_redraw.py draws the
core with odd finger counts, other widths, L = 0.15 um on M_C and x as a port. The same sizes were
also run once through the kit's DRC and LVS, against a schematic edited to match, and passed both.

Limits of the script
--------------------

- Only NMOS rows are drawn. A PMOS device (a bleed from vdd, for example) stops the script, because
  it would need an NWell, an N+ tie and its own row.
- A row holds devices with one pair of S/D nets. A device whose drain is vss is refused.
- R_CG has no dummies. Its value counts as an absolute resistance at each corner, not as a ratio
  to another resistor, so etch-loading dummies would not change what is simulated.
- The extraction is capacitance only, so gate resistance reaches the simulation only through the
  XRg\_ estimates.

The picture doc/lna_core_layout.png is made with
``python3 layout/render.py build/gds/lna_core.gds doc/lna_core_layout.png``.
