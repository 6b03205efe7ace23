The solver-spacing fault
========================

The placement model keeps footprints apart by the spacing table that ``spacing_table`` in
``weft/layout/place.py`` builds from the rule table: one least distance for each pair of
layers that two footprints may bring close. The fault ``solver_spacing`` checks that this
table really holds the layout clean. It is a patch (``tests/faults/solver_spacing.patch``)
that drops Gat.b, the GatPoly to GatPoly space of 0.18 um, from the table. signoff applies
it to a copy of the project, rebuilds weft_buf_2 there and requires its drc check to fail.

Without Gat.b the two gate pads of weft_buf_2's input pair, which face each other across
the axis, end up 0.14 um apart, and the poly of its two tail devices 0.04 um apart. The
cell stays 23 sites wide. We measured both gaps on the copy's GDS with klayout.db.

The fault rebuilt weft_buf_1 until the pin pairs began to reserve a via pad on the end
tracks of their complement bars (Pin access, section Reserved via pads). There, without
Gat.b, the input pair had moved 20 nm towards the axis on each side and left its gate
pads 0.14 um apart. The reserved pad now holds the source strip of each input device
M1.b away, which keeps the pair apart with or without Gat.b, so the fault moved to
weft_buf_2, where Gat.b still binds.

Which spacings bind
-------------------

The second term of the placement objective packs devices against each other, so we
expected every entry of the table to bind somewhere in weft_buf_1. It does not. We dropped
each of the 17 entries in turn, rebuilt weft_buf_1, weft_tap and weft_bias, placed
weft_buf_2, and ran the kit's deck on every cell whose placement changed. The table below
is that experiment, made on the build before the converters were added. "Unchanged" means
the same placement (and, for the three rebuilt cells, the same GDS), and the widths are
in sites.

.. list-table::
   :header-rows: 1

   * - dropped entry
     - weft_buf_1 (13)
     - weft_tap (4)
     - weft_bias (105)
     - weft_buf_2 (23)
   * - Activ (Act.b)
     - unchanged
     - unchanged
     - devices move, Act.b flagged once
     - unchanged
   * - GatPoly (Gat.b)
     - pair moves 20 nm, Gat.b flagged once
     - unchanged
     - devices move, Gat.b flagged twice
     - devices move, Gat.b, M1.b and M1.e flagged twice each
   * - pSD (pSD.b)
     - unchanged
     - 5 sites, clean
     - devices move, clean
     - the two tails swap, M1.a and M1.b flagged
   * - SalBlock (Sal.b)
     - loads move 5 nm, Sal.b flagged once
     - 5 sites, clean
     - 104 sites, Sal.b flagged twice
     - unchanged
   * - EXTBlock (EXTB.b)
     - unchanged
     - unchanged
     - devices move, clean
     - unchanged
   * - NWell (NW.b)
     - unchanged
     - unchanged
     - devices move, NW.b flagged once
     - unchanged
   * - pSD to GatPoly (pSD.j)
     - unchanged
     - unchanged
     - 104 sites, clean
     - unchanged
   * - NWell to PolyRes
     - unchanged
     - unchanged
     - axis moves, M1.d flagged once
     - unchanged
   * - Cont, Metal1, and the other seven cross-layer entries
     - unchanged
     - unchanged
     - unchanged
     - unchanged

Only Gat.b and Sal.b move anything in weft_buf_1, and no entry changes its width. A cell
narrows only without Sal.b or pSD.j (weft_bias, by one site). Gat.b was chosen for the
fault because it is the larger violation (0.14 um against 0.18 um, where Sal.b leaves
0.41 um against 0.42 um) and because weft_buf_1 rebuilds in seconds. The entries that
bind nowhere stay in the table, since a later cell may need them.

Placements with the reserved pads
---------------------------------

After the pin pairs began to reserve their via pads, we dropped each entry in turn again
and placed each cell with devices, with no routing and no deck: a script placed the cell
and measured the least distance between two footprints' shapes of the dropped pair of
layers, on different nets. The table lists each entry that then came closer than its rule;
every other entry kept its rule in every cell. The latch's Metal1 entry was not tried,
because its routing channel replaces M1.b there. Widths are in sites.

.. list-table::
   :header-rows: 1

   * - dropped entry
     - cell (width)
     - least distance, um
   * - GatPoly (Gat.b, 0.18)
     - weft_buf_2 (23), weft_c2m (20), weft_m2c (29), weft_latch_ms (42)
     - 0.04, 0, 0, 0
   * - Metal1 (M1.b, 0.18)
     - weft_c2m (19), weft_m2c (29)
     - 0, 0
   * - Metal1 to a reserved via pad (M1.b, 0.18)
     - weft_buf_1 (13), weft_c2m (19), weft_m2c (29)
     - 0.145, 0.14, 0.165
   * - NWell (NW.b, 0.62)
     - weft_m2c (27)
     - 0.07
   * - NWell to PolyRes (0.31)
     - weft_c2m (19)
     - 0.16
   * - pSD to GatPoly (pSD.j, 0.30)
     - weft_latch_ms (42)
     - 0.25
   * - SalBlock (Sal.b, 0.42)
     - weft_latch_ms (42)
     - 0.27

In weft_buf_1 no entry of the kit's rules binds any more, so no fault of this kind can be
caught there. A distance of 0 means that the two shapes touch or overlap, which the deck
may not flag as a spacing, since it merges them; weft_buf_2's 0.04 um is a spacing the deck
must flag. A pad brought closer than M1.b breaks no kit rule, since the pad is not drawn,
and shows in the pin-access report instead. These placements were of weft_m2c with its
first output inverter (0.5 by 1.7 um). Its inverter has since been drawn four times as wide
and the cell is 41 sites wide, and the sweep has not been run on it again.

Without pSD.b, weft_buf_2's two tails swap places, which the objective values the same,
and the routing on that placement drew Metal1 width and space errors. That run was made
before the drawing learnt to fill notches and the router to keep wires from running
beside a fixed shape closer than M1.b, and it has not been repeated since.
