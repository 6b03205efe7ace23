The WEFT cell template
======================

Every WEFT cell sits in a row of its own site, WeftSite, which is 0.48 um wide and
7.56 um high. That is 18 Metal1 tracks of 0.42 um, twice the height of the kit's row,
because an MCML gate stacks a tail, a switching pair and two resistor loads between its
rails. A cell is a whole number of sites wide. The template lives in
``weft/template.py``, and the devices, the solver, the LEF writer and the tests all read
it from there.

.. figure:: weft_buf_1.png
   :width: 60%

   weft_buf_1 as drawn by ``python3 -m weft.generate``, pictured by ``make pictures``
   (``klayout -zz -r doc/picture.py``). Metal1 is blue, Metal2 purple, GatPoly red and
   Activ green.

Rails, bias track and substrate tie
-----------------------------------

VSS runs along the bottom edge and VDD along the top edge, each on Metal1 and 0.60 um
wide, centred on the edge, so 0.30 um of it lies inside the cell. Two rows that share a
rail therefore build a 0.60 um rail between them. The rails are wider than the kit's
0.44 um because MCML cells draw their tail current all the time.

VBN, the tail bias, is a 0.20 um Metal1 line centred 0.84 um above the VSS edge (track 2)
and runs from side edge to side edge. Rows flip as usual, so VBN always sits two tracks
from the VSS rail and never on a rail that two rows share. A net that has to cross VBN
does so on GatPoly or on Metal2.

Under the VSS rail every cell carries a ptap1 strip: Activ 0.30 um high, centred on the
edge, under pSD, with one contact at the centre of each site. Contacts at site centres
keep Cnt.b across any junction of two cells. The Activ reaches both side edges, so the
pSD reaches pSD.c1 (0.03 um) past them and merges with the neighbour's.

.. list-table:: Metal1 tracks, from the VSS edge
   :header-rows: 1

   * - track
     - y (um)
     - use
   * - 0
     - 0
     - VSS rail
   * - 1
     - 0.42
     - none, too close to the rail
   * - 2
     - 0.84
     - VBN
   * - 3 to 16
     - 1.26 to 6.72
     - devices and signal wires
   * - 17
     - 7.14
     - none, too close to the rail
   * - 18
     - 7.56
     - VDD rail

A via from Metal2 to a rail sits 0.25 um inside the edge, so that its Metal2 pad keeps
half of M2.b from the edge and two flipped rows that share the rail keep their vias
apart. Its Metal1 pad stands 0.055 um above the rail.

Pin pairs
---------

A differential input or output is a pin pair. The true pin is a vertical Metal1 bar on
Metal2 track k, its complement a bar on track k + 1 that reaches one Metal1 track past
the true pin at both ends. A copy of a wire moved one Metal2 pitch right and one Metal1
track up then lands on the complement in a row of either orientation, which pair routing
needs. For example, A of weft_buf_1 spans tracks 7 and 8, and A_N spans tracks 6 to 9
one pitch to the right. Cells declare SYMMETRY X only, so they flip with their row but
are never mirrored left to right, which would put the complement on the left.

In weft_buf_1 both pin pairs stand on the same two tracks, with the cell's axis of
symmetry half way between them (design review D6).

Wells and implants
------------------

NWell is drawn only in the cells with a PMOS (weft_bias, weft_m2c, weft_c2m and
weft_dff_dyn), kept 0.62 um inside both side edges and tied to VDD by ntap1. It also
stops 0.31 um (half of NW.b) below the top edge, so that the wells of two cells in rows
that share a VDD rail stay 0.62 um apart at any offset. A well drawn up to the edge met
the wells of the flipped row in part and left slivers and notches (NW.a and NW.b in
signoff's abutment check). pSD is drawn over the ptap1 strip, over each rppd and over PMOS
diffusion, and nowhere else.

Devices inside a cell
---------------------

Devices sit in bands whose height is fixed by the tracks, so the placement model moves
them only along x.

.. list-table::
   :header-rows: 1

   * - band
     - device
     - terminals
   * - tail
     - single-finger sg13_lv_nmos with a horizontal gate, source row on track 3
     - gate legs at both ends down to a contact under VBN
   * - switch
     - single-finger sg13_lv_nmos, source row on track 6, drain near track 7
     - gate pad at the end nearest the axis, on track 7
   * - load
     - folded rppd of three vertical segments, bottom head on track 9
     - top head of the first segment on the VDD rail, bottom head of the last one

Every layer keeps half of its spacing from the side edges (GatPoly keeps 0.145 um so that
a neighbour's pSD stays pSD.j from it), so any two cells abut.

Size of weft_buf_1
------------------

weft_buf_1 is 13 sites wide, 6.24 um by 7.56 um, or 47.17 um2. The width comes from the
solver line of ``make library`` ("weft_buf_1: 13 sites") and the area from the figure
``weft_buf_1.area_um2 = 47.174`` of ``signoff run signoff/weft.toml``. The kit's
sg13g2_buf_1 is 1.92 um by 3.78 um (7.26 um2, from its LEF), so the MCML buffer takes
6.5 times its area. Most of that goes to the two 4 kohm loads, each three rppd segments
of 2.295 um, and to the pin pairs, which stand between the two halves of the input pair.

Note that signoff takes a cell's height figure at the GDS bounding box, which includes the
halves of the rails outside the cell, and reports 8.16 um for weft_buf_1 (and 4.39 um
for sg13g2_buf_1). The specification row on the height stays open for that reason, and
the template check below holds the prBoundary and the LEF SIZE of every cell to 7.56 um.

Template check
--------------

``make template-check`` (``python3 -m weft.checks.template_check``, also part of
``make check``) reads every GDS under build/gds and every macro of lef/weft.lef and holds
them to the template: one prBoundary at the origin, 7.56 um high and whole sites wide,
the VSS, VDD and VBN pin shapes exactly where this page puts them, the ptap1 strip from
edge to edge with a contact in every site, pin pairs on Metal2 tracks k and k + 1 with the
complement one track longer at each end, NWell only in the cells with a PMOS and 0.62 um
inside the side edges, pSD only over ptap1, rppd and PMOS diffusion, and on the LEF side
the site, SYMMETRY X and every pin. Its expected values are written in the check itself,
apart from ``weft/template.py``, so that a change of the template shows up as a finding.
The planted fault ``tests/faults/vbn_on_vss.patch`` moves VBN onto the VSS rail, and
``signoff run`` requires the check to catch it.
