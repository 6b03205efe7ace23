Rule test
=========

Every dimension the layout generator draws comes from rules/sg13g2.toml, so a wrong value
in that table would pass straight into every cell. The rule test holds the table against
the kit's own KLayout deck. For each rule it draws one structure exactly at the rule's
value and one that misses it by one manufacturing grid step (0.005 um), and it runs the
kit's run_drc.py on both. The check is weft.checks.rule_test and it runs with
``python3 -m weft.checks.rule_test``.

The table and its reader
------------------------

Each entry of the table gives the kit's rule name, its value, the layers it binds and its
section in the SG13G2 layout rules. Values are lengths in um, except the five area rules
(Act.d, Gat.e, pSD.k, M1.d and M2.d), whose entries say ``unit = "um2"``. The reader in
``weft/rules.py`` refuses a table that the generator could not draw from, so a bad value
stops the build with the rule's name and the file instead of reaching KLayout or a cell:

- a value that is missing, not a number, zero or negative
- a length that is not a multiple of the table's grid (0.005 um), or an area that is not
  a multiple of the grid's square (0.000025 um2)
- a rule or layer that the devices, the router or the views read and the table lacks

Act.d, at 0.122 um2, is a multiple of the square but not of the grid, which is why the
reader must know which values are areas.

M1.c, the Metal1 enclosure of Cont, is 0 in the kit, so its entry carries
``may_be_zero = true``. No other entry may be zero.

``python3 -m weft.generate`` reports such a table or an unknown cell on one line and exits
with status 2 before it builds anything, and ``python3 -m weft.characterise`` does the same
for a cell of signoff/weft.toml that WEFT does not describe or an unknown corner. With
``--rules FILE`` the generator reads another table, which is how tests/test_commands.py
runs it on bad copies of the committed one. tests/test_rules.py holds the reader to each
refusal, with a value just past and just inside each limit.

What it draws
-------------

The structures go into two GDS files, build/rule_test/inside.gds and past.gds, with the
same placement in both. Each structure has its own 8 um slot, ten slots to a row, so no
structure comes within 4 um of another. Only the dimension under test changes between the
two files:

- a minimum rule (a width, a space, an enclosure or an extension) is drawn at the value
  inside and 0.005 um short of it past
- Cnt.a, V1.a and Rppd.c are both a minimum and a maximum, so each has a second pair of
  structures whose past one is 0.005 um over the value
- an area rule is drawn as a rectangle of exactly the area inside, and one side is one grid
  step shorter past (M1.d is 0.18 by 0.5 um inside and 0.18 by 0.495 um past)

Apart from that one dimension every structure must be clean, and the deck checks far more
than the table holds. For example, the Metal1 spacing test uses two boxes 0.3 um wide and
large enough for M1.d, and a Cont test puts the Cont on GatPoly or Activ under a Metal1
pad with 0.05 um endcaps. A structure with N+ Activ in the substrate carries its own
substrate tie, because the latch-up rule LU.b flags N+ Activ with no tie within 20 um. For
the same reason a P+ Activ in NWell has an NWell tie beside it, and the tie needs its Cont
before LU.a counts it. The Rppd rules and pSD.n are drawn on a complete rppd (GatPoly with
contacted heads, SalBlock over the body, pSD, EXTBlock and the PolyRes marker), and pSD.m
on a complete rsil. The rsil needs the RES marker (GDS 24/0, from the kit's DRC layer
definitions), which is the only layer we draw beyond those of the table.

A few structures are less obvious:

- NW.b is a notch in one NWell, because the deck checks NW.b only between shapes of the
  same net and a notch is always one net
- Cnt.g2 is drawn on an abutted tie with pSD over one half of the Activ. On a plain P+
  Activ the pSD already overlaps the Cont by at least 0.10 um (pSD.c1 plus Cnt.c), so the
  rule could never be missed by one step there.
- the past structure of M1.c leaves the Cont 0.005 um outside its Metal1, since the
  rule's value is zero

Controls
--------

If a layer were drawn on the wrong datatype, the deck would never see it, the inside file
would stay clean and its rules would go unflagged. The rule test therefore also draws one
control on every layer of the table. The inside control is legal and the past one must be
flagged in its own slot.

.. list-table:: Controls
   :header-rows: 1

   * - layers
     - past control
     - flagged by
   * - Activ, GatPoly, Metal1, Metal2, pSD, SalBlock, NWell, EXTBlock, nSD_block
     - a strip 0.005 um under the minimum width
     - the width rule (Act.a, Gat.a, M1.a, M2.a, pSD.a, Sal.a, NW.a, EXTB.a, nSDB.a)
   * - Cont, Via1
     - a square cut 0.005 um under its size
     - Cnt.a, V1.a
   * - Activ_pin, GatPoly_pin, Metal1_pin, Metal2_pin
     - a pin reaching 0.005 um past its drawing
     - Pin.a, Pin.b, Pin.e, Pin.f_M2
   * - nSD, PolyRes, prBoundary
     - a box 1 nm off the 5 nm grid
     - the deck's offgrid rule of the layer
   * - Metal1_text, Metal2_text
     - a label
     - none, see below

The deck reads the two text layers as labels and uses them in no rule. Its log counts the
labels of every layer it reads, so for these two layers we require the count in the log of
the past run to equal the number of labels drawn.

How it judges
-------------

run_drc.py is run once on each file, with ``--mp=1 --density_thr=1 --no_density`` and in
its own run folder. The extra rules stay enabled, so the main deck and sg13g2_maximal.drc
both run and their result databases are merged into one report for each file. We drop the
density deck because it judges the metal coverage of a whole chip, which a file of test
structures never meets, and none of its rules is in the table. The ``--table`` option would
shorten the run further, but run_drc.py then skips the extra rules, which hold most of the
table.

The reports are read by a strict parser. An element, a marker shape or a category that it
does not know fails the test, and so does a marker in any cell but the top cell. Each marker
belongs to the slot whose region (the structure's bounding box grown by 1 um) contains it.
The test passes only when all of these hold:

- run_drc.py exits 0 on the inside file (it exits 1 for violations and for its own errors
  alike, so its exit status on the past file tells us nothing)
- both reports exist and parse, and both declare the category of every checked rule, which
  shows that the deck part holding the rule ran
- the inside report holds no marker at all
- every past structure carries a marker of its own rule
- every control is flagged as the table above says
- no marker lies outside every slot

A rule marked ``checked = false`` in the table is one that the kit's deck does not check.
Its past structure must stay unflagged and is reported as a listed miss, and it fails as
soon as the deck starts to flag it. Other rules that flag a past structure are listed in
the report but do not fail it.

Results
-------

The committed report reports/rule_test.txt was made by ``python3 -m weft.checks.rule_test``
with the kit on this machine. Every one of the 65 structures and 20 controls passes, and no
rule of the table is marked as unchecked, because the deck holds a check of each one. On
one core the deck took 10.2 s on the inside file and 12.0 s on the past file.

Several past structures are also flagged by a second rule. Each of these is expected from
the way the deck is written:

.. list-table:: Past structures flagged by more than their own rule
   :header-rows: 1

   * - structure
     - also flagged by
     - reason
   * - Gat.a1
     - Gat.a
     - the short gate is also narrower than the plain GatPoly width
   * - pSD.m
     - Rsil.d
     - the deck checks both with the same derived layer
   * - pSD.n, Rppd.b
     - Rppd.b, pSD.n
     - the same check in the deck under two names
   * - Rppd.a, Rppd.e
     - Rppd.e, Rppd.a
     - both take the width of the resistor body, which is bounded by GatPoly across and
       SalBlock along
   * - Rppd.c (min)
     - Sal.e
     - the Cont is also too near the SalBlock in general
   * - Cnt.a (max)
     - CntB.a, CntB.a1
     - a Cont over 0.16 um square is read as a ContBar
   * - M1.c
     - Cnt.h, M1.c1
     - the Cont sticks out of its Metal1
   * - V1.c
     - V1.c1
     - V1.c1 also checks the 0.01 um enclosure
