The dynamic flop weft_dff_dyn
=============================

weft_dff_dyn is the second flop of the study. It is built from two clocked MCML stages, a
master and a slave. A stage that is transparent is an MCML buffer with the latch's levels. A
stage that holds has its tail switch off, so it draws no tail current, and its PMOS load
switches off, so each output node, with the resistor above it, keeps its voltage on its own
capacitance. Only one stage conducts at a time, so the flop draws one tail of 100 uA,
against the 200 uA of weft_dff_ms.

An MCML clock cannot switch such a stage (design review D3), so the flop takes one
full-swing clock CK and makes its phases with three inverters in a row.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - levels
   * - D, D_N
     - input
     - MCML, VDD - VDD/3 to VDD
   * - CK
     - input
     - CMOS, 0 V to VDD, Q takes D as CK rises
   * - Q, Q_N
     - output
     - MCML
   * - VDD, VSS, VBN
     - supply and bias
     - as every WEFT cell

The schematic is cells/weft_dff_dyn.cdl, written by hand, and the description is
weft/cells/dynamic.py.

Clock phases
------------

.. list-table::
   :header-rows: 1

   * - phase
     - made by
     - drives
   * - CKA = !CK
     - one inverter (8 and 16 um)
     - the slave's load switches
   * - CKB = CK
     - two inverters (2 and 8 um)
     - the master's load switches, the slave's tail switch and compensation
   * - CKC = !CK
     - three inverters (1 and 2 um)
     - the master's tail switch and compensation

So every stage cuts its loads one inverter delay before it cuts its tail, and turns its
loads on one delay before its tail. The order matters. A stage whose tail turns off first
lets its low output charge up through the loads that are still on, and the held swing
shrinks. In exploratory schematic runs that the repository does not keep, an inverter for
CK_N with CK itself as the other phase lagged by about 100 ps and left the held swing at
49%.

Once the loads are cut, the node above each load and the output settle to one voltage
through the resistor, and on the low side that lifts the output by the share of the
charge that the upper node brings with its junctions and wires. The second and third
inverters therefore pull down weakly (2 um and 1 um of NMOS), so that the tail goes on
pulling the low side down for long enough to make up for it. The second sets the slave's
held levels and the third the master's. The second pulls up strongly (8 um of PMOS), so
that as the slave opens its tail turns on soon after its loads. In exploratory runs of an
earlier extracted flop, not kept either, a chain of 8 by 16 um and 2 by 4 um inverters left
the held difference of Q and Q_N at 74% to 80% of VDD/3 at tt after the clock stopped.

The chain was first drawn with a second inverter of 3 by 6 um, and benches/dc.sp then
found Q_N's held swing at 84.2% of VDD/3 at tt, under the row, where Q's was 93.4%: the
node above Q_N's load carries more wire and junction than Q's. Runs of that extracted flop
on 2026-12-23, with the inverters' widths scaled in its netlist and not kept, put the held
swings at 99.2% and 89.6% at tt and 104.7% and 94.8% at ss with the second inverter at
three quarters of its width, and 105.3% and 95.5% at tt and 111.4% and 101.4% at ss at
0.6. The flop drawn next with 2 by 4 um met the row in benches/dc.sp, but its slave, as it
opened at ss while holding the same value, let its swing fall to 23% of VDD/3 while its
loads were on and its tail not yet, and was back at 84.5%, under the row, only 0.5 ns after
the edge, where the retention bench starts to look. In runs of that flop with its
netlist's PMOS of the second inverter widened, 8 um left 39% and 88.5% there (3 by 6 um
had left 29% and 86.9%), with the held swings of benches/dc.sp at 102.9% and 93.2% at tt
and 109.2% and 99.3% at ss, so the flop is drawn with 2 by 8 um. A third inverter of 0.5
by 1 um raised the transparent swing at ss by about two points in the same runs, but in
the characterisation of the 2 by 4 um flop at ss the hold search with a 1.5 ns clock edge
then found no limit, because the master, whose tail stays on longer after its loads are
cut, ended a trial with its outputs 50 mV apart, both near the low level. The third
inverter therefore stays at 1 by 2 um. The figures below are of the flop as drawn now.

Load switches and compensation
------------------------------

The loads hang from VDD through their switches, because an sg13_lv_pmos with its source on
VDD has the full gate drive, and WEFT's PMOS footprint hangs from the rail. Each switch must
have at most 200 ohm on at ss, so that it adds no more than 5% to the 4 kohm load that the
bias replica does not contain (WEFT architecture, section Cells). That takes 16 um at
L = 0.13 um.

A switch that turns off pushes its channel charge and the charge through its overlap into
the node T between the switch and the load. In the exploratory schematic runs this lifted
both held outputs by about 0.2 V, so the held low level sat near 1.0 V at tt, above the
middle of the swing. Each T node therefore carries an NMOS of 4 um whose source and drain
are both T and whose gate is the stage's tail phase, which falls as the switch's gate
rises. Its overlap takes most of the charge back. Its channel never forms, because T stays
near VDD. With it, the held levels of those runs at 1 GHz came within about 40 mV of the
transparent ones. The swings below are from the committed benches.

.. list-table:: Device sizes, W and L in um
   :header-rows: 1

   * - device
     - kit device
     - size
   * - tail
     - sg13_lv_nmos
     - 4.4 by 0.5, gate on VBN
   * - tail switch
     - sg13_lv_nmos
     - 4 by 0.13
   * - input pair
     - sg13_lv_nmos
     - 6 by 0.13 each
   * - load switches
     - sg13_lv_pmos
     - 16 by 0.13 each
   * - compensation
     - sg13_lv_nmos
     - 4 by 0.13 each, source and drain on T
   * - VBN filter, in the clock slice
     - sg13_lv_nmos
     - 24 by 1, gate on VBN, source and drain on VSS
   * - loads
     - rppd
     - 4 kohm of four segments, 0.5 um wide

Layout
------

The flop is composed of three slices, each placed and routed on its own and set side by
side: a clock slice of 79 sites with the three inverters and a gate of 24 by 1 um on VBN
in its free tail band, and a master and a slave stage of 120 and 117 sites. The stages
meet each other and the clock slice on Metal1 feeds at fixed tracks, not on pin pairs: a
true pin on a left edge can only be left round its complement's bar, and a stage has
three nets to bring in there, which the maze search could not route together. Only the
flop's own pins are pin pairs, D and D_N on the master's left edge and Q and Q_N on the
slave's right edge. CKA crosses the master on its through-track, and CKB leaves the master
on a feed of its CK_N for the slave's CK. In each stage the load switches' gate pads face
each other on the axis and the input pair's face the edges (``pair_sides``), and the
master keeps 2.5 um beside its D pair free of devices (``port_clearance``). The flop is
316 sites wide (151.68 um, 1146.7 um2), almost four times weft_dff_ms's area, because each
16 um switch is drawn as one finger.

That is wider than the 114 sites between two tap columns of a block, so the flop carries
two VBN strap sites of its own, 100 and 220 sites from its left edge, one tap pitch apart
(``STRAP_SITES``, and flow/wide_cells.tcl for the flow). Each lies in a stage, where the
stage's Metal2 does not cross the VBN track. A block places the flop with its strap sites
on two tap columns and lands those columns' VBN straps on its track there (The library's
routed block). ``python3 -m weft.checks.strap_sites`` holds the built GDS clear of Metal2
within M2.b of the strap's via stack, of other Metal1 within M1.b of its Metal1 pad, and of
Metal3 and Metal4, and tests/test_strap_sites.py runs it on the flop and on small cells
with a shape just inside and just outside each spacing. In the library's routed block the
flop takes its CK from a weft_m2c on the block's clock pair and drives a second weft_m2c,
and signoff's routed check passes on that block, DRC and LVS with it (The library's routed
block).

The clock's edges kick VBN through the wires that run beside its track and through the
tails' own overlap. In exploratory runs of the extracted flop with one weft_bias and no
filter, which the repository does not keep, VBN moved from 0.49 to 0.59 V around its
0.54 V and the slave's tail fell to 78 uA, which is why the clock slice carries the gate
on VBN. With it the same runs kept VBN within 0.52 to 0.56 V. A block shares VBN among many
cells, so the kick there is smaller, but every weft_dff_dyn adds its own filter to the
bias's load.

The routing of the stages is the maze search's and the clock slice's and the joins
between the slices are the CP-SAT model's. Together they took 112.0 s of processor time
in the run of ``python3 -m weft.generate weft_dff_dyn`` on 2026-12-23 that drew the flop
as committed (the clock slice's routing model 64.7 s, finding no routing at 78 sites, and
the joins 39.1 s), over the minute of one core that generate aims at (a listed miss).

Figures of the extracted flop
-----------------------------

The swing and the held tail are from ``signoff run signoff/weft.toml`` on 2026-12-24, on
the tree committed with this document (its spec/dc and spec/hold folders). benches/dc.sp
clocks two copies at 1 GHz, each with its CK from a weft_m2c on a weft_buf_2, as in the
library's block, and reads Q and Q_N one cycle after a change, with the slave transparent
10 ps before CK falls and holding 10 ps before CK rises at the flop's pin.

.. list-table:: dff_dyn_swing_pct, % of VDD/3 (limit 85 to 115)
   :header-rows: 1

   * - corner
     - Q and Q_N, slave transparent
     - Q and Q_N, slave holding
   * - tt
     - 97.6 and 97.3
     - 104.1 and 95.0
   * - ss
     - 90.6 and 89.9
     - 111.7 and 102.5

The first drawing, with a second clock inverter of 3 by 6 um, held Q_N at 84.2% at tt,
under the row (section Clock phases). Clocked from an ideal 30 ps edge, the flop as drawn
now holds 101.9% and 92.9% at tt and 107.5% and 98.1% at ss (section Clock edge).

benches/hold.sp stops CK low and high after a capture, with D against the held value, and
prints dff_dyn_tail_ua, the current of the holding stage's tail. The two tails share VDD,
so no supply current separates them, and the extracted cell names no device. Each stage
therefore has a replica tail in the bench, on the same VBN, whose drain a VCVS holds at the
voltage of the stage's tail drain (master_S or slave_S). With the tail switch off, the
replica carries the current that flows through the holding stage. The replica on the
transparent master is printed once as a check of the method, and it comes to VDD/3 over
the load within 20%. A planted stand-in with both tail switches tied to VDD draws 57 to
75 uA in the holding stage (tests/test_benches.py). The planted stage then discharges its
own nodes, and its current falls to nearly zero within about 2 ns, so the figure is the
mean over the 500 ps that start 500 ps after the clock stops.

.. list-table:: dff_dyn_tail_ua (limit 1 uA)
   :header-rows: 1

   * - corner
     - CK low (slave holds)
     - CK high (master holds)
   * - tt
     - 0.225 uA
     - 0.045 uA
   * - ss
     - 0.249 uA
     - 0.064 uA

Clock edge
----------

CKA, CKB and CKC follow CK one inverter apart, and a slow edge on CK slows the phases too.
The slave's tail then goes on pulling its low side down for longer after its loads are cut
(section Clock phases), and the held swing grows with CK's edge. The
Liberty gives CK a max_transition of 0.09 ns at tt and 0.07 ns at ss (``SLOWEST_CLOCK_EDGE_NS``
in weft/characterise/flop.py), where every other input keeps the last transition of the
tables, 0.75 ns. In the library's thresholds (73.33% to 93.33% of the swing) a transition
of 0.07 ns is a straight ramp of 350 ps over CK's whole swing.

tests/cases/benches/dff_dyn_clock_ramp.sp is the dynamic part of benches/dc.sp with CK a
straight ramp from an ideal source, and ``test_dynamic_flop_swing_with_its_slowest_clock_edge``
in tests/test_benches.py runs it at each corner with the ramp of that max_transition. Runs
of the same bench on the extracted flop on 2026-12-24, with the ramp set by hand and not
kept, printed these figures, in % of VDD/3.

.. list-table:: dff_dyn_swing_pct with CK a straight ramp (limit 85 to 115)
   :header-rows: 1

   * - corner
     - ramp (transition)
     - Q and Q_N, slave transparent
     - Q and Q_N, slave holding
   * - tt
     - 30 ps (0.006 ns)
     - 97.4 and 97.4
     - 101.9 and 92.9
   * - tt
     - 450 ps (0.09 ns)
     - 97.3 and 96.8
     - 107.7 and 98.7
   * - ss
     - 30 ps (0.006 ns)
     - 90.7 and 90.1
     - 107.5 and 98.1
   * - ss
     - 350 ps (0.07 ns)
     - 88.9 and 88.2
     - 112.6 and 103.4
   * - ss
     - 400 ps (0.08 ns)
     - 88.7 and 88.0
     - 114.1 and 104.9
   * - ss
     - 450 ps (0.09 ns)
     - 88.4 and 87.7
     - 115.5 and 106.3

At ss the held Q leaves the row between 0.08 and 0.09 ns, and the max_transition keeps a
step below that. At tt no ramp that fits in the half period of 1 GHz (500 ps) leaves the
row, and the max_transition is the last step of 0.01 ns under it.

weft_m2c turns CK in the library's block (The library's routed block). With its first
output inverter of 0.5 by 1.7 um, its Y edge into CK at ss held Q at 124.7% and Q_N at
115.0% of VDD/3 in benches/dc.sp, and Y's duty cycle into CK came to 68.0%. The converter
is now drawn with 2 by 6.8 um (The level converters weft_m2c and weft_c2m, section MCML to
CMOS), and tests/test_dyn_characterise.py reads from the committed Liberty that its Y, fed
by weft_buf_2 and loaded by CK's capacitance, turns within CK's max_transition at both
corners.

Retention and the lowest clock frequency
----------------------------------------

benches/dff_dyn_retention_schematic.sp stops CK low (the slave holds Q) or high (the master
holds M, which the open slave shows at Q), with D either turned against the held value or
left with it, and measures how long Q and Q_N stay within the swing row. The run is
limited to 20 us. The hand estimate divides each node's margin by its drift, its leakage
current over its capacitance, both measured on clamped copies in the same deck. The
figures are from that bench on the extracted flop, as
tests/test_dff_dyn_schematic.py::test_lowest_clock_in_the_liberty_is_the_extracted_flops
runs it: the first row from the .ci/run of 2026-12-24 on the weft_bias drawn with its
compensation (The bias cell weft_bias), the other rows on 2026-12-23 on the weft_bias drawn
before it, which were not run again.

.. list-table:: Time the extracted flop holds within the swing row
   :header-rows: 1

   * - case
     - tt
     - ss
     - hand estimate, tt and ss
   * - CK low, D against
     - 3.69 ns
     - 13.43 ns
     - none (not leakage)
   * - CK low, D with
     - over 20 us
     - 3.29 us
     - 63.5 us and 2.80 us
   * - CK high, D against
     - over 20 us
     - 2.85 us
     - 15.2 us and 1.79 us
   * - CK high, D with
     - over 20 us
     - 9.98 us
     - 11.1 us and 1.47 us

Where D stays with the held value, or where the master holds, the leakage estimate is
within a factor of 1.6 at ss in two cases of three (0.85 and 0.63 of the measured time),
and at tt each estimate is at least half the 20 us that the cases outlast. It misses CK
high with D left by a factor of 6.8 at ss, short of the measured time, which is a listed
miss. The case that sets the lowest frequency is not a leakage case. With CK low the
master follows D, and when D turns against the value the slave holds, the master turns on
the slave input device under the held high node. That node then shares its charge with the
slave's floating source node, and the held swing leaves the row after 3.69 ns at tt and
13.43 ns at ss. A held phase lasts half a clock period, so the lowest clock frequency is
1 / (2 x 3.688 ns) = 135.6 MHz at tt and 1 / (2 x 13.425 ns) = 37.2 MHz at ss.
These are the ``weft_min_clock_frequency_mhz`` of the Liberty (LOWEST_CLOCK_MHZ in
weft/characterise/flop.py), and the test above holds them to the bench within 1%.

The first drawing of the flop, with a second clock inverter of 3 by 6 um, held against a
turned D for only 0.63 ns at tt and 1.06 ns at ss, 788 MHz and 474 MHz, in the same bench
on 2026-12-23. The weaker pull-down of 2 um keeps the slave's tail on longer as it closes,
so its held low level starts lower, and the charge that the high node then shares takes
longer to close the difference down to 85% of VDD/3. The sharing itself is as large as it
was.

signoff's logic check holds each vector for 1.8 ns and reads each output against a level,
not the swing: a 1 at least 1.14 V at tt and 1.03 V at ss. The held high node loses the
charge it shares from the moment D turns, whatever the low level, and the check finds Q at
1.120 V at tt and 1.015 V at ss (``signoff run signoff/weft.toml`` on 2026-12-24; a pending
row). In runs
of the 2 by 4 um drawing with the check's own deck and with cross-coupled PMOS keepers of
2 to 8 um added to its extracted netlist on Q and Q_N, which the repository does not keep,
the keepers held the high level, but the highest low level at ss rose past the check's
0.774 V, to 0.793 V with 2 um keepers.
A remedy would keep the held outputs apart from the input pair while a stage holds, and it
is not built.

Timing and current
------------------

From lib/weft_tt.lib and lib/weft_ss.lib as committed with this document, whose arcs
signoff simulates again. Clock-to-Q is at a 5 ps clock transition and 8 fF, and setup and
hold at 20 ps of data and clock.

.. list-table:: weft_dff_dyn beside weft_dff_ms, both extracted
   :header-rows: 1

   * - figure
     - weft_dff_dyn tt
     - weft_dff_dyn ss
     - weft_dff_ms tt
     - weft_dff_ms ss
   * - clock to Q, rise and fall
     - 84.7 and 188.4 ps
     - 116.4 and 255.4 ps
     - 140.7 and 160.5 ps
     - 147.7 and 191.0 ps
   * - clock to Q_N, rise and fall
     - 125.0 and 184.9 ps
     - 152.5 and 257.3 ps
     - 119.7 and 155.0 ps
     - 127.1 and 187.9 ps
   * - setup, D rising and falling
     - 26.2 and 80.0 ps
     - -22.5 and 31.2 ps
     - 221.0 and 189.5 ps
     - 253.8 and 223.2 ps
   * - hold, D rising and falling
     - 109.2 and 104.7 ps
     - 163.3 and 159.8 ps
     - 45.6 and 49.4 ps
     - 53.8 and 61.6 ps
   * - D and D_N capacitance
     - 19.5 and 23.8 fF
     - 18.8 and 23.2 fF
     - 12.2 and 9.6 fF
     - 11.5 and 8.8 fF
   * - clock pin capacitance
     - CK 35.6 fF
     - CK 34.1 fF
     - CLK 21.3 fF, CLK_N 27.1 fF
     - CLK 21.1 fF, CLK_N 26.9 fF
   * - static current
     - 103 uA
     - 79 uA
     - 206 uA
     - 159 uA
   * - area
     - 1146.7 um2
     - 1146.7 um2
     - 312.1 um2
     - 312.1 um2

Clock-to-Q rises faster than in weft_dff_ms, because the slave's loads turn on one delay
before its tail, and falls slower, because the tail then discharges an output that carries
the wires of a 57 um stage. The clock pin loads the first inverter, 24 um of gate, and
35.6 fF over 24 um is 1.5 fF per um. The static current is one tail, as WEFT architecture
(section Cells) has it, against weft_dff_ms's two. D_N loads its driver with 4 fF more
than D, because its wire in the master runs farther, and Q_N's held level suffers the same
way at tt; balancing the stage's pairs is left to the balanced layout of the latch and the
flops.

Schematic figures
-----------------

The swings and margins in this section are from benches/dff_dyn_schematic.sp run as
tests/test_dff_dyn_schematic.py runs it (its ``run`` and ``read_samples``) on 2026-12-23, on
the tree committed with this document. The switch figures are from
``python3 -m pytest tests/test_dff_dyn_schematic.py`` on the first drawing of the same day,
whose load switches are the ones drawn now. The benches run the schematic with weft_bias
from its own schematic, at the corners of the locked specification.

benches/dff_dyn_switch_schematic.sp carries 100 uA through one load switch with its gate
at 0 V. Its hand check is a second copy at 50 uA and the model's own output conductance,
which agree within 2%, since the switch drops under 20 mV against a saturation voltage of
about 0.5 V.

.. list-table:: Load switch on-resistance
   :header-rows: 1

   * - corner
     - 100 uA
     - 50 uA
     - 1/gds
     - limit
   * - tt
     - 132.1 ohm
     - 131.5 ohm
     - 133.2 ohm
     - 200 ohm
   * - ss
     - 194.2 ohm
     - 192.6 ohm
     - 197.6 ohm
     - 200 ohm

benches/dff_dyn_schematic.sp clocks eight changes of D through the schematic at 1 GHz
with 30 ps CK edges and 8 fF on Q and Q_N. No sample was wrong at either corner, with
margins of at least 199.3 mV at tt and 164.3 mV at ss. The schematic has no junction
areas and no wires, so the node above each load brings less charge to the low side than
in the extracted flop, and the clock chain sized on the extracted flop overshoots there.

.. list-table:: Schematic swing one cycle after a change at 1 GHz, % of VDD/3
   :header-rows: 1

   * - corner
     - slave transparent
     - slave holding
   * - tt
     - 102.3 to 102.4
     - 117.9 to 125.2
   * - ss
     - 95.2 to 95.5
     - 128.0 to 129.5

The held swing above 115% and the schematic retention bench, which finds both cases with
CK stopped low above the row where it starts to look and so fails at both corners, are
strict expected failures of the test file and listed misses.
