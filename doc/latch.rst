The CML latch weft_latch_ms
===========================

weft_latch_ms is transparent while CK is high. Its tail feeds a clock pair, the clock
device steers the current through the input pair while CK is high, and the clock_n device
steers it through the cross-coupled pair while CK is low, which holds the last value on
the same two rppd loads. The sizes come from the headroom study (Headroom of the latch
weft_latch_ms, section Sizes).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - what it does
   * - D, D_N
     - input
     - data pair, V0 to V1
   * - CK, CK_N
     - input
     - clock pair, V0 to V1; the latch follows D while CK is high
   * - Q, Q_N
     - output
     - Q follows D while CK is high and holds while it is low
   * - VDD, VSS, VBN
     - supply and bias
     - as in every logic cell

Layout
------

.. image:: weft_latch_ms.png

The picture is the latch's GDS from ``make library``. The devices sit in four bands, each
on fixed Metal1 tracks, with the loads beside them.

.. list-table::
   :header-rows: 1

   * - band
     - devices
     - source and drain tracks
   * - tail
     - tail (4.4 / 0.5 um)
     - 3 and 5
   * - switch
     - clock, clock_n (4 / 0.13 um)
     - 7 and 8
   * - stack
     - in, in_n (6 / 0.13 um)
     - 11 and 12
   * - cross
     - hold, hold_n (6 / 0.13 um)
     - 14 and 15
   * - load
     - load, load_n (three rppd segments each, 4 kohm)
     - heads on track 9

The plan put the input and cross-coupled pairs side by side in one band. With the 6 um
devices that the study asks for, that row was 72 sites wide, so the cross-coupled pair has
a band of its own above the input pair and the latch is 43 sites (156.0 um2). It was 42
sites (152.4 um2) until the pin pairs reserved a via pad on the end tracks of their
complement bars (Pin access, section Cells that grew).

The latch is also the slice that weft_dff_ms is composed of, so its pins sit on fixed
edge ports and it keeps Metal1 track 4 free from edge to edge for the nets of a composed
flop. The ports are on the Metal2 tracks next to the edge, the true pin first.

.. list-table::
   :header-rows: 1

   * - pair
     - edge
     - true pin tracks
     - complement tracks
   * - D, D_N
     - left, Metal2 tracks 1 and 2
     - 13 and 14
     - 12 to 15
   * - CK, CK_N
     - left, Metal2 tracks 1 and 2
     - 8 and 9
     - 7 to 10
   * - Q, Q_N
     - right, the second and first Metal2 track in from the edge
     - 10 and 11
     - 9 to 12

``make template-check`` runs weft.checks.slice_contract, which reads the drawn GDS and
fails when a pin bar is not where the table puts it or any Metal1 comes within M1.b of the
through-track. A second through-track (track 6) left no route for CK in any pin placement
we tried. One track serves the flop, where CLK_N crosses the master on it, and the flop's
slice also carries CK_N to a feed on its right edge (The master-slave flop weft_dff_ms,
section Layout).

Three changes to placement and routing were needed. The first two are switched on in the
latch's description and off in every other cell, and the third holds for every cell:

- Metal1 of two devices side by side is kept one wire and two spacings apart (0.57 um), and
  the router adds a column on the centre of each such channel, so a wire can run down
  between any two devices. Packed at M1.b, the gate pads were walled in.
- A device with no partner may be placed mirrored, so its gate pad turns towards its pin.
- The router counts two shapes of one net that the drawing bridges as one terminal group.

With every pin on an edge, no pair can be a mirror image about the axis, so the latch's
devices have no mirror partners and its nets are routed one at a time by the maze search.
The router then balances nothing between the two nets of a pair. In the build of the
commit that reserved the pin pairs' via pads, D runs 10.9 um of Metal1 where D_N meets its
gate pad at the pin, CK_N runs 7.3 um against CK's 4.0 um, and Q has 7.2 fF of wiring
capacitance in the extraction against 4.8 fF on Q_N. The Liberty carries each pin's own
figures, and the imbalance is a listed miss in signoff/pending. Every pin of the latch has
two access points in the pin-access report (Pin access).

``python3 -m weft.generate`` places the latch in 3.5 s and routes it in 1.8 s of processor
time, over the two widths it tried (42 and 43 sites), in the ``make library`` run of the
same commit.

Timing
------

These figures are read from lib/weft_tt.lib and lib/weft_ss.lib as ``make library``
wrote them at the commit that reserved the pin pairs' via pads, at the library's fastest
input transition (5 ps) and an 8 fF load. signoff's arcs check simulates every table again at one grid
point, and it passed at both corners in the same run.

.. list-table::
   :header-rows: 1

   * - arc
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - D to Q, CK high
     - 111 ps
     - 91 ps
     - 114 ps
     - 111 ps
   * - CK rising to Q
     - 131 ps
     - 149 ps
     - 138 ps
     - 179 ps

Setup and hold against the falling CK, at 20 ps of data and clock transition, are 121 ps
and -12 ps for a rising D at tt, and 138 ps and -12 ps at ss. The 42-site latch gave
104 ps and -10 ps at tt and 121 ps and -13 ps at ss.

signoff notes that it compared the latch's leakage only in the states whose DC operating
point holds, so the held states' leakage in the Liberty is our own figure alone.
