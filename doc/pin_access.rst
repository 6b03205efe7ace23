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
     - 0
   * - weft_buf_1
     - A_N
     - complement
     - 2
   * - weft_buf_1
     - Y
     - true
     - 0
   * - weft_buf_1
     - Y_N
     - complement
     - 3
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
     - 1
   * - weft_m2c
     - A_N
     - complement
     - 3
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
     - 0
   * - weft_c2m
     - Y_N
     - complement
     - 2

The true pins A and Y of weft_buf_1 have no point, weft_m2c A has one and weft_c2m Y has
none, so the library as drawn fails the limit. The report names weft_buf_1 A as the worst
pin, because it is the first of the pins with no point. The complement bars end 0.105
past the centre of their end tracks, and a Y pad on an end track sticks out 0.04 beyond
the bar. Metal1 of another net is drawn 0.21 beyond both ends of the A_N bar and beyond
the lower end of the Y_N bar, so the pad comes within 0.17 of it, which is under M1.b.
The complement then loses an end track that the pair rule needs, as the hand count below
shows. weft_buf_2 passes with two points on each true pin.

The true pins of the two converters fall below the limit of two for the same reason as
those of weft_buf_1, a copy that lands on an end track of the complement bar. We read their
shapes from build/gds/weft_m2c.gds and build/gds/weft_c2m.gds with klayout.db as in the
hand count below, and the counts agree with the report. In weft_m2c the point (6.72, 2.94)
of A needs A_N at (7.20, 2.52) in an FS row, where the X pads come 0.165 from the tail wire
at x 7.51 and the Y pads 0.17 above the tail wire at y 2.205. The upper end track of A_N
(7.20, 3.78) is legal with the X pads, so A keeps its point at (6.72, 3.36). In weft_c2m
the lower end track of Y_N (3.36, 2.52) meets the tail net in the same way (0.14 from the
X pads, 0.17 from the Y pads). The upper one (3.36, 3.78) comes 0.145 from a link of the
Y_N load at x 3.65 with the X pads and 0.17 from the internal A_N wire at y 4.095 with the
Y pads, so Y counts no point.

Hand count of weft_buf_1 pin A
------------------------------

We read the shapes below from build/gds/weft_buf_1.gds with klayout.db, with each layer
merged as the check merges it, and the pin rects from lef/weft.lef. Lengths are in um.
Each Metal1 polygon is named by its net, traced through Cont to the devices. The tail
net joins the drain of MNtail to the sources of the input pair.

The LEF rect of A runs from x 2.775 to 2.985 and from y 2.835 to 3.465. Only Metal2 track
6 (x 2.88) passes through it, and Metal1 tracks 7 (y 2.94) and 8 (y 3.36) are the only
ones whose 0.19 cut fits inside it, with 0.01 to spare at each end. The drawn polygon of A
adds a stub 0.025 wide on each side of the rect (x 2.75 to 2.775 and x 2.985 to 3.01, from
y 2.835 to 3.045). The stubs are too narrow for a cut and add no point.

The only Metal2 in the cell is a strap on track 4 (x 1.92) from y -0.145 to 1.405, which
ties the tail source to the VSS rail through two Via1 cuts centred at y 0 and 1.26. The
lowest Metal2 pad of A starts 1.39 above the top of the strap and 0.755 to the right of
it, which is 1.58 on the diagonal, and the nearest cut of A is 1.68 from the upper strap
cut. Neither Metal2 nor Via1 limits any point of A, A_N, Y or Y_N.

At (2.88, 2.94) the X pads of Metal1 (x 2.735 to 3.025, y 2.835 to 3.045) come 0.165 from
the Y_N wire that ends at x 2.57 (y 2.835 to 3.11), so Via1_XX and Via1_XY are out. The Y
pad (x 2.775 to 2.985, y 2.795 to 3.085) keeps 0.205 from that wire and 0.245 from the
stub of A_N at x 3.23, so Via1_YX and Via1_YY fit.

At (2.88, 3.36) all four shapes fit. The X pad (y 3.255 to 3.465) is nearest to the
corner of the same Y_N wire at (2.57, 3.11), 0.220 away on the diagonal, and keeps 0.23
from the Y_N stem at x 2.505 and from A_N at x 3.255. The Y pad (y 3.215 to 3.505) keeps
0.230 from that corner and 0.251 from the corner of the Y_N piece at (2.59, 3.675). A
therefore has two legal points of its own, as the check finds before the pair rule. The
table lists each shape at the two candidates with the nearest shape of each layer.

.. list-table:: Candidates of A, distances in um
   :header-rows: 1

   * - point
     - shape
     - nearest other Metal1
     - nearest Metal2
     - nearest Via1 cut
     - verdict
   * - (2.88, 2.94)
     - Via1_XX
     - 0.165, Y_N
     - 1.60
     - 1.68
     - fails M1.b
   * - (2.88, 2.94)
     - Via1_XY
     - 0.165, Y_N
     - 1.58
     - 1.68
     - fails M1.b
   * - (2.88, 2.94)
     - Via1_YX
     - 0.205, Y_N
     - 1.60
     - 1.68
     - fits
   * - (2.88, 2.94)
     - Via1_YY
     - 0.205, Y_N
     - 1.58
     - 1.68
     - fits
   * - (2.88, 3.36)
     - Via1_XX
     - 0.220, Y_N
     - 1.99
     - 2.06
     - fits
   * - (2.88, 3.36)
     - Via1_XY
     - 0.220, Y_N
     - 1.96
     - 2.06
     - fits
   * - (2.88, 3.36)
     - Via1_YX
     - 0.230, Y_N
     - 1.99
     - 2.06
     - fits
   * - (2.88, 3.36)
     - Via1_YY
     - 0.230, Y_N
     - 1.96
     - 2.06
     - fits

The pair rule moves these points to Metal2 track 7 (x 3.36) of A_N. The point at y 2.94
needs A_N at y 3.36 and 2.52, and the point at y 3.36 needs A_N at y 3.78 and 2.94. The
A_N bar runs from y 2.415 to 3.885, so a cut on track 6 or 9 has only 0.01 of bar past it
and the Y pad sticks out 0.04 beyond the bar end. The two middle points of A_N are legal
for the same reasons as those of A, mirrored about the pair (0.165 from the Y wire at
x 3.67 for the X pad at y 2.94, and at least 0.205 for every other pad).

.. list-table:: The end tracks of A_N
   :header-rows: 1

   * - point
     - needed by
     - Y pad (Via1_YX, Via1_YY)
     - X pad (Via1_XX, Via1_XY)
   * - (3.36, 2.52)
     - (2.88, 2.94) in an FS row
     - y 2.375 to 2.665, 0.17 above the tail wire at x 1.29 to 4.95, y 1.93 to 2.205
     - x 3.215 to 3.505, 0.165 from the tail wire at x 3.67 to 5.63, y 2.415 to 2.625
   * - (3.36, 3.78)
     - (2.88, 3.36) in an N row
     - y 3.635 to 3.925, 0.17 below the Y wire at x 2.775 to 3.885, y 4.095 to 4.305
     - x 3.215 to 3.505, 0.145 from the Y piece at x 3.65 to 3.945, y 3.675 to 3.885

Both end points of A_N fail M1.b with every shape, so neither point of A has its copy in
both rows and A counts no point. A_N keeps its two middle points (y 2.94 and 3.36), which
matches the report.

Y fails in the same way. Its LEF rect (x 2.775 to 2.985, y 4.935 to 5.565) holds tracks 12
(y 5.04) and 13 (y 5.46) on Metal2 track 6. The Y_N polygon wraps round the Y bar, with a
stem from x 2.355 to 2.565 on its left and a wire from y 5.775 to 5.985 above it. At
(2.88, 5.46) the X pads come 0.17 from the stem and the Y pad (y 5.315 to 5.605) comes 0.17
from the wire above, so no shape fits. At (2.88, 5.04) the X pads are again 0.17 from the
stem, but the Y pad keeps 0.21 from it and the point is legal.

That point needs Y_N at (3.36, 5.46) in an N row, which is legal, and at (3.36, 4.62) in an
FS row. The latter is the lower end track of the Y_N bar (y 4.515 to 5.985). Its Y pad
(y 4.475 to 4.765) comes 0.17 above the Y wire that tops out at y 4.305, and its X pad
(x 3.215 to 3.505) comes 0.17 from the Y stem that starts at x 3.675, so Y counts no point.

The drawn polygon of Y continues below the rect as a stem (y 4.305 to 4.935) down to the
wire at y 4.095 to 4.305. Vias would fit there at (2.88, 4.20), (2.88, 4.62) and
(3.36, 4.20), but these lie outside the LEF rect and do not count. Y_N keeps its points at
y 5.04, 5.46 and 5.88 with the Y pad, which keeps 0.21 from the Y stem on each of them
while the X pad comes 0.17 from it. That gives the three points of the report. The upper
end track at y 5.88 survives because no Metal1 of another net lies within M1.b of the
upper end of the Y_N bar.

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
