The library's routed block
==========================

weft_block takes a CMOS input through weft_c2m into an MCML pair and passes it down four
buffers (weft_buf_1 and weft_buf_2 in turn) into weft_latch_ms, whose clock pair comes from
a second CMOS input through another weft_c2m. Four more buffers carry the latch's output to
weft_m2c, which turns it back into a CMOS output, all on one weft_bias. It is placed and routed by OpenROAD-flow-scripts from
our LEF, Liberty and GDS. It is the block that ``signoff run`` judges in its routed check,
so it holds every row cell of the library: the converters, the buffers, the latch and the
bias cell from the netlist, weft_tap from the tap script and the three fill cells from the filler
step. A new row cell goes into
flow/weft_block.v when it lands.

.. image:: weft_block.png

The picture is the block's GDS (``make pictures``). The orange columns are the Metal4
supply straps, the narrow ones beside the tap columns are the VBN straps, and the rows'
Metal1 rails run across. The bias cell sits in the top row, and the converters and the
buffer chain fill the two rows below it.

Flow
----

``make block`` runs the flow from scratch in build/orfs with flow/config.mk, which names
our own platform in flow/platform. The platform takes the kit's technology LEF and RC
data from the ihp-sg13g2 platform of ``$FLOW_HOME`` and replaces everything that
depends on the cells.

.. list-table::
   :header-rows: 1

   * - step
     - what we do
   * - netlist
     - flow/weft_block.v is read as written (``SYNTH_NETLIST_FILES``), and every
       instance and net is marked do-not-touch, because the flow's buffer removal would
       take a weft_buf for a plain buffer and its dead-logic pass would drop weft_bias
   * - floorplan
     - three rows of 240 WeftSite sites, with the core origin on the Metal2 grid and one
       row height up, as the floorplan requires
   * - tracks
     - flow/tracks.tcl, with Metal2 and Metal4 at an x pitch of 0.48 um and Metal1,
       Metal3 and Metal5 at a y pitch of 0.42 um from the core origin
   * - taps
     - flow/tapcell.tcl puts weft_tap at both ends of every row and every 120 sites
       (57.6 um), in columns over the rows, with a weft_fill_2 beside each tap as the VBN
       strap site; the pitch leaves room for weft_bias (105 sites) between two columns
   * - supplies
     - flow/pdn.tcl and flow/vbn_straps.tcl, below
   * - placement
     - the detailed placer may not mirror a cell left to right (the cells have SYMMETRY X
       only), so its mirroring pass is left out
   * - repair and clock tree
     - left out, because the library has no single-input buffer, and the latch's clock comes
       from a port through weft_c2m with no clock tree
   * - routing
     - Metal2 to Metal5
   * - fill
     - weft_fill_4, weft_fill_2 and weft_fill_1

Supplies
--------

Every row boundary carries a 0.60 um Metal1 followpin rail. Metal4 straps of VDD and of
VSS, 1.26 um wide, stand every 14.4 um for each net, interleaved 7.2 um apart, and every
junction of a strap and a rail has a via array of three cuts on each of Via1, Via2 and
Via3. Each strap is centred on a Metal2 track, so its Via1 cuts at a rail sit on the
tracks where the cells put their own rail vias. The cells put those vias on the rail's
centre line, so a cell's via either is the strap's cut or lies a whole track beyond the
strap's Metal2 pad.

VBN runs along each row on the cells' own Metal1 track. A 0.40 um Metal4 strap stands at
each VBN strap site, at both core edges and at 57.6 um, and a stack of one-cut vias
(Via1_XY_s, Via2_YX_s, Via3_XY) joins it to every row's VBN track inside the
weft_fill_2, where nothing else is drawn. The rows' VBN tracks therefore make one net,
in the layout as in the database, driven by the one weft_bias.

Figures
-------

``make block`` prints the flow's run time and the figures of its metric files
(weft.checks.block_figures), and ``make check`` runs the rail-current estimate
(weft.checks.rail_current). These are from ``make block`` on the cells of the commit
that reserved the pin pairs' via pads (Pin access, section Reserved via pads), on two
cores, with another solver run beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - run time
     - 40 s
   * - routing violations
     - 0
   * - wire length
     - 332 um
   * - utilisation
     - 55.7%
   * - instances
     - 13 logic, converter, latch and bias cells, 9 taps, and 95 fill cells (9 of them
       VBN strap sites)
   * - worst rail current
     - 0.590 mA per um, VDD at y = 15.12 um beside the strap at x = 109.44 um
   * - via cuts at every junction
     - 3 on each level

signoff's routed check passes on this block, with 204 devices matched in LVS (``make check``
on the commit that reserved the pin pairs' via pads).

Rail current
------------

MCML cells draw their tail current all the time, and a rail inside the block serves the
rows on both sides. The estimate takes each cell's static current from the Liberty
(leakage power over the nominal voltage, the larger of tt and ss), puts it at the
cell's centre, and splits it between the two neighbouring straps of the rail's net by
the lever rule. The largest current sits right beside a strap, and it is divided by the
rail width and held to the kit's 1 mA per um of Metal1.

By hand, for the worst point of the run above: the VDD rail at y = 15.12 um serves rows 0
and 1, and its straps stand at x = 95.04 um and 109.44 um (14.4 um apart). The worst end
is the strap at 109.44 um, fed from its left. Four cells with a current have their centres
between the two straps, and the rest is fill.

.. list-table::
   :header-rows: 1

   * - cell
     - centre (um)
     - current (uA)
     - share to x = 109.44 um
     - current (uA)
   * - stage4, weft_buf_1
     - 96.24
     - 100.8
     - 1.20 / 14.4
     - 8.4
   * - stage5, weft_buf_2
     - 99.12
     - 202.7
     - 4.08 / 14.4
     - 57.4
   * - stage6, weft_buf_1
     - 107.76
     - 100.8
     - 12.72 / 14.4
     - 89.0
   * - stage7, weft_buf_2
     - 109.20
     - 202.7
     - 14.16 / 14.4
     - 199.3

The sum is 354.2 uA, or 0.590 mA per um of the 0.60 um rail, which is the estimate's
figure. tests/test_block.py holds the same sum against the built block.
