Pin access
==========

The router reaches a WEFT signal pin from Metal2 through a single Via1, and it can only
place that via where a Metal2 track crosses a Metal1 track. We count these crossings on
each signal pin (USE SIGNAL in lef/weft.lef) and require at least two a pin, so the
router always has a choice of point. The check is weft.checks.pin_access. It reads
the cell list and the pin rects from the library LEF and the drawn shapes from
build/gds, so a new cell is covered as soon as its macro is in the LEF.

Access points
-------------

The tracks are those of the kit's technology LEF. Metal1 tracks run horizontally at
y = j × 0.42 um and Metal2 tracks vertically at x = k × 0.48 um, both counted from the
cell origin. A crossing (x, y) is a candidate when a Via1 cut centred on it lies inside
one of the pin's LEF rects. The router knows the pin only by these rects, because the
rest of the drawn Metal1 is OBS in the LEF. A cut on a wire drawn in one piece with the
pin bar is therefore of no use to the router and is not counted. The via's Metal1 pad can
still reach past the rect, since the router may extend the pin that way.

A candidate is a legal point when at least one of the kit's four Via1 shapes fits there.
Each shape is the 0.19 um cut with a Metal1 pad and a Metal2 pad around it. The pads come
from the enclosure rules V1.c, V1.c1, M2.c and M2.c1 of rules/sg13g2.toml, which gives
the kit's own sizes.

.. list-table:: Via1 shapes, pad width by height in um
   :header-rows: 1

   * - shape
     - Metal1 pad
     - Metal2 pad
   * - Via1_XX
     - 0.29 × 0.21
     - 0.29 × 0.20
   * - Via1_XY
     - 0.29 × 0.21
     - 0.20 × 0.29
   * - Via1_YX
     - 0.21 × 0.29
     - 0.29 × 0.20
   * - Via1_YY
     - 0.21 × 0.29
     - 0.20 × 0.29

A shape fits when all of these hold:

- its Metal1 pad is at least M1.b (0.18 um) from each Metal1 polygon of the cell other
  than the pin's own, rails included
- its Metal2 pad is at least M2.b (0.21 um) from each Metal2 shape of the cell
- its cut is at least V1.b (0.22 um) from each Via1 cut of the cell
- both pads lie between x = 0 and the LEF width of the cell

Distances are measured in a straight line, so two corners that face each other diagonally
are judged by their true distance. The pad overlaps the pin and merges with the pin's
drawn Metal1 polygon (the one that contains the LEF rect), so only the other polygons
matter. The pin bar's own spacing is left to the DRC deck. The wide-metal rule M1.e does
not arise, because a pad is far shorter than the 1.0 um parallel run it needs. All numbers
are read from rules/sg13g2.toml except the two track pitches and the limit of two points,
which are written in the check.

Pin pairs
---------

A differential pin pair is routed as two wires side by side, the complement one Metal2
pitch right of the true wire and one Metal1 track above it. In a flipped (FS) row the
same pair of wires crosses the cell upside down, so the complement lies one track below
the true wire in cell coordinates. We therefore count a point (x, y) of a true pin P only
when both (x + 0.48, y + 0.42) and (x + 0.48, y − 0.42) are legal points of its
complement P_N. A pin is a true pin when the cell also has a pin of the same name ending
in _N. The complement and any pin without a partner count their legal points plainly
(kind single in the report, such as the CMOS pins of the converters).

For example, a true pin with points on tracks 7 and 8 of Metal2 track 6 needs its
complement on Metal2 track 7 at tracks 6, 7, 8 and 9. The template draws the complement
bar one track longer than the true bar at both ends for this reason.

Reserved via pads
-----------------

A true pin's point counts only where its copy lands on an end track of the complement bar
in one of the two row orientations, and an end track is where a via has the least room:
the bar ends 0.105 past the track's centre, so the tall Metal1 pad of Via1_YX and Via1_YY
(0.29 along the bar) reaches 0.04 past the bar's end, and the wide pad of Via1_XX and
Via1_XY (0.29 across the bar) reaches 0.04 past each of its sides. Metal1 of another net
that keeps only M1.b from the bar itself can therefore still come within M1.b of both
pads. Before the repair this left weft_buf_1 A and Y and weft_c2m Y with no point, and
weft_m2c A and weft_latch_ms CK with one. On every end track that failed, the nearest
Metal1 of another net came 0.14 to 0.17 from the pads, against M1.b of 0.18.

The cells now keep one of the two pads clear on every end track of a complement bar.

- The pin pair's footprint (weft/layout/footprint.py, ``pin_pair``) reserves the wide
  pad on each end track of the complement: Metal1 of the complement's net, 0.29 by 0.21
  and centred on the crossing, which is not drawn. The placement keeps the Metal1 of
  every other footprint at least M1.b from it, as from drawn Metal1.
- The routing model (weft/layout/route.py, ``reserved_pads``) keeps the Metal1 of other
  nets at least M1.b from the wide pad, or, where the tall pad keeps M1.b from every
  fixed shape of another net, from the tall pad instead, and chooses between the two
  for each end. The maze search, which routes the latch, keeps the wide pad. The fills
  that the drawing adds for each net's own rules keep M1.b from the pad that the
  routing kept.

With both end tracks of the complement legal, each point of the true pin has its copy in
rows of both orientations, as long as the true pin's own crossings and the complement's
middle crossings are legal, which the check still judges.

Cells that grew
---------------

Where a cell's routing model finds no routing at the least width that the placement
reaches, the build places it one site wider and tries again, up to three sites
(weft/layout/build.py). At a width that is not the last one tried, a width is given up on
as soon as the model's first pass finds nothing (Solver time, section Widths). Three cells
grew. Cell area is a figure the library is compared on, so each is listed with its old
and new width; the buffers kept theirs.

.. list-table:: Widths before and after the repair
   :header-rows: 1

   * - cell
     - old width
     - new width
     - old area, um2
     - new area, um2
   * - weft_buf_1
     - 13 sites, 6.24 um
     - 13 sites, 6.24 um
     - 47.17
     - 47.17
   * - weft_buf_2
     - 23 sites, 11.04 um
     - 23 sites, 11.04 um
     - 83.46
     - 83.46
   * - weft_m2c
     - 29 sites, 13.92 um
     - 31 sites, 14.88 um
     - 105.24
     - 112.49
   * - weft_c2m
     - 19 sites, 9.12 um
     - 21 sites, 10.08 um
     - 68.95
     - 76.20
   * - weft_latch_ms
     - 42 sites, 20.16 um
     - 43 sites, 20.64 um
     - 152.41
     - 156.04

The reasons, from ``python3 -m weft.generate`` on this machine and from runs of the same
models with the router's pad rule taken out. These runs were made with the first pass at
5 units and before the router refused nodes that leave a bridge narrower than M1.a (Solver
time, sections Routing and Times); the build as committed grows the same three cells to
the same widths.

- weft_m2c. The placement keeps the input pair's tail strip M1.b from the reserved pad on
  the lower end of A_N, where it had come 0.165 from it. At 29 sites the routing model
  ended unknown and at 30 it proved that no routing exists. With the router's pad rule
  taken out, and the same placements, it ended the same way at both widths, so the cell
  grew for the placement's sake. It routes at 31 sites.
- weft_c2m. The placement now reaches 20 sites, not 19, because a link of the Y_N load
  and the tail strip both keep M1.b from the reserved pads (they had come 0.145 and 0.14
  from them). At 20 sites the routing model ended unknown, with or without the router's
  pad rule. A run of the same model with six times both limits found a routing at 20
  sites: its first pass found one after 85 s, and the whole run took 218 s. That is well
  over the minute a cell that the solver aims for, so the cell is 21 sites wide.
- weft_latch_ms. At 42 sites the maze search found no path for D, which had passed 0.14
  from the wide pad on the upper end of CK_N and must now go round it. It routes at
  43 sites.

Results
-------

The table below copies the report reports/pin_access.txt, which was made from
the current build/gds and lef/weft.lef by
``python3 -m weft.checks.pin_access --report reports/pin_access.txt``.

.. list-table:: Legal access points
   :header-rows: 1

   * - cell
     - pin
     - kind
     - points
   * - weft_buf_1
     - A
     - true
     - 2
   * - weft_buf_1
     - A_N
     - complement
     - 4
   * - weft_buf_1
     - Y
     - true
     - 2
   * - weft_buf_1
     - Y_N
     - complement
     - 4
   * - weft_buf_2
     - A
     - true
     - 2
   * - weft_buf_2
     - A_N
     - complement
     - 4
   * - weft_buf_2
     - Y
     - true
     - 2
   * - weft_buf_2
     - Y_N
     - complement
     - 4
   * - weft_m2c
     - A
     - true
     - 2
   * - weft_m2c
     - A_N
     - complement
     - 4
   * - weft_m2c
     - Y
     - single
     - 2
   * - weft_c2m
     - A
     - single
     - 2
   * - weft_c2m
     - Y
     - true
     - 2
   * - weft_c2m
     - Y_N
     - complement
     - 4
   * - weft_latch_ms
     - D
     - true
     - 2
   * - weft_latch_ms
     - D_N
     - complement
     - 4
   * - weft_latch_ms
     - CK
     - true
     - 2
   * - weft_latch_ms
     - CK_N
     - complement
     - 4
   * - weft_latch_ms
     - Q
     - true
     - 2
   * - weft_latch_ms
     - Q_N
     - complement
     - 4
   * - weft_dff_ms
     - D
     - true
     - 2
   * - weft_dff_ms
     - D_N
     - complement
     - 4
   * - weft_dff_ms
     - CLK
     - true
     - 2
   * - weft_dff_ms
     - CLK_N
     - complement
     - 4
   * - weft_dff_ms
     - Q
     - true
     - 2
   * - weft_dff_ms
     - Q_N
     - complement
     - 4
   * - weft_dff_dyn
     - D
     - true
     - 2
   * - weft_dff_dyn
     - D_N
     - complement
     - 4
   * - weft_dff_dyn
     - CK
     - single
     - 2
   * - weft_dff_dyn
     - Q
     - true
     - 2
   * - weft_dff_dyn
     - Q_N
     - complement
     - 4

Every signal pin has at least two points, so the library meets the limit. Each true pin
has exactly two, the crossings of its bar, and each complement has all four of its tracks.
CK of weft_dff_dyn, the clock slice's single pin, had one point in the drawing of the flop
before its second clock inverter was made smaller, and has two in the drawing committed
now.
The report names weft_buf_1 A as the worst pin, because it is the first of the pins with
the least count.

Hand count of weft_buf_1 pin A
------------------------------

We read the shapes below from build/gds/weft_buf_1.gds with klayout.db, with each layer
merged as the check merges it, and the pin rects from lef/weft.lef. Lengths are in um.
Each Metal1 shape is named by its net, which we took from the placement and routing of
the same build. The tail net S joins the drain of MNtail to the sources of the input
pair. The count was made after the repair; the section Reserved via pads gives the
distances that had failed before it.

The LEF rect of A runs from x 2.775 to 2.985 and from y 2.835 to 3.465. Only Metal2 track
6 (x 2.88) passes through it, and Metal1 tracks 7 (y 2.94) and 8 (y 3.36) are the only
ones whose 0.19 cut fits inside it, with 0.01 to spare at each end. The A_N rect runs
from x 3.255 to 3.465 and from y 2.415 to 3.885, on Metal2 track 7 (x 3.36), over tracks
6 to 9.

The only Metal2 in the cell is a strap on track 4 (x 1.92) that ties the tail source to
the VSS rail through two Via1 cuts. Every Metal2 pad below lies at least 1.00 from it and
every cut at least 1.10 from its cuts, so neither Metal2 nor Via1 limits any point of A
or A_N, and the table gives only the Metal1 distances.

.. list-table:: Candidates of A and A_N, nearest Metal1 of another net in um
   :header-rows: 1

   * - point
     - wide pads (Via1_XX, Via1_XY)
     - tall pads (Via1_YX, Via1_YY)
     - legal
   * - A (2.88, 2.94)
     - 0.180, drain strip of in (Y_N), ending at x 2.555
     - 0.220, the same strip
     - yes
   * - A (2.88, 3.36)
     - 0.230, the A_N bar
     - 0.244, the corner of the same strip at (2.555, 3.11)
     - yes
   * - A_N (3.36, 2.52), lower end
     - 0.180, source strip of in_n (S), from x 3.685, y 2.415 to 2.625
     - 0.170, drain of MNtail (S), y 1.93 to 2.205
     - yes, wide pads
   * - A_N (3.36, 2.94)
     - 0.180, drain strip of in_n (Y), from x 3.685
     - 0.220, the same strip
     - yes
   * - A_N (3.36, 3.36)
     - 0.230, the A bar
     - 0.244, the corner of the same strip at (3.685, 3.11)
     - yes
   * - A_N (3.36, 3.78), upper end
     - 0.210, routed Y wire on track 10, y 4.095 to 4.305
     - 0.170, the same wire
     - yes, wide pads

Both end tracks of A_N keep their wide pads clear. At the lower end the tall pad was
never offered, because the drain of MNtail, a fixed shape, comes 0.170 from it; at the
upper end the routing model chose the wide pad and ran Y on track 10, 0.170 from where
the tall pad would be. The wide pad at the lower end comes exactly M1.b from the source
strip of in_n, because the placement kept the strip that far from the reserved pad;
before the repair the strip was 0.015 nearer. A shape fits at M1.b exactly, so the lower
end is legal.

The pair rule then finds both points of A. The point at y 2.94 needs A_N at y 3.36 in an
N row and at y 2.52 in an FS row, and the point at y 3.36 needs A_N at y 3.78 and 2.94.
All four are legal, so A counts two points, as the report has it, and A_N counts all four
of its tracks.

Running the check
-----------------

``python3 -m weft.checks.pin_access`` prints the report and ``--report PATH`` also writes
it to a file. ``--gds`` and ``--lef`` point the check at other inputs, which the tests
use. The report is written before the limit is applied, so a failing library still gets
its table.

.. list-table:: Exit status
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - every signal pin has at least two points
   * - 1
     - a pin has fewer, and each such pin is named on stderr
   * - 2
     - an input is missing or cannot be read, a LEF line cannot be parsed, a cell in the
       LEF has no GDS, a pin has a port on a layer other than Metal1, a pin rect lies in
       no Metal1 shape, a Metal1, Metal2 or Via1 shape of the GDS is not Manhattan, or
       the LEF has no signal pin

The test suite compares a fresh report of build/gds and lef/weft.lef with the committed
one, so the report must be written again after any change to the cells.
