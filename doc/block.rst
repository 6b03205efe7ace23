The library's routed block
==========================

weft_block takes a CMOS input through weft_c2m into an MCML pair, passes it down a chain
of eight buffers (weft_buf_1 and weft_buf_2 in turn) and turns it back into a CMOS output
with weft_m2c, all on one weft_bias. It is placed and routed by OpenROAD-flow-scripts from
our LEF, Liberty and GDS. It is the block that ``signoff run`` judges in its routed check,
so it holds every row cell of the library: the converters, the buffers and the bias cell
from the netlist, weft_tap from the tap script and the three fill cells from the filler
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
     - left out, because the library has no single-input buffer and the block no clock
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
that added the converters, on two cores.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - run time
     - 28 s
   * - routing violations
     - 0
   * - wire length
     - 282 um
   * - utilisation
     - 46.3%
   * - instances
     - 11 logic, converter and bias cells, 9 taps, and 108 fill cells (9 of them VBN
       strap sites)
   * - worst rail current
     - 0.374 mA per um, VDD at y = 15.12 um beside the strap at x = 95.04 um
   * - via cuts at every junction
     - 3 on each level

signoff's routed check passes on this block, with 180 devices matched in LVS.

Rail current
------------

MCML cells draw their tail current all the time, and a rail inside the block serves the
rows on both sides. The estimate takes each cell's static current from the Liberty
(leakage power over the nominal voltage, the larger of tt and ss), puts it at the
cell's centre, and splits it between the two neighbouring straps of the rail's net by
the lever rule. The largest current sits right beside a strap, and it is divided by the
rail width and held to the kit's 1 mA per um of Metal1.

By hand, for the worst point of the run above: the VDD rail at y = 15.12 um serves rows 0
and 1, and its straps stand at x = 95.04 um and 109.44 um (14.4 um apart). Two cells with
a current have their centres between them, and the rest is fill.

.. list-table::
   :header-rows: 1

   * - cell
     - centre (um)
     - current (uA)
     - share to x = 95.04 um
     - current (uA)
   * - stage1, weft_buf_2
     - 98.64
     - 202.7
     - 10.80 / 14.4
     - 152.0
   * - stage0, weft_buf_1
     - 99.12
     - 100.8
     - 10.32 / 14.4
     - 72.2

The sum is 224.2 uA, or 0.374 mA per um of the 0.60 um rail, which is the estimate's
figure. tests/test_block.py holds the same sum against the built block.
