The master-slave flop weft_dff_ms
=================================

weft_dff_ms is the static flop of the study: two CML latches in series, each with a clock
pair, an input pair and a cross-coupled pair (The CML latch weft_latch_ms). The master is
transparent while CLK is low and passes D to its outputs M and M_N. When CLK rises the
master holds on its cross-coupled pair and the slave opens, so Q takes the value D had at
the rising edge. While CLK is high the slave passes M to Q, and when CLK falls it holds
that value while the master follows D again. Each latch draws its own 100 uA tail from
VBN at all times, so the flop draws 200 uA whatever the clock does.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - levels
   * - D, D_N
     - input
     - MCML, VDD - VDD/3 to VDD
   * - CLK, CLK_N
     - input
     - MCML, Q takes D as CLK rises and CLK_N falls
   * - Q, Q_N
     - output
     - MCML
   * - VDD, VSS, VBN
     - supply and bias
     - as every WEFT cell

.. list-table:: How the two latches are wired
   :header-rows: 1

   * - latch pin
     - master
     - slave
   * - D, D_N
     - D, D_N
     - M, M_N
   * - CK, CK_N
     - CLK_N, CLK
     - CLK, CLK_N
   * - Q, Q_N
     - M, M_N
     - Q, Q_N

The schematic is cells/weft_dff_ms.cdl, written by hand and flat, with every device named
after its latch.

Layout
------

The flop is composed of two slices, as WEFT architecture asks for cells larger than one
latch (section Cells). The latch's description, with one more terminal described below, is
placed and routed once as a slice of 43 sites (42 gave no routing, as for the library's
latch), and the flop sets two copies of it side by side, the master on the left. Its own routing model then joins
only the four nets that still fall apart, with the slices' shapes standing as fixed
metal. The flop is 86 sites wide (312.1 um2).

.. image:: weft_dff_ms.png

The latch's ports decide where the slices meet. D and CK sit on the latch's left edge and
Q on its right, so with the master on the left the master's Q pair meets the slave's D
pair across the seam, and those two nets need only a few microns of wire. The slave's
clock pins, however, sit at the seam while the master's sit at the flop's left edge, so
both clock nets must reach across the master. The slice carries one of them and the flop
the other:

- The slice used in the flop is the library's latch with one more terminal, a feed that
  carries CK_N on Metal1 track 6 to a stub at its right edge. The slice's own router
  routes CK_N to it. In the master CK_N is CLK, so CLK crosses the master inside the
  slice and leaves the feed on track 6 into the slave's CK wiring at the seam.
- CLK_N runs on the master's through-track, Metal1 track 4, which the slice keeps free of
  its own metal from edge to edge. It joins the slave's CK_N pin at the seam and the
  master's CK wiring at the flop's left end.
- M leaves the master's Q bar on Metal2 past the end of the longer Q_N bar and reaches the
  slave's D bar on track 13, and M_N runs on track 12.

The slave is placed as drawn, not as the master's mirror that WEFT architecture (section
Cells) and design review R3-4 propose. Because the latch's D and CK share one edge, a
mirrored slave would turn its Q edge towards the master's Q edge, and the master's Q pair
would then have to cross the whole slave. Carrying both clock nets inside the slice did
not work either. A feed for CK as well left one of the slice's nets (D, CK or SD) without
a route at every width up to 45 sites, for feeds on tracks 6 to 8, and so did a second
through-track on track 5, 6, 10, 15 or 16 (S, CK or D).

The flop's pins are the slices' own bars where they fit the pin template: the master's D
pair, the slave's CK pair (CLK and CLK_N) and the slave's Q pair. The master's clock bars
are not pins, because their true bar carries CLK_N. Every pin has at least two access
points in the pin-access report (Pin access).

``weft.checks.slice_contract`` holds the drawn slice (build/slices) to its ports, its
through-track and its feed, and tests/test_flop_solver.py holds the composed flop as the
solver's test case for composed cells. There, Metal1 of another net laid along the
master's through-track leaves the flop's routing infeasible, so a slice that takes its
own through-track fails the build, while the same metal across the slave leaves CLK_N on
its track.

``python3 -m weft.generate`` prints the slice's and the flop's solver times on lines of
their own. In the library build of the commit that added the flop, the slice was placed
in 0.9 s and routed by the maze search in 1.9 s of processor time, and the routing
between the slices was proved optimal in 9.8 s, which includes building its model. The
flop therefore takes 12.6 s of solver time on one core, against the target of a minute.

Timing and current
------------------

The figures below come from lib/weft_tt.lib and lib/weft_ss.lib as the same build wrote
them, and the kit flop's from the kit's own Liberty at the same corners
(sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C). Clock-to-Q is read at
the library's smallest input slew (5 ps) and 8 fF. The kit's tables start at 18.6 ps, so
its figure at 5 ps is extrapolated linearly from its first two slews. Setup and hold are
taken at 20 ps on data and clock, which for the kit lies between its points at 18.6 and
516 ps. Each library times its cell at its own thresholds: a WEFT output at 83.33% of VDD
and a WEFT input at 83.33% of its own swing (Characterisation, section Thresholds), the
kit's pins at half of VDD. Setup and hold of D rising come first and of D falling second.

.. list-table::
   :header-rows: 1

   * - figure
     - weft_dff_ms, tt
     - weft_dff_ms, ss
     - sg13g2_dfrbp_1, tt
     - sg13g2_dfrbp_1, ss
   * - CLK to Q rising
     - 140.7 ps
     - 147.7 ps
     - 201.6 ps
     - 314.5 ps
   * - CLK to Q falling
     - 160.5 ps
     - 191.0 ps
     - 181.8 ps
     - 288.6 ps
   * - setup
     - 221.0 and 189.5 ps
     - 253.8 and 223.2 ps
     - 112.7 and 115.1 ps
     - 188.6 and 183.5 ps
   * - hold
     - 45.6 and 49.4 ps
     - 53.8 and 61.6 ps
     - -56.5 and -31.9 ps
     - -93.2 and -46.6 ps
   * - static current
     - 205.8 uA
     - 159.1 uA
     - 0.47 nA
     - 2.4 nA
   * - area
     - 312.1 um2
     - 
     - 52.6 um2
     - 

The static current is the Liberty's leakage power over VDD and is the same in every clock
state, because each latch steers its whole tail into one side or the other. signoff's arcs
check simulates it again at each corner. By hand it is two latch tails, and it is exactly
twice the latch's own figure (102.9 uA at tt and 79.5 uA at ss). At ss the replica bias
sets a smaller tail for the larger load resistance, which keeps the swing.

The MCML flop is faster from its clock than the kit's flop at both corners, and slows far
less from tt to ss, because its swing and its stack stay the same. Its setup and hold are
longer. The setup and hold searches push clock-to-Q out by 10% and judge Q after the edge
(Characterisation). A likely cause of the positive hold, which no run has separated, is
that D changing just after the edge still moves the master's outputs a little before its
cross-coupled pair has taken over, and the slave, open by then, passes that on to Q as a
later edge.

Hand check of clock-to-Q
------------------------

When CLK rises, the master has settled on D and holds, and the slave opens onto M. So
clock-to-Q is one latch's clock-to-Q, with the slave driving the same 8 fF, and not two
latch delays in series. From the latch's own tables at the same slew and load (The CML
latch weft_latch_ms, section Timing):

.. list-table::
   :header-rows: 1

   * - corner and edge
     - latch CK to Q
     - latch D to Q plus CK to Q
     - flop CLK to Q
   * - tt, Q rising
     - 131.1 ps
     - 241.8 ps
     - 140.7 ps
   * - tt, Q falling
     - 148.7 ps
     - 239.5 ps
     - 160.5 ps
   * - ss, Q rising
     - 138.4 ps
     - 252.1 ps
     - 147.7 ps
   * - ss, Q falling
     - 179.4 ps
     - 290.6 ps
     - 191.0 ps

The flop is 6 to 8% slower than the single latch. Its slice is routed apart from the
library's latch, and the slave reads outputs that the master's own clock pair disturbs at
the same edge, but no run has separated the two. Two latch delays would be 1.5 to 1.7
times the flop's figure. tests/test_flop_figures.py holds every
clock-to-Q of the committed Liberty within 25% of the latch's and under three quarters of
two latch delays, so a factor of two either way fails.

Clock pins
----------

CLK and CLK_N each load two latch clock gates (16.5 fF at tt from the latch's own pin
capacitances), but CLK_N also runs the length of the master on its through-track, so the
Liberty gives 27.1 fF on CLK_N against 21.3 fF on CLK at tt. The driver then sees an
unbalanced pair. The test that holds the two within 10% is a listed miss in
signoff/pending (miss:flop:clock-pair-balance).

The Q and Q_N swap fault
------------------------

tests/faults/q_qn_swap.patch is a deliberate test bug that swaps Q and Q_N on the slave's
devices in cells/weft_dff_ms.cdl. signoff replays it as a fault on every run, and its LVS
of the flop fails. The same patch applied to a copy must also fail the schematic-level
testbench benches/dff_ms_schematic.sp, which clocks the hand schematic through eight
rising edges at 500 MHz with D changing after both edges and samples Q and Q_N before
every rising edge. tests/test_dff_ms_schematic.py runs it on the committed schematic at tt
and ss, where every sample is right, and on the patched copy, where all eight are wrong.
``make check`` prints both catches after signoff's verdict.

The swing row dff_ms_swing is measured by the dc bench on the extracted flop, holding
either value with CLK low. In the ``make check`` run of the commit that added the flop, its
eight values lay between 92.96% of VDD/3 (ss) and 100.64% (tt), the same as the latch's.
