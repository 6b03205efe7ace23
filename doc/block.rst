The library's routed block
==========================

weft_block takes a CMOS input through weft_c2m into an MCML pair and passes it down four
buffers (weft_buf_1 and weft_buf_2 in turn) into weft_latch_ms, whose clock pair comes from
a second CMOS input through another weft_c2m. Four more buffers carry the latch's output to
weft_dff_ms, whose clock pair is the same clock driven again by a weft_buf_2, as the study
drives every MCML flop. The flop's output goes into weft_dff_dyn, whose full-swing clock
CK is the same clock pair turned into CMOS by a weft_m2c, and the dynamic flop's output to
a second weft_m2c, which turns it back into a CMOS output, all on one weft_bias. weft_m2c
delays the dynamic flop's CK by about as long as weft_dff_ms takes from its clock to Q, so
the path from weft_dff_ms to weft_dff_dyn misses hold in the shipped Liberty: the block is
built to be placed and routed, it is not a timed design, and its clocking is no example of
how to clock these flops. The block is placed and routed by
OpenROAD-flow-scripts from our LEF, Liberty and GDS. It is the block that ``signoff run``
judges in its routed check, so it holds every row cell of the library: the converters,
the buffers, the latch, the two flops and the bias cell from the netlist, weft_tap from the tap
script and the three fill cells from the filler step. A new row cell goes into
flow/weft_block.v when it lands.

.. image:: weft_block.png

The picture is the block's GDS (``make pictures``). The orange columns are the Metal4
supply straps, the narrow ones beside the tap columns are the VBN straps, and the rows'
Metal1 rails run across. weft_dff_dyn fills the second row from the bottom, fixed by the
tap script, and the placer spreads the other cells over the other three rows.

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
     - four rows of 360 WeftSite sites, wide enough for weft_dff_dyn (316 sites) between
       the columns that its strap sites stand in for, with the core origin on the Metal2
       grid and one row height up, as the floorplan requires
   * - tracks
     - flow/tracks.tcl, with Metal2 and Metal4 at an x pitch of 0.48 um and Metal1,
       Metal3 and Metal5 at a y pitch of 0.42 um from the core origin
   * - taps
     - flow/tapcell.tcl puts weft_tap at both ends of every row and every 120 sites
       (57.6 um), in columns over the rows, with a weft_fill_2 beside each tap as the VBN
       strap site; the pitch leaves room for weft_bias (112 sites) between two columns.
       A cell wider than that (flow/wide_cells.tcl, weft_dff_dyn) is placed here, fixed,
       in a row of its own with its own VBN strap sites on two columns, and those columns
       are left out of its row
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
weft_fill_2, where nothing else is drawn, or, in the row of weft_dff_dyn, on the flop's own
VBN track at its strap site, which weft.checks.strap_sites holds clear (The dynamic flop
weft_dff_dyn, section Layout). In this block the straps stand at x = 12.0, 69.6, 127.2 and
180.0 um, 57.6 um apart but for the last, 52.8 um, and the flop's sites lie under the
middle two. The rows' VBN tracks therefore make one net,
in the layout as in the database, driven by the one weft_bias.

Figures
-------

``make block`` prints the flow's run time and the figures of its metric files
(weft.checks.block_figures), and ``make check`` runs the rail-current estimate
(weft.checks.rail_current). These are from a ``make block`` on 2026-12-24, run after
``make views`` had copied in the LEF of the commit that gave weft_bias its compensation
(112 sites, where it had been 105), on two cores.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - run time
     - 72 s
   * - routing violations
     - 0
   * - wire length
     - 781 um
   * - utilisation
     - 62.8%
   * - instances
     - 17 logic, converter, latch, flop and bias cells, 14 taps, and 155 fill cells (14
       of them VBN strap sites)
   * - worst rail current
     - 0.506 mA per um, VDD at y = 30.24 um beside the strap at x = 23.04 um
   * - via cuts at every junction
     - 3 on each level

signoff's routed check passes on this block, with 302 devices matched in LVS and no DRC
violation (``signoff run signoff/weft.toml`` on 2026-12-24, on the same build). The first
route of it failed LVS: its netlist named the dynamic flop's clock ck beside the port CK,
and SPICE, which LVS compares, reads the two as one net, so the wire is now ck_cmos.

Rail current
------------

MCML cells draw their tail current all the time, and a rail inside the block serves the
rows on both sides. The estimate takes each cell's static current from the Liberty
(leakage power over the nominal voltage, the larger of tt and ss), puts it at the
cell's centre, and splits it between the two neighbouring straps of the rail's net by
the lever rule. The largest current sits right beside a strap, and it is divided by the
rail width and held to the kit's 1 mA per um of Metal1.

By hand, for the worst point of the run above: the VDD rail at y = 30.24 um serves rows 2
and 3, and its first strap stands at x = 23.04 um, so every cell whose centre lies left
of that strap sends its whole current to it from the left. Two cells with a current lie
there, and the rest is fill and taps.

.. list-table::
   :header-rows: 1

   * - cell
     - centre (um)
     - current (uA)
   * - stage6, weft_buf_1
     - 17.04
     - 100.8
   * - stage7, weft_buf_2
     - 22.32
     - 202.7

The sum is 303.5 uA, or 0.506 mA per um of the 0.60 um rail, which is the estimate's
figure. tests/test_block.py holds the same sum against the built block.
