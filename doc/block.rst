The library's routed block
==========================

weft_block takes a CMOS input through weft_c2m into an MCML pair and passes it down four
buffers (weft_buf_1 and weft_buf_2 in turn) into weft_latch_ms, whose clock pair comes from
a second CMOS input through another weft_c2m. Four more buffers carry the latch's output to
weft_dff_ms, whose clock pair is the same clock driven again by a weft_buf_2, as the study
drives every MCML flop. The flop's output goes to weft_m2c, which turns it back into a
CMOS output, all on one weft_bias. The block is placed and routed by
OpenROAD-flow-scripts from our LEF, Liberty and GDS. It is the block that ``signoff run``
judges in its routed check, so it holds every row cell of the library: the converters,
the buffers, the latch, the flop and the bias cell from the netlist, weft_tap from the tap
script and the three fill cells from the filler step. A new row cell goes into
flow/weft_block.v when it lands.

.. image:: weft_block.png

The picture is the block's GDS (``make pictures``). The orange columns are the Metal4
supply straps, the narrow ones beside the tap columns are the VBN straps, and the rows'
Metal1 rails run across. The bias cell and the flop sit in the top row, and the
converters, the latch and the buffers fill the three rows below it.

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
     - four rows of 240 WeftSite sites, with the core origin on the Metal2 grid and one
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
     - left out, because the library has no single-input buffer, and the clocks of the
       latch and the flop come from a port through weft_c2m and weft_buf_2 with no clock
       tree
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
(weft.checks.rail_current). These are from ``make block`` on the cells of the commit that
added weft_dff_ms, on two cores, with a characterisation run beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - run time
     - 34 s
   * - routing violations
     - 0
   * - wire length
     - 455 um
   * - utilisation
     - 54.4%
   * - instances
     - 15 logic, converter, latch, flop and bias cells, 12 taps, and 125 fill cells (12
       of them VBN strap sites)
   * - worst rail current
     - 0.344 mA per um, VSS at y = 22.68 um beside the strap at x = 102.24 um
   * - via cuts at every junction
     - 3 on each level

signoff's routed check passes on this block, with 246 devices matched in LVS (``make check``
on the commit that added weft_dff_ms).

Rail current
------------

MCML cells draw their tail current all the time, and a rail inside the block serves the
rows on both sides. The estimate takes each cell's static current from the Liberty
(leakage power over the nominal voltage, the larger of tt and ss), puts it at the
cell's centre, and splits it between the two neighbouring straps of the rail's net by
the lever rule. The largest current sits right beside a strap, and it is divided by the
rail width and held to the kit's 1 mA per um of Metal1.

By hand, for the worst point of the run above: the VSS rail at y = 22.68 um serves rows 1
and 2, and its straps stand at x = 102.24 um and 116.64 um (14.4 um apart). The worst end
is the strap at 102.24 um, fed from its right. Two cells with a current have their centres
between the two straps, and the rest is fill.

.. list-table::
   :header-rows: 1

   * - cell
     - centre (um)
     - current (uA)
     - share to x = 102.24 um
     - current (uA)
   * - drive, weft_buf_2
     - 102.96
     - 202.7
     - 13.68 / 14.4
     - 192.6
   * - leave, weft_m2c
     - 114.48
     - 91.1
     - 2.16 / 14.4
     - 13.7

The sum is 206.3 uA, or 0.344 mA per um of the 0.60 um rail, which is the estimate's
figure. tests/test_block.py holds the same sum against the built block.
